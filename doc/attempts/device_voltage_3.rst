Device voltage, attempt 3
=========================

Row: device_voltage, the largest \|Vgs\|, \|Vgd\| or \|Vds\| of any hv MOS over start-up and a trim search at rest
+500 fF, at most 3.3 V at ff_hot (stress bench).

Circuit: level shifter keepers of 0.5u/0.6u; later the drive rail at 2.8 V, the output clamps, the EXC driver's
loaded sense nodes and the comparator's reordered stacks.

Figures: 3.58 V with the short keepers (schematic), 3.54 V with the later drive rail, and 3.59 V with the clamps and
the drawn core (extracted core, whole run at 3178f76). With the clamps every gate oxide stays within 3.3 V
(gate_voltage row, 3.10 V); what sets the figure is the drain-source voltage of the amplifier's bottom source
(xota M10, the extracted core's x55), whose drain on the folding node rises to VDD while the input pair is steered
hard in the saturated first samples of a search.

Analysis: the kit rates drain-source voltage up to breakdown, so the figure is not an overstress of the device, but
the row counts it. Holding the folding node below VDD - 0.3 V would need a clamp on each folding node, in the
amplifier's signal path; that was not tried.

These figures are copied from the failure log (Drivers and drive rail; Corners, clamps and junctions, fourth
reading); the logs of the first two runs were not kept.
