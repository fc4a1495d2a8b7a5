v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -330 0 0 {name=p1 lab=IN}
C {ipin.sym} -600 -300 0 0 {name=p2 lab=EXC}
C {ipin.sym} -600 -270 0 0 {name=p3 lab=EXCB}
C {ipin.sym} -600 -240 0 0 {name=p4 lab=SEL}
C {ipin.sym} -600 -210 0 0 {name=p5 lab=SELB}
C {ipin.sym} -600 -180 0 0 {name=p6 lab=B0}
C {ipin.sym} -600 -150 0 0 {name=p7 lab=B1}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=B2}
C {ipin.sym} -600 -90 0 0 {name=p9 lab=B3}
C {ipin.sym} -600 -60 0 0 {name=p10 lab=B4}
C {ipin.sym} -600 -30 0 0 {name=p11 lab=B5}
C {ipin.sym} -600 0 0 0 {name=p12 lab=B6}
C {ipin.sym} -600 30 0 0 {name=p13 lab=B7}
C {ipin.sym} -600 60 0 0 {name=p14 lab=B0B}
C {ipin.sym} -600 90 0 0 {name=p15 lab=B1B}
C {ipin.sym} -600 120 0 0 {name=p16 lab=B2B}
C {ipin.sym} -600 150 0 0 {name=p17 lab=B3B}
C {ipin.sym} -600 180 0 0 {name=p18 lab=B4B}
C {ipin.sym} -600 210 0 0 {name=p19 lab=B5B}
C {ipin.sym} -600 240 0 0 {name=p20 lab=B6B}
C {ipin.sym} -600 270 0 0 {name=p21 lab=B7B}
C {iopin.sym} -600 300 0 0 {name=p22 lab=VDRV}
C {iopin.sym} -600 330 0 0 {name=p23 lab=VSS}
T {Each bit is one MIM sized for exactly 2^k x 2.5 fF from 1.5 fF/um2 of area and 40 aF/um of perimeter. The MIM corners scale the area term alone, so the code steps run from 0.88 LSB (bcs) to 1.10 LSB (wcs). Bits of 2^k unit MIMs stepped 1.000 LSB, but the 256 internal nodes on each pad stopped the stability bench's transient operating point at ff_hot.} 0 -200 0 0 0.25 0.25 {}
T {bit 0} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=1.145e-6 l=1.34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=IN}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=BOT0}
T {2.5 fF: 1.534 um2, 4.97 um} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M5 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l3 lab=DRV}
C {lab_pin.sym} -20 300 0 0 {name=l4 lab=B0}
C {lab_pin.sym} 20 330 0 1 {name=l5 lab=BOT0}
C {lab_pin.sym} 20 300 0 1 {name=l6 lab=VSS}
T {1u: settles to 1 mV in under 25 ns} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M6 l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l7 lab=DRV}
C {lab_pin.sym} -20 600 0 0 {name=l8 lab=B0B}
C {lab_pin.sym} 20 630 0 1 {name=l9 lab=BOT0}
C {lab_pin.sym} 20 600 0 1 {name=l10 lab=VDRV}
T {1u: passes the 2 V end} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=M7 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l11 lab=BOT0}
C {lab_pin.sym} -20 900 0 0 {name=l12 lab=B0B}
C {lab_pin.sym} 20 930 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l14 lab=VSS}
T {1u: holds a clear bit at VSS} 60 840 0 0 0.2 0.2 {}
T {bit 1} 400 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 model=cap_cmim w=1.695e-6 l=1.855e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l15 lab=IN}
C {lab_pin.sym} 400 30 0 1 {name=l16 lab=BOT1}
T {5 fF: 3.144 um2, 7.10 um} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=M8 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l17 lab=DRV}
C {lab_pin.sym} 380 300 0 0 {name=l18 lab=B1}
C {lab_pin.sym} 420 330 0 1 {name=l19 lab=BOT1}
C {lab_pin.sym} 420 300 0 1 {name=l20 lab=VSS}
T {1u: as bit 0} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=M9 l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l21 lab=DRV}
C {lab_pin.sym} 380 600 0 0 {name=l22 lab=B1B}
C {lab_pin.sym} 420 630 0 1 {name=l23 lab=BOT1}
C {lab_pin.sym} 420 600 0 1 {name=l24 lab=VDRV}
T {1u: as bit 0} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=M10 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l25 lab=BOT1}
C {lab_pin.sym} 380 900 0 0 {name=l26 lab=B1B}
C {lab_pin.sym} 420 930 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 420 900 0 1 {name=l28 lab=VSS}
T {1u: as bit 0} 460 840 0 0 0.2 0.2 {}
T {bit 2} 800 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C3 model=cap_cmim w=2.28e-6 l=2.805e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l29 lab=IN}
C {lab_pin.sym} 800 30 0 1 {name=l30 lab=BOT2}
T {10 fF: 6.395 um2, 10.17 um} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=M11 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l31 lab=DRV}
C {lab_pin.sym} 780 300 0 0 {name=l32 lab=B2}
C {lab_pin.sym} 820 330 0 1 {name=l33 lab=BOT2}
C {lab_pin.sym} 820 300 0 1 {name=l34 lab=VSS}
T {1u: as bit 0} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=M12 l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l35 lab=DRV}
C {lab_pin.sym} 780 600 0 0 {name=l36 lab=B2B}
C {lab_pin.sym} 820 630 0 1 {name=l37 lab=BOT2}
C {lab_pin.sym} 820 600 0 1 {name=l38 lab=VDRV}
T {1u: as bit 0} 860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 900 0 0 {name=M13 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l39 lab=BOT2}
C {lab_pin.sym} 780 900 0 0 {name=l40 lab=B2B}
C {lab_pin.sym} 820 930 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 820 900 0 1 {name=l42 lab=VSS}
T {1u: as bit 0} 860 840 0 0 0.2 0.2 {}
T {bit 3} 1200 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C4 model=cap_cmim w=3.32e-6 l=3.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l43 lab=IN}
C {lab_pin.sym} 1200 30 0 1 {name=l44 lab=BOT3}
T {20 fF: 12.948 um2, 14.44 um} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=M14 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l45 lab=DRV}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=B3}
C {lab_pin.sym} 1220 330 0 1 {name=l47 lab=BOT3}
C {lab_pin.sym} 1220 300 0 1 {name=l48 lab=VSS}
T {1u: as bit 0} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=M15 l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l49 lab=DRV}
C {lab_pin.sym} 1180 600 0 0 {name=l50 lab=B3B}
C {lab_pin.sym} 1220 630 0 1 {name=l51 lab=BOT3}
C {lab_pin.sym} 1220 600 0 1 {name=l52 lab=VDRV}
T {1u: as bit 0} 1260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 900 0 0 {name=M16 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l53 lab=BOT3}
C {lab_pin.sym} 1180 900 0 0 {name=l54 lab=B3B}
C {lab_pin.sym} 1220 930 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 900 0 1 {name=l56 lab=VSS}
T {1u: as bit 0} 1260 840 0 0 0.2 0.2 {}
T {bit 4} 1600 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C5 model=cap_cmim w=4.985e-6 l=5.24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l57 lab=IN}
C {lab_pin.sym} 1600 30 0 1 {name=l58 lab=BOT4}
T {40 fF: 26.121 um2, 20.45 um} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=M17 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l59 lab=DRV}
C {lab_pin.sym} 1580 300 0 0 {name=l60 lab=B4}
C {lab_pin.sym} 1620 330 0 1 {name=l61 lab=BOT4}
C {lab_pin.sym} 1620 300 0 1 {name=l62 lab=VSS}
T {1u: as bit 0} 1660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 600 0 0 {name=M18 l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l63 lab=DRV}
C {lab_pin.sym} 1580 600 0 0 {name=l64 lab=B4B}
C {lab_pin.sym} 1620 630 0 1 {name=l65 lab=BOT4}
C {lab_pin.sym} 1620 600 0 1 {name=l66 lab=VDRV}
T {1u: as bit 0} 1660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 900 0 0 {name=M19 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l67 lab=BOT4}
C {lab_pin.sym} 1580 900 0 0 {name=l68 lab=B4B}
C {lab_pin.sym} 1620 930 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1620 900 0 1 {name=l70 lab=VSS}
T {1u: as bit 0} 1660 840 0 0 0.2 0.2 {}
T {bit 5} 2000 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C6 model=cap_cmim w=7.2e-6 l=7.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l71 lab=IN}
C {lab_pin.sym} 2000 30 0 1 {name=l72 lab=BOT5}
T {80 fF: 52.560 um2, 29.00 um} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=M20 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l73 lab=DRV}
C {lab_pin.sym} 1980 300 0 0 {name=l74 lab=B5}
C {lab_pin.sym} 2020 330 0 1 {name=l75 lab=BOT5}
C {lab_pin.sym} 2020 300 0 1 {name=l76 lab=VSS}
T {1u: 80 fF settles in under 25 ns} 2060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 600 0 0 {name=M21 l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l77 lab=DRV}
C {lab_pin.sym} 1980 600 0 0 {name=l78 lab=B5B}
C {lab_pin.sym} 2020 630 0 1 {name=l79 lab=BOT5}
C {lab_pin.sym} 2020 600 0 1 {name=l80 lab=VDRV}
T {1u: as bit 0} 2060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 900 0 0 {name=M22 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l81 lab=BOT5}
C {lab_pin.sym} 1980 900 0 0 {name=l82 lab=B5B}
C {lab_pin.sym} 2020 930 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2020 900 0 1 {name=l84 lab=VSS}
T {1u: as bit 0} 2060 840 0 0 0.2 0.2 {}
T {bit 6} 2400 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=C7 model=cap_cmim w=10.205e-6 l=10.345e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l85 lab=IN}
C {lab_pin.sym} 2400 30 0 1 {name=l86 lab=BOT6}
T {160 fF: 105.571 um2, 41.10 um} 2440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 300 0 0 {name=M23 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l87 lab=DRV}
C {lab_pin.sym} 2380 300 0 0 {name=l88 lab=B6}
C {lab_pin.sym} 2420 330 0 1 {name=l89 lab=BOT6}
C {lab_pin.sym} 2420 300 0 1 {name=l90 lab=VSS}
T {2u: 160 fF settles in under 25 ns} 2460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 600 0 0 {name=M24 l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l91 lab=DRV}
C {lab_pin.sym} 2380 600 0 0 {name=l92 lab=B6B}
C {lab_pin.sym} 2420 630 0 1 {name=l93 lab=BOT6}
C {lab_pin.sym} 2420 600 0 1 {name=l94 lab=VDRV}
T {2u: as M23} 2460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 900 0 0 {name=M25 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l95 lab=BOT6}
C {lab_pin.sym} 2380 900 0 0 {name=l96 lab=B6B}
C {lab_pin.sym} 2420 930 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 2420 900 0 1 {name=l98 lab=VSS}
T {1u: a clear bit carries no charge} 2460 840 0 0 0.2 0.2 {}
T {bit 7} 2800 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=C8 model=cap_cmim w=14.295e-6 l=14.815e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 1 {name=l99 lab=IN}
C {lab_pin.sym} 2800 30 0 1 {name=l100 lab=BOT7}
T {320 fF: 211.780 um2, 58.22 um} 2840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 300 0 0 {name=M26 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l101 lab=DRV}
C {lab_pin.sym} 2780 300 0 0 {name=l102 lab=B7}
C {lab_pin.sym} 2820 330 0 1 {name=l103 lab=BOT7}
C {lab_pin.sym} 2820 300 0 1 {name=l104 lab=VSS}
T {4u: 320 fF settles to 1 mV in 25 ns} 2860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 600 0 0 {name=M27 l=0.6u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l105 lab=DRV}
C {lab_pin.sym} 2780 600 0 0 {name=l106 lab=B7B}
C {lab_pin.sym} 2820 630 0 1 {name=l107 lab=BOT7}
C {lab_pin.sym} 2820 600 0 1 {name=l108 lab=VDRV}
T {4u: as M26} 2860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 900 0 0 {name=M28 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 1 {name=l109 lab=BOT7}
C {lab_pin.sym} 2780 900 0 0 {name=l110 lab=B7B}
C {lab_pin.sym} 2820 930 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2820 900 0 1 {name=l112 lab=VSS}
T {1u: a clear bit carries no charge} 2860 840 0 0 0.2 0.2 {}
T {common mode and sign} 3200 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3200 0 0 0 {name=C9 model=cap_cmim w=25.555e-6 l=25.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 1 {name=l113 lab=IN}
C {lab_pin.sym} 3200 30 0 1 {name=l114 lab=EXCB}
T {1 pF: 663.919 um2, 103.07 um; cancels the sensor's nominal 1 pF} 3240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 300 0 0 {name=M1 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 270 0 1 {name=l115 lab=EXCB}
C {lab_pin.sym} 3180 300 0 0 {name=l116 lab=SEL}
C {lab_pin.sym} 3220 330 0 1 {name=l117 lab=DRV}
C {lab_pin.sym} 3220 300 0 1 {name=l118 lab=VSS}
T {4u: carries up to 637.5 fF in series with a bit switch} 3260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 600 0 0 {name=M2 l=0.6u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 570 0 1 {name=l119 lab=EXCB}
C {lab_pin.sym} 3180 600 0 0 {name=l120 lab=SELB}
C {lab_pin.sym} 3220 630 0 1 {name=l121 lab=DRV}
C {lab_pin.sym} 3220 600 0 1 {name=l122 lab=VDRV}
T {4u: as M1} 3260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 300 0 0 {name=M3 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 270 0 1 {name=l123 lab=EXC}
C {lab_pin.sym} 3580 300 0 0 {name=l124 lab=SELB}
C {lab_pin.sym} 3620 330 0 1 {name=l125 lab=DRV}
C {lab_pin.sym} 3620 300 0 1 {name=l126 lab=VSS}
T {4u: as M1} 3660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 600 0 0 {name=M4 l=0.6u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 570 0 1 {name=l127 lab=EXC}
C {lab_pin.sym} 3580 600 0 0 {name=l128 lab=SEL}
C {lab_pin.sym} 3620 630 0 1 {name=l129 lab=DRV}
C {lab_pin.sym} 3620 600 0 1 {name=l130 lab=VDRV}
T {4u: as M1} 3660 540 0 0 0.2 0.2 {}
