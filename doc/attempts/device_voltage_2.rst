Device voltage, attempt 2
=========================

Row: device_voltage, the largest \|Vgs\|, \|Vgd\| or \|Vds\| of any hv MOS over start-up and a trim search at rest
+500 fF, at most 3.3 V at ff_hot (stress bench, schematic).

Circuit: level shifter output inverters of PMOS 1.5u/0.6u and NMOS 1u/0.6u, keepers still 0.5u/2u.

Figure: 3.59 V. The keepers coupled the low side of the latch 0.4 V below VSS when the other side fell.

Change for the next attempt: keepers of 0.5u/0.6u.

These figures are copied from the failure log (Drivers and drive rail, Level shifter outputs outside the rails); the
run's own log was not kept.
