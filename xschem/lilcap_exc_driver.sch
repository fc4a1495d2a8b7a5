v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -210 0 0 {name=p1 lab=VEXC}
C {opin.sym} -400 -180 0 0 {name=p2 lab=EXC}
C {opin.sym} -400 -150 0 0 {name=p3 lab=EXCB}
C {ipin.sym} -400 -120 0 0 {name=p4 lab=E}
C {ipin.sym} -400 -90 0 0 {name=p5 lab=EB}
C {iopin.sym} -400 -60 0 0 {name=p6 lab=VDRV}
C {iopin.sym} -400 -30 0 0 {name=p7 lab=VSS}

T {EXC output} 0 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VEXC}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=exc_up_n}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=EXC}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDRV}
T {settles 6.7 pF to 1 mV in 150 ns; n-well on VDRV, since on VEXC the transient stalled at the VEXC node} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=M2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l5 lab=EXC}
C {lab_pin.sym} -20 240 0 0 {name=l6 lab=exc_down}
C {lab_pin.sym} 20 270 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l8 lab=VSS}
T {full rail on its gate: 6.7 pF to 1 mV in 65 ns} 60 230 0 0 0.2 0.2 {}

T {pull-up gate: on only while the pull-down is seen off} 400 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=VDRV}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=E}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=exc_up_n}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VDRV}
T {minimum logic, L 0.5u for the 2.8 V rail} 460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 240 0 0 {name=M4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=l13 lab=exc_up_n}
C {lab_pin.sym} 380 240 0 0 {name=l14 lab=exc_down_n}
C {lab_pin.sym} 420 270 0 1 {name=l15 lab=exc_nand}
C {lab_pin.sym} 420 240 0 1 {name=l16 lab=VSS}
T {W 1u: two in series; the interlock input on top, so the inner node is high, not floating at 0 V, when that input falls} 460 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=VDRV}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=exc_down_n}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=exc_up_n}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VDRV}
T {matches M3} 860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 240 0 0 {name=M6 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 210 0 1 {name=l21 lab=exc_nand}
C {lab_pin.sym} 780 240 0 0 {name=l22 lab=E}
C {lab_pin.sym} 820 270 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 820 240 0 1 {name=l24 lab=VSS}
T {matches M4} 860 230 0 0 0.2 0.2 {}

T {pull-down gate: on only while the pull-up is seen off} 1200 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=VDRV}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=E}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=exc_nor}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=VDRV}
T {W 2u: two in series} 1260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 240 0 0 {name=M8 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l29 lab=exc_down}
C {lab_pin.sym} 1180 240 0 0 {name=l30 lab=E}
C {lab_pin.sym} 1220 270 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 240 0 1 {name=l32 lab=VSS}
T {minimum logic} 1260 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M9 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l33 lab=exc_nor}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=exc_up}
C {lab_pin.sym} 1620 30 0 1 {name=l35 lab=exc_down}
C {lab_pin.sym} 1620 0 0 1 {name=l36 lab=VDRV}
T {matches M7} 1660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 240 0 0 {name=M10 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 210 0 1 {name=l37 lab=exc_down}
C {lab_pin.sym} 1580 240 0 0 {name=l38 lab=exc_up}
C {lab_pin.sym} 1620 270 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1620 240 0 1 {name=l40 lab=VSS}
T {matches M8} 1660 230 0 0 0.2 0.2 {}

T {state sensing of the output gates} 2000 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=M11 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l41 lab=VDRV}
C {lab_pin.sym} 1980 0 0 0 {name=l42 lab=exc_up_n}
C {lab_pin.sym} 2020 30 0 1 {name=l43 lab=exc_up}
C {lab_pin.sym} 2020 0 0 1 {name=l44 lab=VDRV}
T {strong: trips near 1.9 V, above the 1.35 V where M1 starts to conduct} 2060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 240 0 0 {name=M12 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 210 0 1 {name=l45 lab=exc_up}
C {lab_pin.sym} 1980 240 0 0 {name=l46 lab=exc_up_n}
C {lab_pin.sym} 2020 270 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2020 240 0 1 {name=l48 lab=VSS}
T {weak, L 2u, for the high trip point} 2060 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=M13 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l49 lab=VDRV}
C {lab_pin.sym} 2380 0 0 0 {name=l50 lab=exc_down}
C {lab_pin.sym} 2420 30 0 1 {name=l51 lab=exc_down_n}
C {lab_pin.sym} 2420 0 0 1 {name=l52 lab=VDRV}
T {weak, L 2u, for a low trip point} 2460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 240 0 0 {name=M14 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 210 0 1 {name=l53 lab=exc_down_n}
C {lab_pin.sym} 2380 240 0 0 {name=l54 lab=exc_down}
C {lab_pin.sym} 2420 270 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 2420 240 0 1 {name=l56 lab=VSS}
T {strong: trips near 0.8 V, as M2 turns off} 2460 230 0 0 0.2 0.2 {}

T {EXCB output} 0 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M15 l=0.5u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l57 lab=VEXC}
C {lab_pin.sym} -20 600 0 0 {name=l58 lab=excb_up_n}
C {lab_pin.sym} 20 630 0 1 {name=l59 lab=EXCB}
C {lab_pin.sym} 20 600 0 1 {name=l60 lab=VDRV}
T {matches M1; 3.3 pF here settles faster} 60 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 840 0 0 {name=M16 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l61 lab=EXCB}
C {lab_pin.sym} -20 840 0 0 {name=l62 lab=excb_down}
C {lab_pin.sym} 20 870 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 20 840 0 1 {name=l64 lab=VSS}
T {matches M2} 60 830 0 0 0.2 0.2 {}

