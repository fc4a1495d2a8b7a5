v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -450 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -420 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -390 0 0 {name=p3 lab=OUTP}
C {ipin.sym} -600 -360 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -600 -330 0 0 {name=p5 lab=VCM}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=VBN}
C {opin.sym} -600 -270 0 0 {name=p7 lab=CMFB}
C {ipin.sym} -600 -240 0 0 {name=p8 lab=P1}
C {ipin.sym} -600 -210 0 0 {name=p9 lab=P1B}
C {ipin.sym} -600 -180 0 0 {name=p10 lab=P2}
C {ipin.sym} -600 -150 0 0 {name=p11 lab=P2B}
C {ipin.sym} -600 -120 0 0 {name=p12 lab=P3}
C {ipin.sym} -600 -90 0 0 {name=p13 lab=P3B}
C {ipin.sym} -600 -60 0 0 {name=p14 lab=P4}
C {ipin.sym} -600 -30 0 0 {name=p15 lab=P4B}

T {refresh, plate a to VCM in phases 2 and 4} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=SAP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=P2}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VCM}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {narrow: charges 100 fF in a few ns, little injection} 80 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VCM}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=P2B}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=SAP}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
T {PMOS half of the gate; L 0.6u for the full drive swing} 480 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M3 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=SAP}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=P4}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VCM}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {as M1} 880 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M4 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=VCM}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=P4B}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=SAP}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
T {as M2} 1280 -10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M5 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=SAN}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=P2}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=VCM}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
T {as M1} 80 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=M6 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l21 lab=VCM}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=P2B}
C {lab_pin.sym} 420 230 0 1 {name=l23 lab=SAN}
C {lab_pin.sym} 420 200 0 1 {name=l24 lab=VDD}
T {as M2} 480 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=M7 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l25 lab=SAN}
C {lab_pin.sym} 780 200 0 0 {name=l26 lab=P4}
C {lab_pin.sym} 820 230 0 1 {name=l27 lab=VCM}
C {lab_pin.sym} 820 200 0 1 {name=l28 lab=VSS}
T {as M1} 880 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=M8 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l29 lab=VCM}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=P4B}
C {lab_pin.sym} 1220 230 0 1 {name=l31 lab=SAN}
C {lab_pin.sym} 1220 200 0 1 {name=l32 lab=VDD}
T {as M2} 1280 190 0 0 0.2 0.2 {}

T {transfer, plate a to the output in phases 1 and 3} 0 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M9 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=SAP}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=P1}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=OUTP}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=VSS}
T {as M1} 80 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=M10 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l37 lab=OUTP}
C {lab_pin.sym} 380 400 0 0 {name=l38 lab=P1B}
C {lab_pin.sym} 420 430 0 1 {name=l39 lab=SAP}
C {lab_pin.sym} 420 400 0 1 {name=l40 lab=VDD}
T {as M2} 480 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=M11 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l41 lab=SAP}
C {lab_pin.sym} 780 400 0 0 {name=l42 lab=P3}
C {lab_pin.sym} 820 430 0 1 {name=l43 lab=OUTP}
C {lab_pin.sym} 820 400 0 1 {name=l44 lab=VSS}
T {as M1} 880 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=M12 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l45 lab=OUTP}
C {lab_pin.sym} 1180 400 0 0 {name=l46 lab=P3B}
C {lab_pin.sym} 1220 430 0 1 {name=l47 lab=SAP}
C {lab_pin.sym} 1220 400 0 1 {name=l48 lab=VDD}
T {as M2} 1280 390 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M13 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=SAN}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=P1}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=OUTN}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VSS}
T {as M1} 80 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=M14 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l53 lab=OUTN}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=P1B}
C {lab_pin.sym} 420 630 0 1 {name=l55 lab=SAN}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=VDD}
T {as M2} 480 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=M15 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l57 lab=SAN}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=P3}
C {lab_pin.sym} 820 630 0 1 {name=l59 lab=OUTN}
C {lab_pin.sym} 820 600 0 1 {name=l60 lab=VSS}
T {as M1} 880 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=M16 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l61 lab=OUTN}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=P3B}
C {lab_pin.sym} 1220 630 0 1 {name=l63 lab=SAN}
C {lab_pin.sym} 1220 600 0 1 {name=l64 lab=VDD}
T {as M2} 1280 590 0 0 0.2 0.2 {}

