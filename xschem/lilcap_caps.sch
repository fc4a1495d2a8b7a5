v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=SP}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=SN}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=OP}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=ON}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=AP}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=AN}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=VCM}

T {cf, positive half} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=SP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=OP}
T {250 fF unit, top plate on the summing node} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C2 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l3 lab=SP}
C {lab_pin.sym} 300 30 0 1 {name=l4 lab=OP}
T {cf unit} 340 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C3 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l5 lab=SP}
C {lab_pin.sym} 600 30 0 1 {name=l6 lab=OP}
T {cf unit} 640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C4 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l7 lab=SP}
C {lab_pin.sym} 900 30 0 1 {name=l8 lab=OP}
T {cf unit} 940 -10 0 0 0.2 0.2 {}

T {cf, negative half} 0 100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C5 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l9 lab=SN}
C {lab_pin.sym} 0 230 0 1 {name=l10 lab=ON}
T {cf unit} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=C6 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 1 {name=l11 lab=SN}
C {lab_pin.sym} 300 230 0 1 {name=l12 lab=ON}
T {cf unit} 340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=C7 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 1 {name=l13 lab=SN}
C {lab_pin.sym} 600 230 0 1 {name=l14 lab=ON}
T {cf unit} 640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=C8 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 170 0 1 {name=l15 lab=SN}
C {lab_pin.sym} 900 230 0 1 {name=l16 lab=ON}
T {cf unit} 940 190 0 0 0.2 0.2 {}

T {cg, positive half} 0 300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C9 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l17 lab=AP}
C {lab_pin.sym} 0 430 0 1 {name=l18 lab=VCM}
T {same unit as cf so that cg/cf tracks} 40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=C10 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 1 {name=l19 lab=AP}
C {lab_pin.sym} 300 430 0 1 {name=l20 lab=VCM}
T {cg unit} 340 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=C11 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 1 {name=l21 lab=AP}
C {lab_pin.sym} 600 430 0 1 {name=l22 lab=VCM}
T {cg unit} 640 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=C12 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 1 {name=l23 lab=AP}
C {lab_pin.sym} 900 430 0 1 {name=l24 lab=VCM}
T {cg unit} 940 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=C13 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 1 {name=l25 lab=AP}
C {lab_pin.sym} 1200 430 0 1 {name=l26 lab=VCM}
T {cg unit} 1240 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 400 0 0 {name=C14 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 370 0 1 {name=l27 lab=AP}
C {lab_pin.sym} 1500 430 0 1 {name=l28 lab=VCM}
T {cg unit} 1540 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 400 0 0 {name=C15 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 1 {name=l29 lab=AP}
C {lab_pin.sym} 1800 430 0 1 {name=l30 lab=VCM}
T {cg unit} 1840 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 400 0 0 {name=C16 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 370 0 1 {name=l31 lab=AP}
C {lab_pin.sym} 2100 430 0 1 {name=l32 lab=VCM}
T {cg unit} 2140 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C17 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l33 lab=AP}
C {lab_pin.sym} 0 630 0 1 {name=l34 lab=VCM}
T {cg unit} 40 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=C18 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 1 {name=l35 lab=AP}
C {lab_pin.sym} 300 630 0 1 {name=l36 lab=VCM}
T {cg unit} 340 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=C19 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 1 {name=l37 lab=AP}
C {lab_pin.sym} 600 630 0 1 {name=l38 lab=VCM}
T {cg unit} 640 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=C20 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 1 {name=l39 lab=AP}
C {lab_pin.sym} 900 630 0 1 {name=l40 lab=VCM}
T {cg unit} 940 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=C21 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l41 lab=AP}
C {lab_pin.sym} 1200 630 0 1 {name=l42 lab=VCM}
T {cg unit} 1240 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 600 0 0 {name=C22 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 1 {name=l43 lab=AP}
C {lab_pin.sym} 1500 630 0 1 {name=l44 lab=VCM}
T {cg unit} 1540 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 600 0 0 {name=C23 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 1 {name=l45 lab=AP}
C {lab_pin.sym} 1800 630 0 1 {name=l46 lab=VCM}
T {cg unit} 1840 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 600 0 0 {name=C24 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 570 0 1 {name=l47 lab=AP}
C {lab_pin.sym} 2100 630 0 1 {name=l48 lab=VCM}
T {cg unit} 2140 590 0 0 0.2 0.2 {}

T {cg, negative half} 0 700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C25 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l49 lab=AN}
C {lab_pin.sym} 0 830 0 1 {name=l50 lab=VCM}
T {cg unit} 40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 800 0 0 {name=C26 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 770 0 1 {name=l51 lab=AN}
C {lab_pin.sym} 300 830 0 1 {name=l52 lab=VCM}
T {cg unit} 340 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=C27 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 1 {name=l53 lab=AN}
C {lab_pin.sym} 600 830 0 1 {name=l54 lab=VCM}
T {cg unit} 640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 800 0 0 {name=C28 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 770 0 1 {name=l55 lab=AN}
C {lab_pin.sym} 900 830 0 1 {name=l56 lab=VCM}
T {cg unit} 940 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=C29 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 1 {name=l57 lab=AN}
C {lab_pin.sym} 1200 830 0 1 {name=l58 lab=VCM}
T {cg unit} 1240 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 800 0 0 {name=C30 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 770 0 1 {name=l59 lab=AN}
C {lab_pin.sym} 1500 830 0 1 {name=l60 lab=VCM}
T {cg unit} 1540 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 800 0 0 {name=C31 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 770 0 1 {name=l61 lab=AN}
C {lab_pin.sym} 1800 830 0 1 {name=l62 lab=VCM}
T {cg unit} 1840 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 800 0 0 {name=C32 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 770 0 1 {name=l63 lab=AN}
C {lab_pin.sym} 2100 830 0 1 {name=l64 lab=VCM}
T {cg unit} 2140 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=C33 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l65 lab=AN}
C {lab_pin.sym} 0 1030 0 1 {name=l66 lab=VCM}
T {cg unit} 40 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1000 0 0 {name=C34 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 970 0 1 {name=l67 lab=AN}
C {lab_pin.sym} 300 1030 0 1 {name=l68 lab=VCM}
T {cg unit} 340 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1000 0 0 {name=C35 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 970 0 1 {name=l69 lab=AN}
C {lab_pin.sym} 600 1030 0 1 {name=l70 lab=VCM}
T {cg unit} 640 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1000 0 0 {name=C36 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 970 0 1 {name=l71 lab=AN}
C {lab_pin.sym} 900 1030 0 1 {name=l72 lab=VCM}
T {cg unit} 940 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=C37 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 1 {name=l73 lab=AN}
C {lab_pin.sym} 1200 1030 0 1 {name=l74 lab=VCM}
T {cg unit} 1240 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1000 0 0 {name=C38 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 970 0 1 {name=l75 lab=AN}
C {lab_pin.sym} 1500 1030 0 1 {name=l76 lab=VCM}
T {cg unit} 1540 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1000 0 0 {name=C39 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 970 0 1 {name=l77 lab=AN}
C {lab_pin.sym} 1800 1030 0 1 {name=l78 lab=VCM}
T {cg unit} 1840 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1000 0 0 {name=C40 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 970 0 1 {name=l79 lab=AN}
C {lab_pin.sym} 2100 1030 0 1 {name=l80 lab=VCM}
T {cg unit} 2140 990 0 0 0.2 0.2 {}
