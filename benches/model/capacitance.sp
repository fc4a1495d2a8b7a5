lilcap model: capacitances of the core and of a trim array at the corner, from small-signal currents at 100 kHz
.include ../lib/supplies.spice

xbias vdd 0 ibias vbp vbpc vbnc vbn vcm lilcap_bias
xrail vdd 0 vexc vbn vdrv lilcap_drive_rail
rvexc vexcs vexc 100
cibias ibias 0 1p

* core with every switch open, its six signal nodes and its VCM port held at half the supply
xcore vdd 0 vdrv sp sn outp outn ap an ref vbp vbpc vbnc vbn 0 vdrv 0 vdrv 0 vdrv 0 vdrv lilcap_core
vref ref 0 {vdd/2}
vsp sp ref dc 0 ac 0
vsn sn ref dc 0 ac 0
vop outp ref dc 0 ac 0
von outn ref dc 0 ac 0
vap ap ref dc 0 ac 0
van an ref dc 0 ac 0
bfixcm fixcm 0 v=v(vbn)
lfixcm fixcm xcore.cmfb 1g

* trim array, selected side, code cleared; bits go to excb when selected, to exc when not
xtrim in exc excb sel selb b0 b1 b2 b3 b4 b5 b6 b7 b0b b1b b2b b3b b4b b5b b6b b7b vdrv 0 lilcap_trim_array
vinl in ref dc 0 ac 0
vexcl exc 0 dc 1 ac 0
vexcbl excb 0 dc 1 ac 0
vsel sel 0 2.8
vselb selb 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 0
vb7 b7 0 0
vb0b b0b 0 2.8
vb1b b1b 0 2.8
vb2b b2b 0 2.8
vb3b b3b 0 2.8
vb4b b4b 0 2.8
vb5b b5b 0 2.8
vb6b b6b 0 2.8
vb7b b7b 0 2.8

.nodeset v(vbn)=0.8

.control
let omega = 2*pi*100e3

* core: each node in turn, the current in every source
foreach node sp sn op on ap an
  alter @v{$node}[acmag] = 1
  ac lin 1 100k 100k
  foreach other sp sn op on ap an
    let c = -imag(i(v{$other}))/omega
    echo core_{$node}_{$other} = $&c
  end
  alter @v{$node}[acmag] = 0
end

* trim array: the capacitance from its input to exc and to excb, code cleared and then one bit at a time
foreach sel 1 0
  if $sel eq 1
    alter vsel dc = 2.8
    alter vselb dc = 0
  else
    alter vsel dc = 0
    alter vselb dc = 2.8
  end
  foreach drive exc excb in
    alter @v{$drive}l[acmag] = 1
    ac lin 1 100k 100k
    let c = imag(i(vinl))/omega
    echo trim_sel{$sel}_clear_{$drive} = $&c
    alter @v{$drive}l[acmag] = 0
  end
  foreach bit 0 1 2 3 4 5 6 7
    alter vb{$bit} dc = 2.8
    alter vb{$bit}b dc = 0
    foreach drive exc excb in
      alter @v{$drive}l[acmag] = 1
      ac lin 1 100k 100k
      let c = imag(i(vinl))/omega
      echo trim_sel{$sel}_bit{$bit}_{$drive} = $&c
      alter @v{$drive}l[acmag] = 0
    end
    alter vb{$bit} dc = 0
    alter vb{$bit}b dc = 2.8
  end
end
rusage
.endc
.end
