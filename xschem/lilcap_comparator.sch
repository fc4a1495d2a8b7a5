v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -150 0 0 {name=p1 lab=VDRV}
C {iopin.sym} -600 -120 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -90 0 0 {name=p3 lab=VDDD}
C {ipin.sym} -600 -60 0 0 {name=p4 lab=INP}
C {ipin.sym} -600 -30 0 0 {name=p5 lab=INN}
C {ipin.sym} -600 0 0 0 {name=p6 lab=CLK}
C {ipin.sym} -600 30 0 0 {name=p7 lab=EN}
C {opin.sym} -600 60 0 0 {name=p8 lab=COMP}
T {clock gate} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDRV}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=NCLK}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDRV}
T {small: drives one gate} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VDRV}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=NCLK}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDRV}
T {small: drives one gate} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=NCLK}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=MID}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {small: drives one gate} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=MID}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {small: drives one gate} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M5 l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=VDRV}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=NCLK}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=EVAL}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VDRV}
T {small, into 25 fF: a 2 ns clock edge keeps the precharged nodes from kicking 0.4 V above VDRV} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=M6 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=EVAL}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=NCLK}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VSS}
T {matches the weak pull-up} 2060 -60 0 0 0.2 0.2 {}
T {strongarm} 2400 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=M7 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 lab=TAIL}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=EVAL}
C {lab_pin.sym} 2420 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l28 lab=VSS}
T {tail 4u: pair leaves reset within 1 ns} 2460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=M8 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l29 lab=XP}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=INP}
C {lab_pin.sym} 2820 30 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} 2820 0 0 1 {name=l32 lab=VSS}
T {8u x 1u: 3.5 mV sigma of the pair} 2860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M9 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=XN}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=INN}
C {lab_pin.sym} 20 330 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=VSS}
T {8u x 1u: matches M8} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=M10 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l37 lab=OP}
C {lab_pin.sym} 380 300 0 0 {name=l38 lab=ON}
C {lab_pin.sym} 420 330 0 1 {name=l39 lab=XP}
C {lab_pin.sym} 420 300 0 1 {name=l40 lab=VSS}
T {2u: regenerates in about 1 ns} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=M11 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l41 lab=ON}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=OP}
C {lab_pin.sym} 820 330 0 1 {name=l43 lab=XN}
C {lab_pin.sym} 820 300 0 1 {name=l44 lab=VSS}
T {2u: matches M10} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=M12 l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l45 lab=VDRV}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=ON}
C {lab_pin.sym} 1220 330 0 1 {name=l47 lab=OP}
C {lab_pin.sym} 1220 300 0 1 {name=l48 lab=VDRV}
T {2u: holds the high side at the rail} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=M13 l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l49 lab=VDRV}
C {lab_pin.sym} 1580 300 0 0 {name=l50 lab=OP}
C {lab_pin.sym} 1620 330 0 1 {name=l51 lab=ON}
C {lab_pin.sym} 1620 300 0 1 {name=l52 lab=VDRV}
T {2u: matches M12} 1660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 300 0 0 {name=M14 l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l53 lab=VDRV}
C {lab_pin.sym} 1980 300 0 0 {name=l54 lab=EVAL}
C {lab_pin.sym} 2020 330 0 1 {name=l55 lab=OP}
C {lab_pin.sym} 2020 300 0 1 {name=l56 lab=VDRV}
T {reset, 1u: recharges in the low clock} 2060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 300 0 0 {name=M15 l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l57 lab=VDRV}
C {lab_pin.sym} 2380 300 0 0 {name=l58 lab=EVAL}
C {lab_pin.sym} 2420 330 0 1 {name=l59 lab=ON}
C {lab_pin.sym} 2420 300 0 1 {name=l60 lab=VDRV}
T {reset, 1u: recharges in the low clock} 2460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 300 0 0 {name=M16 l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l61 lab=VDRV}
C {lab_pin.sym} 2780 300 0 0 {name=l62 lab=EVAL}
C {lab_pin.sym} 2820 330 0 1 {name=l63 lab=XP}
C {lab_pin.sym} 2820 300 0 1 {name=l64 lab=VDRV}
T {reset, 1u: clears the last decision from XP} 2860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M17 l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l65 lab=VDRV}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=EVAL}
C {lab_pin.sym} 20 630 0 1 {name=l67 lab=XN}
C {lab_pin.sym} 20 600 0 1 {name=l68 lab=VDRV}
T {reset, 1u: matches M16} 60 540 0 0 0.2 0.2 {}
T {buffers} 400 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=M18 l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l69 lab=VDRV}
C {lab_pin.sym} 380 600 0 0 {name=l70 lab=OP}
C {lab_pin.sym} 420 630 0 1 {name=l71 lab=OPB}
C {lab_pin.sym} 420 600 0 1 {name=l72 lab=VDRV}
T {Buffer OP and ON before the latch. Its gates load them alike in either state; a latch there made the pair favour its last decision.} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=M19 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l73 lab=OPB}
C {lab_pin.sym} 780 600 0 0 {name=l74 lab=OP}
C {lab_pin.sym} 820 630 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 820 600 0 1 {name=l76 lab=VSS}
T {1u: small load on OP} 860 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=M20 l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l77 lab=VDRV}
C {lab_pin.sym} 1180 600 0 0 {name=l78 lab=ON}
C {lab_pin.sym} 1220 630 0 1 {name=l79 lab=ONB}
C {lab_pin.sym} 1220 600 0 1 {name=l80 lab=VDRV}
T {1u: matches M18} 1260 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=M21 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l81 lab=ONB}
C {lab_pin.sym} 1580 600 0 0 {name=l82 lab=ON}
C {lab_pin.sym} 1620 630 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1620 600 0 1 {name=l84 lab=VSS}
T {1u: matches M19} 1660 660 0 0 0.2 0.2 {}
T {sr latch} 2000 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 600 0 0 {name=M22 l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l85 lab=S0}
C {lab_pin.sym} 1980 600 0 0 {name=l86 lab=QB}
C {lab_pin.sym} 2020 630 0 1 {name=l87 lab=S1}
C {lab_pin.sym} 2020 600 0 1 {name=l88 lab=VDRV}
T {nor, small: loads only the latch; the set input sits next to the output, so the inner node is low when that input rises} 2060 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 600 0 0 {name=M23 l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l89 lab=S1}
C {lab_pin.sym} 2380 600 0 0 {name=l90 lab=ONB}
C {lab_pin.sym} 2420 630 0 1 {name=l91 lab=Q}
C {lab_pin.sym} 2420 600 0 1 {name=l92 lab=VDRV}
T {nor, small} 2460 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 600 0 0 {name=M24 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l93 lab=Q}
C {lab_pin.sym} 2780 600 0 0 {name=l94 lab=ONB}
C {lab_pin.sym} 2820 630 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2820 600 0 1 {name=l96 lab=VSS}
T {nor, small} 2860 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=M25 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l97 lab=Q}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=QB}
C {lab_pin.sym} 20 930 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l100 lab=VSS}
T {nor, small} 60 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=M26 l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l101 lab=VDRV}
C {lab_pin.sym} 380 900 0 0 {name=l102 lab=Q}
C {lab_pin.sym} 420 930 0 1 {name=l103 lab=S2}
C {lab_pin.sym} 420 900 0 1 {name=l104 lab=VDRV}
T {nor, small} 460 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 900 0 0 {name=M27 l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l105 lab=S2}
C {lab_pin.sym} 780 900 0 0 {name=l106 lab=OPB}
C {lab_pin.sym} 820 930 0 1 {name=l107 lab=QB}
C {lab_pin.sym} 820 900 0 1 {name=l108 lab=VDRV}
T {nor, small} 860 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 900 0 0 {name=M28 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l109 lab=QB}
C {lab_pin.sym} 1180 900 0 0 {name=l110 lab=OPB}
C {lab_pin.sym} 1220 930 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1220 900 0 1 {name=l112 lab=VSS}
T {nor, small} 1260 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 900 0 0 {name=M29 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l113 lab=QB}
C {lab_pin.sym} 1580 900 0 0 {name=l114 lab=Q}
C {lab_pin.sym} 1620 930 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1620 900 0 1 {name=l116 lab=VSS}
T {nor, small} 1660 960 0 0 0.2 0.2 {}
T {output on vddd} 2000 780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 900 0 0 {name=M30 l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l117 lab=VDDD}
C {lab_pin.sym} 1980 900 0 0 {name=l118 lab=QB}
C {lab_pin.sym} 2020 930 0 1 {name=l119 lab=COMP}
C {lab_pin.sym} 2020 900 0 1 {name=l120 lab=VDDD}
T {2u: only 1.08 V of drive at ss; a 2.8 V gate turns it fully off} 2060 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 900 0 0 {name=M31 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l121 lab=COMP}
C {lab_pin.sym} 2380 900 0 0 {name=l122 lab=QB}
C {lab_pin.sym} 2420 930 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 2420 900 0 1 {name=l124 lab=VSS}
T {1u: full 2.8 V gate drive} 2460 960 0 0 0.2 0.2 {}
T {latch cleared while EN is low, so it never rests at its midpoint, where it draws 30 uA from VDRV} 0 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=M32 l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l201 lab=VDRV}
C {lab_pin.sym} -20 1200 0 0 {name=l202 lab=ENB}
C {lab_pin.sym} 20 1230 0 1 {name=l203 lab=S0}
C {lab_pin.sym} 20 1200 0 1 {name=l204 lab=VDRV}
T {third input of the q nor, in series, as M22} 60 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=M33 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l205 lab=Q}
C {lab_pin.sym} 380 1200 0 0 {name=l206 lab=ENB}
C {lab_pin.sym} 420 1230 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 420 1200 0 1 {name=l208 lab=VSS}
T {third input of the q nor, as M24} 460 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1200 0 0 {name=M34 l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l209 lab=VDRV}
C {lab_pin.sym} 780 1200 0 0 {name=l210 lab=EN}
C {lab_pin.sym} 820 1230 0 1 {name=l211 lab=ENB}
C {lab_pin.sym} 820 1200 0 1 {name=l212 lab=VDRV}
T {en inverter, minimum} 860 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=M35 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l213 lab=ENB}
C {lab_pin.sym} 1180 1200 0 0 {name=l214 lab=EN}
C {lab_pin.sym} 1220 1230 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l216 lab=VSS}
T {en inverter, minimum} 1260 1260 0 0 0.2 0.2 {}

