Crossing corners
================

The configured corners pair slow MOS with the low supply, cold and the worst-case passives (ss_cold), and fast MOS
with the high supply, hot and the best-case passives (ff_hot). A block can fail where these extremes cross instead,
for example a slow switch at the high supply, where VCM = 1.8 V sits in the weakest part of its conduction range.
Before the corners are taken as closed, every block bench is run once at the four crossings below.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - MOS
     - VDD
     - Temperature
     - Resistors and MIM
     - HBT
     - VDDD
   * - ss_cold_3v6
     - ss
     - 3.6 V
     - -40 C
     - wcs
     - wcs
     - 1.08 V
   * - ff_hot_3v0
     - ff
     - 3.0 V
     - 85 C
     - bcs
     - bcs
     - 1.32 V
   * - ss_cold_bcs
     - ss
     - 3.0 V
     - -40 C
     - bcs
     - wcs
     - 1.08 V
   * - ff_hot_wcs
     - ff
     - 3.6 V
     - 85 C
     - wcs
     - bcs
     - 1.32 V

Running the crossings
---------------------

The corners are defined in crossings/lilcap_crossings.toml, which includes signoff/lilcap.toml and adds only the
four corners. CI runs ``signoff run`` on ``signoff/*.toml`` alone and never reads this file. To rerun every
crossing:

.. code-block:: sh

   make crossings

The target netlists the schematics, checks the configuration with ``signoff validate`` and runs each block bench
once at each crossing, one run at a time. The comparator offset is taken from 20 mismatch samples at each crossing.
A whole run takes about 45 minutes. The figures of each run are printed and kept in build/crossings/BENCH.CORNER.log,
with the decks and ngspice logs under build/crossings/BENCH.CORNER/. A run that fails makes the target fail once the
other runs have finished.

The tgate, level_shifter and exc_driver benches take VDRV from a 2.8 V source and load ideal capacitors, so their
figures move with the MOS corner, temperature and VDDD only. The comparator benches also take their input common
mode from VDD/2. The drive_rail bench shows that VDRV itself stays between 2.79 and 2.81 V at every crossing.

Budgets
-------

Each run is judged against the budgets of the Lilcap architecture ("Blocks" and "Budgets").

.. list-table:: Budgets applied
   :header-rows: 1

   * - Block
     - Bench
     - Budget
   * - lilcap_tgate
     - tgate
     - conducts at every level of the held output range, 0.86 to 2.44 V, with no dead zone
   * - lilcap_ota
     - ota
     - DC gain at least 70 dB at zero output and 64 dB at +-0.64 V, input-pair gm at least 250 uS, at most 85 uA,
       phase margin at least 55 degrees in phase 4 and 45 degrees in reset and for the common mode
   * - lilcap_cmfb
     - cmfb
     - common-mode error within 50 mV after the 10 samples that the powerup row allows (0.44 of the error left
       after each sample is planned)
   * - lilcap_bias
     - bias
     - at most 30 uA with the 10 uA input, VCM = VDD/2
   * - lilcap_level_shifter
     - level_shifter
     - delay at most 100 ns, SR form holds its state
   * - lilcap_drive_rail
     - drive_rail
     - VDRV = 2.8 V and at most 2.9 V, at least 150 mV below VDD = 3.0 V, at most 8 uA, phase margin at least
       45 degrees
   * - lilcap_exc_driver
     - exc_driver
     - EXC and EXCB settle to 1 mV within 1 us
   * - lilcap_trim_array
     - trim_array
     - every code step of the 8-bit magnitude within 2 LSB
   * - lilcap_comparator
     - comparator, comparator_offset
     - every decision right at +-1 mV, input offset sigma at most 10 mV
   * - lilcap_trim
     - cosim
     - no failed check

The cmfb figure "a sample" is the ratio of the errors after the fourth and the first sample, to the power of 1/3,
because the bench starts inside phase 1 and its first sample corrects little.

Results
-------

The table comes from the last ``make crossings`` on the present circuit. In that run the comparator bench stopped
with 'timestep too small' at a clock edge at ff_hot_3v0, after its clock node gained its 25 fF load; both
comparator benches now run at reltol 1e-4, and their rows come from rerunning them at the four crossings.

Every block meets its budget at every crossing. The common-mode loop is slowest at ss_cold_3v6, where 0.52 of the
error is left after each sample, against 0.44 planned and 0.50 at ss_cold. Its error is still under 3 mV after 10
samples. The switch resistance peaks at 9.7 kOhm at 1.78 V at the slow corners, close to VCM at VDD = 3.6 V, so
the reset and summing-node switches are at their weakest there. With the 5.7 pF of a pad this is a time constant of
55 ns.

The trim array's steps follow its MIM corner alone. At wcs the step into the MSB is 1.10 LSB, so the truncated
residual can reach 3.0 fF of dC, 0.27 fF above the 2.75 fF that the residual-offset budget gives quantisation.

.. list-table:: Block benches at the crossings (make crossings, schematic)
   :header-rows: 1

   * - Block
     - Bench
     - Corner
     - Figures
     - Verdict
   * - lilcap_tgate
     - tgate
     - ss_cold_3v6
     - 3.56 kOhm at 1.5 V, largest 9.67 kOhm at 1.78 V, injection -2.43 to 1.21 fC
     - met
   * - lilcap_tgate
     - tgate
     - ff_hot_3v0
     - 3.79 kOhm at 1.5 V, largest 7.37 kOhm at 1.93 V, injection -2.93 to 1.81 fC
     - met
   * - lilcap_tgate
     - tgate
     - ss_cold_bcs
     - 3.56 kOhm at 1.5 V, largest 9.67 kOhm at 1.78 V, injection -2.43 to 1.21 fC
     - met
   * - lilcap_tgate
     - tgate
     - ff_hot_wcs
     - 3.79 kOhm at 1.5 V, largest 7.37 kOhm at 1.93 V, injection -2.93 to 1.81 fC
     - met
   * - lilcap_ota
     - ota
     - ss_cold_3v6
     - 80.7 dB, 79.2 dB at +-0.64 V, gm 407 uS, 81.7 uA, margins 104.9, 72.1 (reset) and 72.3 (CM) degrees
     - met
   * - lilcap_ota
     - ota
     - ff_hot_3v0
     - 80.2 dB, 73.6 dB at +-0.64 V, gm 325 uS, 81.4 uA, margins 99.9, 76.0 (reset) and 71.9 (CM) degrees
     - met
   * - lilcap_ota
     - ota
     - ss_cold_bcs
     - 79.9 dB, 78.0 dB at +-0.64 V, gm 404 uS, 80.9 uA, margins 102.5, 74.1 (reset) and 71.3 (CM) degrees
     - met
   * - lilcap_ota
     - ota
     - ff_hot_wcs
     - 81.1 dB, 77.4 dB at +-0.64 V, gm 328 uS, 82.0 uA, margins 101.8, 75.7 (reset) and 72.0 (CM) degrees
     - met
   * - lilcap_cmfb
     - cmfb
     - ss_cold_3v6
     - from 500 mV: 521, 72.6 and 2.7 mV after 1, 4 and 10 samples, 0.52 a sample
     - met, slower than the 0.44 planned
   * - lilcap_cmfb
     - cmfb
     - ff_hot_3v0
     - from 500 mV: 407, 35.0 and 7.2 mV after 1, 4 and 10 samples, 0.44 a sample
     - met
   * - lilcap_cmfb
     - cmfb
     - ss_cold_bcs
     - from 499 mV: 458, 37.6 and 5.6 mV after 1, 4 and 10 samples, 0.43 a sample
     - met
   * - lilcap_cmfb
     - cmfb
     - ff_hot_wcs
     - from 500 mV: 497, 47.2 and 4.5 mV after 1, 4 and 10 samples, 0.46 a sample
     - met, slower than the 0.44 planned
   * - lilcap_bias
     - bias
     - ss_cold_3v6
     - 26.8 uA with the input, VCM 1.8 V, -0.02 mV off
     - met
   * - lilcap_bias
     - bias
     - ff_hot_3v0
     - 28.0 uA with the input, VCM 1.5 V, -0.01 mV off
     - met
   * - lilcap_bias
     - bias
     - ss_cold_bcs
     - 27.2 uA with the input, VCM 1.5 V, -0.01 mV off
     - met
   * - lilcap_bias
     - bias
     - ff_hot_wcs
     - 27.3 uA with the input, VCM 1.8 V, -0.02 mV off
     - met
   * - lilcap_level_shifter
     - level_shifter
     - ss_cold_3v6
     - delay 2.2 ns rising, 3.4 ns falling, SR 2.2 and 3.4 ns, SR holds
     - met
   * - lilcap_level_shifter
     - level_shifter
     - ff_hot_3v0
     - delay 1.3 ns rising, 3.1 ns falling, SR 1.3 and 3.1 ns, SR holds
     - met
   * - lilcap_level_shifter
     - level_shifter
     - ss_cold_bcs
     - delay 2.2 ns rising, 3.4 ns falling, SR 2.2 and 3.4 ns, SR holds
     - met
   * - lilcap_level_shifter
     - level_shifter
     - ff_hot_wcs
     - delay 1.3 ns rising, 3.1 ns falling, SR 1.3 and 3.1 ns, SR holds
     - met
   * - lilcap_drive_rail
     - drive_rail
     - ss_cold_3v6
     - VDRV 2.809 V, 198 mV below 3.0 V, 6.0 uA, loop gain 36.8 dB, margin 80.6 degrees, 125 mV droop after
       2.5 pC, back within 10 mV in 0.56 us
     - met
   * - lilcap_drive_rail
     - drive_rail
     - ff_hot_3v0
     - VDRV 2.793 V, 207 mV below 3.0 V, 6.9 uA, loop gain 29.6 dB, margin 86.6 degrees, 152 mV droop, 0.78 us
     - met
   * - lilcap_drive_rail
     - drive_rail
     - ss_cold_bcs
     - VDRV 2.796 V, 204 mV below 3.0 V, 6.5 uA, loop gain 34.1 dB, margin 82.9 degrees, 152 mV droop, 0.56 us
     - met
   * - lilcap_drive_rail
     - drive_rail
     - ff_hot_wcs
     - VDRV 2.811 V, 196 mV below 3.0 V, 6.3 uA, loop gain 35.5 dB, margin 84.4 degrees, 125 mV droop, 0.81 us
     - met
   * - lilcap_exc_driver
     - exc_driver
     - ss_cold_3v6
     - settles in 224 ns (EXC rising) at most, no shoot-through
     - met
   * - lilcap_exc_driver
     - exc_driver
     - ff_hot_3v0
     - settles in 201 ns (EXC rising) at most, shoot-through 0.08 fC
     - met
   * - lilcap_exc_driver
     - exc_driver
     - ss_cold_bcs
     - settles in 223 ns (EXC rising) at most, no shoot-through
     - met
   * - lilcap_exc_driver
     - exc_driver
     - ff_hot_wcs
     - settles in 201 ns (EXC rising) at most, shoot-through 0.08 fC
     - met
   * - lilcap_trim_array
     - trim_array
     - ss_cold_3v6
     - step 5.493 fF of C+ - C-, steps 0.994 to 1.101 LSB, settles in 34 ns
     - met
   * - lilcap_trim_array
     - trim_array
     - ff_hot_3v0
     - step 4.507 fF, steps 0.876 to 1.008 LSB, settles in 28 ns
     - met
   * - lilcap_trim_array
     - trim_array
     - ss_cold_bcs
     - step 4.505 fF, steps 0.876 to 1.008 LSB, settles in 29 ns
     - met
   * - lilcap_trim_array
     - trim_array
     - ff_hot_wcs
     - step 5.495 fF, steps 0.994 to 1.101 LSB, settles in 33 ns
     - met
   * - lilcap_comparator
     - comparator, comparator_offset
     - ss_cold_3v6
     - 8 of 8 decisions, 4.6 ns, kickback 17.9 mV common, 0.93 mV differential, offset sigma 4.98 mV
     - met
   * - lilcap_comparator
     - comparator, comparator_offset
     - ff_hot_3v0
     - 8 of 8 decisions, 2.8 ns, kickback 16.6 mV common, 1.54 mV differential, offset sigma 4.92 mV
     - met
   * - lilcap_comparator
     - comparator, comparator_offset
     - ss_cold_bcs
     - 8 of 8 decisions, 4.2 ns, kickback 13.8 mV common, 1.31 mV differential, offset sigma 4.58 mV
     - met
   * - lilcap_comparator
     - comparator, comparator_offset
     - ff_hot_wcs
     - 8 of 8 decisions, 2.9 ns, kickback 20.9 mV common, 1.20 mV differential, offset sigma 5.49 mV
     - met
   * - lilcap_trim
     - cosim
     - ss_cold_3v6
     - codes 66 and 280 in 10 PH1 rises each, 0 failures
     - met
   * - lilcap_trim
     - cosim
     - ff_hot_3v0
     - codes 66 and 280 in 10 PH1 rises each, 0 failures
     - met
   * - lilcap_trim
     - cosim
     - ss_cold_bcs
     - codes 66 and 280 in 10 PH1 rises each, 0 failures
     - met
   * - lilcap_trim
     - cosim
     - ff_hot_wcs
     - codes 66 and 280 in 10 PH1 rises each, 0 failures
     - met