T {plate b to VBN in phases 2 and 4, to CMFB in 1 and 3} 0 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=M17 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l65 lab=SBP}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=P2}
C {lab_pin.sym} 20 830 0 1 {name=l67 lab=VBN}
C {lab_pin.sym} 20 800 0 1 {name=l68 lab=VSS}
T {NMOS alone: VBN is under 1 V; L 0.6u for the gate swing} 80 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=M18 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l69 lab=SBP}
C {lab_pin.sym} 380 800 0 0 {name=l70 lab=P4}
C {lab_pin.sym} 420 830 0 1 {name=l71 lab=VBN}
C {lab_pin.sym} 420 800 0 1 {name=l72 lab=VSS}
T {as M17} 480 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=M19 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l73 lab=SBN}
C {lab_pin.sym} 780 800 0 0 {name=l74 lab=P2}
C {lab_pin.sym} 820 830 0 1 {name=l75 lab=VBN}
C {lab_pin.sym} 820 800 0 1 {name=l76 lab=VSS}
T {as M17} 880 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=M20 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l77 lab=SBN}
C {lab_pin.sym} 1180 800 0 0 {name=l78 lab=P4}
C {lab_pin.sym} 1220 830 0 1 {name=l79 lab=VBN}
C {lab_pin.sym} 1220 800 0 1 {name=l80 lab=VSS}
T {as M17} 1280 790 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=M21 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l81 lab=SBP}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=P1}
C {lab_pin.sym} 20 1030 0 1 {name=l83 lab=CMFB}
C {lab_pin.sym} 20 1000 0 1 {name=l84 lab=VSS}
T {as M17} 80 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1000 0 0 {name=M22 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l85 lab=SBP}
C {lab_pin.sym} 380 1000 0 0 {name=l86 lab=P3}
C {lab_pin.sym} 420 1030 0 1 {name=l87 lab=CMFB}
C {lab_pin.sym} 420 1000 0 1 {name=l88 lab=VSS}
T {as M17} 480 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1000 0 0 {name=M23 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l89 lab=SBN}
C {lab_pin.sym} 780 1000 0 0 {name=l90 lab=P1}
C {lab_pin.sym} 820 1030 0 1 {name=l91 lab=CMFB}
C {lab_pin.sym} 820 1000 0 1 {name=l92 lab=VSS}
T {as M17} 880 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1000 0 0 {name=M24 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l93 lab=SBN}
C {lab_pin.sym} 1180 1000 0 0 {name=l94 lab=P3}
C {lab_pin.sym} 1220 1030 0 1 {name=l95 lab=CMFB}
C {lab_pin.sym} 1220 1000 0 1 {name=l96 lab=VSS}
T {as M17} 1280 990 0 0 0.2 0.2 {}

T {dummies on CMFB} 0 1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=M25 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l97 lab=CMFB}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=P1B}
C {lab_pin.sym} 20 1230 0 1 {name=l99 lab=CMFB}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=VSS}
T {takes back the half channels that M21 and M23 leave on CMFB; halves the 15 mV settled error} 80 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=M26 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l101 lab=CMFB}
C {lab_pin.sym} 380 1200 0 0 {name=l102 lab=P3B}
C {lab_pin.sym} 420 1230 0 1 {name=l103 lab=CMFB}
C {lab_pin.sym} 420 1200 0 1 {name=l104 lab=VSS}
T {as M25, for M22 and M24} 480 1190 0 0 0.2 0.2 {}

T {cc, two 100 fF units per side, and cs} 1700 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1700 0 0 0 {name=C1 model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l105 lab=CMFB}
C {lab_pin.sym} 1700 30 0 1 {name=l106 lab=OUTP}
T {100 fF unit; top plate on the high-impedance CMFB node} 1740 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 200 0 0 {name=C2 model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l107 lab=CMFB}
C {lab_pin.sym} 1700 230 0 1 {name=l108 lab=OUTP}
T {cc unit} 1740 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 400 0 0 {name=C3 model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 370 0 1 {name=l109 lab=CMFB}
C {lab_pin.sym} 1700 430 0 1 {name=l110 lab=OUTN}
T {cc unit} 1740 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 600 0 0 {name=C4 model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 570 0 1 {name=l111 lab=CMFB}
C {lab_pin.sym} 1700 630 0 1 {name=l112 lab=OUTN}
T {cc unit} 1740 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 800 0 0 {name=C5 model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 770 0 1 {name=l113 lab=SBP}
C {lab_pin.sym} 1700 830 0 1 {name=l114 lab=SAP}
T {cs = cc/2: 0.67 of an error left per transfer} 1740 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 1000 0 0 {name=C6 model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 970 0 1 {name=l115 lab=SBN}
C {lab_pin.sym} 1700 1030 0 1 {name=l116 lab=SAN}
T {as C5} 1740 990 0 0 0.2 0.2 {}
