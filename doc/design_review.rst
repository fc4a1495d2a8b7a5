Design review
=============

The plan was reviewed before design work by reading and hand calculation, and later by a second reading of the
plan and the specification. Each row below is a case that broke the plan, the fix that the design carries, and the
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
     - A drive rail regulated to 3.1 V from VEXC feeds every gate driver; L of at least 0.6 um (NMOS) and 0.5 um
       (PMOS) wherever a gate sees more than 3.0 V.
     - drive_phase_margin row; powerup at ff_hot; the device-voltage row of the project (open, see pending)
   * - R5
     - The noise budget left out the OTA noise frozen at the end of the phase-1 reset, so the dynamic range is
       about 73 dB and the 76 dB stretch row cannot be met as planned.
     - serious
     - Budget corrected; the model takes .noise in all four phase configurations; the stretch needs the phase-1
       reset sample subtracted, a later mode.
     - model bench, dynamic_range row (not built, pending)
   * - R6
     - A model that takes capacitances from the netlist geometry is about 10% off the transistors at ss_cold and
       ff_hot, where MIM density is 1.1x and 0.9x.
     - serious
     - The model bench measures each capacitance at its corner.
     - model_gain_agreement row at ss_cold and ff_hot (not built, pending)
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
     - Open: the core is not drawn yet. When it is, the whole-circuit benches take the extracted lilcap_core.
     - pending list, under the drawn core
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
     - the project's row search_in_ngspice (cosim bench: two searches, DONE low between them); the logic bench
       around the model is not built yet (pending)
