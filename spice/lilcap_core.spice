* lilcap_core: the shared amplifier with its common-mode feedback and the Cf and Cg arrays

.subckt lilcap_core VDD VSS SP SN OUTP OUTN AP AN VCM VBP VBPC VBNC VBN P1 P1B P2 P2B P3 P3B P4 P4B
* the P half feeds the input that inverts towards OUTP
xota VDD VSS SN SP OUTP OUTN CMFB VBP VBPC VBNC VBN lilcap_ota
xcmfb VDD VSS OUTP OUTN VCM VBN CMFB P1 P1B P2 P2B P3 P3B P4 P4B lilcap_cmfb
xcaps SP SN OUTP OUTN AP AN VCM lilcap_caps

* estimated wire loads
* output to summing node adds to Cf twice in the gain, so it is kept below 3 fF
xwsp SP VSS cparasitic c=15f
xwsn SN VSS cparasitic c=15f
xwop OUTP VSS cparasitic c=20f
xwon OUTN VSS cparasitic c=20f
xwap AP VSS cparasitic c=15f
xwan AN VSS cparasitic c=15f
xwfp OUTP SP cparasitic c=2f
xwfn OUTN SN cparasitic c=2f
.ends lilcap_core
