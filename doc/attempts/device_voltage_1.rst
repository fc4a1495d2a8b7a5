Device voltage, attempt 1
=========================

Row: device_voltage, the largest \|Vgs\|, \|Vgd\| or \|Vds\| of any hv MOS over start-up and a trim search at rest
+500 fF, at most 3.3 V at ff_hot (stress bench, schematic).

Circuit: level shifter output inverters with PMOS 0.6u/1.5u and NMOS 0.5u/4u, keepers 0.5u/2u.

Figure: 3.84 V. The output inverters were so weak that the edge of their own gate pulled each output to 0.7 V below
VSS before it rose.

Change for the next attempt: short output devices (PMOS 1.5u/0.6u, NMOS 1u/0.6u), which hold the output while the
other side turns on.

These figures are copied from the failure log (Drivers and drive rail, Level shifter outputs outside the rails); the
run's own log was not kept.
