Design failures
===============

Each entry is a failure met while the circuit was built, with its cause and its fix. Figures come from the
schematic, in the block bench or whole-circuit bench named, at tt unless another corner is given; those of the
sections on the core layout and the model come from the extracted core with the other blocks on the schematic where
they say so, and the last section says its own.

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

Corners, clamps and junctions
-----------------------------

First output clamp leaked at full scale
   The first high clamp (reference 2u/1u at 1.2 uA, clamp 16u/1u) sank 42 nA at 2.44 V, the top of the full-scale
   swing at ff_hot, and the amplifier's gain at +-0.64 V fell from 79.7 dB to 53.1 dB (ota bench, ff_hot). A wide,
   starved reference (8u/1u at 0.3 uA) lifts VCLH by about 0.2 V. The clamp (32u/1u) now sinks the 15 uA load at
   VDRV + 0.2 V and leaks 0.9 nA at 2.44 V; the gain at +-0.64 V is at least 77.4 dB at every corner.

Stability bench on a false operating point
   With the loop opened in the core, Newton ended on a point with VBN at -0.84 V and the drive rail at 0.65 V
   (cm_error_mv 341 at tt). Removing the drive rail, the comparator or the trim arrays each gave the right point,
   so the circuit has no such state of its own. ``.nodeset v(vbn)=0.8`` gives the right point at every corner,
   and the project's row stability_operating_point (cm_error_mv at most 20) fails a run that lands elsewhere.

Inner node of the EXC driver's nand at -0.4 V
   The series NMOS of each pull-up nand had its interlock input at the bottom. When that input fell with the top
   device off, the inner node floated at 0 V and was pulled to -0.40 V (junction_forward_v 0.40 V, stress bench,
   ff_hot). The interlock input is now on top, so the inner node sits high when it falls.

Sense nodes of the EXC driver outside the rails
   The weak sensing inverters (0.5u/2u) were kicked 0.50 V above VDRV and 0.49 V below VSS by the edges of the
   output gates they watch (gate_max_v 3.29 V, junction_forward_v 0.50 V, stress bench, ff_hot). 25 fF on each of
   the four sense nodes keeps them inside: 3.09 V and 0.39 V after this fix, the rest being the comparator.

Comparator nodes outside the rails
   The fast clock edge kicked the precharged StrongARM nodes 0.39 V above VDRV, COMP was kicked 0.46 V below VSS by
   the 2.8 V edges of QB with only a logic input as its load, and the inner nodes of the nor latch's PMOS stacks rose
   0.44 V above VDRV when the input beside them turned off (stress bench, ff_hot, tt and ss_cold). A weak clock
   inverter alone (1u/2u) stopped the kicks but let the kickback flip the +-1 mV decisions of the comparator bench
   at tt (6 of 8). The clock inverter is now 1u/0.6u and 0.5u/0.6u into 25 fF, COMP carries 25 fF, the stack inputs
   are reordered so that the inner node is low when the input beside it rises, and the inner nodes and the latch
   outputs carry 10 fF each: junction_forward_v 0.20 to 0.27 V, 8 of 8 decisions at every corner.

Junctions during the supply ramp
   While VDD ramps, OUTP follows it before the drive rail has started, and the reset switch's drain is 0.55 to
   0.79 V above its n-well on VDRV (stress bench, ff_hot and ss_cold), at nanoamperes. The junction row is judged
   from 12 us, once the supplies and the rail have settled; the ramp's figure is printed apart as
   junction_forward_ramp_v and reported in the datasheet.

Trim array of unit capacitors
   Bits of 2^k units of 2.5 fF gave code steps of exactly 1 LSB, but with 256 unit MIMs on each floating pad the
   stability bench's transient operating point failed at ff_hot, taking its four rows with it. The array keeps one
   rectangle a bit; its steps are 0.88 to 1.01 LSB at cap bcs and 0.99 to 1.10 LSB at cap wcs, within the 2 LSB
   that the search tolerates (trim_array bench).

