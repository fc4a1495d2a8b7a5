Design review
=============

The plan was reviewed before design work by reading and hand calculation, later by a second reading of the
plan and the specification, then against the first whole circuit and its CI run (R12 to R24), then
against the model, the logic bench and the flow (R25 to R27), and last against the built specification under a real
sensor, slow supply ramps and slow logic edges, with a second reading of the core (R28 to R33).
Each row below is a case that broke the plan, the fix that the design carries, and the
bench, figure or row that covers it. Rows marked open are on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With no DC path at the summing nodes and the CMFB node, the operating point of every .ac, .dc and .noise
       bench rails the outputs, so margins and gain are taken with cascodes in triode.
     - serious
     - Every bench but powerup and stress carries a DC-point fixture. The stability bench has 1 GH across each Cf
       and a 1 GH inductor that holds the CMFB node at the output common mode less V(VCM) - V(VBN) (see F1). The
       transients start in phase 1, where the reset switches stand for the Cf inductors, and hold CMFB, the Cg
       plates and the filter inputs through switches that open 2 ns into the run.
     - stability bench prints ``cm_error_mv`` of its operating point (0.35 mV at tt on the schematic, last whole
       run of ``make check``); benches/lib/fixture.spice
   * - R2
     - The SC CMFB removed only 0.2 of a common-mode error per transfer and started undefined, so at ss_cold the
       +80 fF sample put OUTP past its swing and the linearity bench clipped.
     - serious
     - The fixture starts every transient settled; Cs is at least Cc/2, so 0.44 of an error is left a sample;
       powerup alone starts from zero.
     - gain and linearity print ``cm_error_mv`` at the first sample; powerup row at every corner
   * - R3
     - A one-sided trim leaves common-mode charge: at rest +0.5 pF the summing nodes drop 77 mV in phase 2 and the
       gain rises 3.9%, unseen at rest 0.
     - serious
     - Differential trim: both arrays take the magnitude; the sign picks the array driven from EXCB, the other is
       driven from EXC.
     - gain bench measures at rest 0 and at rest +500 fF with the cancelling code; gain row
   * - R4
     - At 3.6 V the shifters, switch drivers, EXC driver, trim drivers and comparator would put 3.6 V across hv
       gates, above the 3.3 V rating.
     - serious
     - A drive rail regulated from VEXC feeds every gate driver (2.8 V since R12); L of at least 0.6 um (NMOS) and
       0.5 um (PMOS) wherever a gate sees more than 3.0 V.
     - drive_phase_margin row; powerup at ff_hot; the device-voltage row of the project (open, see pending)
   * - R5
     - The noise budget left out the OTA noise frozen at the end of the phase-1 reset, so the dynamic range is
       about 73 dB and the 76 dB stretch row cannot be met as planned.
     - serious
     - Budget corrected; the model takes .noise in all four phase configurations; the stretch needs the phase-1
       reset sample subtracted, a later mode.
     - model bench prints each phase's term and kT/C; dynamic_range row at tt (74.9 dB, model bench, whole run at
       5a554a7); the stretch row is missed at tt as the review said (73.5 to 76.6 dB over the corners)
   * - R6
     - A model that takes capacitances from the netlist geometry is about 10% off the transistors at ss_cold and
       ff_hot, where MIM density is 1.1x and 0.9x.
     - serious
     - The model bench measures each capacitance at its corner.
     - model bench prints ``cf_pf``: 1.099 pF at ss_cold (cap wcs) and 0.901 pF at ff_hot (whole run at 3178f76,
       extracted core); model_gain_agreement
       row at tt, ss_cold and ff_hot
   * - R7
     - With the usual pin naming the gain prints -16 mV/fF, and crossing Cg to mend the sign amplifies offset and
       flicker by 9.
     - minor
     - The P half's summing node drives the OTA input that inverts towards OUTP, and its Cf and Cg return to
       OUTP; COMP is 1 for OUTP above OUTN.
     - gain bench prints a signed slope; a rest of +500 fF selects the INP array (CODE8 = 0) in the trim bench
   * - R8
     - The search truncates, so the residual is 0 to 1 LSB (2.75 fF at cap_wcs), and a function row at ss_cold
       with its 9% lower MIM gain would keep 0.1 fF of margin.
     - minor
     - Residual budgeted as 0 to 1 LSB; the function rows run at the typical-MIM corners, like the gain row.
     - trim bench prints the signed residual and the code at every corner
   * - R9
     - The trim bench's 14 samples did not fit its own settle-and-measure rule.
     - minor
     - 13 samples: one to settle, one at code 0 with TRIM low, nine of search, two after DONE.
     - trim bench prints ``done_sample``; the figures file lists every sample
   * - R10
     - The CPU estimate of 5 s a sample was about twice too low.
     - minor
     - The first full-circuit sample was timed (rusage) before the bench lengths were set; the trim mismatch row
       runs at +-500 fF only.
     - rusage in every whole-circuit deck; CI wall time in the closing record
   * - R11
     - Without the input pair's n-well tied to its source, the input common-mode margin at ss_cold is 0.2 V.
     - minor
     - n-well tied to the common source.
     - ota block bench at ss_cold
   * - F1
     - Found while the benches were written, by reading, not simulated. A fixture with one inductor across each Cc
       pins both outputs to the CMFB node, so the differential output is pinned too. With any input offset a DC
       current then flows in those inductors, and a 1 GH inductor keeps it through the transient: about 0.75 uA
       for 3 mV of offset, which ramps Cf by volts a sample. It would only show under mismatch.
     - serious
     - One element from the CMFB node to a source at the output common mode less V(VCM) - V(VBN). It carries no
       current at the operating point, fixes the common mode alone, and leaves the differential loop to Cf. In
       the transient benches that element is a switch open from 2 ns, since the inductors stalled ngspice there.
     - benches/lib/fixture.spice, benches/stability.sp; gain_mismatch and offset_trimmed_mismatch rows
   * - S1
     - Once the core is drawn, the gain and linearity benches would still simulate the schematic core with its
       estimated wire loads, so 15 fF between an output and its summing node (3% of gain) would go unseen.
     - serious
     - The core is drawn, and every whole-circuit bench takes the extracted lilcap_core with the other blocks on
       the schematic; the estimated wire loads are gone.
     - ``parasitics = "c"`` on lilcap_core in the models configuration; gain, linearity and stability rows
   * - S2
     - A signed residual passes a lone upper limit however negative it is, so an uncancelled -500 fF case would
       print about -150 fF and pass; a signed model agreement has the same gap.
     - serious
     - ``offset_after_ff`` is the largest magnitude of the two samples after DONE; the signed values are printed
       beside it. The model's agreement will be an absolute difference.
     - tests/test_measure.py (negative residual, both orders); trim rows
   * - S3
     - DONE stays high from an earlier search when TRIM rises again, so a hub polling within one sample reads the
       old code and no search runs.
     - minor
     - DONE clears at the first PH1 rise with TRIM low while CODE_OUT is held; a new search needs TRIM low across
       at least one PH1 rise.
     - the project's row search_in_ngspice (cosim bench: two searches, DONE low between them); the logic bench's
       TRIM-dropped and reset sequences
   * - R12
     - With the drive rail at 3.1 V and VDD = 3.0 V at ss_cold, the pass device is in dropout and the rail's loop has
       no crossover, so drive_phase_margin cannot be measured there.
     - serious
     - VDRV = 1.4 x VEXC = 2.8 V (upper divider units 112 um instead of 155 um), 0.2 V of headroom at 3.0 V.
       Every driver, switch, shifter, trim driver and the comparator was rerun on the new rail at ss_cold and ff_hot.
     - drive_phase_margin at every corner; drive_rail block bench prints ``headroom_mv`` (VDD - VDRV); doc/crossings.rst
   * - R13
     - Saturated outputs in the first samples of a search put up to 3.44 V across the gates of the output switches,
       and the device-voltage figure mixed that with drain-source voltages that the kit rates to breakdown.
     - serious
     - Output clamps in lilcap_ota (R20); the stress bench prints ``gate_max_v`` (largest gate-to-source or
       gate-to-drain voltage) apart from ``drain_max_v``.
     - the project's row gate_voltage (at most 3.3 V at tt, ss_cold, ff_hot); device_voltage stays pending
   * - R14
     - Whole CI took 46 minutes and 280 CPU minutes on 8 cores before layout, model and flow; every transient stepped
       at most 10 ns.
     - serious
     - Edges on a grid that ngspice's breakpoints hit exactly, a step limit per bench, one sample per condition (R22).
     - doc/cpu_time.rst, from the last whole run: 1094 s on 8 cores, 106 CPU minutes of simulation
   * - R15
     - ``export PDK ?= ihp-sg13g2`` kept another kit's PDK from the environment, and xschem's rc file reads it.
     - serious
     - The Makefile sets PDK unconditionally.
     - ``make netlist`` with PDK set to another kit's name gives the same netlists
   * - R16
     - .ci/run only checked that its tools existed.
     - minor
     - .ci/run installs what Debian's packages provide (Icarus, make, patch) and NumPy, and stops with a message for
       what no package here provides in the needed version (ngspice 45, xschem, KLayout, Magic, Netgen, signoff).
     - .ci/run
   * - R17
     - Each trim bit was one rectangle of its own size, so perimeter and corners could give non-binary steps.
     - minor
     - The bench prints the steps: 0.88 to 1.01 LSB at cap bcs and 0.99 to 1.10 LSB at cap wcs, within 2 LSB, so
       the rectangles stay. Unit bits gave exact steps but failed the stability bench's operating point at ff_hot
       (failure log).
     - trim_array block bench prints the largest and smallest code step at ss_cold (cap wcs) and ff_hot (cap bcs)
   * - R18
     - The offset before trim was printed at rest 0 alone, where it reads about 0 fF.
     - minor
     - The trim bench prints ``offset_before_ff`` at each of its rests, and the datasheet quotes -500, 0 and +500 fF.
     - trim rows at rest -500, 0 and +500 fF
   * - R19
     - Gain over the MIM corners spreads by about -9% and +11%, because Cf is on chip and the sensor is not.
     - minor
     - Reported, as the specification asks.
     - gain_mim_corners (stretch) at ss_cold and ff_hot; datasheet
   * - R20
     - At ff_hot, rest +500 fF, code 0, OUTP sits near 3.45 V through the gap, so the comparator's input pair has
       more than 3.3 V from gate to source.
     - serious
     - Clamps on both outputs: a PMOS per output in its own n-well, gated one weak-inversion VGS below VDRV, holds the
       output below about VDRV + 0.2 V, and an NMOS gated from VBNC holds it above about 0.4 V.
     - gate_voltage row; stress bench runs a search at rest +500 fF after the supply ramp
   * - R21
     - A saturated OUTP above VDRV forward-biases the drains of the reset and Cg switches into their n-wells on VDRV.
     - serious
     - The clamp of R20 keeps the outputs below VDRV + 0.2 V. The stress bench prints the largest forward bias of any
       source, drain or n-well junction once the supplies have settled (``junction_forward_v``), and that of the
       supply ramp apart (``junction_forward_ramp_v``, reported).
     - the project's row junction_forward (at most 0.3 V at tt, ss_cold, ff_hot)
   * - R22
     - The plan's sample counts came to about 730 samples, 300 to 490 CPU minutes.
     - serious
     - One measured sample per condition after one settling sample.
     - doc/cpu_time.rst
   * - R23
     - With the core drawn but S_rst, S_cgo and S_cgi outside it, SP-AP and AP-OUTP couplings would go unseen.
     - serious
     - Those switches are drawn in lilcap_core; the couplings of each half are read from its extraction.
     - the project's rows core_couplings_p and core_couplings_n (2 C(S-OUT) + C(S-A) + C(A-OUT) at most 6 fF)
   * - R24
     - The function measurement took whatever steps it found after DONE, so a missing step passed unseen.
     - minor
     - It fails unless the 0, +80 and -80 fF steps are each measured after DONE.
     - tests/test_measure.py (a run with one step missing must fail)
   * - R25
     - The testbench's sensor moves its change through 100 fF from a source at v(exc) (rest/2 + dC)/100 fF, so the
       summing nodes' common mode does not act on it. At the MIM corners the fixed 1 pF sections leave 0.2 pC of
       common-mode charge, the summing nodes move by 28 mV in phase 2 (ss_cold, ``summing_shift_mv`` of the
       model bench, whole run at 3178f76), and a real sensor's
       gain moves by +1.4% and -1.5% that the transistor benches leave out. The model with a capacitor for a sensor
       disagreed with the transistors by 1.4% and 1.5% at ss_cold and ff_hot until it carried the testbench's
       sensor.
     - minor
     - The model carried both sensors until R28 replaced the testbench's sensor; the gain rows at typical MIM were
       unaffected (the two agreed within 0.01%).
     - superseded by R28
   * - R26
     - The noise held by the phase-1 reset was first taken as v(sp) alone. S_in's thermal noise moves charge between
       the pad and the summing node, inside one held charge, so it counted about 4 times the frozen noise and gave
       64 dB.
     - serious
     - The held quantity of each reset is the charge of the whole held group (pad, summing node, Cf to the output)
       over its capacitance, with weights from the model's capacitance matrix at the corner.
     - model bench; tests/test_model.py (kT/C of the resets, plate noise through Cg/Cf)
   * - R27
     - TRIM, CODE_IN and the release of RST_N reach the search registers straight from the hub, so an edge close to
       a PH1 rise could reach some registers in one sample and others in the next.
     - minor
     - They come from the hub's logic, which also makes the phases; the datasheet asks that they change between PH1
       rises, at least 5 ns from one, and the flow times them to that. No synchroniser, which would add a sample.
     - flow bench (input constraints in flow/lilcap_trim.sdc); logic bench raises TRIM at ten points inside a sample
   * - R28
     - The benches' sensor moved its change from a source at v(exc) (rest/2 + dC)/100 fF, so the summing nodes'
       common mode did not act on it, and the gain bench read 14.69 and 17.95 mV/fF at the MIM extremes where two
       fixed capacitors read 14.90 and 17.67.
     - serious
     - The source holds the far plate of the 100 fF at v(inp) + (v(exc) - v(inp)) x/100 fF, so the sensor's charge
       is (1 pF +- x) (v(exc) - v(in)) at every instant in every whole-circuit bench; the model has this sensor alone.
     - the project's row sensor_charge (sensor bench, with EXC stepping and the input moving); gain_mim_corners and
       model_gain_agreement at tt, ss_cold and ff_hot
   * - R29
     - With a 100 us supply ramp the run stopped with 'timestep too small' at 44 us at ss_cold, and with a 1 ms ramp
       at 282 us at tt.
     - serious
     - A numerical stall, not a circuit fault: the step grew past the few fC of the shifters' latch nodes while they
       resolved, below the default chgtol. The slow-ramp benches run at chgtol 1e-15 C. The datasheet allows ramps
       of 10 us to 1 ms.
     - the project's row powerup_slow_ramp (100 us, at tt, ss_cold and ff_hot); ``make ramps`` (1 ms, doc/ramps.rst)
   * - R30
     - With 20 and 50 ns logic edges the function bench stopped with 'timestep too small' inside a logic edge.
     - serious
     - A numerical stall, not a circuit fault: the step doubled along the edge until one step held the whole flip
       of the input cells and the shifter. Every logic edge of the benches has a breakpoint at VDDD/2; every logic
       input takes 100 ns edges, which the datasheet states.
     - the project's row function_slow_edges (100 ns on every logic input, tt); 20 to 150 ns at tt and 100 ns at
       the typical-MIM corners in single runs (failure log)
   * - R31
     - The pending row of the core's phase margin started with 'tool:', but signoff does what its manual says of a
       row of kind analog whose bench holds undrawn blocks.
     - minor
     - The reason says that the row is open until those blocks are drawn.
     - signoff/pending, read against the verdict of the lilcap_core configuration
   * - R32
     - The stability bench's cross-check took the overshoot of a charge step that moved the output by 0.2 mV, under
       ngspice's tolerance and equal to its drift, so it could not fail.
     - serious
     - The cross-check is the loop gain that the closed loop and the dead amplifier imply, against the double
       injection's; the datasheet names the zero of S_cgi's on-resistance with Cg (6.8 to 9.8 MHz) that gives the
       margin its phase lead.
     - the project's row phase_margin_crosscheck (within 1 degree at tt, ss_cold and ff_hot); tests/test_loop_gain.py
       (known loops, twice the loop in both orders); doc/loop_gain.png
   * - R33
     - The model and the datasheet named the held nodes' kT/C as the reset's share of the phase-1 noise term.
     - minor
     - The phase-1 .noise writes every source's spectrum and the model groups them into the switches, the amplifier
       and the bias.
     - model bench prints ``noise_phase1_switches_uv`` and ``noise_phase1_amplifier_uv``; tests/test_model.py
       (a known split in both orders, sources that miss the total)
