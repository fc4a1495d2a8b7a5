v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -180 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -300 -150 0 0 {name=p2 lab=VDRV}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=VSS}
C {ipin.sym} -300 -90 0 0 {name=p4 lab=IN}
C {ipin.sym} -300 -60 0 0 {name=p5 lab=INB}
C {opin.sym} -300 -30 0 0 {name=p6 lab=OUT}
C {opin.sym} -300 0 0 0 {name=p7 lab=OUTB}
T {VDDD is left open: the kit buffers in front already run on it} -300 40 0 0 0.2 0.2 {}

T {cross-coupled pull-ups} 0 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDRV}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=latch_p}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=latch_n}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDRV}
T {L 2u: weak enough for 1.08 V inputs at ss_cold} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VDRV}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=latch_n}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=latch_p}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDRV}
T {matches M1} 460 -10 0 0 0.2 0.2 {}

T {input pull-downs} 0 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=M3 l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l9 lab=latch_n}
C {lab_pin.sym} -20 240 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 20 270 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l12 lab=VSS}
T {W 3u: overpowers M1 with 1.08 V of gate drive at ss_cold} 60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 240 0 0 {name=M4 l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=l13 lab=latch_p}
C {lab_pin.sym} 380 240 0 0 {name=l14 lab=INB}
C {lab_pin.sym} 420 270 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 240 0 1 {name=l16 lab=VSS}
T {matches M3} 460 230 0 0 0.2 0.2 {}

T {keepers: the low side stays driven while both inputs are low} 0 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=M5 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l17 lab=latch_n}
C {lab_pin.sym} -20 480 0 0 {name=l18 lab=latch_p}
C {lab_pin.sym} 20 510 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=l20 lab=VSS}
T {L 0.6u: a long keeper coupled the falling side 0.4 V below VSS} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 480 0 0 {name=M6 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l21 lab=latch_p}
C {lab_pin.sym} 380 480 0 0 {name=l22 lab=latch_n}
C {lab_pin.sym} 420 510 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 480 0 1 {name=l24 lab=VSS}
T {matches M5} 460 470 0 0 0.2 0.2 {}

T {output buffers} 900 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M7 l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l25 lab=VDRV}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=latch_n}
C {lab_pin.sym} 920 30 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 920 0 0 1 {name=l28 lab=VDRV}
T {short L: a long weak device let its own gate edge pull OUT 0.7 V outside the rails} 960 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 240 0 0 {name=M8 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 210 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 880 240 0 0 {name=l30 lab=latch_n}
C {lab_pin.sym} 920 270 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 920 240 0 1 {name=l32 lab=VSS}
T {holds OUT low while M7 turns on} 960 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=M9 l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l33 lab=VDRV}
C {lab_pin.sym} 1280 0 0 0 {name=l34 lab=latch_p}
C {lab_pin.sym} 1320 30 0 1 {name=l35 lab=OUTB}
C {lab_pin.sym} 1320 0 0 1 {name=l36 lab=VDRV}
T {matches M7} 1360 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 240 0 0 {name=M10 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 210 0 1 {name=l37 lab=OUTB}
C {lab_pin.sym} 1280 240 0 0 {name=l38 lab=latch_p}
C {lab_pin.sym} 1320 270 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1320 240 0 1 {name=l40 lab=VSS}
T {matches M8} 1360 230 0 0 0.2 0.2 {}
