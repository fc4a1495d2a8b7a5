Lilcap datasheet
================

Lilcap reads a differential capacitive MEMS sensor and holds its capacitance change as a differential voltage of
16 mV/fF. A single fully differential folded-cascode OTA serves twice in each 20 us sample. In phase 2 it is a
charge amplifier: the excitation EXC steps by 2.0 V, a charge of 2 V x 2 dC lands on Cf = 1 pF, and the output
moves by 4 mV/fF. Cg (4 pF a side) samples that output. In phase 4 the same OTA moves the charge of Cg onto Cf,
a gain of Cg/Cf = 4. Phases 1 and 3 reset the OTA in unity gain, so its offset and low-frequency noise appear in
both phases and cancel, leaving the offset once. Full scale is +-80 fF, +-1.28 V differential.

A rest imbalance of the sensor of up to +-0.5 pF is cancelled by two capacitor arrays, one on each input, set by a
9-bit code (a sign and 8 bits of 5 fF of C+ - C- each). With TRIM asserted and the sensor at rest, the on-chip logic
finds the code by a binary search, one decision a sample, from a StrongARM comparator on the held output.

Operation
---------

The four phases come from the hub at the logic level, non-overlapping, each high for 4.6 us in its 5 us slot.

.. list-table::
   :header-rows: 1

   * - Phase
     - OTA
     - Switches closed
   * - 1
     - reset in unity gain
     - S_rst across Cf, S_in from the pads, EXC low
   * - 2
     - charge amplifier, Cf
     - S_in, S_cgo (Cg plate A to the output), EXC high from the phase-2 rise
   * - 3
     - reset in unity gain
     - S_rst; the pads are let go
   * - 4
     - gain stage, Cg/Cf = 4
     - S_cgi (Cg plate A to the summing node); the filter samples OUTP and OUTN
   * - gap after 4
     - holds its output
     - none; the comparator decides here while TRIM is high

The output is valid from 4 us into phase 4 to the end of the gap after it. The trim code, CODE_IN or the search's
own, changes only at a PH1 rise, inside the reset.

Trim
----

