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
search truncates, so the residual lies between 0 and one step (2.5 fF of dC, 2.75 fF with the MIM at its 1.1x
corner) on the side of the rest difference.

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

Characteristics
---------------

Every figure below comes from the schematic, simulated in ngspice with the kit's models in the last whole run of
``make check`` (.ci/run in a fresh clone), in the bench and at the corner named; none comes from an extracted layout
or from the model, which do not exist yet. Corners: tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, MIM 1.1x), ff_hot
(ff, 3.6 V, 85 C, MIM 0.9x), and the ``*_mim_typ`` corners, the same with typical MIM.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Specification
     - Figure
     - Bench, corner
   * - Gain at rest 0 and at rest +500 fF with code 100
     - 15.52 to 16.48 mV/fF
     - 16.01 mV/fF
     - gain, tt
   * - Nonlinearity, nine points over +-80 fF
     - at most 0.5 %FSO
     - 0.0008 %FSO
     - linearity, tt
   * - Residual offset after trim, rest -500, 0, +500 fF
     - at most 10 fF
     - 2.50 fF (codes 355, 0, 100)
     - trim, tt
   * - Offset before trim, rest +-500 fF
     - reported
     - the output saturates: +-202 fF as read
     - trim, tt
   * - Main function: trim at +300 fF, then 0, +-80 fF
     - at most 12.4 fF
     - 0.045 fF (code 60)
     - function, tt
   * - Supply current at 3.3 V
     - at most 160 uA
     - 105 uA
     - current, tt
   * - Settling after power-up
     - at most 200 us
     - 79.5 us (to one 20 us sample)
     - powerup, tt
   * - OTA phase margin, phase 4
     - at least 55 deg
     - 107.0 deg
     - stability, tt
   * - OTA phase margin, reset with 0.5 pF
     - at least 45 deg
     - 75.4 deg
     - stability, tt
   * - Common-mode loop margin, phases 4 and 3
     - at least 45 deg
     - 67.9 deg
     - stability, tt
   * - Drive rail loop margin
     - at least 45 deg
     - 83.6 deg at tt, 85.3 deg at ff_hot; none in dropout at 3.0 V
     - stability
   * - Largest voltage across an hv MOS
     - at most 3.3 V
     - 3.54 V, not met
     - stress, ff_hot

The gain's spread over the MIM corners, the figures at every corner and under mismatch are in the table that
``make check`` leaves in build/signoff/lilcap/spec/table.md. The noise, the dynamic range, the model and the area
are not given yet: the model and the layout are still to be built.