Comparator bench at a crossing
   With the 25 fF clock load, the comparator bench stopped with 'timestep too small' at a clock edge at
   ff_hot_3v0 (``make crossings``), also with the edges on the 2^-40 s grid. At reltol 1e-4 it runs, with 8 of 8
   decisions at every crossing.

Stale drive-rail pin in the cmfb bench
   When the OTA gained its VDRV pin, the cmfb bench left it on an undefined node and the common-mode error stuck at
   -851 mV. The pin is on the bench's rail, and the bench runs at reltol 1e-4, without which it stopped with
   'timestep too small' at 5.13 us.

Device voltage above 3.3 V at ff_hot, fourth reading
   With the clamps, the gate oxides are within 3.3 V (gate_voltage row), but the drain-source figure is 3.59 V:
   the amplifier's bottom source (xota M10, the extracted core's x55) has its drain on the folding node, which
   rises to VDD while the input pair is steered hard in the first samples of a search. The kit rates drain-source
   voltage up to breakdown, the device_voltage row still counts it, and it stays pending.

Simulation time
---------------

Breakpoints a few ulps early
   At step limits of 25 to 200 ns every trim and function run stopped with 'timestep too small' at 135 us, the PH4
   rise of the seventh sample, whatever the integration method, reltol, solver or trtol, and with the logic
   replaced by fixed sources. ngspice reached that edge by adding periods in decimal, so its breakpoint came two
   floating-point units early; the sources then placed themselves in the previous period, nothing marked the end of
   the 2 ns edge, and the next step crossed the whole edge and diverged. Every bench edge time is now a whole number
   of 2^-40 s, so the sums are exact, and the benches run with a 500 ns step limit at the same figures as at 10 ns.

Slew recovery with a loose trtol
   With trtol 7 and a 1 us step limit the trim bench stopped at 95.09 us as the folding node recovered from slewing,
   and one tie in the search flipped at 100 ns. trtol stays at 1.

Edges of 20 ns and slower
   With the logic inputs' edges at 20 to 100 ns every function run stopped with 'timestep too small' inside a logic
   edge within its first 42 us (six edge times at tt), with the input still at 0.2 to 0.55 V and nothing switched;
   with the logic replaced by fixed sources it still stopped. ngspice had doubled its step along the ramp, where no
   charge bends until the kit buffer and inverter switch, so the failing step was the first to carry the input past
   their switching level and held the whole flip of the input cells, the level shifter and what it drives, and every
   shorter retry failed as well. The integration method, itl4, cshunt, chgtol, trtol 1000 and a 5 ns step limit did
   not help; reltol 1e-4 and trtol 0.1 left failures at tt, and trtol 0.03 at ss_cold_mim_typ. trtol 0.01 ran every
   case, at about four times the CPU of a 2 ns run (780 CPU s at tt), which put the whole CI past its 30 minutes
   (1896 s). Every logic edge of the benches now has a breakpoint at VDDD/2 instead (each phase is two half-swing
   sources in series), so the step restarts small where the cells switch: the function bench passes at 20, 100 and
   150 ns at tt (0.81 fF, about 200 CPU s, as with 2 ns edges) and at 100 ns at ss_cold_mim_typ (0.85 fF) and
   ff_hot_mim_typ (3.24 fF, as with 2 ns edges). The level shifter with its kit buffer and inverter
   switches cleanly with 300 ns edges at tt, ss_cold and ff_hot (IN and INB never both past VDDD/2 for more than
   1 ns, delay at most 8.1 ns at ss_cold), so the circuit was not changed.

Core layout
-----------

Coupling between the plates of the kit's MIM cell
   With the kit's cmim cell, Magic extracted 0.94 fF between the plates of each unit outside the device, so the
   four Cf units alone gave 2 C(SP-OUTP) of about 7.6 fF. The units are drawn from plain shapes with the same MIM
   area and Metal5 rim, and TopMetal1 covers only the middle of the top plate: 0.02 fF a unit.

Summing-node via off centre
   A TopVia2 3.5 um from the centre of a Cf unit cost 0.34 fF; at the centre it costs 0.03 fF.

