lilcap_trim_array charge per excitation step and bottom-plate settling
.include $ROOT/build/netlist/lilcap_trim_array.spice
.param vdrv=2.8 vexc=2.0 vin={vdd/2}
.param code=0 sel=1
.func bit(k) {floor(code/2**k) - 2*floor(code/2**(k + 1))}

* supplies
vdrv drv 0 {vdrv}

* summing node held at the reset level; its current is the delivered charge, 1 V a pC
vin in 0 {vin}
fcharge 0 charge vin 1
ccharge charge 0 1p
rcharge charge 0 1T

* excitation: exc rises at 100 ns, falls at 1.1 us
vexc excsrc 0 pulse(0 {vexc} 100n 2n 2n 1u 4u)
vexcb excbsrc 0 pulse({vexc} 0 100n 2n 2n 1u 4u)
rexc excsrc exc 200
rexcb excbsrc excb 200

* code from the level shifters
vsel selsrc 0 {vdrv*sel}
vselb selbsrc 0 {vdrv*(1 - sel)}
rsel selsrc sel 1k
rselb selbsrc selb 1k
vb0 b0src 0 {vdrv*bit(0)}
vb1 b1src 0 {vdrv*bit(1)}
vb2 b2src 0 {vdrv*bit(2)}
vb3 b3src 0 {vdrv*bit(3)}
vb4 b4src 0 {vdrv*bit(4)}
vb5 b5src 0 {vdrv*bit(5)}
vb6 b6src 0 {vdrv*bit(6)}
vb7 b7src 0 {vdrv*bit(7)}
vb0b b0bsrc 0 {vdrv*(1 - bit(0))}
vb1b b1bsrc 0 {vdrv*(1 - bit(1))}
vb2b b2bsrc 0 {vdrv*(1 - bit(2))}
vb3b b3bsrc 0 {vdrv*(1 - bit(3))}
vb4b b4bsrc 0 {vdrv*(1 - bit(4))}
vb5b b5bsrc 0 {vdrv*(1 - bit(5))}
vb6b b6bsrc 0 {vdrv*(1 - bit(6))}
vb7b b7bsrc 0 {vdrv*(1 - bit(7))}
rb0 b0src b0 1k
rb1 b1src b1 1k
rb2 b2src b2 1k
rb3 b3src b3 1k
rb4 b4src b4 1k
rb5 b5src b5 1k
rb6 b6src b6 1k
rb7 b7src b7 1k
rb0b b0bsrc b0b 1k
rb1b b1bsrc b1b 1k
rb2b b2bsrc b2b 1k
rb3b b3bsrc b3b 1k
rb4b b4bsrc b4b 1k
rb5b b5bsrc b5b 1k
rb6b b6bsrc b6b 1k
rb7b b7bsrc b7b 1k

xdut in exc excb sel selb b0 b1 b2 b3 b4 b5 b6 b7 b0b b1b b2b b3b b4b b5b b6b b7b drv 0 lilcap_trim_array

.control
set settle_ns = 0
set charges = ( )
foreach code 0 1 2 4 8 16 32 64 128 255
  alterparam code=$code
  foreach sel 1 0
    alterparam sel=$sel
    reset
    tran 0.1n 2u

    * meas keeps seven digits, so the large leakage offset of the charge node is taken off first
    let charge = v(charge) - v(charge)[0]
    meas tran qstart find charge at=50n
    meas tran qend find charge at=1.05u
    let ceq = (qend - qstart)*500
    echo ceq_code{$code}_sel{$sel} = $&ceq
    if $sel eq 1
      set selected = $curplot
    end

    * largest bit and the shared node within 1 mV, after each edge, at the full code
    if $code eq 255
      let bottom = v(xdut.bot7)
      let shared = v(xdut.drv)
      meas tran bottom_high find bottom at=1.05u
      meas tran bottom_low find bottom at=1.95u
      meas tran shared_high find shared at=1.05u
      let bottom_error = abs(bottom - bottom_high)
      let shared_error = abs(shared - shared_high)
      meas tran tbottom when bottom_error=1m fall=last from=50n to=1.05u
      meas tran tshared when shared_error=1m fall=last from=50n to=1.05u
      let bottom_error = abs(bottom - bottom_low)
      meas tran tfall when bottom_error=1m fall=last from=1.05u to=2u
      let settle = (tbottom - 100n)*1e9
      if (tshared - 100n)*1e9 gt settle
        let settle = (tshared - 100n)*1e9
      end
      if (tfall - 1.1u)*1e9 gt settle
        let settle = (tfall - 1.1u)*1e9
      end
      echo settle_sel{$sel}_ns = $&settle
      if settle gt $settle_ns
        set settle_ns = "$&settle"
      end
    end
  end

  * both arrays at this code, one of them selected; the fixed section cancels
  let pair = ceq - {$selected}.ceq
  set charges = ( $charges "$&pair" )
  if $code eq 0
    set zero = "$&pair"
  end
  if $code eq 255
    set full = "$&pair"
  end
end

* code steps: from c to c + 1 bit t rises and the t bits below it fall, so the 255 steps take eight values
let step_ff = ($full - $zero)/255
let settle_ns = $settle_ns
let below = 0
let step_max_lsb = 0
let step_min_lsb = 255
let entry = 0
foreach pair $charges
  if entry gt 0 and entry lt 9
    let weight = $pair - $zero
    let step_lsb = (weight - below)/step_ff
    let bit = entry - 1
    echo step_bit{$&bit}_lsb = $&step_lsb
    if step_lsb gt step_max_lsb
      let step_max_lsb = step_lsb
    end
    if step_lsb lt step_min_lsb
      let step_min_lsb = step_lsb
    end
    let below = below + weight
  end
  let entry = entry + 1
end
print step_ff settle_ns step_max_lsb step_min_lsb
.endc
.end