Hold the sensor at rest, keep CODE_IN at 0 and raise TRIM for at least 10 PH1 rises. The search takes one sample at
code 0 for the sign (COMP = 1, OUTP above OUTN, gives CODE[8] = 0 and drives the INP array in antiphase), then tries
the eight magnitude bits from the top, keeping each while COMP keeps its first value. DONE rises with the tenth PH1
rise after TRIM; CODE_OUT then holds the code. Apply it on CODE_IN and lower TRIM. DONE clears at the first PH1 rise
with TRIM low, and CODE_OUT is held until the next search, which needs TRIM low across at least one PH1 rise. The
search truncates, so the residual lies between 0 and one step on the side of the rest difference: 2.5 fF of dC,
and up to 3.0 fF at the step into the MSB with the MIM at its 1.1x corner, where the bits are 0.99 to 1.10 LSB
(trim_array block bench).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V
     - analog supply and ground
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - logic supply
   * - IBIAS
     - input
     - 10 uA
     - bias current, sunk by the macro
   * - VEXC
     - input
     - 2.0 V
     - excitation reference and reference of the drive rail
   * - EXC
     - output
     - 0 or VEXC
     - sensor common electrode
   * - INP, INN
     - input
     - near VDD/2
     - sensor electrodes
   * - OUTP, OUTN
     - output
     - VDD/2 +- 0.64 V
     - held output, 16 mV/fF differential
   * - PH1 to PH4, TRIM, RST_N
     - input
     - VDDD
     - phases, search request, logic reset (active low)
   * - CODE_IN[8:0]
     - input
     - VDDD
     - trim code in normal operation, bit 8 the sign
   * - CODE_OUT[8:0], DONE
     - output
     - VDDD
     - search result, held until the next search

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply VDD
     - 3.0 to 3.6 V
   * - Logic supply VDDD
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Bias current into IBIAS
     - 10 uA
   * - Excitation reference VEXC
     - 2.0 V, through at most 100 Ohm
   * - Sample rate
     - 50 kS/s: PH1 to PH4 non-overlapping, each high 4.6 us in its 5 us slot
   * - Sensor
     - 1 pF + rest/2 + dC on INP and 1 pF - rest/2 - dC on INN from EXC, rest up to +-0.5 pF, 3 pF to ground at each
       input, 4 pF on EXC
   * - Load
     - 2 pF per output, sampled in phase 4 and emptied in phase 2 (the next stage's filter); the comparator's input
   * - Logic inputs
     - TRIM, CODE_IN and the release of RST_N cross VDDD/2 between PH1 rises, at least 5 ns from PH1's crossing
       (the timing constraint of the flow); they come from the hub's logic, which also makes the phases
   * - Edge time of the logic inputs
     - at most 100 ns, 0 to 100% of VDDD, on PH1 to PH4, TRIM, RST_N and CODE_IN[8:0]
   * - Supply ramp
     - VDD, VDDD, VEXC and IBIAS together from 0 in 10 us to 1 ms, with RST_N pulsed once VDDD is up

The edge limit is shown on transistors by the function_slow_edges row at tt and by single runs at the typical-MIM
corners; the trim logic sees its inputs there through a threshold at VDDD/2. The flow times the logic with its
inputs driven by a kit buffer, whose timing tables stop at 2.5 ns of input transition, so the logic's own timing
with 100 ns edges rests on that threshold and was not analysed. Edges of 200 ns would make PH4's fall meet PH1's rise.

Output range and device voltages
--------------------------------

Full scale is +-0.64 V on each output around VDD/2. Beyond it, clamps inside the amplifier hold each output between
about 0.4 V (an NMOS one VGS below VBNC) and about 3.0 V (a PMOS in its own n-well, one weak-inversion VGS below the
2.8 V drive rail), so the saturated outputs of the first samples of a search keep every gate oxide within 3.3 V and
open no switch's n-well into the rail. The clamps leak under 1 nA at full scale. The amplifier's gain at +-0.64 V
is 77 dB or more at tt, ss_cold and ff_hot (ota block bench, one run a corner while the clamps were sized) and
73.6 dB at its worst crossing, ff_hot at 3.0 V (``make crossings``). Offset before trim at +-500 fF therefore reads about +-160 fF: that is
the clamped output, not the imbalance.

Characteristics
---------------

Every circuit figure comes from the last whole run of ``make check`` (.ci/run in a fresh clone of main, at 5a554a7),
in the bench and at the corner named. The whole-circuit benches simulate the drawn core as extracted (capacitance
only) with the other blocks on the schematic. The block benches use the schematic. The model's rows come from the
model bench, which builds the model from block simulations at the corner and runs the whole circuit on transistors
beside it. The logic rows come from Icarus and from the kit's OpenROAD flow. Corners: tt (3.3 V, 27 C), ss_cold (ss,
3.0 V, -40 C, MIM 1.1x), ff_hot (ff, 3.6 V, 85 C, MIM 0.9x), and the ``*_mim_typ`` corners, the same with typical
MIM. The table below is generated from that run (scripts/datasheet.py) and holds every row of the specification and
of the project, with the figure nearest its limit at each corner.

.. include:: rows.rst

The device_voltage row of the project is the one row not met. Its figure, 3.59 V at ff_hot, is the drain-source
voltage of the amplifier's bottom current source while its folding node rises to VDD in the saturated first samples of
a search. The kit rates drain-source voltage of a device that is off or saturated up to breakdown, and every gate
oxide stays within 3.3 V (gate_voltage row). The row is recorded as out of reach, with the records of its three
attempts in doc/attempts, and it stays on the pending list with its best figure.

Gain and the MIM corners
------------------------