Switch bands side by side
   With the two sides of each switch on Metal2 bands 0.3 um apart, the switch column alone gave C(SP-OUTP) 3.13 fF
   and C(SP-AP) and C(AP-OUTP) 1.01 fF each, 13.1 fF for the weighted sum of a half. Bands above and below the
   devices, 3.2 um apart, bring the halves to 4.09 and 3.89 fF.

Plate-A wiring over the dummy ring
   Plate A ran on TopMetal2 buses over the dummy ring's Metal5 and on TopMetal1 straps along each column. AP had
   80 fF to fixed nets and AN 67 fF; since plate A carries that charge into Cf with Cg's, the gain read 16.31 mV/fF
   at tt (gain bench, extracted core). Plate A now runs as one TopMetal2 chain a half in each pair of Cg rows,
   landing in the column gaps: 40 and 39 fF, and the gain reads 16.16 mV/fF. AP and AN were 13 fF apart before and
   1 fF after.

TopVia2 over a MIM
   Chains first landed on pads over the top plates; each TopVia2 there read 0.3 fF to the bottom plate (VCM), about
   5 fF a half. The landings sit in the column gaps.

Control lines side by side
   The eight phase lines ran 0.3 um apart across the core and up each switch column, 70 fF between neighbours. A
   rising P1 kicked P1B, still held high by its shifter, 0.43 V above VDRV (junction_forward_v, stress bench, every
   corner). A VSS shield between every two lines brings the coupling under 1.5 fF and the figure to 0.20 to 0.26 V.
   The core is 7 um wider for it.

Stability step with the chained plate A
   The step of the stability bench stopped at its first time point at IBIAS at tt, with the 1 GH fixture inductors
   in place. It runs at reltol 1e-4.

Model
-----

Noise held by the phase-1 reset
   The model bench first took the noise that the phase-1 reset leaves as .noise of v(sp) - v(sn). That counts S_in's
   thermal noise, which only moves charge between the pad and the summing node, inside the charge that the reset
   freezes: 160 uV held, 4.4 mV at the output, 64 dB (tt, schematic core). The held quantity is now the frozen
   charge of pad, summing node and Cf over their capacitance, weighted from the model's capacitance matrix: 40 uV
   held, 74.9 dB on the schematic core and 74.8 dB on the extracted core (model bench, whole run at 3178f76).

Model agreement at the MIM corners
   With a capacitor for a sensor the model read 14.90 and 17.68 mV/fF at ss_cold and ff_hot against 14.69 and
   17.95 on transistors, 1.4% and 1.5% apart, past the 1% row (model bench by ``signoff sim``, extracted core). The
   summing nodes do move by 28 mV at ss_cold in the transistor run (``summing_shift_mv``, whole run at 3178f76),
   as the model says, but the testbench's sensor moves its change from a source and ignores them.
   The model now carries the testbench's sensor for the agreement (0.03% at worst) and keeps the capacitor for the
   records and the datasheet.

Excitation swap as the model's planted fault
   Swapping EXC and EXCB on the INN trim array saturates both outputs, and the transistor run of the model bench
   had not ended after 10 minutes at tt. The planted fault of the model is S_in reset by PH2, which loses the sensor
   charge without saturating anything: gain_agreement_pct reads about 1.5e7 % and the run takes about 2 minutes.

Comparator table at the MIM corners
   The table's search for each code's threshold looked within 40 fF of the nominal 5 fF a step, and missed code 97
   at ss_cold, where a step is 10% larger. It now looks within a fifth of the nominal rest and 40 fF either side.

Sensor, supply ramps, logic edges and checks
--------------------------------------------

The figures of this section come from ``signoff sim`` runs of one bench at one corner, on the extracted core with the
other blocks on the schematic, unless a section says otherwise.

