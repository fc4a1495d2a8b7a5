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
   biases the pass device: 500 kHz, 0.62 us, same supply current (drive_rail bench).

Low loop gain of the drive rail
   DC loop gain was 10 to 17 dB and VDRV 3.15 to 3.2 V, since the pass device was in triode at VDD = 3.3 V, pushed
   there by the offset of the unbalanced pair. The divider was set to 1:2 and the pass and mirror widened: 25.9 dB
   of loop gain, 30 mV of dropout at 3.0 V.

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

Per-side inductors of the plan's fixture
   One inductor in series with V(VCM) - V(VBN) across each Cc pins both outputs to the CMFB node, and so pins the
   differential output as well. Under any offset a DC current flows in those inductors, and a 1 GH inductor
   carries it on through the transient (about 0.75 uA for 3 mV of offset, which ramps Cf by volts a sample). The
   fixture holds CMFB at the output common mode less V(VCM) - V(VBN), one element for both sides.

Cg plate A at 0 V in the first sample
   Plate A floats in phase 1, and the operating point left it near 0 V. At the first phase 2 the plates were
   switched to the outputs at 1.65 V, about 13 pC went into VCM, VCM jumped to 2.7 V and recovered in about 5 us,
   and the phase-2 refresh took the wrong VCM: the output common mode stayed 110 mV high for two samples. The
   fixture now holds plate A and the filter inputs at VCM for the operating point.
