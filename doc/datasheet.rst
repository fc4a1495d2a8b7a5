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

Every figure below comes from the last whole run of ``make check`` (.ci/run in a fresh clone of main at 86c065f), in
the bench and at the corner named. The whole-circuit benches simulate the drawn core as extracted (capacitance only)
with the other blocks on the schematic; the block figures come from the schematic. None comes from the model, which
is not built yet. Corners: tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, MIM 1.1x), ff_hot (ff, 3.6 V, 85 C, MIM
0.9x), and the ``*_mim_typ`` corners, the same with typical MIM.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Specification
     - Figure
     - Bench, corner
   * - Gain at rest 0 and at rest +500 fF with its code
     - 15.52 to 16.48 mV/fF
     - 16.15 to 16.17 mV/fF; 16.145 to 16.178 over 8 mismatch samples
     - gain, tt and both ``*_mim_typ``
   * - Gain at the MIM extremes
     - reported
     - 14.69 mV/fF (ss_cold) to 17.95 mV/fF (ff_hot)
     - gain
   * - Nonlinearity, nine points over +-80 fF
     - at most 0.5 %FSO
     - 0.0016 %FSO at worst
     - linearity, ff_hot
   * - Offset before trim, rest -500, 0, +500 fF
     - reported
     - -162.6, 0.002 and +162.6 fF as read (clamped outputs at +-500 fF); -0.65 to +0.68 fF at rest 0 over the
       8 mismatch samples of the gain bench (mean of its +80 and -80 fF outputs)
     - trim, tt; gain, tt
   * - Residual offset after trim, rest -500, 0, +500 fF
     - at most 10 fF
     - 2.52 fF at worst (codes -99, 0, 100 at tt; -91, 0, 91 at ss_cold; -110, 0, 110 at ff_hot)
     - trim, tt
   * - Residual offset after trim under mismatch, rest +-500 fF
     - at most 10 fF
     - 2.71 fF at worst over 6 samples
     - trim, tt
   * - Main function: trim at +300 fF, then 0, +-80 fF
     - at most 12.4 fF
     - 0.80 fF (code 60) at tt, 0.87 fF at worst
     - function
   * - Supply current at 3.3 V
     - at most 160 uA
     - 105.7 uA
     - current, tt
   * - Settling after power-up
     - at most 200 us
     - 79.5 us at every corner
     - powerup
   * - OTA phase margin, phase 4, extracted core
     - at least 55 deg
     - 113.2 deg at worst
     - stability, ss_cold
   * - OTA phase margin, reset with 0.5 pF
     - at least 45 deg
     - 78.4 deg at worst
     - stability, ff_hot
   * - Common-mode loop margin, phases 4 and 3
     - at least 45 deg
     - 75.7 deg at worst
     - stability, ss_cold
   * - Drive rail loop margin
     - at least 45 deg
     - 81.3 deg at worst (0.2 V of headroom at VDD = 3.0 V)
     - stability, ss_cold
   * - Largest gate-oxide voltage of an hv MOS
     - at most 3.3 V
     - 3.10 V
     - stress, ff_hot
   * - Largest junction forward bias, supplies settled
     - at most 0.3 V
     - 0.26 V; 0.55 to 0.79 V during the supply ramp, at nanoamperes, reported
     - stress
   * - Largest drain-source voltage of an hv MOS
     - at most 3.3 V (the project's device-voltage row)
     - 3.59 V, not met: the amplifier's bottom source while the folding node rises to VDD in a search
     - stress, ff_hot

The gain sits about 1% above 16 mV/fF because the wiring of Cg's switched plate (about 41 fF a half to fixed nets in
the extraction) carries its charge into Cf together with Cg. The trim steps are 0.88 to 1.10 LSB over the MIM
corners, so the truncated residual can reach 3.0 fF at cap wcs. The noise and the dynamic range are not given yet:
the model is still to be built.

Area
----

The drawn core (amplifier, common-mode feedback, the 40-unit Cf and Cg array with its dummy ring, and the eight
switches that touch the summing nodes, the Cg plates and the outputs) measures 35,287 um2 in its bounding box
(lilcap_core configuration, last whole run). The other blocks are not drawn, so the macro's area is not given.

.. image:: lilcap_core.png
   :width: 600