Testbench sensor blind to the summing nodes
   The benches moved the sensor's change through 100 fF from a source at v(exc) (rest/2 + dC)/100 fF, so the charge
   of the change did not follow v(exc) - v(inp). At the MIM corners the fixed 1 pF sections leave 0.2 pC of common-mode
   charge, the summing nodes move by about 28 mV in phase 2, and a real sensor sees that, so the gain bench read
   14.69 and 17.95 mV/fF at ss_cold and ff_hot where a capacitor gives 14.90 and 17.68. The source now holds the far
   plate of the 100 fF at v(inp) + (v(exc) - v(inp)) x/100 fF, so its charge is x (v(exc) - v(inp)) at every instant:
   14.90 and 17.67 mV/fF on transistors, and the model agrees within 0.02% at tt, ss_cold and ff_hot with the
   capacitor sensor alone (gain and model benches). The sensor bench checks the form against 1 pF +- (rest/2 + dC)
   with the input moving.

Stall during slow supply ramps
   With the supplies ramped in 100 us the whole-circuit run stopped with 'timestep too small' at 43.9 us at ss_cold
   (VDD 1.32 V, drive rail 1.19 V; 43.8 us on the schematic), and with a 1 ms ramp at 281.9 us at tt (VDD 0.93 V).
   Up to the stop every node moved under 0.8 V/us and nothing rang, ngspice's debug output showed the stalled
   solution as NaN, and no step limit, integration method, gmin, itl4, cshunt or pivot setting, and no single block
   made ideal, moved the stop, while any change of the step sequence did. The code and TRIM shifters were resolving
   their latches there. Their latch nodes hold a few fC, less than the default chgtol of 1e-14 C from which the
   truncation-error control scales, so the step doubled from 1.3 ns to 45 ns while they resolved until a Newton
   iteration ended on NaN, and every shorter retry started from it. The slow-ramp benches run at chgtol 1e-15 C:
   59.5 us after the end of a 100 us ramp and 19.5 us after a 1 ms ramp at tt, ss_cold and ff_hot. rshunt 1e10 also
   ran, but moved the output common mode by 122 mV, so it was not used. The earlier note that the first circuit
   passed the 100 us case was not reproduced: every commit tried stalls at the bench's 500 ns step limit.

Level shifters against their inputs during a slow ramp
   While VDDD is below about 0.7 V the shifters' inputs cannot pull either side down, so each latch resolves on the
   rising drive rail by its own imbalance, most of them against their inputs, and draws about 1.7 uA while the input
   stage fights it. With the rest of the rail's load this sags VDRV by 0.78 V at ss_cold (0.20 V at tt, 0.12 V at
   ff_hot) with a 100 us ramp, near VDD = 2.0 V. Every shifter rights itself as VDDD rises and the rail recovers
   before VDD reaches the operating range, so the circuit was left as it is; the datasheet states it.

Phase-1 noise named as the reset's kT/C
   The model and the datasheet called the 983 uV of kT/C worked out from the held nodes' capacitances the reset's
   share of the phase-1 term, which left the amplifier under half of it. That figure is the held nodes' kT/C alone,
   and not the switches' part of .noise. The phase-1 .noise now writes the spectrum of every source, and the model
   groups them: at tt 830 uV from the switches gated by a phase (S_in 38% of the power, S_rst 13%, the trim arrays
   8%) and 689 uV from the amplifier (input pair 19%, folding sinks 16%, tail 5%), of 1078 uV (model bench, tt).

Charge-step cross-check measured nothing
   The stability bench turned the overshoot of a 10 mV charge step through 10 fF into a second-order margin. At tt
   the step moved the differential output by 0.20 mV, and its printed 0.13% overshoot, 0.26 uV, was below ngspice's
   1 uV absolute tolerance and equal to the output's drift with no step, since the transient started off the
   operating point; at ss_cold and ff_hot it printed 0%. It could not fail. The cross-check is now the loop gain that
   a closed-loop .ac and the same run with the amplifier dead imply, T = (H - H0)/(Hi - H), whose margin agrees with
   the double injection's within 0.13 deg at tt, ss_cold and ff_hot and moves with it when a 10 pF load is added
   (stability bench, extracted core).
