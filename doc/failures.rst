Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and its fix. Figures come from the
schematic, in the block bench or whole-circuit bench named, at tt unless another corner is given.

Amplifier, common-mode feedback and bias
----------------------------------------

Open-loop operating point railed
   The first ota bench tied the sources of the Cc fixture to ground instead of putting them in series with the
   CMFB node, so CMFB floated and the outputs railed. Each source now sits between its 1 GH inductor and CMFB.

DC gain at the limit
   The gain was 71.5 dB at tt and 70.3 dB at ss_cold. A 1u/2u VBNC diode held the folding nodes at 0.25 V, so the
   bottom current sources had little output resistance. A 1u/10u diode at 2.5 uA lifts the folding nodes to
   0.47 to 0.54 V, and the gain to 80.6 dB (ota bench).

Bias over its current budget
   The first bias drew 22 uA from VDD, 32 uA with the input. The VBPC and VBNC branches were halved to 2.5 uA.

Start-up sources of the cmfb bench reversed
   They pulled the outputs to 0 V. Their sign was turned round.

Common-mode error from the CMFB switches
   Charge injection of the CMFB-side switches left a settled common-mode error of 15 mV. Two dummy switches on
   CMFB, gated by P1B and P3B, halve it to 8 mV (cmfb bench).

Cg plates started at VCM in the cmfb bench
   With the outputs 0.5 V higher, phase 2 put about 3.5 pC into VCM, which moved by 0.3 V and recovered with a time
   constant of about 4.5 us. The bench now starts those plates at the outputs through 1 TOhm.

ngspice control language in the ota bench
   Nested ``define`` macros made the commands after the operating point take 8 minutes; plain ``let`` lines
   replaced them. A ``foreach`` loop around ``alter @src[acmag]`` was followed by a failed operating point in the
   second .ac run, and explicit ``alter`` lines replaced it; the cause was not isolated. A ``define`` argument named
   ``c`` was read as the speed of light.

Drivers and drive rail
----------------------

Measure thresholds from parameters
   ``.param`` values are not seen inside ``.control``, so thresholds written as ``{vddd/2}`` failed in the
   level_shifter bench. They are read from saved vectors instead, and ``lt``/``gt`` replace ``<`` and ``>``, which
   ``let`` takes as redirection.

Slow recovery of the drive rail
   With the feedback-side drain of the error amplifier on a VDD diode and a 4:1 mirror, the loop had 240 kHz of
   bandwidth and a 2.5 pC burst took 1.43 us to recover. The feedback-side drain now draws from VDRV, which also
   biases the pass device (drive_rail bench).

Built-in offset of the drive rail
   The pair's halves carry equal currents at balance, but a 6:1 mirror gave the pass device six times the VEXC
   side's current while it only had to carry the feedback side's current, the divider and the load. The loop then
   steered about 80% of the tail into the feedback side, an offset of 80 mV at tt and 100 mV at ff_hot that a 1:2
   divider hid at tt, and little steering range was left. The mirror is now 2:1, near 1 + 2 (divider + load)/tail,
   which balances the pair (offset under 2 mV, drive_rail bench with the real lilcap_bias); the divider is back to
   1.1:2, and a wider pair (40u/1u) keeps the 500 kHz crossover. The rail now sources at most about 10 uA.

Comparator latch at its midpoint
   In the stability bench the comparator is not clocked, and the operating point left its SR latch at the unstable
   midpoint (Q = QB = 0.94 V), where it draws about 30 uA from VDRV. With the old drive rail this cut off the
   feedback side and the loop gain read -33 dB at ff_hot; with the new rail, whose limit is about 10 uA, VDRV fell
   to 1.9 V at tt. The latch is now a three-input NOR that EN clears, so it rests at COMP = 0 whenever the
   comparator is idle, and the drive rail regulates at tt and ff_hot (stability bench).

Level shifter outputs outside the rails
   The device_voltage row read 3.84 V at ff_hot. The output inverters (PMOS 0.6u/1.5u, NMOS 0.5u/4u) were so weak
   that the edge of their own gate pulled the output up to 0.7 V below VSS before it rose. Short devices (1.5u/0.6u
   and 1u/0.6u) hold the output while the other side turns on: 3.59 V. The keepers (0.5u/2u) then coupled the low
   side of the latch 0.4 V below VSS when the other side fell; 0.5u/0.6u keepers remove it: 3.58 V (stress bench).