At typical MIM the gain is 16.15 to 16.17 mV/fF at every MOS, supply and temperature corner, about 1% above 16 mV/fF
because the wiring of Cg's switched plate (about 41 fF a half to fixed nets in the extraction) carries its charge
into Cf with Cg's. Cf is on chip and the sensor is not, so the gain follows 1/Cf over the MIM corners: 14.90 mV/fF
at ss_cold (MIM 1.1x) and 17.67 mV/fF at ff_hot (0.9x) on transistors.

The fixed 1 pF section of each trim array cancels the sensor's own 1 pF of common-mode charge at typical MIM only.
At 1.1x it removes 0.2 pC more than the sensor brings, so the summing nodes fall by 28 mV in phase 2
(``summing_shift_mv`` of the model bench's transistor run at ss_cold) and the sensor sees an excitation step of
about 2.03 V. The benches' sensor is two capacitors whose charge follows v(EXC) - v(INP) at every instant, as a MEMS
die's does, so the transistor figures above hold this effect; the sensor bench checks that form against
1 pF +- (rest/2 + dC) with the input moving. The model, with the same sensor, gives 14.90 mV/fF at ss_cold and
17.68 mV/fF at ff_hot (model records, ``make records``).

.. figure:: gain_vs_dc.png

   Differential output against dC at rest 0 and code 0, model, at five corners (``make records``, revision
   8392964).

Linearity
---------

Over nine points the nonlinearity is at most 0.0016 %FSO on transistors (linearity bench). Over 161 points, 1 fF
apart across +-80 fF, the model gives 0.0006 to 0.0021 %FSO at the five corners, largest at -80 fF at every corner.
Over the range the amplifier's gain falls from 80.6 dB at zero output to 79.1 dB at +-1.28 V (tt, .dc sweep of the
extracted core in the model bench, whole run at 5a554a7).

.. figure:: nonlinearity.png

   Deviation from the least-squares line over 161 points, model, five corners (``make records``, revision 8392964).

Offset before and after trim
----------------------------

Before trim, with code 0, the output reads -162.6, 0.003 and +162.6 fF at rests of -500, 0 and +500 fF (trim bench,
tt, whole run at 5a554a7, extracted core). At +-500 fF the outputs are clamped, so these figures are the clamps and
not the imbalance, which is the rest difference itself (250 fF of dC). At rest 0 the circuit's own offset is -0.65 to
+0.68 fF over the 8 mismatch samples of the gain bench (``offset_ff``, the mean of its +80 and -80 fF outputs, same
run). After trim the residual is at most 2.49 fF at rests of -500, 0 and +500 fF at tt, ss_cold and ff_hot, and at
most 2.68 fF over the mismatch samples at +-500 fF (trim bench, same run). The search truncates, so the residual lies
between 0 and one step on the side of the rest.

.. figure:: trim_transfer.png

   Rest difference that each code cancels, all 512 codes, model at five corners (``make records``, revision
   8392964). The steps are 0.80 to 0.92 LSB of 5 fF at ff_hot (MIM 0.9x) and 1.08 to 1.19 LSB at ss_cold (1.1x),
   monotonic at every corner, and the range covers +-1167 fF or more.

Noise and dynamic range
-----------------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise is an estimate. For
each phase, .noise is run on the circuit held in that phase's configuration at its settled bias, and integrated from
33 kHz to 10 GHz on the quantity that the switch opening at the end of the phase freezes: the charge of each summing
node at the end of the resets of phases 1 and 3, plate A of Cg at the end of phase 2, and the output in phase 4.
Noise below 33 kHz is left out because the reset 5 us before each use subtracts it (the double-sampling filter passes
less than unity gain there). The model carries each frozen quantity through the four phases in charge to the output.
Each phase term holds the amplifier's noise and the switches' thermal noise. The phase-1 term, the largest, is split by
its sources from the spectrum of every source in its .noise: the switches gated by a phase (S_in, S_rst, the trim
arrays), the amplifier (the input pair, the folding sinks, the tail and the rest of the core) and the bias, which
adds nothing. The kT/C line is the held nodes' kT/C alone, worked out from their measured capacitances; it is not
a part of the phase-1 term and is not added again. Each sample's noise is taken as independent and white up to
25 kHz, so the noise in 400 Hz is the sample's times sqrt(400/25000). The resistors of the VCM divider make noise in
.noise: the VCM node reads 40 uV against a kT/C of 36 uV at tt. The figures of this section come from the model
bench of the whole run at 5a554a7, on the extracted core.

