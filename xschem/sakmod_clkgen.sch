v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock generator: CLK gate, non-overlap core, parked phases} -40 -700 0 0 0.6 0.6 {}
T {Every delay is an rppd and cap_cmim RC. Gates that sense an RC ramp are ratioed so that their trip point comes later at the fast corner,
which offsets the faster gates there and keeps the non-overlap and the early-phase lead within a factor of 2 over the corners.} -40 -620 0 0 0.25 0.25 {}
T {CLK gate latch and phase 1 core} -40 -330 0 0 0.35 0.35 {}
T {gate latch EN: set while CLK is low,
cleared at once by PD, held through
CLK high, so the gate opens only
while CLK is low; n 0.5u, p 1u
(static, no load)} 0 270 0 0 0.2 0.2 {}
T {latch feedback,
minimum size} 400 270 0 0 0.2 0.2 {}
T {phase 1 core: n 2u in series and p CLK 2u
drive C1B (55 fF) and two inverters. p F2B
2u against the stack trips late on the F2B
ramp, later still at fast. p EN 0.5u is static.} 640 270 0 0 0.2 0.2 {}
T {C1 (30 fF), P1EB gate,
L1B reset and the F1 RC;
n 1u, p 2u} 1040 270 0 0 0.2 0.2 {}
T {phase 1 to 2 non-overlap:
111 kohm, 41 fF} 1200 340 0 0 0.2 0.2 {}
T {logic clock pins
(30 fF); n 1u, p 2u} 1480 270 0 0 0.2 0.2 {}
T {Phase 2 core} -40 470 0 0 0.35 0.35 {}
T {phase 2 core: p 3u in series drive C2
(30 fF) and three gates. n F1 1.5u against
them trips late on the falling F1 ramp,
later still at fast. n CLK 1u, PD 0.5u.} 0 1070 0 0 0.2 0.2 {}
T {C2B (55 fF) and the
L2B and F2B RCs;
n 1.5u, p 3u} 400 1070 0 0 0.2 0.2 {}
T {phase 2 to 1 non-overlap:
123 kohm, 41 fF} 560 1140 0 0 0.2 0.2 {}
T {Phase 1 outputs, parked high while HOLD is high} -40 1270 0 0 0.35 0.35 {}
T {P1EB: P1E inverter, lead RC
and P1EB (5 fF); p 2u in
series, n 0.5u} 0 1870 0 0 0.2 0.2 {}
T {P1E (20 fF) and
the LAT gate;
n 1u, p 2u} 300 1870 0 0 0.2 0.2 {}
T {early-to-late lead: 59 kohm,
41 fF; MR1 1u clears L1B
when phi1 starts} 540 1870 0 0 0.2 0.2 {}
T {P1 (about 100 fF);
wide n trips early on
the L1B ramp; n 2u, p 3u} 900 1870 0 0 0.2 0.2 {}
T {P1B (105 fF);
n 2u, p 4u} 1140 1870 0 0 0.2 0.2 {}
T {Phase 2 outputs: P2E parked high, P2 and P2D parked low while HOLD is high} -40 2070 0 0 0.35 0.35 {}
T {P2EB: summer reset pmos
(20 fF) and the P2E inverter;
p 2u in series, n 0.5u} 0 2670 0 0 0.2 0.2 {}
T {P2E (15 fF);
n 1u, p 2u} 300 2670 0 0 0.2 0.2 {}
T {early-to-late lead: 59 kohm,
41 fF; MR2 1u clears L2B
when phi2 starts} 540 2670 0 0 0.2 0.2 {}
T {P2 (70 fF), P2B inverter,
P2DB gate and the phi2d RC;
n 2u trips early on the L2B
ramp; p 4u in series} 900 2670 0 0 0.2 0.2 {}
T {P2B (40 fF);
n 1u, p 2u} 1200 2670 0 0 0.2 0.2 {}
T {phi2d delay: 257 kohm, 100 fF,
about 20 ns from passives, so
the same at 1 MHz and 4 MHz} 1420 2670 0 0 0.2 0.2 {}
T {P2DB: P2 devices 1u so P2D
falls with P2; D2 devices
0.5u/0.5u keep the crossover
current on the slow ramp small} 1700 2670 0 0 0.2 0.2 {}
T {P2D (70 fF);
n 1u, p 2u} 2000 2670 0 0 0.2 0.2 {}
T {Integrator reset: HOLD, then until the next phi1, so the first decision after the wake is not integrated} -40 2870 0 0 0.35 0.35 {}
T {LAT: NOR3 of P1E, D2 and PD, so
it rises once P1E has fallen and
falls as D2 passes about mid-
supply, with P2D. D2 nmos
0.5u/0.5u keeps the crossover
current on the slow ramp small;
n 0.5u, p 1u in series} 1400 1870 0 0 0.2 0.2 {}
T {LAT buffer: seven comparator
tails, precharge pmos and
kickback dummies (190 fF);
n 0.5u, p 1u, then n 2u, p 4u} 1780 1870 0 0 0.2 0.2 {}
N 80 -140 80 -160 {}
N 180 -140 180 -160 {}
N 80 -160 180 -160 {}
N 180 -220 180 -240 {}
N 80 -110 100 -110 {}
N 100 -240 100 -110 {}
N 180 -110 200 -110 {}
N 180 -190 200 -190 {}
N 200 -240 200 -190 {}
N 200 -190 200 -110 {}
N 80 -80 80 -60 {}
N 180 -80 180 -60 {}
N 80 -60 180 -60 {}
N 180 70 180 80 {}
N 180 140 180 240 {}
N 180 40 200 40 {}
N 180 110 200 110 {}
N 200 40 200 110 {}
N 200 110 200 240 {}
N 280 70 280 240 {}
N 280 40 300 40 {}
N 300 40 300 240 {}
N 180 -60 180 -20 {}
N 180 -20 180 10 {}
N 180 10 280 10 {}
N 40 -110 20 -110 {}
N 20 -110 20 40 {}
N 20 40 140 40 {}
N 0 40 20 40 {}
N 140 -110 120 -110 {}
N 120 -110 120 110 {}
N 120 110 140 110 {}
N 0 110 120 110 {}
N 140 -190 0 -190 {}
N 240 40 240 180 {}
N 180 -20 320 -20 {}
N 480 -140 480 -240 {}
N 480 -110 500 -110 {}
N 500 -240 500 -110 {}
N 480 70 480 240 {}
N 480 40 500 40 {}
N 500 40 500 240 {}
N 480 -80 480 -60 {}
N 480 -60 480 -20 {}
N 480 -20 480 10 {}
N 440 -110 420 -110 {}
N 420 -110 420 40 {}
N 420 40 440 40 {}
N 400 40 420 40 {}
N 480 -20 520 -20 {}
N 320 -20 360 -20 {}
N 360 -20 360 40 {}
N 360 40 400 40 {}
N 720 -140 720 -240 {}
N 720 -110 740 -110 {}
N 740 -240 740 -110 {}
N 820 -140 820 -240 {}
N 820 -110 840 -110 {}
N 840 -240 840 -110 {}
N 920 -140 920 -240 {}
N 920 -110 940 -110 {}
N 940 -240 940 -110 {}
N 920 70 920 80 {}
N 920 140 920 150 {}
N 920 210 920 240 {}
N 920 40 940 40 {}
N 920 110 940 110 {}
N 920 180 940 180 {}
N 940 40 940 110 {}
N 940 110 940 180 {}
N 940 180 940 240 {}
N 720 -80 720 -60 {}
N 820 -80 820 -60 {}
N 920 -80 920 -60 {}
N 720 -60 820 -60 {}
N 820 -60 920 -60 {}
N 920 -60 920 -20 {}
N 920 -20 920 10 {}
N 680 -110 660 -110 {}
N 660 -110 660 40 {}
N 660 40 880 40 {}
N 640 40 660 40 {}
N 780 -110 760 -110 {}
N 760 -110 760 110 {}
N 760 110 880 110 {}
N 640 110 760 110 {}
N 880 -110 860 -110 {}
N 860 -110 860 180 {}
N 860 180 880 180 {}
N 640 180 860 180 {}
N 920 -20 960 -20 {}
N 1120 -140 1120 -240 {}
N 1120 -110 1140 -110 {}
N 1140 -240 1140 -110 {}
N 1120 70 1120 240 {}
N 1120 40 1140 40 {}
N 1140 40 1140 240 {}
N 1120 -80 1120 -60 {}
N 1120 -60 1120 -20 {}
N 1120 -20 1120 10 {}
N 1080 -110 1060 -110 {}
N 1060 -110 1060 40 {}
N 1060 40 1080 40 {}
N 1040 40 1060 40 {}
N 1120 -20 1160 -20 {}
N 960 -20 1000 -20 {}
N 1000 -20 1000 40 {}
N 1000 40 1040 40 {}
N 980 -20 980 -100 {}
N 1160 -20 1200 -20 {}
N 1180 -20 1180 -100 {}
N 1260 -20 1300 -20 {}
N 1300 -20 1360 -20 {}
N 1300 -20 1300 30 {}
N 1300 90 1300 240 {}
N 1560 -140 1560 -240 {}
N 1560 -110 1580 -110 {}
N 1580 -240 1580 -110 {}
N 1560 70 1560 240 {}
N 1560 40 1580 40 {}
N 1580 40 1580 240 {}
N 1560 -80 1560 -60 {}
N 1560 -60 1560 -20 {}
N 1560 -20 1560 10 {}
N 1520 -110 1500 -110 {}
N 1500 -110 1500 40 {}
N 1500 40 1520 40 {}
N 1480 40 1500 40 {}
N 1560 -20 1600 -20 {}
N -40 -240 100 -240 {}
N 100 -240 180 -240 {}
N 180 -240 200 -240 {}
N 200 -240 480 -240 {}
N 480 -240 500 -240 {}
N 500 -240 720 -240 {}
N 720 -240 740 -240 {}
N 740 -240 820 -240 {}
N 820 -240 840 -240 {}
N 840 -240 920 -240 {}
N 920 -240 940 -240 {}
N 940 -240 1120 -240 {}
N 1120 -240 1140 -240 {}
N 1140 -240 1560 -240 {}
N 1560 -240 1580 -240 {}
N 1580 -240 1640 -240 {}
N -40 240 180 240 {}
N 180 240 200 240 {}
N 200 240 280 240 {}
N 280 240 300 240 {}
N 300 240 480 240 {}
N 480 240 500 240 {}
N 500 240 920 240 {}
N 920 240 940 240 {}
N 940 240 1120 240 {}
N 1120 240 1140 240 {}
N 1140 240 1300 240 {}
N 1300 240 1560 240 {}
N 1560 240 1580 240 {}
N 1580 240 1640 240 {}
N 80 940 80 1040 {}
N 80 910 100 910 {}
N 100 910 100 1040 {}
N 180 940 180 1040 {}
N 180 910 200 910 {}
N 200 910 200 1040 {}
N 280 940 280 1040 {}
N 280 910 300 910 {}
N 300 910 300 1040 {}
N 280 730 280 720 {}
N 280 660 280 650 {}
N 280 590 280 560 {}
N 280 760 300 760 {}
N 280 690 300 690 {}
N 280 620 300 620 {}
N 300 560 300 620 {}
N 300 620 300 690 {}
N 300 690 300 760 {}
N 80 880 80 860 {}
N 180 880 180 860 {}
N 280 880 280 860 {}
N 80 860 180 860 {}
N 180 860 280 860 {}
N 280 790 280 820 {}
N 280 820 280 860 {}
N 40 910 20 910 {}
N 20 910 20 760 {}
N 20 760 240 760 {}
N 0 760 20 760 {}
N 140 910 120 910 {}
N 120 910 120 690 {}
N 120 690 240 690 {}
N 0 690 120 690 {}
N 240 910 220 910 {}
N 220 910 220 620 {}
N 220 620 240 620 {}
N 0 620 220 620 {}
N 280 820 320 820 {}
N 480 660 480 560 {}
N 480 690 500 690 {}
N 500 560 500 690 {}
N 480 870 480 1040 {}
N 480 840 500 840 {}
N 500 840 500 1040 {}
N 480 720 480 740 {}
N 480 740 480 780 {}
N 480 780 480 810 {}
N 440 690 420 690 {}
N 420 690 420 840 {}
N 420 840 440 840 {}
N 400 840 420 840 {}
N 480 780 520 780 {}
N 320 820 360 820 {}
N 360 820 360 840 {}
N 360 840 400 840 {}
N 340 820 340 720 {}
N 520 780 560 780 {}
N 540 780 540 700 {}
N 620 780 660 780 {}
N 660 780 720 780 {}
N 660 780 660 830 {}
N 660 890 660 1040 {}
N -40 560 280 560 {}
N 280 560 300 560 {}
N 300 560 480 560 {}
N 480 560 500 560 {}
N 500 560 800 560 {}
N -40 1040 80 1040 {}
N 80 1040 100 1040 {}
N 100 1040 180 1040 {}
N 180 1040 200 1040 {}
N 200 1040 280 1040 {}
N 280 1040 300 1040 {}
N 300 1040 480 1040 {}
N 480 1040 500 1040 {}
N 500 1040 660 1040 {}
N 660 1040 800 1040 {}
N 80 1740 80 1840 {}
N 80 1710 100 1710 {}
N 100 1710 100 1840 {}
N 180 1740 180 1840 {}
N 180 1710 200 1710 {}
N 200 1710 200 1840 {}
N 180 1530 180 1520 {}
N 180 1460 180 1360 {}
N 180 1560 200 1560 {}
N 180 1490 200 1490 {}
N 200 1360 200 1490 {}
N 200 1490 200 1560 {}
N 80 1680 80 1660 {}
N 180 1680 180 1660 {}
N 80 1660 180 1660 {}
N 180 1590 180 1620 {}
N 180 1620 180 1660 {}
N 40 1710 20 1710 {}
N 20 1710 20 1560 {}
N 20 1560 140 1560 {}
N 0 1560 20 1560 {}
N 140 1710 120 1710 {}
N 120 1710 120 1490 {}
N 120 1490 140 1490 {}
N 0 1490 120 1490 {}
N 180 1620 220 1620 {}
N 380 1460 380 1360 {}
N 380 1490 400 1490 {}
N 400 1360 400 1490 {}
N 380 1670 380 1840 {}
N 380 1640 400 1640 {}
N 400 1640 400 1840 {}
N 380 1520 380 1540 {}
N 380 1540 380 1580 {}
N 380 1580 380 1610 {}
N 340 1490 320 1490 {}
N 320 1490 320 1640 {}
N 320 1640 340 1640 {}
N 300 1640 320 1640 {}
N 380 1580 420 1580 {}
N 220 1620 260 1620 {}
N 260 1620 260 1640 {}
N 260 1640 300 1640 {}
N 240 1620 240 1500 {}
N 540 1580 580 1580 {}
N 640 1580 680 1580 {}
N 680 1580 760 1580 {}
N 760 1580 800 1580 {}
N 680 1580 680 1630 {}
N 680 1690 680 1840 {}
N 760 1580 760 1680 {}
N 760 1740 760 1840 {}
N 760 1710 780 1710 {}
N 780 1710 780 1840 {}
N 720 1710 700 1710 {}
N 980 1460 980 1360 {}
N 980 1490 1000 1490 {}
N 1000 1360 1000 1490 {}
N 980 1670 980 1840 {}
N 980 1640 1000 1640 {}
N 1000 1640 1000 1840 {}
N 980 1520 980 1540 {}
N 980 1540 980 1580 {}
N 980 1580 980 1610 {}
N 940 1490 920 1490 {}
N 920 1490 920 1640 {}
N 920 1640 940 1640 {}
N 900 1640 920 1640 {}
N 980 1580 1020 1580 {}
N 800 1580 860 1580 {}
N 860 1580 860 1640 {}
N 860 1640 900 1640 {}
N 1220 1460 1220 1360 {}
N 1220 1490 1240 1490 {}
N 1240 1360 1240 1490 {}
N 1220 1670 1220 1840 {}
N 1220 1640 1240 1640 {}
N 1240 1640 1240 1840 {}
N 1220 1520 1220 1540 {}
N 1220 1540 1220 1580 {}
N 1220 1580 1220 1610 {}
N 1180 1490 1160 1490 {}
N 1160 1490 1160 1640 {}
N 1160 1640 1180 1640 {}
N 1140 1640 1160 1640 {}
N 1220 1580 1260 1580 {}
N 1020 1580 1100 1580 {}
N 1100 1580 1100 1640 {}
N 1100 1640 1140 1640 {}
N 1040 1580 1040 1500 {}
N -40 1360 180 1360 {}
N 180 1360 200 1360 {}
N 200 1360 380 1360 {}
N 380 1360 400 1360 {}
N 400 1360 980 1360 {}
N 980 1360 1000 1360 {}
N 1000 1360 1220 1360 {}
N 1220 1360 1240 1360 {}
N 1240 1360 1580 1360 {}
N 1580 1360 1600 1360 {}
N 1600 1360 1680 1360 {}
N -40 1840 80 1840 {}
N 80 1840 100 1840 {}
N 100 1840 180 1840 {}
N 180 1840 200 1840 {}
N 200 1840 380 1840 {}
N 380 1840 400 1840 {}
N 400 1840 680 1840 {}
N 680 1840 760 1840 {}
N 760 1840 780 1840 {}
N 780 1840 980 1840 {}
N 980 1840 1000 1840 {}
N 1000 1840 1220 1840 {}
N 1220 1840 1240 1840 {}
N 1240 1840 1480 1840 {}
N 1480 1840 1500 1840 {}
N 1500 1840 1580 1840 {}
N 1580 1840 1600 1840 {}
N 1600 1840 1680 1840 {}
N 80 2540 80 2640 {}
N 80 2510 100 2510 {}
N 100 2510 100 2640 {}
N 180 2540 180 2640 {}
N 180 2510 200 2510 {}
N 200 2510 200 2640 {}
N 180 2330 180 2320 {}
N 180 2260 180 2160 {}
N 180 2360 200 2360 {}
N 180 2290 200 2290 {}
N 200 2160 200 2290 {}
N 200 2290 200 2360 {}
N 80 2480 80 2460 {}
N 180 2480 180 2460 {}
N 80 2460 180 2460 {}
N 180 2390 180 2420 {}
N 180 2420 180 2460 {}
N 40 2510 20 2510 {}
N 20 2510 20 2360 {}
N 20 2360 140 2360 {}
N 0 2360 20 2360 {}
N 140 2510 120 2510 {}
N 120 2510 120 2290 {}
N 120 2290 140 2290 {}
N 0 2290 120 2290 {}
N 180 2420 220 2420 {}
N 380 2260 380 2160 {}
N 380 2290 400 2290 {}
N 400 2160 400 2290 {}
N 380 2470 380 2640 {}
N 380 2440 400 2440 {}
N 400 2440 400 2640 {}
N 380 2320 380 2340 {}
N 380 2340 380 2380 {}
N 380 2380 380 2410 {}
N 340 2290 320 2290 {}
N 320 2290 320 2440 {}
N 320 2440 340 2440 {}
N 300 2440 320 2440 {}
N 380 2380 420 2380 {}
N 220 2420 260 2420 {}
N 260 2420 260 2440 {}
N 260 2440 300 2440 {}
N 240 2420 240 2300 {}
N 540 2380 580 2380 {}
N 640 2380 680 2380 {}
N 680 2380 760 2380 {}
N 760 2380 800 2380 {}
N 680 2380 680 2430 {}
N 680 2490 680 2640 {}
N 760 2380 760 2480 {}
N 760 2540 760 2640 {}
N 760 2510 780 2510 {}
N 780 2510 780 2640 {}
N 720 2510 700 2510 {}
N 980 2540 980 2640 {}
N 980 2510 1000 2510 {}
N 1000 2510 1000 2640 {}
N 1080 2540 1080 2640 {}
N 1080 2510 1100 2510 {}
N 1100 2510 1100 2640 {}
N 1080 2330 1080 2320 {}
N 1080 2260 1080 2160 {}
N 1080 2360 1100 2360 {}
N 1080 2290 1100 2290 {}
N 1100 2160 1100 2290 {}
N 1100 2290 1100 2360 {}
N 980 2480 980 2460 {}
N 1080 2480 1080 2460 {}
N 980 2460 1080 2460 {}
N 1080 2390 1080 2420 {}
N 1080 2420 1080 2460 {}
N 940 2510 920 2510 {}
N 920 2510 920 2360 {}
N 920 2360 1040 2360 {}
N 900 2360 920 2360 {}
N 1040 2510 1020 2510 {}
N 1020 2510 1020 2290 {}
N 1020 2290 1040 2290 {}
N 900 2290 1020 2290 {}
N 1080 2420 1120 2420 {}
N 800 2380 860 2380 {}
N 860 2380 860 2360 {}
N 860 2360 900 2360 {}
N 1280 2260 1280 2160 {}
N 1280 2290 1300 2290 {}
N 1300 2160 1300 2290 {}
N 1280 2470 1280 2640 {}
N 1280 2440 1300 2440 {}
N 1300 2440 1300 2640 {}
N 1280 2320 1280 2340 {}
N 1280 2340 1280 2380 {}
N 1280 2380 1280 2410 {}
N 1240 2290 1220 2290 {}
N 1220 2290 1220 2440 {}
N 1220 2440 1240 2440 {}
N 1200 2440 1220 2440 {}
N 1280 2380 1320 2380 {}
N 1120 2420 1160 2420 {}
N 1160 2420 1160 2440 {}
N 1160 2440 1200 2440 {}
N 1140 2420 1140 2300 {}
N 1420 2380 1460 2380 {}
N 1520 2380 1560 2380 {}
N 1560 2380 1600 2380 {}
N 1560 2380 1560 2430 {}
N 1560 2490 1560 2640 {}
N 1780 2260 1780 2160 {}
N 1780 2290 1800 2290 {}
N 1800 2160 1800 2290 {}
N 1880 2260 1880 2160 {}
N 1880 2290 1900 2290 {}
N 1900 2160 1900 2290 {}
N 1880 2470 1880 2480 {}
N 1880 2540 1880 2640 {}
N 1880 2440 1900 2440 {}
N 1880 2510 1900 2510 {}
N 1900 2440 1900 2510 {}
N 1900 2510 1900 2640 {}
N 1780 2320 1780 2340 {}
N 1880 2320 1880 2340 {}
N 1780 2340 1880 2340 {}
N 1880 2340 1880 2380 {}
N 1880 2380 1880 2410 {}
N 1740 2290 1720 2290 {}
N 1720 2290 1720 2440 {}
N 1720 2440 1840 2440 {}
N 1700 2440 1720 2440 {}
N 1840 2290 1820 2290 {}
N 1820 2290 1820 2510 {}
N 1820 2510 1840 2510 {}
N 1700 2510 1820 2510 {}
N 1880 2380 1920 2380 {}
N 1600 2380 1600 2510 {}
N 1600 2510 1700 2510 {}
N 2080 2260 2080 2160 {}
N 2080 2290 2100 2290 {}
N 2100 2160 2100 2290 {}
N 2080 2470 2080 2640 {}
N 2080 2440 2100 2440 {}
N 2100 2440 2100 2640 {}
N 2080 2320 2080 2340 {}
N 2080 2340 2080 2380 {}
N 2080 2380 2080 2410 {}
N 2040 2290 2020 2290 {}
N 2020 2290 2020 2440 {}
N 2020 2440 2040 2440 {}
N 2000 2440 2020 2440 {}
N 2080 2380 2120 2380 {}
N 1920 2380 1960 2380 {}
N 1960 2380 1960 2440 {}
N 1960 2440 2000 2440 {}
N 1940 2380 1940 2300 {}
N -40 2160 180 2160 {}
N 180 2160 200 2160 {}
N 200 2160 380 2160 {}
N 380 2160 400 2160 {}
N 400 2160 1080 2160 {}
N 1080 2160 1100 2160 {}
N 1100 2160 1280 2160 {}
N 1280 2160 1300 2160 {}
N 1300 2160 1780 2160 {}
N 1780 2160 1800 2160 {}
N 1800 2160 1880 2160 {}
N 1880 2160 1900 2160 {}
N 1900 2160 2080 2160 {}
N 2080 2160 2100 2160 {}
N 2100 2160 2160 2160 {}
N -40 2640 80 2640 {}
N 80 2640 100 2640 {}
N 100 2640 180 2640 {}
N 180 2640 200 2640 {}
N 200 2640 380 2640 {}
N 380 2640 400 2640 {}
N 400 2640 680 2640 {}
N 680 2640 760 2640 {}
N 760 2640 780 2640 {}
N 780 2640 980 2640 {}
N 980 2640 1000 2640 {}
N 1000 2640 1080 2640 {}
N 1080 2640 1100 2640 {}
N 1100 2640 1280 2640 {}
N 1280 2640 1300 2640 {}
N 1300 2640 1560 2640 {}
N 1560 2640 1880 2640 {}
N 1880 2640 1900 2640 {}
N 1900 2640 2080 2640 {}
N 2080 2640 2100 2640 {}
N 2100 2640 2160 2640 {}
C {ipin.sym} 0 40 0 0 {name=p1 lab=CLK}
C {ipin.sym} 0 -190 0 0 {name=p2 lab=PD}
C {ipin.sym} -40 3165 0 0 {name=p3 lab=HOLD}
C {opin.sym} 1040 1500 0 0 {name=p4 lab=P1}
C {opin.sym} 1260 1580 0 0 {name=p5 lab=P1B}
C {opin.sym} 420 1580 0 0 {name=p6 lab=P1E}
C {opin.sym} 240 1500 0 0 {name=p7 lab=P1EB}
C {opin.sym} 1140 2300 0 0 {name=p8 lab=P2}
C {opin.sym} 1320 2380 0 0 {name=p9 lab=P2B}
C {opin.sym} 420 2380 0 0 {name=p10 lab=P2E}
C {opin.sym} 240 2300 0 0 {name=p11 lab=P2EB}
C {opin.sym} 2120 2380 0 0 {name=p12 lab=P2D}
C {opin.sym} 1940 2300 0 0 {name=p13 lab=P2DB}
C {opin.sym} 1180 -100 0 0 {name=p14 lab=C1}
C {opin.sym} 980 -100 0 0 {name=p15 lab=C1B}
C {opin.sym} 340 720 0 0 {name=p16 lab=C2}
C {opin.sym} 540 700 0 0 {name=p17 lab=C2B}
C {opin.sym} 1600 -20 0 0 {name=p18 lab=LCLK}
C {opin.sym} 2120 1640 0 0 {name=p19 lab=LAT}
C {opin.sym} 2380 3180 0 0 {name=p20 lab=RST}
C {opin.sym} 2220 3100 0 0 {name=p21 lab=RSTB}
C {iopin.sym} -40 -240 2 0 {name=p22 lab=VDD}
C {iopin.sym} -40 240 2 0 {name=p23 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -110 0 0 {name=MENPC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -110 0 0 {name=MENPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -190 0 0 {name=MENPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 40 0 0 {name=MENNC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 110 0 0 {name=MENNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 40 0 0 {name=MENND l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 110 0 0 {name=l1 lab=ENB}
C {lab_pin.sym} 240 180 0 0 {name=l85 lab=PD}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -110 0 0 {name=MENBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 40 0 0 {name=MENBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -20 2 0 {name=l3 lab=EN}
C {lab_pin.sym} 520 -20 2 0 {name=l4 lab=ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -110 0 0 {name=MC1PC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -110 0 0 {name=MC1PE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -110 0 0 {name=MC1PF l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 40 0 0 {name=MC1NC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 110 0 0 {name=MC1NE l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 180 0 0 {name=MC1NF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 40 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 640 110 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 640 180 0 0 {name=l7 lab=F2B}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -110 0 0 {name=MC1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 40 0 0 {name=MC1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1230 -20 1 0 {name=RF1 w=0.5e-6 l=215e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1300 60 0 0 {name=CF1 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1360 -20 2 0 {name=l8 lab=F1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -110 0 0 {name=MLKP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 40 0 0 {name=MLKN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 40 0 0 {name=l9 lab=C1B}
C {lab_pin.sym} -40 -240 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} -40 240 0 0 {name=l11 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 910 0 0 {name=MC2NF l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 910 0 0 {name=MC2NC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 910 0 0 {name=MC2ND l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 760 0 0 {name=MC2PF l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 690 0 0 {name=MC2PC l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 620 0 0 {name=MC2PD l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 760 0 0 {name=l12 lab=F1}
C {lab_pin.sym} 0 690 0 0 {name=l13 lab=CLK}
C {lab_pin.sym} 0 620 0 0 {name=l14 lab=PD}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 690 0 0 {name=MC2BP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 840 0 0 {name=MC2BN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 590 780 1 0 {name=RF2 w=0.5e-6 l=240e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 660 860 0 0 {name=CF2 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 780 2 0 {name=l15 lab=F2B}
C {lab_pin.sym} -40 560 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} -40 1040 0 0 {name=l17 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1710 0 0 {name=ME1NC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1710 0 0 {name=ME1NH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1560 0 0 {name=ME1PC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1490 0 0 {name=ME1PH l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 1560 0 0 {name=l18 lab=C1}
C {lab_pin.sym} 0 1490 0 0 {name=l19 lab=HOLD}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1490 0 0 {name=MP1EP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1640 0 0 {name=MP1EN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1580 0 0 {name=l20 lab=P1EB}
C {sg13g2_pr/rppd.sym} 610 1580 1 0 {name=RL1 w=0.5e-6 l=115e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 680 1660 0 0 {name=CL1 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1710 0 0 {name=MR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1710 0 0 {name=l21 lab=C1}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1490 0 0 {name=MP1P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1640 0 0 {name=MP1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1580 2 0 {name=l22 lab=L1B}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1490 0 0 {name=MP1BP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1640 0 0 {name=MP1BN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 1360 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -40 1840 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 2510 0 0 {name=ME2NC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 2510 0 0 {name=ME2NH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 2360 0 0 {name=ME2PC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 2290 0 0 {name=ME2PH l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 2360 0 0 {name=l27 lab=C2}
C {lab_pin.sym} 0 2290 0 0 {name=l28 lab=HOLD}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2290 0 0 {name=MP2EP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2440 0 0 {name=MP2EN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2380 0 0 {name=l29 lab=C2B}
C {sg13g2_pr/rppd.sym} 610 2380 1 0 {name=RL2 w=0.5e-6 l=115e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 680 2460 0 0 {name=CL2 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 2510 0 0 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2510 0 0 {name=l30 lab=C2}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2510 0 0 {name=MP2NL l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 2510 0 0 {name=MP2NH l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 2360 0 0 {name=MP2PL l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 2290 0 0 {name=MP2PH l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2380 2 0 {name=l31 lab=L2B}
C {lab_pin.sym} 900 2290 0 0 {name=l32 lab=HOLD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2290 0 0 {name=MP2BP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2440 0 0 {name=MP2BN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2380 0 0 {name=l33 lab=P2}
C {sg13g2_pr/rppd.sym} 1490 2380 1 0 {name=RD w=0.5e-6 l=500e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1560 2460 0 0 {name=CD model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 2290 0 0 {name=MDPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 2290 0 0 {name=MDPD l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 2440 0 0 {name=MDNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 2510 0 0 {name=MDND l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 2380 2 0 {name=l34 lab=D2}
C {lab_pin.sym} 1700 2440 0 0 {name=l35 lab=P2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 2290 0 0 {name=MP2DP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 2440 0 0 {name=MP2DN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 2160 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} -40 2640 0 0 {name=l37 lab=VSS}
N 1680 1360 2140 1360 {}
N 1680 1840 2140 1840 {}
N 1580 1430 1580 1360 {}
N 1580 1490 1580 1510 {}
N 1580 1570 1580 1590 {}
N 1580 1460 1600 1460 {}
N 1580 1540 1600 1540 {}
N 1580 1620 1600 1620 {}
N 1600 1360 1600 1460 {}
N 1600 1460 1600 1540 {}
N 1600 1540 1600 1620 {}
N 1580 1650 1580 1690 {}
N 1480 1690 1480 1690 {}
N 1480 1690 1780 1690 {}
N 1680 1690 1680 1690 {}
N 1480 1750 1480 1840 {}
N 1480 1720 1500 1720 {}
N 1500 1720 1500 1840 {}
N 1580 1750 1580 1840 {}
N 1580 1720 1600 1720 {}
N 1600 1720 1600 1840 {}
N 1680 1750 1680 1840 {}
N 1680 1720 1700 1720 {}
N 1700 1720 1700 1840 {}
N 1820 1530 1820 1360 {}
N 1820 1750 1820 1840 {}
N 1820 1590 1820 1690 {}
N 1780 1560 1780 1720 {}
N 1820 1560 1840 1560 {}
N 1840 1560 1840 1360 {}
N 1820 1720 1840 1720 {}
N 1840 1720 1840 1840 {}
N 2020 1530 2020 1360 {}
N 2020 1750 2020 1840 {}
N 2020 1590 2020 1690 {}
N 1980 1560 1980 1720 {}
N 2020 1560 2040 1560 {}
N 2040 1560 2040 1360 {}
N 2020 1720 2040 1720 {}
N 2040 1720 2040 1840 {}
N 1820 1640 1980 1640 {}
N 2020 1640 2120 1640 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1460 0 0 {name=MLTPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1540 0 0 {name=MLTPL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1620 0 0 {name=MLTPE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1720 0 0 {name=MLTNE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1720 0 0 {name=MLTNL l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1720 0 0 {name=MLTND l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1460 0 0 {name=l94 lab=PD}
C {lab_pin.sym} 1540 1540 0 0 {name=l95 lab=D2}
C {lab_pin.sym} 1540 1620 0 0 {name=l96 lab=P1E}
C {lab_pin.sym} 1440 1720 0 0 {name=l97 lab=P1E}
C {lab_pin.sym} 1540 1720 0 0 {name=l98 lab=D2}
C {lab_pin.sym} 1640 1720 0 0 {name=l99 lab=PD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1560 0 0 {name=MLBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1720 0 0 {name=MLBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1560 0 0 {name=MLOP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1720 0 0 {name=MLON l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1740 1690 0 0 {name=l90 lab=LATX}
C {lab_wire.sym} 1920 1640 0 0 {name=l91 lab=LATXB}
T {master pass gate: takes
HOLD while C2 (phi2) is
high; n, p 0.5u} 0 3470 0 0 0.2 0.2 {}
T {master inverter RMB;
n, p 0.5u} 200 3470 0 0 0.2 0.2 {}
T {master keeper: inverter
and pass gate, closed
while C2 is low; 0.3u} 400 3470 0 0 0.2 0.2 {}
T {PD clears the
master; n 0.3u} 800 3470 0 0 0.2 0.2 {}
T {slave pass gate: takes
RMB while C1 (phi1) is
high; n, p 0.5u} 1000 3470 0 0 0.2 0.2 {}
T {slave inverter RQ
(HOLD one phi2 late);
n, p 0.5u} 1200 3470 0 0 0.2 0.2 {}
T {slave keeper: inverter
and pass gate, closed
while C1 is low; 0.3u} 1400 3470 0 0 0.2 0.2 {}
T {PD sets RQ
high; n 0.3u} 1800 3470 0 0 0.2 0.2 {}
T {RSTB: NOR2 of HOLD and RQ,
reset switches of both
integrators (20 fF each);
n 1u, p 2u in series} 2000 3470 0 0 0.2 0.2 {}
T {RST: n 1u, p 2u} 2240 3470 0 0 0.2 0.2 {}
N -40 2960 2480 2960 {}
N -40 3440 2480 3440 {}
C {lab_pin.sym} -40 2960 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} -40 3440 0 0 {name=l39 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 3090 0 0 {name=MMTP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 3240 0 0 {name=MMTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 80 3090 100 3090 {}
N 100 3090 100 2960 {}
N 80 3240 100 3240 {}
N 100 3240 100 3440 {}
C {lab_pin.sym} 40 3090 0 0 {name=lr1 lab=C2B}
C {lab_pin.sym} 40 3240 0 0 {name=lr2 lab=C2}
C {lab_pin.sym} 80 3060 0 1 {name=lr3 lab=HOLD}
C {lab_pin.sym} 80 3270 0 1 {name=lr4 lab=HOLD}
N 80 3120 80 3165 {}
N 80 3165 80 3210 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3090 0 0 {name=MMIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3240 0 0 {name=MMIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280 3060 280 2960 {}
N 280 3270 280 3440 {}
N 280 3090 300 3090 {}
N 300 3090 300 2960 {}
N 280 3240 300 3240 {}
N 300 3240 300 3440 {}
N 240 3090 220 3090 {}
N 220 3090 220 3165 {}
N 220 3165 220 3240 {}
N 220 3240 240 3240 {}
N 280 3120 280 3165 {}
N 280 3165 280 3210 {}
N 80 3165 140 3165 {}
N 140 3165 220 3165 {}
C {lab_pin.sym} 140 3165 0 1 {name=lr5 lab=RM}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 3090 0 0 {name=MMFP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 3240 0 0 {name=MMFN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 480 3060 480 2960 {}
N 480 3270 480 3440 {}
N 480 3090 500 3090 {}
N 500 3090 500 2960 {}
N 480 3240 500 3240 {}
N 500 3240 500 3440 {}
N 440 3090 420 3090 {}
N 420 3090 420 3165 {}
N 420 3165 420 3240 {}
N 420 3240 440 3240 {}
N 480 3120 480 3165 {}
N 480 3165 480 3210 {}
N 280 3165 340 3165 {}
N 340 3165 420 3165 {}
C {lab_pin.sym} 340 3165 0 1 {name=lr6 lab=RMB}
N 480 3165 520 3165 {}
C {lab_pin.sym} 520 3165 0 1 {name=lr7 lab=RMF}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 3090 0 0 {name=MMKP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 3240 0 0 {name=MMKN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 680 3090 700 3090 {}
N 700 3090 700 2960 {}
N 680 3240 700 3240 {}
N 700 3240 700 3440 {}
C {lab_pin.sym} 640 3090 0 0 {name=lr8 lab=C2}
C {lab_pin.sym} 640 3240 0 0 {name=lr9 lab=C2B}
C {lab_pin.sym} 680 3060 0 1 {name=lr10 lab=RMF}
C {lab_pin.sym} 680 3270 0 1 {name=lr11 lab=RMF}
N 680 3120 680 3165 {}
N 680 3165 680 3210 {}
C {lab_pin.sym} 720 3165 0 1 {name=lr12 lab=RM}
N 680 3165 720 3165 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 3240 0 0 {name=MMCL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 3240 900 3240 {}
N 900 3240 900 3440 {}
N 880 3270 880 3440 {}
C {lab_pin.sym} 880 3210 0 1 {name=lr13 lab=RM}
C {lab_pin.sym} 840 3240 0 0 {name=lr14 lab=PD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 3090 0 0 {name=MSTP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 3240 0 0 {name=MSTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1080 3090 1100 3090 {}
N 1100 3090 1100 2960 {}
N 1080 3240 1100 3240 {}
N 1100 3240 1100 3440 {}
C {lab_pin.sym} 1040 3090 0 0 {name=lr15 lab=C1B}
C {lab_pin.sym} 1040 3240 0 0 {name=lr16 lab=C1}
C {lab_pin.sym} 1080 3060 0 1 {name=lr17 lab=RMB}
C {lab_pin.sym} 1080 3270 0 1 {name=lr18 lab=RMB}
N 1080 3120 1080 3165 {}
N 1080 3165 1080 3210 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3090 0 0 {name=MSIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3240 0 0 {name=MSIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 3060 1280 2960 {}
N 1280 3270 1280 3440 {}
N 1280 3090 1300 3090 {}
N 1300 3090 1300 2960 {}
N 1280 3240 1300 3240 {}
N 1300 3240 1300 3440 {}
N 1240 3090 1220 3090 {}
N 1220 3090 1220 3165 {}
N 1220 3165 1220 3240 {}
N 1220 3240 1240 3240 {}
N 1280 3120 1280 3165 {}
N 1280 3165 1280 3210 {}
N 1080 3165 1140 3165 {}
N 1140 3165 1220 3165 {}
C {lab_pin.sym} 1140 3165 0 1 {name=lr19 lab=RS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 3090 0 0 {name=MSFP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 3240 0 0 {name=MSFN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1480 3060 1480 2960 {}
N 1480 3270 1480 3440 {}
N 1480 3090 1500 3090 {}
N 1500 3090 1500 2960 {}
N 1480 3240 1500 3240 {}
N 1500 3240 1500 3440 {}
N 1440 3090 1420 3090 {}
N 1420 3090 1420 3165 {}
N 1420 3165 1420 3240 {}
N 1420 3240 1440 3240 {}
N 1480 3120 1480 3165 {}
N 1480 3165 1480 3210 {}
N 1280 3165 1340 3165 {}
N 1340 3165 1420 3165 {}
C {lab_pin.sym} 1340 3165 0 1 {name=lr20 lab=RQ}
N 1480 3165 1520 3165 {}
C {lab_pin.sym} 1520 3165 0 1 {name=lr21 lab=RSF}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 3090 0 0 {name=MSKP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 3240 0 0 {name=MSKN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1680 3090 1700 3090 {}
N 1700 3090 1700 2960 {}
N 1680 3240 1700 3240 {}
N 1700 3240 1700 3440 {}
C {lab_pin.sym} 1640 3090 0 0 {name=lr22 lab=C1}
C {lab_pin.sym} 1640 3240 0 0 {name=lr23 lab=C1B}
C {lab_pin.sym} 1680 3060 0 1 {name=lr24 lab=RSF}
C {lab_pin.sym} 1680 3270 0 1 {name=lr25 lab=RSF}
N 1680 3120 1680 3165 {}
N 1680 3165 1680 3210 {}
N 1680 3165 1720 3165 {}
C {lab_pin.sym} 1720 3165 0 1 {name=lr26 lab=RS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 3240 0 0 {name=MSCL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1880 3240 1900 3240 {}
N 1900 3240 1900 3440 {}
N 1880 3270 1880 3440 {}
C {lab_pin.sym} 1880 3210 0 1 {name=lr27 lab=RS}
C {lab_pin.sym} 1840 3240 0 0 {name=lr28 lab=PD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 3030 0 0 {name=MRSBPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 3090 0 0 {name=MRSBPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 3240 0 0 {name=MRSBNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 3240 0 0 {name=MRSBNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2080 3000 2080 2960 {}
N 2080 3030 2100 3030 {}
N 2080 3090 2100 3090 {}
N 2100 3090 2100 3030 {}
N 2100 3030 2100 2960 {}
N 2080 3120 2080 3180 {}
N 2080 3180 2080 3210 {}
N 2080 3180 2180 3180 {}
N 2180 3180 2180 3210 {}
N 2080 3270 2080 3440 {}
N 2180 3270 2180 3440 {}
N 2080 3240 2100 3240 {}
N 2100 3240 2100 3440 {}
N 2180 3240 2200 3240 {}
N 2200 3240 2200 3440 {}
C {lab_pin.sym} 2040 3030 0 0 {name=lr29 lab=HOLD}
C {lab_pin.sym} 2040 3090 0 0 {name=lr30 lab=RQ}
C {lab_pin.sym} 2040 3240 0 0 {name=lr31 lab=HOLD}
C {lab_pin.sym} 2140 3240 0 0 {name=lr32 lab=RQ}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 3090 0 0 {name=MRSTP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 3240 0 0 {name=MRSTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2320 3060 2320 2960 {}
N 2320 3270 2320 3440 {}
N 2320 3090 2340 3090 {}
N 2340 3090 2340 2960 {}
N 2320 3240 2340 3240 {}
N 2340 3240 2340 3440 {}
N 2280 3090 2260 3090 {}
N 2260 3090 2260 3180 {}
N 2260 3180 2260 3240 {}
N 2260 3240 2280 3240 {}
N 2180 3180 2220 3180 {}
N 2220 3180 2260 3180 {}
N 2220 3180 2220 3100 {}
N 2320 3120 2320 3180 {}
N 2320 3180 2320 3210 {}
N 2320 3180 2380 3180 {}
