* lilcap_afe: the whole analog macro

.include lilcap_core.spice

.subckt lilcap_afe VDD VSS VDDD IBIAS VEXC EXC INP INN OUTP OUTN PH1 PH2 PH3 PH4 TRIM
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 COMP

* bias and drive rail
xbias VDD VSS IBIAS VBP VBPC VBNC VBN VCM lilcap_bias
xrail VDD VSS VEXC VBN VDRV lilcap_drive_rail

* logic-level inputs, true and complement
xbph1 PH1B1 PH1 VDDD VSS sg13g2_buf_1
xiph1 PH1N PH1 VDDD VSS sg13g2_inv_1
xbph2 PH2B1 PH2 VDDD VSS sg13g2_buf_1
xiph2 PH2N PH2 VDDD VSS sg13g2_inv_1
xbph3 PH3B1 PH3 VDDD VSS sg13g2_buf_1
xiph3 PH3N PH3 VDDD VSS sg13g2_inv_1
xbph4 PH4B1 PH4 VDDD VSS sg13g2_buf_1
xiph4 PH4N PH4 VDDD VSS sg13g2_inv_1
xbtrim TRIMB1 TRIM VDDD VSS sg13g2_buf_1
xitrim TRIMN TRIM VDDD VSS sg13g2_inv_1
xbc0 CODE0B1 CODE0 VDDD VSS sg13g2_buf_1
xic0 CODE0N CODE0 VDDD VSS sg13g2_inv_1
xbc1 CODE1B1 CODE1 VDDD VSS sg13g2_buf_1
xic1 CODE1N CODE1 VDDD VSS sg13g2_inv_1
xbc2 CODE2B1 CODE2 VDDD VSS sg13g2_buf_1
xic2 CODE2N CODE2 VDDD VSS sg13g2_inv_1
xbc3 CODE3B1 CODE3 VDDD VSS sg13g2_buf_1
xic3 CODE3N CODE3 VDDD VSS sg13g2_inv_1
xbc4 CODE4B1 CODE4 VDDD VSS sg13g2_buf_1
xic4 CODE4N CODE4 VDDD VSS sg13g2_inv_1
xbc5 CODE5B1 CODE5 VDDD VSS sg13g2_buf_1
xic5 CODE5N CODE5 VDDD VSS sg13g2_inv_1
xbc6 CODE6B1 CODE6 VDDD VSS sg13g2_buf_1
xic6 CODE6N CODE6 VDDD VSS sg13g2_inv_1
xbc7 CODE7B1 CODE7 VDDD VSS sg13g2_buf_1
xic7 CODE7N CODE7 VDDD VSS sg13g2_inv_1
xbc8 CODE8B1 CODE8 VDDD VSS sg13g2_buf_1
xic8 CODE8N CODE8 VDDD VSS sg13g2_inv_1

* phase shifters
xls1 VDDD VDRV VSS PH1B1 PH1N P1 P1B lilcap_level_shifter
xls2 VDDD VDRV VSS PH2B1 PH2N P2 P2B lilcap_level_shifter
xls3 VDDD VDRV VSS PH3B1 PH3N P3 P3B lilcap_level_shifter
xls4 VDDD VDRV VSS PH4B1 PH4N P4 P4B lilcap_level_shifter

* S_in: set by PH1, reset by PH3
xlsin VDDD VDRV VSS PH1B1 PH3B1 SIN SINB lilcap_level_shifter
* EXC: set by PH2, reset by PH1, so it moves only while S_rst is open (rise) or closed (fall)
xlsexc VDDD VDRV VSS PH2B1 PH1B1 E EB lilcap_level_shifter

* trim request and code
xlstr VDDD VDRV VSS TRIMB1 TRIMN TR TRB lilcap_level_shifter
xlsc0 VDDD VDRV VSS CODE0B1 CODE0N B0 B0B lilcap_level_shifter
xlsc1 VDDD VDRV VSS CODE1B1 CODE1N B1 B1B lilcap_level_shifter
xlsc2 VDDD VDRV VSS CODE2B1 CODE2N B2 B2B lilcap_level_shifter
xlsc3 VDDD VDRV VSS CODE3B1 CODE3N B3 B3B lilcap_level_shifter
xlsc4 VDDD VDRV VSS CODE4B1 CODE4N B4 B4B lilcap_level_shifter
xlsc5 VDDD VDRV VSS CODE5B1 CODE5N B5 B5B lilcap_level_shifter
xlsc6 VDDD VDRV VSS CODE6B1 CODE6N B6 B6B lilcap_level_shifter
xlsc7 VDDD VDRV VSS CODE7B1 CODE7N B7 B7B lilcap_level_shifter
xlsc8 VDDD VDRV VSS CODE8B1 CODE8N B8 B8B lilcap_level_shifter

* excitation; 5 pF holds the reference of the driver and of the drive rail through each EXC edge
xexc VEXC EXC EXCB E EB VDRV VSS lilcap_exc_driver
xcvexc VEXC VSS cap_cmim w=57.5u l=57.5u

* sensor inputs
xsinp INP SP SIN SINB VDRV VSS lilcap_tgate
xsinn INN SN SIN SINB VDRV VSS lilcap_tgate
* CODE8 low selects the INP array, driven in antiphase
xtrimp INP EXC EXCB B8B B8 B0 B1 B2 B3 B4 B5 B6 B7 B0B B1B B2B B3B B4B B5B B6B B7B VDRV VSS lilcap_trim_array
xtrimn INN EXC EXCB B8 B8B B0 B1 B2 B3 B4 B5 B6 B7 B0B B1B B2B B3B B4B B5B B6B B7B VDRV VSS lilcap_trim_array

xcore VDD VSS VDRV SP SN OUTP OUTN AP AN VCM VBP VBPC VBNC VBN P1 P1B P2 P2B P3 P3B P4 P4B lilcap_core

* decides after phase 4 while TRIM is high
xcomp VDRV VSS VDDD OUTP OUTN P4B TR COMP lilcap_comparator
.ends lilcap_afe
