v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -150 0 0 {name=p1 lab=A}
C {iopin.sym} -200 -120 0 0 {name=p2 lab=B}
C {ipin.sym} -200 -90 0 0 {name=p3 lab=EN}
C {ipin.sym} -200 -60 0 0 {name=p4 lab=ENB}
C {iopin.sym} -200 -30 0 0 {name=p5 lab=VDRV}
C {iopin.sym} -200 0 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {about 3 kOhm at 1.5 V: settles 5 pF in 20 ns and injects about 5 fC} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=A}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=B}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VDRV}
T {L 0.6u on both: the gates swing over the whole drive rail} 260 -10 0 0 0.2 0.2 {}