T {output load: a logic input alone lets the 2.8 V edges of QB kick COMP 0.45 V outside VDDD} 2400 1100 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1200 0 0 {name=C1 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1170 0 1 {name=l217 lab=COMP}
C {lab_pin.sym} 2400 1230 0 1 {name=l218 lab=VSS}
T {25 fF} 2440 1190 0 0 0.2 0.2 {}

T {clock and latch node loads: the weak clock inverter and the inner nodes of the nor stacks would be kicked outside the rails by the gates beside them} 3000 1100 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3000 1200 0 0 {name=C2 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 1170 0 1 {name=l219 lab=EVAL}
C {lab_pin.sym} 3000 1230 0 1 {name=l220 lab=VSS}
T {25 fF: also slows the clock edge} 3040 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 1200 0 0 {name=C3 model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3400 1170 0 1 {name=l221 lab=S1}
C {lab_pin.sym} 3400 1230 0 1 {name=l222 lab=VSS}
T {10 fF} 3440 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3700 1200 0 0 {name=C4 model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3700 1170 0 1 {name=l223 lab=S2}
C {lab_pin.sym} 3700 1230 0 1 {name=l224 lab=VSS}
T {matches C3} 3740 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 1200 0 0 {name=C5 model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 1170 0 1 {name=l225 lab=Q}
C {lab_pin.sym} 4000 1230 0 1 {name=l226 lab=VSS}
T {latch outputs, 10 fF each, for the same reason} 4040 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4300 1200 0 0 {name=C6 model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {lab_pin.sym} 4300 1170 0 1 {name=l227 lab=QB}
C {lab_pin.sym} 4300 1230 0 1 {name=l228 lab=VSS}
T {matches C5} 4340 1190 0 0 0.2 0.2 {}
