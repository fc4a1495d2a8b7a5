v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -450 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -420 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -390 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -600 -360 0 0 {name=p4 lab=VBP}
C {opin.sym} -600 -330 0 0 {name=p5 lab=VBPC}
C {opin.sym} -600 -300 0 0 {name=p6 lab=VBNC}
C {opin.sym} -600 -270 0 0 {name=p7 lab=VBN}
C {opin.sym} -600 -240 0 0 {name=p8 lab=VCM}

T {input and mirrors} 0 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M1 l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=VSS}
T {sinks the 10 uA input; L 4u so the mirrors hold 2% over their drain swing} 80 190 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=M2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l5 lab=VBP}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 420 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l8 lab=VSS}
T {5 uA into the VBP diode} 480 190 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=M3 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 420 -170 0 1 {name=l11 lab=VBP}
C {lab_pin.sym} 420 -200 0 1 {name=l12 lab=VDD}
T {unit of the ota PMOS sources: one finger, 5 uA} 480 -210 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=M4 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l13 lab=VBPC}
C {lab_pin.sym} 780 200 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 820 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l16 lab=VSS}
T {2.5 uA for the PMOS cascode bias} 880 190 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=M5 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l18 lab=VBPC}
C {lab_pin.sym} 820 -170 0 1 {name=l19 lab=VBPC}
C {lab_pin.sym} 820 -200 0 1 {name=l20 lab=VDD}
T {narrow diode: leaves about 0.4 V across the ota loads} 880 -210 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 1220 -170 0 1 {name=l23 lab=VBNC}
C {lab_pin.sym} 1220 -200 0 1 {name=l24 lab=VDD}
T {half unit, 2.5 uA for the NMOS cascode bias} 1280 -210 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=M7 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l25 lab=VBNC}
C {lab_pin.sym} 1180 200 0 0 {name=l26 lab=VBNC}
C {lab_pin.sym} 1220 230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l28 lab=VSS}
T {long diode: holds the folding nodes near 0.5 V} 1280 190 0 0 0.2 0.2 {}

T {replica of one finger of the ota folding branch} 1600 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -300 0 0 {name=M8 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1580 -300 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 1620 -270 0 1 {name=l31 lab=REPLP}
C {lab_pin.sym} 1620 -300 0 1 {name=l32 lab=VDD}
T {one finger of the ota load, 5 uA} 1680 -310 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -100 0 0 {name=M9 l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l33 lab=REPLP}
C {lab_pin.sym} 1580 -100 0 0 {name=l34 lab=VBPC}
C {lab_pin.sym} 1620 -70 0 1 {name=l35 lab=VBN}
C {lab_pin.sym} 1620 -100 0 1 {name=l36 lab=VDD}
T {one finger of the ota PMOS cascode} 1680 -110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1600 100 0 0 {name=M10 l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l37 lab=VBN}
C {lab_pin.sym} 1580 100 0 0 {name=l38 lab=VBNC}
C {lab_pin.sym} 1620 130 0 1 {name=l39 lab=REPLN}
C {lab_pin.sym} 1620 100 0 1 {name=l40 lab=VSS}
T {one finger of the ota NMOS cascode: copies the folding node voltage} 1680 90 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=M11 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l41 lab=REPLN}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} 1620 330 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1620 300 0 1 {name=l44 lab=VSS}
T {one finger of the ota bottom source: 5 uA per 4u/2u at VBN} 1680 290 0 0 0.2 0.2 {}

T {common-mode divider, about 2 uA} 2400 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 2400 -400 0 0 {name=R1 w=0.5e-6 l=64e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -430 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 2400 -370 0 1 {name=l46 lab=DIV1}
T {206 kOhm unit; eight equal units set VCM = VDD/2} 2440 -410 0 0 0.2 0.2 {}

C {sg13g2_pr/rhigh.sym} 2400 -250 0 0 {name=R2 w=0.5e-6 l=64e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -280 0 1 {name=l47 lab=DIV1}
C {lab_pin.sym} 2400 -220 0 1 {name=l48 lab=DIV2}
T {divider unit} 2440 -260 0 0 0.2 0.2 {}

C {sg13g2_pr/rhigh.sym} 2400 -100 0 0 {name=R3 w=0.5e-6 l=64e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -130 0 1 {name=l49 lab=DIV2}
C {lab_pin.sym} 2400 -70 0 1 {name=l50 lab=DIV3}
T {divider unit} 2440 -110 0 0 0.2 0.2 {}

C {sg13g2_pr/rhigh.sym} 2400 50 0 0 {name=R4 w=0.5e-6 l=64e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 20 0 1 {name=l51 lab=DIV3}
C {lab_pin.sym} 2400 80 0 1 {name=l52 lab=VCM}
T {divider unit} 2440 40 0 0 0.2 0.2 {}

C {sg13g2_pr/rhigh.sym} 2400 200 0 0 {name=R5 w=0.5e-6 l=64e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 170 0 1 {name=l53 lab=VCM}
C {lab_pin.sym} 2400 230 0 1 {name=l54 lab=DIV5}
T {divider unit} 2440 190 0 0 0.2 0.2 {}

C {sg13g2_pr/rhigh.sym} 2400 350 0 0 {name=R6 w=0.5e-6 l=64e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 320 0 1 {name=l55 lab=DIV5}
C {lab_pin.sym} 2400 380 0 1 {name=l56 lab=DIV6}
T {divider unit} 2440 340 0 0 0.2 0.2 {}

C {sg13g2_pr/rhigh.sym} 2400 500 0 0 {name=R7 w=0.5e-6 l=64e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 470 0 1 {name=l57 lab=DIV6}
C {lab_pin.sym} 2400 530 0 1 {name=l58 lab=DIV7}
T {divider unit} 2440 490 0 0 0.2 0.2 {}

C {sg13g2_pr/rhigh.sym} 2400 650 0 0 {name=R8 w=0.5e-6 l=64e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 620 0 1 {name=l59 lab=DIV7}
C {lab_pin.sym} 2400 680 0 1 {name=l60 lab=VSS}
T {divider unit} 2440 640 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 2900 50 0 0 {name=C1 model=cap_cmim w=44e-6 l=44e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 20 0 1 {name=l61 lab=VCM}
C {lab_pin.sym} 2900 80 0 1 {name=l62 lab=VSS}
T {2.9 pF: 38 uV rms divider noise, and absorbs the sampling kicks} 2940 40 0 0 0.2 0.2 {}
