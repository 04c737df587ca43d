v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference ladder} -520 -560 0 0 0.5 0.5 {}
T {upper end, 173 kohm from VREFP to R6} 60 -330 0 0 0.25 0.25 {}
T {tap units, 6.47 kohm each: g/7 of
VREF at 2.6 uA, for g = 0.118} 460 -100 0 0 0.25 0.25 {}
T {lower end, shortened by the switch
resistance so R3 sits at mid-reference} 460 500 0 0 0.25 0.25 {}
T {tap decoupling, 200 fF each:
holds the taps against
comparator kickback} 460 -260 0 0 0.25 0.25 {}
T {series switch, open in PD;
about 0.9 kohm on, so in PD
every tap rises to VREFP} 80 630 0 0 0.25 0.25 {}
T {PD inverter for the ladder
switch, minimum size} -520 480 0 0 0.25 0.25 {}
N 0 -380 0 -330 {}
N 0 -270 0 -240 {}
N 0 -240 0 -210 {}
N 0 -150 0 -120 {}
N 0 -120 0 -90 {}
N 0 -30 0 0 {}
N 0 0 0 30 {}
N 0 90 0 120 {}
N 0 120 0 150 {}
N 0 210 0 240 {}
N 0 240 0 270 {}
N 0 330 0 360 {}
N 0 360 0 390 {}
N 0 450 0 480 {}
N 0 480 0 510 {}
N 0 570 0 630 {}
N 0 690 0 740 {}
N 0 -240 320 -240 {}
N 160 -240 160 -230 {}
N 0 -120 320 -120 {}
N 160 -120 160 -110 {}
N 0 0 320 0 {}
N 160 0 160 10 {}
N 0 120 320 120 {}
N 160 120 160 130 {}
N 0 240 320 240 {}
N 160 240 160 250 {}
N 0 360 320 360 {}
N 160 360 160 370 {}
N 0 480 320 480 {}
N 160 480 160 490 {}
N -280 590 -280 670 {}
N -320 560 -320 700 {}
N -280 660 -40 660 {}
N -440 630 -320 630 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RTOP w=0.5u l=336.15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -180 0 0 {name=RU5 w=0.5u l=12.34u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -60 0 0 {name=RU4 w=0.5u l=12.34u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 60 0 0 {name=RU3 w=0.5u l=12.34u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 180 0 0 {name=RU2 w=0.5u l=12.34u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RU1 w=0.5u l=12.34u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 420 0 0 {name=RU0 w=0.5u l=12.34u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 540 0 0 {name=RBOT w=0.5u l=334.40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 660 0 0 {name=MSW l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 0 600 0 0 {name=l1 lab=RS}
C {lab_pin.sym} 0 660 0 1 {name=l2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 160 -200 0 0 {name=CT6 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 160 -170 0 1 {name=l3 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 160 -80 0 0 {name=CT5 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 160 -50 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 160 40 0 0 {name=CT4 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 160 70 0 1 {name=l5 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 160 160 0 0 {name=CT3 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 160 190 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 160 280 0 0 {name=CT2 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 160 310 0 1 {name=l7 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 160 400 0 0 {name=CT1 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 160 430 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 160 520 0 0 {name=CT0 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 160 550 0 1 {name=l9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 560 0 0 {name=MPDIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 700 0 0 {name=MPDIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} -200 660 0 0 {name=l10 lab=PDB}
C {lab_pin.sym} -280 530 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} -280 560 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} -280 730 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} -280 700 0 1 {name=l14 lab=VSS}
C {iopin.sym} 0 -380 0 0 {name=p1 lab=VREFP}
C {iopin.sym} 0 740 0 0 {name=p2 lab=VREFN}
C {ipin.sym} -440 630 0 0 {name=p3 lab=PD}
C {opin.sym} 320 480 0 0 {name=p4 lab=R0}
C {opin.sym} 320 360 0 0 {name=p5 lab=R1}
C {opin.sym} 320 240 0 0 {name=p6 lab=R2}
C {opin.sym} 320 120 0 0 {name=p7 lab=R3}
C {opin.sym} 320 0 0 0 {name=p8 lab=R4}
C {opin.sym} 320 -120 0 0 {name=p9 lab=R5}
C {opin.sym} 320 -240 0 0 {name=p10 lab=R6}
C {iopin.sym} -500 -460 0 0 {name=p11 lab=VDD}
C {iopin.sym} -500 -420 0 0 {name=p12 lab=VSS}
