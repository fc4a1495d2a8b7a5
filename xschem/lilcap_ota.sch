v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -450 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -420 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -390 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -360 0 0 {name=p4 lab=INN}
C {opin.sym} -600 -330 0 0 {name=p5 lab=OUTP}
C {opin.sym} -600 -300 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -600 -270 0 0 {name=p7 lab=CMFB}
C {ipin.sym} -600 -240 0 0 {name=p8 lab=VBP}
C {ipin.sym} -600 -210 0 0 {name=p9 lab=VBPC}
C {ipin.sym} -600 -180 0 0 {name=p10 lab=VBNC}
C {ipin.sym} -600 -150 0 0 {name=p11 lab=VBN}
C {iopin.sym} -600 -120 0 0 {name=p12 lab=VDRV}
T {the bottom sources are on CMFB, and the bias replica sets the point where CMFB balances; VBN feeds the clamp reference alone} -600 -80 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M3 l=2u w=80u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {tail 50 uA, ten fingers of the bias unit} 80 -410 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M1 l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=FOLDN}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=TAIL}
T {gm 360 uS at 25 uA; well on the source for headroom at ss_cold} 80 -210 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=M2 l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 420 -170 0 1 {name=l11 lab=FOLDP}
C {lab_pin.sym} 420 -200 0 1 {name=l12 lab=TAIL}
T {matches M1} 480 -210 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=M4 l=2u w=24u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l15 lab=VBP}
C {lab_pin.sym} 820 -370 0 1 {name=l16 lab=LOADP}
C {lab_pin.sym} 820 -400 0 1 {name=l17 lab=VDD}
T {load 15 uA, L 2u for output resistance} 880 -410 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=M5 l=2u w=24u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1180 -400 0 0 {name=l19 lab=VBP}
C {lab_pin.sym} 1220 -370 0 1 {name=l20 lab=LOADN}
C {lab_pin.sym} 1220 -400 0 1 {name=l21 lab=VDD}
T {matches M4} 1280 -410 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=M6 l=1u w=18u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l22 lab=LOADP}
C {lab_pin.sym} 780 -200 0 0 {name=l23 lab=VBPC}
C {lab_pin.sym} 820 -170 0 1 {name=l24 lab=OUTP}
C {lab_pin.sym} 820 -200 0 1 {name=l25 lab=VDD}
T {cascode, gm ro about 400; vdsat 0.2 V leaves swing to 2.14 V} 880 -210 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=M7 l=1u w=18u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l26 lab=LOADN}
C {lab_pin.sym} 1180 -200 0 0 {name=l27 lab=VBPC}
C {lab_pin.sym} 1220 -170 0 1 {name=l28 lab=OUTN}
C {lab_pin.sym} 1220 -200 0 1 {name=l29 lab=VDD}
T {matches M6} 1280 -210 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M8 l=1u w=18u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l30 lab=OUTP}
C {lab_pin.sym} 780 0 0 0 {name=l31 lab=VBNC}
C {lab_pin.sym} 820 30 0 1 {name=l32 lab=FOLDP}
C {lab_pin.sym} 820 0 0 1 {name=l33 lab=VSS}
T {folding cascode 15 uA; L 1u keeps its pole well above the 117 MHz reset crossover} 880 -10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M9 l=1u w=18u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l34 lab=OUTN}
C {lab_pin.sym} 1180 0 0 0 {name=l35 lab=VBNC}
C {lab_pin.sym} 1220 30 0 1 {name=l36 lab=FOLDN}
C {lab_pin.sym} 1220 0 0 1 {name=l37 lab=VSS}
T {matches M8} 1280 -10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=M10 l=2u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l38 lab=FOLDP}
C {lab_pin.sym} 780 200 0 0 {name=l39 lab=CMFB}
C {lab_pin.sym} 820 230 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l41 lab=VSS}
T {bottom source 40 uA, 8 fingers of the bias replica; L 2u for gain} 880 190 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=M11 l=2u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l42 lab=FOLDN}
C {lab_pin.sym} 1180 200 0 0 {name=l43 lab=CMFB}
C {lab_pin.sym} 1220 230 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l45 lab=VSS}
T {matches M10} 1280 190 0 0 0.2 0.2 {}

T {output clamps: a saturated output in a search stays between about 0.3 V and VDRV} 0 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=M12 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l50 lab=VDRV}
C {lab_pin.sym} -20 500 0 0 {name=l51 lab=VCLH}
C {lab_pin.sym} 20 530 0 1 {name=l52 lab=VCLH}
C {lab_pin.sym} 20 500 0 1 {name=l53 lab=VDRV}
T {reference diode, wide and starved: VCLH one weak-inversion VGS below VDRV} 60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=M13 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l54 lab=VCLH}
C {lab_pin.sym} -20 700 0 0 {name=l55 lab=VBN}
C {lab_pin.sym} 20 730 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 20 700 0 1 {name=l57 lab=VSS}
T {1/16 of the 4u/2u replica: 0.3 uA} 60 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 500 0 0 {name=M14 l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l58 lab=OUTP}
C {lab_pin.sym} 780 500 0 0 {name=l59 lab=VCLH}
C {lab_pin.sym} 820 530 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 820 500 0 1 {name=l61 lab=OUTP}
T {sinks the 15 uA load at VDRV + 0.2 V and leaks 1 nA at full scale, ff_hot; own well on OUTP} 880 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 500 0 0 {name=M15 l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l62 lab=OUTN}
C {lab_pin.sym} 1180 500 0 0 {name=l63 lab=VCLH}
C {lab_pin.sym} 1220 530 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 1220 500 0 1 {name=l65 lab=OUTN}
T {matches M14} 1280 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 700 0 0 {name=M16 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 780 700 0 0 {name=l67 lab=VBNC}
C {lab_pin.sym} 820 730 0 1 {name=l68 lab=OUTP}
C {lab_pin.sym} 820 700 0 1 {name=l69 lab=VSS}
T {low clamp, one VGS below VBNC: feeds the 25 uA that the folding side pulls at 0.4 V, off above 0.9 V} 880 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 700 0 0 {name=M17 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 1180 700 0 0 {name=l71 lab=VBNC}
C {lab_pin.sym} 1220 730 0 1 {name=l72 lab=OUTN}
C {lab_pin.sym} 1220 700 0 1 {name=l73 lab=VSS}
T {matches M16} 1280 690 0 0 0.2 0.2 {}
