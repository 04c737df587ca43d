v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator: dynamic preamp, latch, set-reset output} -820 -620 0 0 0.5 0.5 {}
T {LAT high evaluates, LAT low precharges. The clock generator lowers LAT about 20 ns into phi2, while the summer top plates are still held in reset,
so the comparator decides from the same state that the summer resets in. In power-down LAT is low.} -820 -540 0 0 0.25 0.25 {}
T {precharge, 0.5u: DL and DR
then fall together, so the
inputs see mostly common-
mode kickback} -300 -310 0 0 0.25 0.25 {}
T {signal and reference pairs, 2u/2u:
L = 2u for overdrive at the 0.5 V
common mode at slow, 4 um2 for
offset. INP and REFN discharge DL,
INN and REFP discharge DR} -800 -330 0 0 0.25 0.25 {}
T {one tail for both pairs, 4u/0.13u,
so a tail mismatch cannot scale
one pair against the other} 90 50 0 0 0.25 0.25 {}
T {kickback dummies, 1.2u/2u (0.6 of the input area), source and drain on LAT: their channels vanish
as the pairs turn on and give back the gate charge that the pairs draw from the inputs and taps} -600 360 0 0 0.25 0.25 {}
T {second stage, no clock. While DL and DR are high the nmos (1u/0.5u) hold OL and OR low.
The first drain to fall turns on its pmos (2u/0.5u) and the cross-coupled pair regenerates.
Long devices keep its offset small against the preamp gain. Once both drains are low no
current flows, and precharge clears OL and OR.} 800 -560 0 0 0.25 0.25 {}
T {set-reset latch, holds Q through precharge. OL and OR each drive
one 1u nmos, so both see the same load, and the 0.3u latch
inverters give way to them. PD clears Q (0.3u) without current,
since LAT is low in power-down and OL and OR stay low} 1900 -560 0 0 0.25 0.25 {}
N -620 -380 620 -380 {}
N -620 140 620 140 {}
N -320 -330 -320 -380 {}
N 320 -330 320 -380 {}
N -440 -130 -440 -180 {}
N -440 -180 -200 -180 {}
N -200 -180 -200 -130 {}
N -320 -270 -320 -180 {}
N 440 -130 440 -180 {}
N 440 -180 200 -180 {}
N 200 -180 200 -130 {}
N 320 -270 320 -180 {}
N -440 -70 -440 -20 {}
N -440 -20 440 -20 {}
N 440 -20 440 -70 {}
N -200 -70 -200 -20 {}
N 200 -70 200 -20 {}
N 0 30 0 -20 {}
N 0 90 0 140 {}
N -440 250 560 250 {}
N -440 310 560 310 {}
N 560 250 560 310 {}
N 780 -380 1580 -380 {}
N 780 140 1580 140 {}
N 920 -330 920 -380 {}
N 1440 -330 1440 -380 {}
N 920 -270 920 -230 {}
N 1440 -270 1440 -230 {}
N 920 -170 920 -50 {}
N 1440 -170 1440 -50 {}
N 920 10 920 140 {}
N 1440 10 1440 140 {}
N 880 -200 880 -20 {}
N 1480 -200 1480 -20 {}
N 920 -130 1480 -130 {}
N 1440 -100 880 -100 {}
N 1080 -50 1080 -70 {}
N 1080 -70 920 -70 {}
N 1280 -50 1280 -70 {}
N 1280 -70 1440 -70 {}
N 1080 10 1080 140 {}
N 1280 10 1280 140 {}
N 1880 -380 2720 -380 {}
N 1880 140 2720 140 {}
N 2020 -230 2020 -380 {}
N 2580 -230 2580 -380 {}
N 2020 10 2020 140 {}
N 2580 10 2580 140 {}
N 2020 -170 2020 -50 {}
N 2580 -170 2580 -50 {}
N 1980 -200 1980 -20 {}
N 2620 -200 2620 -20 {}
N 2020 -130 2620 -130 {}
N 2580 -100 1980 -100 {}
N 2140 -50 2140 -70 {}
N 2140 -70 2020 -70 {}
N 2360 -50 2360 -70 {}
N 2360 -70 2580 -70 {}
N 2480 30 2480 -70 {}
N 2140 10 2140 140 {}
N 2360 10 2360 140 {}
N 2480 90 2480 140 {}
N 2580 -160 2700 -160 {}
C {ipin.sym} -1040 -360 0 0 {name=p1 lab=INP}
C {ipin.sym} -1040 -320 0 0 {name=p2 lab=INN}
C {ipin.sym} -1040 -280 0 0 {name=p3 lab=REFP}
C {ipin.sym} -1040 -240 0 0 {name=p4 lab=REFN}
C {ipin.sym} -1040 -200 0 0 {name=p5 lab=LAT}
C {ipin.sym} -1040 -160 0 0 {name=p6 lab=PD}
C {opin.sym} -1040 -120 0 0 {name=p7 lab=Q}
C {iopin.sym} -1040 -80 0 0 {name=p8 lab=VDD}
C {iopin.sym} -1040 -40 0 0 {name=p9 lab=VSS}
C {lab_pin.sym} -620 -380 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -620 140 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -300 0 0 {name=MPL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -300 0 1 {name=MPR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -360 -300 0 0 {name=l3 lab=LAT}
C {lab_pin.sym} -320 -300 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 360 -300 0 1 {name=l5 lab=LAT}
C {lab_pin.sym} 320 -300 0 0 {name=l6 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 -100 0 0 {name=MIP l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -100 0 0 {name=MRN l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -100 0 1 {name=MRP l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -100 0 1 {name=MIN l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -100 0 0 {name=l7 lab=INP}
C {lab_pin.sym} -440 -100 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} -240 -100 0 0 {name=l9 lab=REFN}
C {lab_pin.sym} -200 -100 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 240 -100 0 1 {name=l11 lab=REFP}
C {lab_pin.sym} 200 -100 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 480 -100 0 1 {name=l13 lab=INN}
C {lab_pin.sym} 440 -100 0 0 {name=l14 lab=VSS}
C {lab_wire.sym} -260 -180 0 0 {name=l15 lab=DL}
C {lab_wire.sym} 260 -180 0 0 {name=l16 lab=DR}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 60 0 0 {name=MT l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 60 0 0 {name=l17 lab=LAT}
C {lab_pin.sym} 0 60 0 1 {name=l18 lab=VSS}
C {lab_wire.sym} 60 -20 0 0 {name=l19 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 280 0 0 {name=MKIP l=2u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 280 0 0 {name=l20 lab=INP}
C {lab_pin.sym} -440 280 0 1 {name=l21 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 280 0 0 {name=MKRN l=2u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -240 280 0 0 {name=l22 lab=REFN}
C {lab_pin.sym} -200 280 0 1 {name=l23 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 280 0 1 {name=MKRP l=2u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 280 0 1 {name=l24 lab=REFP}
C {lab_pin.sym} 200 280 0 0 {name=l25 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 280 0 1 {name=MKIN l=2u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 280 0 1 {name=l26 lab=INN}
C {lab_pin.sym} 440 280 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 560 280 0 1 {name=l28 lab=LAT}
C {lab_pin.sym} 780 -380 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 780 140 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MSL l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MCL l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -20 0 0 {name=MXL l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -300 0 1 {name=MSR l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -200 0 1 {name=MCR l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -20 0 1 {name=MXR l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -300 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 920 -200 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 1440 -300 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1440 -200 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 920 -20 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1440 -20 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 880 -300 0 0 {name=l37 lab=DL}
C {lab_pin.sym} 1480 -300 0 1 {name=l38 lab=DR}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -20 0 0 {name=MRL l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -20 0 1 {name=MRR l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -20 0 0 {name=l39 lab=DL}
C {lab_pin.sym} 1320 -20 0 1 {name=l40 lab=DR}
C {lab_pin.sym} 1080 -20 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1280 -20 0 0 {name=l42 lab=VSS}
C {lab_wire.sym} 920 -250 0 0 {name=l43 lab=XL}
C {lab_wire.sym} 1440 -250 0 0 {name=l44 lab=XR}
C {lab_wire.sym} 920 -160 0 0 {name=l45 lab=OL}
C {lab_wire.sym} 1440 -160 0 0 {name=l46 lab=OR}
C {lab_pin.sym} 1880 -380 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1880 140 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=MBP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -20 0 0 {name=MBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -200 0 1 {name=MQP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -20 0 1 {name=MQN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -200 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 2580 -200 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 2020 -20 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 2580 -20 0 0 {name=l52 lab=VSS}
C {lab_wire.sym} 2020 -160 0 0 {name=l53 lab=QB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 -20 0 0 {name=MSET l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -20 0 1 {name=MRST l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 60 0 1 {name=MPD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 -20 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 2360 -20 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 2480 60 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 2100 -20 0 0 {name=l57 lab=OL}
C {lab_pin.sym} 2400 -20 0 1 {name=l58 lab=OR}
C {lab_pin.sym} 2520 60 0 1 {name=l59 lab=PD}
C {lab_pin.sym} 2700 -160 0 1 {name=l60 lab=Q}