.. list-table::
   :header-rows: 1

   * - Term, uV rms differential at the output
     - tt
     - ss_cold
     - ff_hot
   * - Phase 1, summing-node charge at the end of the reset
     - 1078
     - 897
     - 1277
   * - of it, the switches
     - 830
     - 662
     - 989
   * - of it, the amplifier
     - 689
     - 605
     - 809
   * - Phase 2, plate A of Cg
     - 649
     - 525
     - 774
   * - Phase 3, summing-node charge at the end of the reset
     - 94
     - 79
     - 108
   * - Phase 4, output
     - 233
     - 195
     - 265
   * - kT/C of the held nodes alone
     - 976
     - 798
     - 1160
   * - One sample
     - 1283
     - 1060
     - 1521
   * - In 400 Hz
     - 162
     - 134
     - 192
   * - Dynamic range, +-1.28 V full-scale sine
     - 74.9 dB
     - 76.6 dB
     - 73.5 dB

Referred to the input, 162 uV in 400 Hz at 16.16 mV/fF is 10 aF rms. The reset of phase 1 dominates. Of its power,
S_in carries about 38% (the kT/C of the pad side, which S_in's resistance leaves on the pad and the summing node when
S_rst opens), S_rst 13% and the trim arrays 8%; the input pair carries 19% and the folding sinks 16%, nearly as much,
since their gm is close to the pair's (model bench, tt). The 76 dB stretch row needs that reset sample subtracted, a
mode this design does not have.

.. figure:: noise_terms.png

   Noise terms at tt, with the phase-1 term's parts, model bench (``make records``, revision 8392964).

Stability
---------

The phase-4 loop is opened at the amplifier's inputs and its gain is taken by double injection, with Cf, Cg, the
2 pF filter input, the comparator and the common-mode feedback in place, on the extracted core. It crosses 0 dB at
3.93 MHz with 121.5 degrees of margin at tt (113.2 at ss_cold, 123.9 at ff_hot). The margin is larger than a
two-pole loop gives because S_cgi's on-resistance in series with Cg puts a zero in the feedback, at 6.8 to 9.8 MHz (7.3 MHz at tt), just
above the crossover, which turns the phase back up before the output pole. Above the zero the loop gain stays a few
dB below 0 dB up to about 50 MHz. The margin is cross-checked against the loop gain that the closed loop implies:
a differential charge input into the summing nodes, once with the loop closed (H) and once with the amplifier dead
(H0), gives T = (H - H0)/(Hi - H), whose margin agrees with the double injection's within 0.13 degrees at the
three corners (phase_margin_crosscheck row, at most 1 degree).

.. figure:: loop_gain.png
   :width: 600

   Phase-4 loop gain, magnitude and phase, at tt, ss_cold and ff_hot, with each corner's crossover and the zero of
   S_cgi with Cg (stability bench, extracted core, drawn by scripts/loop_plot.py from the whole run at 5a554a7).

Logic
-----

The self-checking bench of lilcap_trim runs every rest of the model's comparator table (a 0.5 fF grid over
+-500 fF, the sign boundary, both sides of several code thresholds and rests past the range) through four
sequences: a search with TRIM raised at ten points inside a sample, RST_N during a search, TRIM dropped mid-search,
and a short TRIM glitch. The table comes from the model built at tt. The reset test drives every input to 0, 1, X or
Z before and during reset and counts unknown output bits after it. After the kit's OpenROAD flow the logic is routed
with no violation and timed at the slow and the fast corner with a 5% derate on cell and net delays.

