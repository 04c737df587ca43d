v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {First integrator switches} -420 -700 0 0 0.5 0.5 {}
T {input TG of 0.3 um devices, whose lower threshold
passes mid-rail: 3.5 kohm at ss, 1.08 V, -40 C.
The pmos half is wider for equal conductance.} -140 -560 0 0 0.25 0.25 {}
T {bottom-plate short on phi2d,
same TG as the input} 300 -110 0 0 0.25 0.25 {}
T {Cs1 in the
capacitor array} 880 -260 0 0 0.25 0.25 {}
T {Cs1 in the
capacitor array} 880 320 0 0 0.25 0.25 {}
T {top plate to VCMI on
phi1e, nmos near 0.3 V} 1280 -80 0 0 0.25 0.25 {}
T {top plate to virtual
ground on phi2} 1420 -450 0 0 0.25 0.25 {}
T {Ci1 reset TG, small: only
the wake reset uses it} 1560 -40 0 0 0.25 0.25 {}
N -20 -410 180 -410 {}
N -20 -350 180 -350 {}
N -20 -380 -80 -380 {}
N 180 -380 240 -380 {}
N -20 350 180 350 {}
N -20 410 180 410 {}
N -20 380 -80 380 {}
N 180 380 240 380 {}
N 80 -410 80 -450 {}
N 80 -450 -150 -450 {}
N 80 410 80 450 {}
N 80 450 -150 450 {}
N 80 -350 80 -300 {}
N 80 350 80 300 {}
N 400 -30 600 -30 {}
N 400 30 600 30 {}
N 400 0 340 0 {}
N 600 0 660 0 {}
N 500 -30 500 -300 {}
N 500 30 500 300 {}
N 80 -300 780 -300 {}
N 80 300 780 300 {}
N 1120 -300 1450 -300 {}
N 1120 300 1450 300 {}
N 1240 -180 1240 -300 {}
N 1240 180 1240 300 {}
N 1240 -120 1240 120 {}
N 1120 0 1240 0 {}
N 1240 -150 1300 -150 {}
N 1240 150 1300 150 {}
N 1480 -340 1480 -350 {}
N 1480 -300 1480 -250 {}
N 1480 260 1480 250 {}
N 1480 300 1480 350 {}
N 1660 -230 1860 -230 {}
N 1660 -170 1860 -170 {}
N 1660 -200 1600 -200 {}
N 1860 -200 1920 -200 {}
N 1660 170 1860 170 {}
N 1660 230 1860 230 {}
N 1660 200 1600 200 {}
N 1860 200 1920 200 {}
N 1510 -300 2040 -300 {}
N 1510 300 2040 300 {}
N 1760 -230 1760 -300 {}
N 1760 230 1760 300 {}
N 1760 -170 1760 -120 {}
N 1760 -120 2040 -120 {}
N 1760 170 1760 120 {}
N 1760 120 2040 120 {}
C {ipin.sym} -150 -450 0 0 {name=p1 lab=INP}
C {ipin.sym} -150 450 0 0 {name=p2 lab=INN}
C {iopin.sym} 780 -300 0 0 {name=p3 lab=BSP}
C {iopin.sym} 780 300 0 0 {name=p4 lab=BSN}
C {iopin.sym} 1120 -300 0 1 {name=p5 lab=TPP}
C {iopin.sym} 1120 300 0 1 {name=p6 lab=TPN}
C {iopin.sym} 2040 -300 0 0 {name=p7 lab=VGP}
C {iopin.sym} 2040 300 0 0 {name=p8 lab=VGN}
C {iopin.sym} 2040 -120 0 0 {name=p9 lab=FBP}
C {iopin.sym} 2040 120 0 0 {name=p10 lab=FBN}
C {ipin.sym} 1120 0 0 0 {name=p11 lab=VCMI}
C {ipin.sym} -300 -560 0 0 {name=p12 lab=P1}
C {ipin.sym} -300 -520 0 0 {name=p13 lab=P1B}
C {ipin.sym} -300 -480 0 0 {name=p14 lab=P1E}
C {ipin.sym} -300 -440 0 0 {name=p15 lab=P2}
C {ipin.sym} -300 -400 0 0 {name=p16 lab=P2D}
C {ipin.sym} -300 -360 0 0 {name=p17 lab=P2DB}
C {ipin.sym} -300 -320 0 0 {name=p18 lab=RST}
C {ipin.sym} -300 -280 0 0 {name=p19 lab=RSTB}
C {iopin.sym} -340 -220 0 0 {name=p20 lab=VDD}
C {iopin.sym} -340 -180 0 0 {name=p21 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -380 2 0 {name=MINP l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -380 0 0 {name=MIPP l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 1 {name=MINN l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 380 2 1 {name=MIPN l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 1 {name=MSN l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 0 2 1 {name=MSP l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -150 0 0 {name=MCP l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 150 2 1 {name=MCN l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -320 3 1 {name=MGP l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 280 3 1 {name=MGN l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -200 0 1 {name=MRNP l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -200 2 1 {name=MRPP l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 200 2 0 {name=MRNN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 200 0 0 {name=MRPN l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -380 0 1 {name=l1 lab=P1}
C {lab_pin.sym} 140 -380 0 0 {name=l2 lab=P1B}
C {lab_pin.sym} -80 -380 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 240 -380 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 20 380 0 1 {name=l5 lab=P1}
C {lab_pin.sym} 140 380 0 0 {name=l6 lab=P1B}
C {lab_pin.sym} -80 380 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 240 380 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 440 0 0 1 {name=l9 lab=P2D}
C {lab_pin.sym} 560 0 0 0 {name=l10 lab=P2DB}
C {lab_pin.sym} 340 0 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 1200 -150 0 0 {name=l13 lab=P1E}
C {lab_pin.sym} 1300 -150 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1200 150 0 0 {name=l15 lab=P1E}
C {lab_pin.sym} 1300 150 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 1480 -350 0 0 {name=l17 lab=P2}
C {lab_pin.sym} 1480 -250 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1480 250 0 0 {name=l19 lab=P2}
C {lab_pin.sym} 1480 350 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 1700 -200 0 1 {name=l21 lab=RST}
C {lab_pin.sym} 1820 -200 0 0 {name=l22 lab=RSTB}
C {lab_pin.sym} 1600 -200 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1920 -200 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 1700 200 0 1 {name=l25 lab=RST}
C {lab_pin.sym} 1820 200 0 0 {name=l26 lab=RSTB}
C {lab_pin.sym} 1600 200 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1920 200 0 1 {name=l28 lab=VDD}