T {pull-up gate} 400 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=M17 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l65 lab=VDRV}
C {lab_pin.sym} 380 600 0 0 {name=l66 lab=EB}
C {lab_pin.sym} 420 630 0 1 {name=l67 lab=excb_up_n}
C {lab_pin.sym} 420 600 0 1 {name=l68 lab=VDRV}
T {matches M3} 460 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 840 0 0 {name=M18 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 810 0 1 {name=l69 lab=excb_up_n}
C {lab_pin.sym} 380 840 0 0 {name=l70 lab=excb_down_n}
C {lab_pin.sym} 420 870 0 1 {name=l71 lab=excb_nand}
C {lab_pin.sym} 420 840 0 1 {name=l72 lab=VSS}
T {matches M4} 460 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=M19 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l73 lab=VDRV}
C {lab_pin.sym} 780 600 0 0 {name=l74 lab=excb_down_n}
C {lab_pin.sym} 820 630 0 1 {name=l75 lab=excb_up_n}
C {lab_pin.sym} 820 600 0 1 {name=l76 lab=VDRV}
T {matches M3} 860 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 840 0 0 {name=M20 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 810 0 1 {name=l77 lab=excb_nand}
C {lab_pin.sym} 780 840 0 0 {name=l78 lab=EB}
C {lab_pin.sym} 820 870 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 820 840 0 1 {name=l80 lab=VSS}
T {matches M4} 860 830 0 0 0.2 0.2 {}

T {pull-down gate} 1200 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=M21 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l81 lab=VDRV}
C {lab_pin.sym} 1180 600 0 0 {name=l82 lab=EB}
C {lab_pin.sym} 1220 630 0 1 {name=l83 lab=excb_nor}
C {lab_pin.sym} 1220 600 0 1 {name=l84 lab=VDRV}
T {matches M7} 1260 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 840 0 0 {name=M22 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 810 0 1 {name=l85 lab=excb_down}
C {lab_pin.sym} 1180 840 0 0 {name=l86 lab=EB}
C {lab_pin.sym} 1220 870 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1220 840 0 1 {name=l88 lab=VSS}
T {matches M8} 1260 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 600 0 0 {name=M23 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l89 lab=excb_nor}
C {lab_pin.sym} 1580 600 0 0 {name=l90 lab=excb_up}
C {lab_pin.sym} 1620 630 0 1 {name=l91 lab=excb_down}
C {lab_pin.sym} 1620 600 0 1 {name=l92 lab=VDRV}
T {matches M7} 1660 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 840 0 0 {name=M24 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 810 0 1 {name=l93 lab=excb_down}
C {lab_pin.sym} 1580 840 0 0 {name=l94 lab=excb_up}
C {lab_pin.sym} 1620 870 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1620 840 0 1 {name=l96 lab=VSS}
T {matches M8} 1660 830 0 0 0.2 0.2 {}

T {state sensing} 2000 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 600 0 0 {name=M25 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l97 lab=VDRV}
C {lab_pin.sym} 1980 600 0 0 {name=l98 lab=excb_up_n}
C {lab_pin.sym} 2020 630 0 1 {name=l99 lab=excb_up}
C {lab_pin.sym} 2020 600 0 1 {name=l100 lab=VDRV}
T {matches M11} 2060 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 840 0 0 {name=M26 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 810 0 1 {name=l101 lab=excb_up}
C {lab_pin.sym} 1980 840 0 0 {name=l102 lab=excb_up_n}
C {lab_pin.sym} 2020 870 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2020 840 0 1 {name=l104 lab=VSS}
T {matches M12} 2060 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 600 0 0 {name=M27 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l105 lab=VDRV}
C {lab_pin.sym} 2380 600 0 0 {name=l106 lab=excb_down}
C {lab_pin.sym} 2420 630 0 1 {name=l107 lab=excb_down_n}
C {lab_pin.sym} 2420 600 0 1 {name=l108 lab=VDRV}
T {matches M13} 2460 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 840 0 0 {name=M28 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 810 0 1 {name=l109 lab=excb_down_n}
C {lab_pin.sym} 2380 840 0 0 {name=l110 lab=excb_down}
C {lab_pin.sym} 2420 870 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2420 840 0 1 {name=l112 lab=VSS}
T {matches M14} 2460 830 0 0 0.2 0.2 {}

T {sense node loads: the fast edges of the output gates couple into the weak sensing inverters, and 25 fF keeps those nodes inside the rails} 2000 1100 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1200 0 0 {name=C1 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 1 {name=l113 lab=exc_up}
C {lab_pin.sym} 2000 1230 0 1 {name=l114 lab=VSS}
T {25 fF} 2040 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 1200 0 0 {name=C2 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 1170 0 1 {name=l115 lab=exc_down_n}
C {lab_pin.sym} 2300 1230 0 1 {name=l116 lab=VSS}
T {matches C1} 2340 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 1200 0 0 {name=C3 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 1170 0 1 {name=l117 lab=excb_up}
C {lab_pin.sym} 2600 1230 0 1 {name=l118 lab=VSS}
T {matches C1} 2640 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2900 1200 0 0 {name=C4 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 2900 1170 0 1 {name=l119 lab=excb_down_n}
C {lab_pin.sym} 2900 1230 0 1 {name=l120 lab=VSS}
T {matches C1} 2940 1190 0 0 0.2 0.2 {}