No crossover in dropout
   At ss_cold (3.0 V) the rail is in dropout by design and its loop gain stays below 0 dB, so the bench found no
   unity crossing. The bench now says so instead of printing a margin, and the row is on the pending list.

Excitation driver stalled the whole-circuit transient
   With the pull-up n-wells on VEXC, every whole-circuit transient stopped with 'timestep too small' at the VEXC
   node at the first phase edge (4.6 us), at reltol 1e-4 and 1e-3, with gear and with trapezoidal integration, and
   with VEXC fed without its 100 Ohm. With the n-wells on VDRV the run goes on. The cause inside the device model
   was not found. The pull-up now sees 1.1 V of back bias and settles EXC to 1 mV in 243 ns instead of 148 ns
   (exc_driver bench).

Comparator, trim array and logic
--------------------------------

Comparator hysteresis
   A NAND SR latch sat directly on the StrongARM outputs, and its gate load on each side depended on the state it
   held, so decisions at +-1 mV and +-10 mV repeated the previous one. Inverter buffers on both outputs now feed a
   NOR SR latch (comparator bench).

Logic clocked twice a PH1 rise
   With adc_bridge thresholds of 0.3 and 0.7 of VDDD, the bridge gives x between them, so every PH1 rise went
   0-x-1, two rising edges. The code-0 sample was skipped and DONE rose after 5 rises. Both thresholds are VDDD/2
   in every bench.

Reset never applied in Icarus
   An RST_N that starts low gives no falling edge, so the asynchronous reset never ran. Every bench drives RST_N
   high, then low for 1 us, then high.

Charge measured by integration
   ``meas integ`` of a source current was about 0.2% off (997.9 fF for 1000 fF). An F source into 1 pF gives the
   exact charge in the trim_array bench.

Code changed outside reset
   The first logic switched ``code`` to CODE_IN at once when TRIM fell, so the trim arrays could step in phase 2.
   TRIM and CODE_IN are now registered on PH1, so the code moves only at a PH1 rise, inside reset.

Whole circuit
-------------

Behavioural sensor capacitor
   A sensor written as C = 1 pF + v(rest)/2 + v(dC) fF made the transient operating point fail: the internal
   branch currents of the behavioural capacitors reached 1e11 A. The change now rides on a 100 fF capacitor driven
   at v(exc) (rest/2 + dC)/100 fF, which moves the same charge at each EXC edge.

Operating point with open plates
   Newton, gmin stepping and source stepping all failed on the whole circuit. The smallest failing case is one
   transmission gate, off, in front of a capacitor: the plate has no DC path but leakage. Every node now has 1 TOhm
   to ground (the rshunt option), which leaks under 2 pA, and the operating point converges in 6 s.

Inductors of the DC-point fixture in a transient
   With the 1 GH inductors of the plan in place, the transient stopped with 'timestep too small' at the first
   phase edge (at the bias replica node); without them it ran. In the transient benches the fixture is a set of
   ideal switches that are closed for the operating point and open 2 ns into the run. The stability bench keeps
   the inductors, since an .ac analysis has no time step.

Cg plate A at 0 V in the first sample
   Plate A floats in phase 1, and the operating point left it near 0 V. At the first phase 2 the plates were
   switched to the outputs at 1.65 V, about 13 pC went into VCM, VCM jumped to 2.7 V and recovered in about 5 us,
   and the phase-2 refresh took the wrong VCM: the output common mode stayed 110 mV high for two samples. The
   fixture now holds plate A and the filter inputs at VCM for the operating point.

Powerup stalled during the ramp
   At reltol 1e-3 the powerup run stopped with 'timestep too small' 5.8 us into the ramp, as a latch flipped on a
   1.45 V drive rail. The powerup deck sets reltol 1e-4, with which the ramp and the samples run.

Device voltage above 3.3 V at ff_hot
   Three attempts are recorded above (3.84, 3.59 and 3.58 V; 3.54 V with the later drive rail). What is left has
   three causes. The search saturates the OTA outputs to 3.44 V at VDD = 3.6 V, so each output switch, off with its
   gate at 0 V, or on with its PMOS gate at 0 V, has 3.44 V across its gate. The skewed inverters of the EXC driver
   (NMOS 0.5u/2u) and the SR latch of the comparator ring up to 0.45 V outside the rails at their edges, the same
   coupling that the level shifters had. The row stays pending. The outputs need a swing limit above the +-0.64 V
   of full scale, or switches that take the full supply, and the EXC driver's sensing inverters need short devices.
