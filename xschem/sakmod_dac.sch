v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Feedback DAC switches and drivers} -340 -480 0 0 0.5 0.5 {}
T {P2D inverter shared by
the 14 enable gates} -100 -380 0 0 0.25 0.25 {}
T {element 1} 1340 -40 0 0 0.3 0.3 {}
T {element 2} 2540 -40 0 0 0.3 0.3 {}
T {element 3} 140 720 0 0 0.3 0.3 {}
T {element 4} 1340 720 0 0 0.3 0.3 {}
T {element 5} 2540 720 0 0 0.3 0.3 {}
T {element 6} 140 1480 0 0 0.3 0.3 {}
T {element 0} 140 -40 0 0 0.3 0.3 {}
T {select inverter} 220 420 0 0 0.25 0.25 {}
T {tristate drivers, on only in phi2d,
so they break before the phi1 short
makes. 150 fF settles in well under
1 ns.} 500 440 0 0 0.25 0.25 {}
T {pair short in phi1, long TG
for mid-rail at 1.08 V} 820 440 0 0 0.25 0.25 {}
N 20 -220 20 -180 {}
N -20 -250 -20 -150 {}
N -100 -200 -20 -200 {}
N 20 -280 20 -300 {}
N 20 -120 20 -100 {}
N 20 -250 80 -250 {}
N 20 -150 80 -150 {}
N 20 -200 140 -200 {}
N 300 170 300 230 {}
N 260 140 260 260 {}
N 180 200 260 200 {}
N 300 110 300 80 {}
N 300 290 300 320 {}
N 300 140 360 140 {}
N 300 260 360 260 {}
N 300 200 440 200 {}
N 600 0 600 30 {}
N 600 90 600 110 {}
N 600 170 600 230 {}
N 600 290 600 310 {}
N 600 370 600 400 {}
N 600 60 660 60 {}
N 600 140 540 140 {}
N 600 260 540 260 {}
N 600 340 660 340 {}
N 560 60 440 60 {}
N 440 60 440 340 {}
N 440 340 560 340 {}
N 1020 0 1020 30 {}
N 1020 90 1020 110 {}
N 1020 170 1020 230 {}
N 1020 290 1020 310 {}
N 1020 370 1020 400 {}
N 1020 60 960 60 {}
N 1020 140 1080 140 {}
N 1020 260 1080 260 {}
N 1020 340 960 340 {}
N 1060 60 1180 60 {}
N 1180 60 1180 340 {}
N 1180 340 1060 340 {}
N 720 170 900 170 {}
N 720 230 900 230 {}
N 720 200 660 200 {}
N 900 200 960 200 {}
N 600 170 720 170 {}
N 900 230 1020 230 {}
N 810 170 810 110 {}
N 810 230 810 290 {}
N 1500 170 1500 230 {}
N 1460 140 1460 260 {}
N 1380 200 1460 200 {}
N 1500 110 1500 80 {}
N 1500 290 1500 320 {}
N 1500 140 1560 140 {}
N 1500 260 1560 260 {}
N 1500 200 1640 200 {}
N 1800 0 1800 30 {}
N 1800 90 1800 110 {}
N 1800 170 1800 230 {}
N 1800 290 1800 310 {}
N 1800 370 1800 400 {}
N 1800 60 1860 60 {}
N 1800 140 1740 140 {}
N 1800 260 1740 260 {}
N 1800 340 1860 340 {}
N 1760 60 1640 60 {}
N 1640 60 1640 340 {}
N 1640 340 1760 340 {}
N 2220 0 2220 30 {}
N 2220 90 2220 110 {}
N 2220 170 2220 230 {}
N 2220 290 2220 310 {}
N 2220 370 2220 400 {}
N 2220 60 2160 60 {}
N 2220 140 2280 140 {}
N 2220 260 2280 260 {}
N 2220 340 2160 340 {}
N 2260 60 2380 60 {}
N 2380 60 2380 340 {}
N 2380 340 2260 340 {}
N 1920 170 2100 170 {}
N 1920 230 2100 230 {}
N 1920 200 1860 200 {}
N 2100 200 2160 200 {}
N 1800 170 1920 170 {}
N 2100 230 2220 230 {}
N 2010 170 2010 110 {}
N 2010 230 2010 290 {}
N 2700 170 2700 230 {}
N 2660 140 2660 260 {}
N 2580 200 2660 200 {}
N 2700 110 2700 80 {}
N 2700 290 2700 320 {}
N 2700 140 2760 140 {}
N 2700 260 2760 260 {}
N 2700 200 2840 200 {}
N 3000 0 3000 30 {}
N 3000 90 3000 110 {}
N 3000 170 3000 230 {}
N 3000 290 3000 310 {}
N 3000 370 3000 400 {}
N 3000 60 3060 60 {}
N 3000 140 2940 140 {}
N 3000 260 2940 260 {}
N 3000 340 3060 340 {}
N 2960 60 2840 60 {}
N 2840 60 2840 340 {}
N 2840 340 2960 340 {}
N 3420 0 3420 30 {}
N 3420 90 3420 110 {}
N 3420 170 3420 230 {}
N 3420 290 3420 310 {}
N 3420 370 3420 400 {}
N 3420 60 3360 60 {}
N 3420 140 3480 140 {}
N 3420 260 3480 260 {}
N 3420 340 3360 340 {}
N 3460 60 3580 60 {}
N 3580 60 3580 340 {}
N 3580 340 3460 340 {}
N 3120 170 3300 170 {}
N 3120 230 3300 230 {}
N 3120 200 3060 200 {}
N 3300 200 3360 200 {}
N 3000 170 3120 170 {}
N 3300 230 3420 230 {}
N 3210 170 3210 110 {}
N 3210 230 3210 290 {}
N 100 0 3420 0 {}
N 100 400 3420 400 {}
N 300 930 300 990 {}
N 260 900 260 1020 {}
N 180 960 260 960 {}
N 300 870 300 840 {}
N 300 1050 300 1080 {}
N 300 900 360 900 {}
N 300 1020 360 1020 {}
N 300 960 440 960 {}
N 600 760 600 790 {}
N 600 850 600 870 {}
N 600 930 600 990 {}
N 600 1050 600 1070 {}
N 600 1130 600 1160 {}
N 600 820 660 820 {}
N 600 900 540 900 {}
N 600 1020 540 1020 {}
N 600 1100 660 1100 {}
N 560 820 440 820 {}
N 440 820 440 1100 {}
N 440 1100 560 1100 {}
N 1020 760 1020 790 {}
N 1020 850 1020 870 {}
N 1020 930 1020 990 {}
N 1020 1050 1020 1070 {}
N 1020 1130 1020 1160 {}
N 1020 820 960 820 {}
N 1020 900 1080 900 {}
N 1020 1020 1080 1020 {}
N 1020 1100 960 1100 {}
N 1060 820 1180 820 {}
N 1180 820 1180 1100 {}
N 1180 1100 1060 1100 {}
N 720 930 900 930 {}
N 720 990 900 990 {}
N 720 960 660 960 {}
N 900 960 960 960 {}
N 600 930 720 930 {}
N 900 990 1020 990 {}
N 810 930 810 870 {}
N 810 990 810 1050 {}
N 1500 930 1500 990 {}
N 1460 900 1460 1020 {}
N 1380 960 1460 960 {}
N 1500 870 1500 840 {}
N 1500 1050 1500 1080 {}
N 1500 900 1560 900 {}
N 1500 1020 1560 1020 {}
N 1500 960 1640 960 {}
N 1800 760 1800 790 {}
N 1800 850 1800 870 {}
N 1800 930 1800 990 {}
N 1800 1050 1800 1070 {}
N 1800 1130 1800 1160 {}
N 1800 820 1860 820 {}
N 1800 900 1740 900 {}
N 1800 1020 1740 1020 {}
N 1800 1100 1860 1100 {}
N 1760 820 1640 820 {}
N 1640 820 1640 1100 {}
N 1640 1100 1760 1100 {}
N 2220 760 2220 790 {}
N 2220 850 2220 870 {}
N 2220 930 2220 990 {}
N 2220 1050 2220 1070 {}
N 2220 1130 2220 1160 {}
N 2220 820 2160 820 {}
N 2220 900 2280 900 {}
N 2220 1020 2280 1020 {}
N 2220 1100 2160 1100 {}
N 2260 820 2380 820 {}
N 2380 820 2380 1100 {}
N 2380 1100 2260 1100 {}
N 1920 930 2100 930 {}
N 1920 990 2100 990 {}
N 1920 960 1860 960 {}
N 2100 960 2160 960 {}
N 1800 930 1920 930 {}
N 2100 990 2220 990 {}
N 2010 930 2010 870 {}
N 2010 990 2010 1050 {}
N 2700 930 2700 990 {}
N 2660 900 2660 1020 {}
N 2580 960 2660 960 {}
N 2700 870 2700 840 {}
N 2700 1050 2700 1080 {}
N 2700 900 2760 900 {}
N 2700 1020 2760 1020 {}
N 2700 960 2840 960 {}
N 3000 760 3000 790 {}
N 3000 850 3000 870 {}
N 3000 930 3000 990 {}
N 3000 1050 3000 1070 {}
N 3000 1130 3000 1160 {}
N 3000 820 3060 820 {}
N 3000 900 2940 900 {}
N 3000 1020 2940 1020 {}
N 3000 1100 3060 1100 {}
N 2960 820 2840 820 {}
N 2840 820 2840 1100 {}
N 2840 1100 2960 1100 {}
N 3420 760 3420 790 {}
N 3420 850 3420 870 {}
N 3420 930 3420 990 {}
N 3420 1050 3420 1070 {}
N 3420 1130 3420 1160 {}
N 3420 820 3360 820 {}
N 3420 900 3480 900 {}
N 3420 1020 3480 1020 {}
N 3420 1100 3360 1100 {}
N 3460 820 3580 820 {}
N 3580 820 3580 1100 {}
N 3580 1100 3460 1100 {}
N 3120 930 3300 930 {}
N 3120 990 3300 990 {}
N 3120 960 3060 960 {}
N 3300 960 3360 960 {}
N 3000 930 3120 930 {}
N 3300 990 3420 990 {}
N 3210 930 3210 870 {}
N 3210 990 3210 1050 {}
N 100 760 3420 760 {}
N 100 1160 3420 1160 {}
N 300 1690 300 1750 {}
N 260 1660 260 1780 {}
N 180 1720 260 1720 {}
N 300 1630 300 1600 {}
N 300 1810 300 1840 {}
N 300 1660 360 1660 {}
N 300 1780 360 1780 {}
N 300 1720 440 1720 {}
N 600 1520 600 1550 {}
N 600 1610 600 1630 {}
N 600 1690 600 1750 {}
N 600 1810 600 1830 {}
N 600 1890 600 1920 {}
N 600 1580 660 1580 {}
N 600 1660 540 1660 {}
N 600 1780 540 1780 {}
N 600 1860 660 1860 {}
N 560 1580 440 1580 {}
N 440 1580 440 1860 {}
N 440 1860 560 1860 {}
N 1020 1520 1020 1550 {}
N 1020 1610 1020 1630 {}
N 1020 1690 1020 1750 {}
N 1020 1810 1020 1830 {}
N 1020 1890 1020 1920 {}
N 1020 1580 960 1580 {}
N 1020 1660 1080 1660 {}
N 1020 1780 1080 1780 {}
N 1020 1860 960 1860 {}
N 1060 1580 1180 1580 {}
N 1180 1580 1180 1860 {}
N 1180 1860 1060 1860 {}
N 720 1690 900 1690 {}
N 720 1750 900 1750 {}
N 720 1720 660 1720 {}
N 900 1720 960 1720 {}
N 600 1690 720 1690 {}
N 900 1750 1020 1750 {}
N 810 1690 810 1630 {}
N 810 1750 810 1810 {}
N 100 1520 1020 1520 {}
N 100 1920 1020 1920 {}
C {ipin.sym} 180 200 0 0 {name=p1 lab=S0}
C {ipin.sym} 1380 200 0 0 {name=p2 lab=S1}
C {ipin.sym} 2580 200 0 0 {name=p3 lab=S2}
C {ipin.sym} 180 960 0 0 {name=p4 lab=S3}
C {ipin.sym} 1380 960 0 0 {name=p5 lab=S4}
C {ipin.sym} 2580 960 0 0 {name=p6 lab=S5}
C {ipin.sym} 180 1720 0 0 {name=p7 lab=S6}
C {ipin.sym} -300 -300 0 0 {name=p8 lab=P1}
C {ipin.sym} -300 -260 0 0 {name=p9 lab=P1B}
C {ipin.sym} -100 -200 0 0 {name=p10 lab=P2D}
C {iopin.sym} 810 110 3 0 {name=p11 lab=DP0}
C {iopin.sym} 2010 110 3 0 {name=p12 lab=DP1}
C {iopin.sym} 3210 110 3 0 {name=p13 lab=DP2}
C {iopin.sym} 810 870 3 0 {name=p14 lab=DP3}
C {iopin.sym} 2010 870 3 0 {name=p15 lab=DP4}
C {iopin.sym} 3210 870 3 0 {name=p16 lab=DP5}
C {iopin.sym} 810 1630 3 0 {name=p17 lab=DP6}
C {iopin.sym} 810 290 1 0 {name=p18 lab=DN0}
C {iopin.sym} 2010 290 1 0 {name=p19 lab=DN1}
C {iopin.sym} 3210 290 1 0 {name=p20 lab=DN2}
C {iopin.sym} 810 1050 1 0 {name=p21 lab=DN3}
C {iopin.sym} 2010 1050 1 0 {name=p22 lab=DN4}
C {iopin.sym} 3210 1050 1 0 {name=p23 lab=DN5}
C {iopin.sym} 810 1810 1 0 {name=p24 lab=DN6}
C {iopin.sym} 100 0 0 1 {name=p25 lab=VREFP}
C {iopin.sym} 100 400 0 1 {name=p26 lab=VREFN}
C {iopin.sym} -340 -160 0 1 {name=p27 lab=VDD}
C {iopin.sym} -340 -120 0 1 {name=p28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MEN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MEP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 260 0 0 {name=MSN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 140 0 0 {name=MSP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 60 0 0 {name=MPD0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 140 0 1 {name=MPE0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 340 0 0 {name=MND0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 260 0 1 {name=MNE0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 60 0 1 {name=MQD0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 140 0 0 {name=MQE0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 340 0 1 {name=MOD0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 260 0 0 {name=MOE0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 200 0 1 {name=MTN0 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 200 2 1 {name=MTP0 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 260 0 0 {name=MSN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 140 0 0 {name=MSP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 60 0 0 {name=MPD1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 140 0 1 {name=MPE1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 340 0 0 {name=MND1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 260 0 1 {name=MNE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 60 0 1 {name=MQD1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 140 0 0 {name=MQE1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 340 0 1 {name=MOD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 260 0 0 {name=MOE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 200 0 1 {name=MTN1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 200 2 1 {name=MTP1 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 260 0 0 {name=MSN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 140 0 0 {name=MSP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 60 0 0 {name=MPD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 140 0 1 {name=MPE2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 340 0 0 {name=MND2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 260 0 1 {name=MNE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3440 60 0 1 {name=MQD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 140 0 0 {name=MQE2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3440 340 0 1 {name=MOD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 260 0 0 {name=MOE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 200 0 1 {name=MTN2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 200 2 1 {name=MTP2 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1020 0 0 {name=MSN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 900 0 0 {name=MSP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 820 0 0 {name=MPD3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 900 0 1 {name=MPE3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1100 0 0 {name=MND3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1020 0 1 {name=MNE3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 820 0 1 {name=MQD3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=MQE3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1100 0 1 {name=MOD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1020 0 0 {name=MOE3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 960 0 1 {name=MTN3 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 960 2 1 {name=MTP3 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1020 0 0 {name=MSN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 900 0 0 {name=MSP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 820 0 0 {name=MPD4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 900 0 1 {name=MPE4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1100 0 0 {name=MND4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1020 0 1 {name=MNE4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 820 0 1 {name=MQD4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 900 0 0 {name=MQE4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1100 0 1 {name=MOD4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1020 0 0 {name=MOE4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 960 0 1 {name=MTN4 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 960 2 1 {name=MTP4 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 1020 0 0 {name=MSN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 900 0 0 {name=MSP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 820 0 0 {name=MPD5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 900 0 1 {name=MPE5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 1100 0 0 {name=MND5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 1020 0 1 {name=MNE5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3440 820 0 1 {name=MQD5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 900 0 0 {name=MQE5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3440 1100 0 1 {name=MOD5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1020 0 0 {name=MOE5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 960 0 1 {name=MTN5 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 960 2 1 {name=MTP5 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1780 0 0 {name=MSN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 1660 0 0 {name=MSP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1580 0 0 {name=MPD6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1660 0 1 {name=MPE6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1860 0 0 {name=MND6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1780 0 1 {name=MNE6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1580 0 1 {name=MQD6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1660 0 0 {name=MQE6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1860 0 1 {name=MOD6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1780 0 0 {name=MOE6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1720 0 1 {name=MTN6 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1720 2 1 {name=MTP6 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -300 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 80 -250 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 80 -150 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 140 -200 0 1 {name=l5 lab=EB}
C {lab_pin.sym} 300 80 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 300 320 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 360 140 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 360 260 0 1 {name=l9 lab=VSS}
C {lab_wire.sym} 370 200 0 0 {name=w10 lab=SB0}
C {lab_pin.sym} 660 60 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 640 140 0 1 {name=l12 lab=EB}
C {lab_pin.sym} 540 140 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 640 260 0 1 {name=l14 lab=P2D}
C {lab_pin.sym} 540 260 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 660 340 0 1 {name=l16 lab=VSS}
C {lab_wire.sym} 600 100 0 0 {name=w17 lab=XP0}
C {lab_wire.sym} 600 300 0 0 {name=w18 lab=YP0}
C {lab_pin.sym} 960 60 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 980 140 0 0 {name=l20 lab=EB}
C {lab_pin.sym} 1080 140 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 980 260 0 0 {name=l22 lab=P2D}
C {lab_pin.sym} 1080 260 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 960 340 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 1180 200 0 1 {name=l25 lab=S0}
C {lab_wire.sym} 1020 100 0 0 {name=w26 lab=XN0}
C {lab_wire.sym} 1020 300 0 0 {name=w27 lab=YN0}
C {lab_pin.sym} 760 200 0 1 {name=l28 lab=P1}
C {lab_pin.sym} 860 200 0 0 {name=l29 lab=P1B}
C {lab_pin.sym} 660 200 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 960 200 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1500 80 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 1500 320 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 1560 140 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 1560 260 0 1 {name=l35 lab=VSS}
C {lab_wire.sym} 1570 200 0 0 {name=w36 lab=SB1}
C {lab_pin.sym} 1860 60 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1840 140 0 1 {name=l38 lab=EB}
C {lab_pin.sym} 1740 140 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1840 260 0 1 {name=l40 lab=P2D}
C {lab_pin.sym} 1740 260 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1860 340 0 1 {name=l42 lab=VSS}
C {lab_wire.sym} 1800 100 0 0 {name=w43 lab=XP1}
C {lab_wire.sym} 1800 300 0 0 {name=w44 lab=YP1}
C {lab_pin.sym} 2160 60 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 2180 140 0 0 {name=l46 lab=EB}
C {lab_pin.sym} 2280 140 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 2180 260 0 0 {name=l48 lab=P2D}
C {lab_pin.sym} 2280 260 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 2160 340 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 2380 200 0 1 {name=l51 lab=S1}
C {lab_wire.sym} 2220 100 0 0 {name=w52 lab=XN1}
C {lab_wire.sym} 2220 300 0 0 {name=w53 lab=YN1}
C {lab_pin.sym} 1960 200 0 1 {name=l54 lab=P1}
C {lab_pin.sym} 2060 200 0 0 {name=l55 lab=P1B}
C {lab_pin.sym} 1860 200 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 2160 200 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 2700 80 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 2700 320 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 2760 140 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 2760 260 0 1 {name=l61 lab=VSS}
C {lab_wire.sym} 2770 200 0 0 {name=w62 lab=SB2}
C {lab_pin.sym} 3060 60 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 3040 140 0 1 {name=l64 lab=EB}
C {lab_pin.sym} 2940 140 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 3040 260 0 1 {name=l66 lab=P2D}
C {lab_pin.sym} 2940 260 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 3060 340 0 1 {name=l68 lab=VSS}
C {lab_wire.sym} 3000 100 0 0 {name=w69 lab=XP2}
C {lab_wire.sym} 3000 300 0 0 {name=w70 lab=YP2}
C {lab_pin.sym} 3360 60 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 3380 140 0 0 {name=l72 lab=EB}
C {lab_pin.sym} 3480 140 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 3380 260 0 0 {name=l74 lab=P2D}
C {lab_pin.sym} 3480 260 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 3360 340 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 3580 200 0 1 {name=l77 lab=S2}
C {lab_wire.sym} 3420 100 0 0 {name=w78 lab=XN2}
C {lab_wire.sym} 3420 300 0 0 {name=w79 lab=YN2}
C {lab_pin.sym} 3160 200 0 1 {name=l80 lab=P1}
C {lab_pin.sym} 3260 200 0 0 {name=l81 lab=P1B}
C {lab_pin.sym} 3060 200 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 3360 200 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 300 840 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 300 1080 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 360 900 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 360 1020 0 1 {name=l87 lab=VSS}
C {lab_wire.sym} 370 960 0 0 {name=w88 lab=SB3}
C {lab_pin.sym} 660 820 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 640 900 0 1 {name=l90 lab=EB}
C {lab_pin.sym} 540 900 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 640 1020 0 1 {name=l92 lab=P2D}
C {lab_pin.sym} 540 1020 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 660 1100 0 1 {name=l94 lab=VSS}
C {lab_wire.sym} 600 860 0 0 {name=w95 lab=XP3}
C {lab_wire.sym} 600 1060 0 0 {name=w96 lab=YP3}
C {lab_pin.sym} 960 820 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 980 900 0 0 {name=l98 lab=EB}
C {lab_pin.sym} 1080 900 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 980 1020 0 0 {name=l100 lab=P2D}
C {lab_pin.sym} 1080 1020 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 960 1100 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 1180 960 0 1 {name=l103 lab=S3}
C {lab_wire.sym} 1020 860 0 0 {name=w104 lab=XN3}
C {lab_wire.sym} 1020 1060 0 0 {name=w105 lab=YN3}
C {lab_pin.sym} 760 960 0 1 {name=l106 lab=P1}
C {lab_pin.sym} 860 960 0 0 {name=l107 lab=P1B}
C {lab_pin.sym} 660 960 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 960 960 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 1500 840 0 0 {name=l110 lab=VDD}
C {lab_pin.sym} 1500 1080 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1560 900 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 1560 1020 0 1 {name=l113 lab=VSS}
C {lab_wire.sym} 1570 960 0 0 {name=w114 lab=SB4}
C {lab_pin.sym} 1860 820 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 1840 900 0 1 {name=l116 lab=EB}
C {lab_pin.sym} 1740 900 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 1840 1020 0 1 {name=l118 lab=P2D}
C {lab_pin.sym} 1740 1020 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1860 1100 0 1 {name=l120 lab=VSS}
C {lab_wire.sym} 1800 860 0 0 {name=w121 lab=XP4}
C {lab_wire.sym} 1800 1060 0 0 {name=w122 lab=YP4}
C {lab_pin.sym} 2160 820 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 2180 900 0 0 {name=l124 lab=EB}
C {lab_pin.sym} 2280 900 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 2180 1020 0 0 {name=l126 lab=P2D}
C {lab_pin.sym} 2280 1020 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 2160 1100 0 0 {name=l128 lab=VSS}
C {lab_pin.sym} 2380 960 0 1 {name=l129 lab=S4}
C {lab_wire.sym} 2220 860 0 0 {name=w130 lab=XN4}
C {lab_wire.sym} 2220 1060 0 0 {name=w131 lab=YN4}
C {lab_pin.sym} 1960 960 0 1 {name=l132 lab=P1}
C {lab_pin.sym} 2060 960 0 0 {name=l133 lab=P1B}
C {lab_pin.sym} 1860 960 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 2160 960 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 2700 840 0 0 {name=l136 lab=VDD}
C {lab_pin.sym} 2700 1080 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 2760 900 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} 2760 1020 0 1 {name=l139 lab=VSS}
C {lab_wire.sym} 2770 960 0 0 {name=w140 lab=SB5}
C {lab_pin.sym} 3060 820 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 3040 900 0 1 {name=l142 lab=EB}
C {lab_pin.sym} 2940 900 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 3040 1020 0 1 {name=l144 lab=P2D}
C {lab_pin.sym} 2940 1020 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 3060 1100 0 1 {name=l146 lab=VSS}
C {lab_wire.sym} 3000 860 0 0 {name=w147 lab=XP5}
C {lab_wire.sym} 3000 1060 0 0 {name=w148 lab=YP5}
C {lab_pin.sym} 3360 820 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 3380 900 0 0 {name=l150 lab=EB}
C {lab_pin.sym} 3480 900 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 3380 1020 0 0 {name=l152 lab=P2D}
C {lab_pin.sym} 3480 1020 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 3360 1100 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 3580 960 0 1 {name=l155 lab=S5}
C {lab_wire.sym} 3420 860 0 0 {name=w156 lab=XN5}
C {lab_wire.sym} 3420 1060 0 0 {name=w157 lab=YN5}
C {lab_pin.sym} 3160 960 0 1 {name=l158 lab=P1}
C {lab_pin.sym} 3260 960 0 0 {name=l159 lab=P1B}
C {lab_pin.sym} 3060 960 0 0 {name=l160 lab=VSS}
C {lab_pin.sym} 3360 960 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 100 760 0 0 {name=l162 lab=VREFP}
C {lab_pin.sym} 100 1160 0 0 {name=l163 lab=VREFN}
C {lab_pin.sym} 300 1600 0 0 {name=l164 lab=VDD}
C {lab_pin.sym} 300 1840 0 0 {name=l165 lab=VSS}
C {lab_pin.sym} 360 1660 0 1 {name=l166 lab=VDD}
C {lab_pin.sym} 360 1780 0 1 {name=l167 lab=VSS}
C {lab_wire.sym} 370 1720 0 0 {name=w168 lab=SB6}
C {lab_pin.sym} 660 1580 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 640 1660 0 1 {name=l170 lab=EB}
C {lab_pin.sym} 540 1660 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 640 1780 0 1 {name=l172 lab=P2D}
C {lab_pin.sym} 540 1780 0 0 {name=l173 lab=VSS}
C {lab_pin.sym} 660 1860 0 1 {name=l174 lab=VSS}
C {lab_wire.sym} 600 1620 0 0 {name=w175 lab=XP6}
C {lab_wire.sym} 600 1820 0 0 {name=w176 lab=YP6}
C {lab_pin.sym} 960 1580 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 980 1660 0 0 {name=l178 lab=EB}
C {lab_pin.sym} 1080 1660 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 980 1780 0 0 {name=l180 lab=P2D}
C {lab_pin.sym} 1080 1780 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 960 1860 0 0 {name=l182 lab=VSS}
C {lab_pin.sym} 1180 1720 0 1 {name=l183 lab=S6}
C {lab_wire.sym} 1020 1620 0 0 {name=w184 lab=XN6}
C {lab_wire.sym} 1020 1820 0 0 {name=w185 lab=YN6}
C {lab_pin.sym} 760 1720 0 1 {name=l186 lab=P1}
C {lab_pin.sym} 860 1720 0 0 {name=l187 lab=P1B}
C {lab_pin.sym} 660 1720 0 0 {name=l188 lab=VSS}
C {lab_pin.sym} 960 1720 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 100 1520 0 0 {name=l190 lab=VREFP}
C {lab_pin.sym} 100 1920 0 0 {name=l191 lab=VREFN}
