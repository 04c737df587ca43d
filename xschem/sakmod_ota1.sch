v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OTA1, current-mirror OTA with switched-capacitor CMFB} -1000 -700 0 0 0.5 0.5 {}
T {tail: six bias units
(5u/1u as at VBP), 6 IU} 90 -470 0 0 0.25 0.25 {}
T {input pair in weak inversion
for a low VSG near VCMI, body
on TAIL for headroom at the
slow corner; 48 um2 a side
sets OTA1's flicker} -100 -250 0 0 0.25 0.25 {}
T {diode loads, one mirror
unit each. VGS under
0.45 V keeps the input
pair saturated; l=1.5u
lowers their flicker} -100 -60 0 0 0.25 0.25 {}
T {output mirrors 1:2, two unit
instances per side (INP side
drives OUTP)} -800 -40 0 0 0.25 0.25 {}
T {cascodes, since the lv nmos VA
stays near 3 V even at l=2u} -800 -120 0 0 0.25 0.25 {}
T {output sources, six bias units
each, so CMG settles next to VBP} -800 -360 0 0 0.25 0.25 {}
T {CMFB sense caps, 100 fF: CMG
follows the outputs at about
half against 400 fF of gates} -800 -290 0 0 0.25 0.25 {}
T {cascode bias, 1 IU} -820 -470 0 0 0.25 0.25 {}
T {narrow long diode:
mirror drains at 0.13
to 0.21 V over the
corners} -1130 50 0 0 0.25 0.25 {}
T {bank A: across the sense caps on C1, recharged to VCMO - VBP on C2} 880 -540 0 0 0.25 0.25 {}
T {bank B: across the sense caps on C2, recharged to VCMO - VBP on C1} 880 -140 0 0 0.25 0.25 {}
T {CMFB switches, long (l=0.3u) since VBP and CMG sit near mid-rail at slow} 880 290 0 0 0.25 0.25 {}
T {power-down inverter} -1000 550 0 0 0.25 0.25 {}
T {parks CMG on VBP (at VDD in power-down).
Off, its gate sits above both ends, so
CMG keeps no leakage} -800 240 0 0 0.25 0.25 {}
T {power-down parking of the cascode bias, the mirrors and the outputs} -500 540 0 0 0.25 0.25 {}
N -980 -520 600 -520 {}
N -980 200 600 200 {}
N 0 -470 0 -520 {}
N 0 -440 60 -440 {}
N 60 -440 60 -520 {}
N 0 -410 0 -360 {}
N -180 -360 180 -360 {}
N -180 -330 -180 -360 {}
N 180 -330 180 -360 {}
N -180 -300 -120 -300 {}
N -120 -300 -120 -360 {}
N 180 -300 120 -300 {}
N 120 -300 120 -360 {}
N -290 -300 -220 -300 {}
N 290 -300 220 -300 {}
N -180 -270 -180 70 {}
N 180 -270 180 70 {}
N -180 130 -180 200 {}
N 180 130 180 200 {}
N -180 100 -120 100 {}
N -120 100 -120 200 {}
N 180 100 120 100 {}
N 120 100 120 200 {}
N -360 130 -360 200 {}
N -360 100 -420 100 {}
N -420 100 -420 200 {}
N -520 130 -520 200 {}
N -520 100 -580 100 {}
N -580 100 -580 200 {}
N 360 130 360 200 {}
N 360 100 420 100 {}
N 420 100 420 200 {}
N 520 130 520 200 {}
N 520 100 580 100 {}
N 580 100 580 200 {}
N -480 30 -180 30 {}
N 180 30 480 30 {}
N -220 30 -220 100 {}
N -320 30 -320 100 {}
N -480 30 -480 100 {}
N 220 30 220 100 {}
N 320 30 320 100 {}
N 480 30 480 100 {}
N -360 70 -360 0 {}
N -520 70 -520 0 {}
N -520 0 -360 0 {}
N 360 70 360 0 {}
N 520 70 520 0 {}
N 360 0 520 0 {}
N -420 -30 -420 0 {}
N 420 -30 420 0 {}
N -420 -60 -360 -60 {}
N 420 -60 360 -60 {}
N -420 -270 -420 -520 {}
N 420 -270 420 -520 {}
N -420 -240 -360 -240 {}
N -360 -240 -360 -520 {}
N 420 -240 360 -240 {}
N 360 -240 360 -520 {}
N -420 -210 -420 -90 {}
N 420 -210 420 -90 {}
N -460 -240 -540 -240 {}
N -540 -240 -540 -210 {}
N 460 -240 540 -240 {}
N 540 -240 540 -210 {}
N -420 -150 -640 -150 {}
N 420 -150 640 -150 {}
N -900 -470 -900 -520 {}
N -900 -440 -840 -440 {}
N -840 -440 -840 -520 {}
N -1000 -440 -940 -440 {}
N -900 130 -900 200 {}
N -900 100 -840 100 {}
N -840 100 -840 200 {}
N -900 -410 -900 70 {}
N -940 100 -940 40 {}
N -940 40 -900 40 {}
N -900 -60 -460 -60 {}
N 980 -450 1160 -450 {}
N 980 -390 1160 -390 {}
N 980 -420 920 -420 {}
N 1160 -420 1220 -420 {}
N 1420 -450 1600 -450 {}
N 1420 -390 1600 -390 {}
N 1420 -420 1360 -420 {}
N 1600 -420 1660 -420 {}
N 980 -250 1160 -250 {}
N 980 -190 1160 -190 {}
N 980 -220 920 -220 {}
N 1160 -220 1220 -220 {}
N 1420 -250 1600 -250 {}
N 1420 -190 1600 -190 {}
N 1420 -220 1360 -220 {}
N 1600 -220 1660 -220 {}
N 1070 -450 1070 -480 {}
N 1510 -450 1510 -480 {}
N 1070 -190 1070 -160 {}
N 1510 -190 1510 -160 {}
N 1070 -390 1070 -340 {}
N 1510 -390 1510 -340 {}
N 1070 -340 1510 -340 {}
N 1070 -250 1070 -280 {}
N 1510 -250 1510 -280 {}
N 1070 -280 1510 -280 {}
N 1880 -450 2060 -450 {}
N 1880 -390 2060 -390 {}
N 1880 -420 1820 -420 {}
N 2060 -420 2120 -420 {}
N 2320 -450 2500 -450 {}
N 2320 -390 2500 -390 {}
N 2320 -420 2260 -420 {}
N 2500 -420 2560 -420 {}
N 1880 -250 2060 -250 {}
N 1880 -190 2060 -190 {}
N 1880 -220 1820 -220 {}
N 2060 -220 2120 -220 {}
N 2320 -250 2500 -250 {}
N 2320 -190 2500 -190 {}
N 2320 -220 2260 -220 {}
N 2500 -220 2560 -220 {}
N 1970 -450 1970 -480 {}
N 2410 -450 2410 -480 {}
N 1970 -190 1970 -160 {}
N 2410 -190 2410 -160 {}
N 1970 -390 1970 -340 {}
N 2410 -390 2410 -340 {}
N 1970 -340 2410 -340 {}
N 1970 -250 1970 -280 {}
N 2410 -250 2410 -280 {}
N 1970 -280 2410 -280 {}
N 980 -50 1160 -50 {}
N 980 10 1160 10 {}
N 980 -20 920 -20 {}
N 1160 -20 1220 -20 {}
N 1420 -50 1600 -50 {}
N 1420 10 1600 10 {}
N 1420 -20 1360 -20 {}
N 1600 -20 1660 -20 {}
N 980 150 1160 150 {}
N 980 210 1160 210 {}
N 980 180 920 180 {}
N 1160 180 1220 180 {}
N 1420 150 1600 150 {}
N 1420 210 1600 210 {}
N 1420 180 1360 180 {}
N 1600 180 1660 180 {}
N 1070 -50 1070 -80 {}
N 1510 -50 1510 -80 {}
N 1070 210 1070 240 {}
N 1510 210 1510 240 {}
N 1070 10 1070 60 {}
N 1510 10 1510 60 {}
N 1070 60 1510 60 {}
N 1070 150 1070 120 {}
N 1510 150 1510 120 {}
N 1070 120 1510 120 {}
N 1880 -50 2060 -50 {}
N 1880 10 2060 10 {}
N 1880 -20 1820 -20 {}
N 2060 -20 2120 -20 {}
N 2320 -50 2500 -50 {}
N 2320 10 2500 10 {}
N 2320 -20 2260 -20 {}
N 2500 -20 2560 -20 {}
N 1880 150 2060 150 {}
N 1880 210 2060 210 {}
N 1880 180 1820 180 {}
N 2060 180 2120 180 {}
N 2320 150 2500 150 {}
N 2320 210 2500 210 {}
N 2320 180 2260 180 {}
N 2500 180 2560 180 {}
N 1970 -50 1970 -80 {}
N 2410 -50 2410 -80 {}
N 1970 210 1970 240 {}
N 2410 210 2410 240 {}
N 1970 10 1970 60 {}
N 2410 10 2410 60 {}
N 1970 60 2410 60 {}
N 1970 150 1970 120 {}
N 2410 150 2410 120 {}
N 1970 120 2410 120 {}
N -900 390 -900 430 {}
N -940 360 -940 460 {}
N -1000 410 -940 410 {}
N -900 330 -900 310 {}
N -900 490 -900 510 {}
N -900 360 -840 360 {}
N -900 460 -840 460 {}
N -900 410 -720 410 {}
N -680 380 -680 350 {}
N -680 440 -680 470 {}
N -680 410 -620 410 {}
N -500 380 100 380 {}
N -420 500 200 500 {}
N -460 380 -460 440 {}
N -420 470 -420 500 {}
N -420 440 -360 440 {}
N -360 440 -360 500 {}
N -320 380 -320 440 {}
N -280 470 -280 500 {}
N -280 440 -220 440 {}
N -220 440 -220 500 {}
N -180 380 -180 440 {}
N -140 470 -140 500 {}
N -140 440 -80 440 {}
N -80 440 -80 500 {}
N -40 380 -40 440 {}
N 0 470 0 500 {}
N 0 440 60 440 {}
N 60 440 60 500 {}
N 100 380 100 440 {}
N 140 470 140 500 {}
N 140 440 200 440 {}
N 200 440 200 500 {}
C {ipin.sym} -290 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} 290 -300 0 1 {name=p2 lab=INN}
C {opin.sym} -640 -150 0 1 {name=p3 lab=OUTP}
C {opin.sym} 640 -150 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -1000 -440 0 0 {name=p5 lab=VBP}
C {ipin.sym} 820 -470 0 0 {name=p6 lab=VCMO}
C {ipin.sym} 820 -430 0 0 {name=p7 lab=C1}
C {ipin.sym} 820 -390 0 0 {name=p8 lab=C1B}
C {ipin.sym} 820 -350 0 0 {name=p9 lab=C2}
C {ipin.sym} 820 -310 0 0 {name=p10 lab=C2B}
C {ipin.sym} -1000 410 0 0 {name=p11 lab=PD}
C {iopin.sym} -980 -520 0 1 {name=p12 lab=VDD}
C {iopin.sym} -980 200 0 1 {name=p13 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -440 0 0 {name=MT l=1u w=5u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=M1 l=0.5u w=96u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 1 {name=M2 l=0.5u w=96u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=M3 l=1.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 1 {name=M4 l=1.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 100 0 1 {name=M5A l=1.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 100 0 1 {name=M5B l=1.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 100 0 0 {name=M6A l=1.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=M6B l=1.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 -60 0 0 {name=M5C l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -60 0 1 {name=M6C l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -920 -440 0 0 {name=MBP l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -920 100 0 0 {name=MBN l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -240 0 0 {name=M7 l=1u w=5u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -240 0 1 {name=M8 l=1u w=5u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -540 -180 0 0 {name=CCP model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 540 -180 0 0 {name=CCN model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1290 -310 0 0 {name=CSAP model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -420 2 0 {name=MNGAPC l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -420 0 0 {name=MPGAPC l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -420 2 0 {name=MNGAPR l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -420 0 0 {name=MPGAPR l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -220 0 1 {name=MNOAPC l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -220 2 1 {name=MPOAPC l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -220 0 1 {name=MNOAPR l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -220 2 1 {name=MPOAPR l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2190 -310 0 0 {name=CSAN model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -420 2 0 {name=MNGANC l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -420 0 0 {name=MPGANC l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 -420 2 0 {name=MNGANR l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -420 0 0 {name=MPGANR l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -220 0 1 {name=MNOANC l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -220 2 1 {name=MPOANC l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 -220 0 1 {name=MNOANR l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -220 2 1 {name=MPOANR l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1290 90 0 0 {name=CSBP model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -20 2 0 {name=MNGBPC l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -20 0 0 {name=MPGBPC l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -20 2 0 {name=MNGBPR l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -20 0 0 {name=MPGBPR l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 180 0 1 {name=MNOBPC l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 180 2 1 {name=MPOBPC l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 180 0 1 {name=MNOBPR l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 180 2 1 {name=MPOBPR l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2190 90 0 0 {name=CSBN model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -20 2 0 {name=MNGBNC l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -20 0 0 {name=MPGBNC l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 -20 2 0 {name=MNGBNR l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -20 0 0 {name=MPGBNR l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 180 0 1 {name=MNOBNC l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 180 2 1 {name=MPOBNC l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 180 0 1 {name=MNOBNR l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 180 2 1 {name=MPOBNR l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -920 460 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -920 360 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 410 0 0 {name=MKG l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 440 0 0 {name=MKV l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 440 0 0 {name=MKA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 440 0 0 {name=MKB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 440 0 0 {name=MKP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 440 0 0 {name=MKN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -440 0 0 {name=l1 lab=VBP}
C {lab_wire.sym} -60 -360 0 0 {name=w2 lab=TAIL}
C {lab_wire.sym} -180 -150 3 0 {name=w3 lab=DA}
C {lab_wire.sym} 180 -150 3 0 {name=w4 lab=DB}
C {lab_wire.sym} -480 0 0 0 {name=w5 lab=XP}
C {lab_wire.sym} 460 0 0 0 {name=w6 lab=XN}
C {lab_pin.sym} -360 -60 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 360 -60 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 460 -60 0 1 {name=l9 lab=VCN}
C {lab_pin.sym} -540 -240 0 0 {name=l10 lab=CMG}
C {lab_pin.sym} 540 -240 0 1 {name=l11 lab=CMG}
C {lab_wire.sym} -900 -200 3 0 {name=w12 lab=VCN}
C {lab_pin.sym} 1020 -420 0 1 {name=l13 lab=C1}
C {lab_pin.sym} 1120 -420 0 0 {name=l14 lab=C1B}
C {lab_pin.sym} 920 -420 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 -420 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 1460 -420 0 1 {name=l17 lab=C2}
C {lab_pin.sym} 1560 -420 0 0 {name=l18 lab=C2B}
C {lab_pin.sym} 1360 -420 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1660 -420 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 1020 -220 0 1 {name=l21 lab=C1}
C {lab_pin.sym} 1120 -220 0 0 {name=l22 lab=C1B}
C {lab_pin.sym} 920 -220 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1220 -220 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 1460 -220 0 1 {name=l25 lab=C2}
C {lab_pin.sym} 1560 -220 0 0 {name=l26 lab=C2B}
C {lab_pin.sym} 1360 -220 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1660 -220 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 1070 -480 0 0 {name=l29 lab=CMG}
C {lab_pin.sym} 1510 -480 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 1070 -160 0 0 {name=l31 lab=OUTP}
C {lab_pin.sym} 1510 -160 0 0 {name=l32 lab=VCMO}
C {lab_wire.sym} 1150 -340 0 0 {name=w33 lab=GAP}
C {lab_wire.sym} 1150 -280 0 0 {name=w34 lab=OAP}
C {lab_pin.sym} 1920 -420 0 1 {name=l35 lab=C1}
C {lab_pin.sym} 2020 -420 0 0 {name=l36 lab=C1B}
C {lab_pin.sym} 1820 -420 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 2120 -420 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 2360 -420 0 1 {name=l39 lab=C2}
C {lab_pin.sym} 2460 -420 0 0 {name=l40 lab=C2B}
C {lab_pin.sym} 2260 -420 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 2560 -420 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1920 -220 0 1 {name=l43 lab=C1}
C {lab_pin.sym} 2020 -220 0 0 {name=l44 lab=C1B}
C {lab_pin.sym} 1820 -220 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 2120 -220 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 2360 -220 0 1 {name=l47 lab=C2}
C {lab_pin.sym} 2460 -220 0 0 {name=l48 lab=C2B}
C {lab_pin.sym} 2260 -220 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 2560 -220 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1970 -480 0 0 {name=l51 lab=CMG}
C {lab_pin.sym} 2410 -480 0 0 {name=l52 lab=VBP}
C {lab_pin.sym} 1970 -160 0 0 {name=l53 lab=OUTN}
C {lab_pin.sym} 2410 -160 0 0 {name=l54 lab=VCMO}
C {lab_wire.sym} 2050 -340 0 0 {name=w55 lab=GAN}
C {lab_wire.sym} 2050 -280 0 0 {name=w56 lab=OAN}
C {lab_pin.sym} 1020 -20 0 1 {name=l57 lab=C2}
C {lab_pin.sym} 1120 -20 0 0 {name=l58 lab=C2B}
C {lab_pin.sym} 920 -20 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1220 -20 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 1460 -20 0 1 {name=l61 lab=C1}
C {lab_pin.sym} 1560 -20 0 0 {name=l62 lab=C1B}
C {lab_pin.sym} 1360 -20 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1660 -20 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 1020 180 0 1 {name=l65 lab=C2}
C {lab_pin.sym} 1120 180 0 0 {name=l66 lab=C2B}
C {lab_pin.sym} 920 180 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1220 180 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 1460 180 0 1 {name=l69 lab=C1}
C {lab_pin.sym} 1560 180 0 0 {name=l70 lab=C1B}
C {lab_pin.sym} 1360 180 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1660 180 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 1070 -80 0 0 {name=l73 lab=CMG}
C {lab_pin.sym} 1510 -80 0 0 {name=l74 lab=VBP}
C {lab_pin.sym} 1070 240 0 0 {name=l75 lab=OUTP}
C {lab_pin.sym} 1510 240 0 0 {name=l76 lab=VCMO}
C {lab_wire.sym} 1150 60 0 0 {name=w77 lab=GBP}
C {lab_wire.sym} 1150 120 0 0 {name=w78 lab=OBP}
C {lab_pin.sym} 1920 -20 0 1 {name=l79 lab=C2}
C {lab_pin.sym} 2020 -20 0 0 {name=l80 lab=C2B}
C {lab_pin.sym} 1820 -20 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 2120 -20 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 2360 -20 0 1 {name=l83 lab=C1}
C {lab_pin.sym} 2460 -20 0 0 {name=l84 lab=C1B}
C {lab_pin.sym} 2260 -20 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 2560 -20 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 1920 180 0 1 {name=l87 lab=C2}
C {lab_pin.sym} 2020 180 0 0 {name=l88 lab=C2B}
C {lab_pin.sym} 1820 180 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 2120 180 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 2360 180 0 1 {name=l91 lab=C1}
C {lab_pin.sym} 2460 180 0 0 {name=l92 lab=C1B}
C {lab_pin.sym} 2260 180 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 2560 180 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 1970 -80 0 0 {name=l95 lab=CMG}
C {lab_pin.sym} 2410 -80 0 0 {name=l96 lab=VBP}
C {lab_pin.sym} 1970 240 0 0 {name=l97 lab=OUTN}
C {lab_pin.sym} 2410 240 0 0 {name=l98 lab=VCMO}
C {lab_wire.sym} 2050 60 0 0 {name=w99 lab=GBN}
C {lab_wire.sym} 2050 120 0 0 {name=w100 lab=OBN}
C {lab_pin.sym} -900 310 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} -900 510 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} -840 360 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} -840 460 0 1 {name=l104 lab=VSS}
C {lab_wire.sym} -790 410 0 0 {name=w105 lab=PDB}
C {lab_pin.sym} -680 350 0 0 {name=l106 lab=VBP}
C {lab_pin.sym} -680 470 0 0 {name=l107 lab=CMG}
C {lab_pin.sym} -620 410 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} -500 380 0 0 {name=l109 lab=PD}
C {lab_pin.sym} -420 500 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} -420 410 0 1 {name=l111 lab=VCN}
C {lab_pin.sym} -280 410 0 1 {name=l112 lab=DA}
C {lab_pin.sym} -140 410 0 1 {name=l113 lab=DB}
C {lab_pin.sym} 0 410 0 1 {name=l114 lab=OUTP}
C {lab_pin.sym} 140 410 0 1 {name=l115 lab=OUTN}
