v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -150 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -120 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -90 0 0 {name=p3 lab=VEXC}
C {ipin.sym} -300 -60 0 0 {name=p4 lab=VBN}
C {iopin.sym} -300 -30 0 0 {name=p5 lab=VDRV}

T {pass device and its mirror} 0 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=2u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=gate}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {diode, four fingers of the pass device's 4u; 2.5 uA} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=M2 l=2u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=VDRV}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VDD}
T {2x M1, so the pair balances at 2.7 uA of divider and load; W 32u keeps it saturated at 0.2 V} 560 -10 0 0 0.2 0.2 {}

T {error amplifier} 0 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=M3 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l9 lab=gate}
C {lab_pin.sym} -20 240 0 0 {name=l10 lab=VEXC}
C {lab_pin.sym} 20 270 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 20 240 0 1 {name=l12 lab=VSS}
T {W 40u L 1u: gm 60 uS at 2.5 uA for a 500 kHz crossover} 60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 240 0 0 {name=M4 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 210 0 1 {name=l13 lab=VDRV}
C {lab_pin.sym} 480 240 0 0 {name=l14 lab=feedback}
C {lab_pin.sym} 520 270 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 520 240 0 1 {name=l16 lab=VSS}
T {matches M3; its drain current is taken from VDRV, so it also biases the pass device} 560 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l17 lab=tail}
C {lab_pin.sym} -20 440 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 20 470 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 440 0 1 {name=l20 lab=VSS}
T {copy of the VBN reference: 5 uA tail} 60 430 0 0 0.2 0.2 {}

T {divider 0.4:1, 2.35 MOhm} 1100 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1100 0 0 0 {name=R1 w=0.5u l=112u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -30 0 1 {name=l21 lab=VDRV}
C {lab_pin.sym} 1100 30 0 1 {name=l22 lab=upper}
T {upper unit, 0.8x the lower ones for 2.8 V (1.4 x VEXC); 1.2 uA in all} 1140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1100 150 0 0 {name=R2 w=0.5u l=112u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 120 0 1 {name=l23 lab=upper}
C {lab_pin.sym} 1100 180 0 1 {name=l24 lab=feedback}
T {upper unit} 1140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1100 300 0 0 {name=R3 w=0.5u l=140u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 270 0 1 {name=l25 lab=feedback}
C {lab_pin.sym} 1100 330 0 1 {name=l26 lab=lower1}
T {lower unit of 414 kOhm} 1140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1100 450 0 0 {name=R4 w=0.5u l=140u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 420 0 1 {name=l27 lab=lower1}
C {lab_pin.sym} 1100 480 0 1 {name=l28 lab=lower2}
T {lower unit} 1140 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1100 600 0 0 {name=R5 w=0.5u l=140u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 570 0 1 {name=l29 lab=lower2}
C {lab_pin.sym} 1100 630 0 1 {name=l30 lab=lower3}
T {lower unit} 1140 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1100 750 0 0 {name=R6 w=0.5u l=140u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 720 0 1 {name=l31 lab=lower3}
C {lab_pin.sym} 1100 780 0 1 {name=l32 lab=VSS}
T {lower unit} 1140 740 0 0 0.2 0.2 {}

T {decoupling, 20 pF} 1700 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1700 0 0 0 {name=C1 model=cap_cmim w=57.5u l=57.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l33 lab=VDRV}
C {lab_pin.sym} 1700 30 0 1 {name=l34 lab=VSS}
T {5 pF; the output pole is the dominant one} 1740 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 150 0 0 {name=C2 model=cap_cmim w=57.5u l=57.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 120 0 1 {name=l35 lab=VDRV}
C {lab_pin.sym} 1700 180 0 1 {name=l36 lab=VSS}
T {5 pF} 1740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 300 0 0 {name=C3 model=cap_cmim w=57.5u l=57.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 270 0 1 {name=l37 lab=VDRV}
C {lab_pin.sym} 1700 330 0 1 {name=l38 lab=VSS}
T {5 pF} 1740 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 450 0 0 {name=C4 model=cap_cmim w=57.5u l=57.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 420 0 1 {name=l39 lab=VDRV}
C {lab_pin.sym} 1700 480 0 1 {name=l40 lab=VSS}
T {5 pF} 1740 440 0 0 0.2 0.2 {}
