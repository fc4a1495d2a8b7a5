* lilcap_core: the shared amplifier with its common-mode feedback, the Cf and Cg arrays and the switches of each half
* that touch a summing node, a Cg plate or an output; the block that is drawn

.subckt lilcap_core VDD VSS VDRV SP SN OUTP OUTN AP AN VCM VBP VBPC VBNC VBN P1 P1B P2 P2B P3 P3B P4 P4B
* the P half feeds the input that inverts towards OUTP
xota VDD VSS SN SP OUTP OUTN CMFB VBP VBPC VBNC VBN VDRV lilcap_ota
xcmfb VDD VSS OUTP OUTN VCM VBN CMFB P1 P1B P2 P2B P3 P3B P4 P4B lilcap_cmfb
xcaps SP SN OUTP OUTN AP AN VCM lilcap_caps

* reset across Cf in phases 1 and 3
xrst1p SP OUTP P1 P1B VDRV VSS lilcap_tgate
xrst3p SP OUTP P3 P3B VDRV VSS lilcap_tgate
xrst1n SN OUTN P1 P1B VDRV VSS lilcap_tgate
xrst3n SN OUTN P3 P3B VDRV VSS lilcap_tgate

* Cg plate A: sampled from the output in phase 2, into the summing node in phase 4
xcgop AP OUTP P2 P2B VDRV VSS lilcap_tgate
xcgon AN OUTN P2 P2B VDRV VSS lilcap_tgate
xcgip AP SP P4 P4B VDRV VSS lilcap_tgate
xcgin AN SN P4 P4B VDRV VSS lilcap_tgate
.ends lilcap_core
