Start-up from slow supply ramps
===============================

VDD, VDDD, VEXC and IBIAS ramp together from 0, RST_N is pulsed 1 us after the ramp ends, and the settling time is
counted from the end of the ramp: the output within 32 mV of its final value and its common mode within 50 mV of
VCM, at the 4.5 us point of each phase 4. The 10 us ramp is the powerup bench of the specification's row, counted
from the start of the ramp, and the 100 us ramp is the project's row powerup_slow_ramp; both run in CI. The 1 ms ramp
runs outside CI, by ``make ramps``, because it takes 20 to 25 CPU minutes a corner.

The slow-ramp benches run at chgtol 1e-15 C. At the default 1e-14 C both slow ramps stopped with 'timestep too small'
(at 43.9 us at ss_cold with the 100 us ramp, at 281.9 us at tt with the 1 ms ramp) while the level shifters' latches
resolved on a drive rail near 1.2 V; the failure log has the cause.

.. list-table::
   :header-rows: 1

   * - Ramp
     - tt
     - ss_cold
     - ff_hot
     - Run
   * - 10 us, from the start of the ramp
     - 79.5 us
     - 79.5 us
     - 79.5 us
     - powerup bench, whole run at 5a554a7
   * - 100 us, from the end of the ramp
     - 59.5 us
     - 59.5 us
     - 59.5 us
     - powerup_ramp bench, whole run at 5a554a7
   * - 1 ms, from the end of the ramp
     - 19.5 us (1380 CPU s)
     - 19.5 us (1212 CPU s)
     - 19.5 us (1509 CPU s)
     - ``make -j2 ramps`` at 754bd0b, 46 minutes, exit 0

After the 1 ms ramp the output is already settled at the first phase 4 that follows the ramp, so 19.5 us is the
resolution of the measurement and not a settling time. Every figure here comes from the extracted core with the other
blocks on the schematic. No case failed.