Supply current and start-up
---------------------------

The supply current at 3.3 V, tt, is 105.7 uA in normal operation (current bench, four samples, whole run at 5a554a7,
extracted core). VDD, VDDD, VEXC and IBIAS may ramp together from 0 in 10 us to 1 ms, with RST_N pulsed once VDDD
is up. The output is within 32 mV of its final value and its common mode within 50 mV of VCM 79.5 us after the start
of a 10 us ramp (powerup bench) and 59.5 us after the end of a 100 us ramp (powerup_ramp bench), at tt, ss_cold and
ff_hot in the same run. After a 1 ms ramp it is settled at the first sample, 19.5 us after the end of the ramp, at
the three corners (``make ramps``, doc/ramps.rst). While VDDD is below about 0.7 V the level shifters start against
their inputs and load the drive rail, which sags by up to 0.8 V at ss_cold while VDD passes about 2 V (single runs
of the slow-ramp benches with the rail saved); they right themselves as VDDD rises, below the operating range.

Area
----

The drawn core (amplifier, common-mode feedback, the 40-unit Cf and Cg array with its dummy ring, and the eight
switches that touch the summing nodes, the Cg plates and the outputs) measures 35,287 um2 in its bounding box
(lilcap_core configuration, at 5a554a7). The rest of the macro is not drawn. Its area is estimated at 0.11 mm2 (110,600 um2,
scripts/area.py): the core as drawn, the logic as the flow placed it (9,866 um2 at 35% utilization, flow bench), the kit's
cells by their size, each MIM capacitor by its area and a fifth more, and every MOS and resistor by its area times
the ratio that the drawn core shows between its own area less its MIM and its devices (22). Of the estimate, 24,900 um2 are the MIM capacitors outside the core (most of them the drive rail's
20 pF and the VEXC and VCM decoupling), 40,400 um2 the MOS and resistors outside it, and 180 um2 the kit's cells.

.. figure:: lilcap_core.png
   :width: 600

   Layout of lilcap_core as drawn by layout/lilcap_core.py, pictured by layout/plot.py (``make plot``); the layout
   has not changed since the picture was made.

Comparison with the reference design
------------------------------------

The technique is that of Park et al., "Low Noise and Low Power IC Using Opamp Sharing Technique for Capacitive
Micro-Sensor Sensing Platform" (a Korean sensor journal, 2017; title in its own English), sections 2.1.2 and 2.1.3.
Its figures are measured on silicon in 0.18 um CMOS (section 3 and Table 1). Lilcap's come from simulation as named.

.. list-table::
   :header-rows: 1

   * - Figure
     - Park et al.
     - Lilcap
   * - Sensitivity
     - 2.5 mV/fF (section 3.2.1)
     - 16.16 mV/fF (gain bench, tt)
   * - Nonlinearity
     - 2.46 %FSO (section 3.2.1)
     - 0.0016 %FSO over 9 points (linearity bench), 0.0021 %FSO over 161 (model)
   * - Input-referred noise in 400 Hz
     - 0.164 aF rms (section 3.2.2)
     - 10 aF rms, an estimate (model, tt)
   * - Power at 3.3 V
     - 1.02 mW, 310 uA (section 4)
     - 0.35 mW, 105.7 uA (current bench, tt)
   * - Offset trim
     - 10-bit capacitor array of about 21 fF units, binary search, +-21 pF (sections 2.1.3 and 4)
     - 9-bit differential array of 2.5 fF units, binary search, +-1.27 pF of C+ - C- (model records)

The paper's noise comes from a spectrum analyser on silicon and Lilcap's from .noise, so the two are not measured
alike.
