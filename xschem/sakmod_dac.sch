v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Feedback DAC switches and drivers} -340 -640 0 0 0.5 0.5 {}
T {Every plate switch is a single device with a static gate, so no switch
stack leaves a small node floating between two devices. HI = S and P2D
closes DP to VREFP and DN to VREFN, LO = not S and P2D the opposite pair.
S only changes while P2D is low, when HI and LO are both held low.} -340 -560 0 0 0.25 0.25 {}
T {element 0} 0 -60 0 0 0.3 0.3 {}
T {element 1} 1900 -60 0 0 0.3 0.3 {}
T {element 2} 3800 -60 0 0 0.3 0.3 {}
T {element 3} 0 940 0 0 0.3 0.3 {}
T {element 4} 1900 940 0 0 0.3 0.3 {}
T {element 5} 3800 940 0 0 0.3 0.3 {}
T {element 6} 0 1940 0 0 0.3 0.3 {}
T {select inverter,
loads two TG gates
and one pull-down} 40 420 0 0 0.25 0.25 {}
T {gate muxes: a TG passes P2DL to HI (LO)
when S is high (low), else the pull-down
holds it low, so the gate net is always
driven. 0.3u/0.6u TGs drive about 3 fF} 290 -40 0 0 0.25 0.25 {}
T {gate inverters, one
1u pmos gate each} 640 700 0 0 0.25 0.25 {}
T {plate switches: 1u pmos to VREFP, as strong as the former
2u + 2u series pair. The nmos to VREFN is 0.75u because a
single 0.5u device settled slower than the 1u + 1u pair.
Every plate is within 1 mV 5 ns after P2D at slow} 1140 -60 0 0 0.25 0.25 {}
T {pair short in phi1, long TG
for mid-rail at 1.08 V} 1100 700 0 0 0.25 0.25 {}
T {P2D buffer, so the 14 gate muxes load the
clock generator with one inverter only} 1460 -360 0 0 0.25 0.25 {}
N 1480 -560 1480 -490 {}
N 1480 -490 1480 -420 {}
N 1520 -530 1520 -490 {}
N 1520 -490 1520 -450 {}
N 1520 -590 1520 -610 {}
N 1520 -390 1520 -370 {}
N 1520 -560 1580 -560 {}
N 1580 -560 1580 -610 {}
N 1520 -610 1580 -610 {}
N 1520 -420 1580 -420 {}
N 1580 -420 1580 -370 {}
N 1520 -370 1580 -370 {}
N 1380 -490 1480 -490 {}
N 1720 -560 1720 -490 {}
N 1720 -490 1720 -420 {}
N 1760 -530 1760 -490 {}
N 1760 -490 1760 -450 {}
N 1760 -590 1760 -610 {}
N 1760 -390 1760 -370 {}
N 1760 -560 1820 -560 {}
N 1820 -560 1820 -610 {}
N 1760 -610 1820 -610 {}
N 1760 -420 1820 -420 {}
N 1820 -420 1820 -370 {}
N 1760 -370 1820 -370 {}
N 1520 -490 1720 -490 {}
N 1760 -490 1840 -490 {}
N -300 -360 -240 -360 {}
N -300 -320 -240 -320 {}
N -300 -260 -240 -260 {}
N -300 -220 -240 -220 {}
N -300 -180 -240 -180 {}
N -300 -140 -240 -140 {}
N 80 120 80 190 {}
N 80 190 80 260 {}
N 120 150 120 190 {}
N 120 190 120 230 {}
N 120 90 120 70 {}
N 120 290 120 310 {}
N 120 120 180 120 {}
N 180 120 180 70 {}
N 120 70 180 70 {}
N 120 260 180 260 {}
N 180 260 180 310 {}
N 120 310 180 310 {}
N 20 190 80 190 {}
N 120 190 180 190 {}
N 360 90 450 90 {}
N 450 90 540 90 {}
N 450 90 450 60 {}
N 360 150 450 150 {}
N 450 150 540 150 {}
N 450 150 450 190 {}
N 360 120 270 120 {}
N 540 120 630 120 {}
N 450 250 450 270 {}
N 450 220 510 220 {}
N 510 220 510 270 {}
N 450 270 510 270 {}
N 700 120 700 190 {}
N 700 190 700 260 {}
N 740 150 740 190 {}
N 740 190 740 230 {}
N 740 90 740 70 {}
N 740 290 740 310 {}
N 740 120 800 120 {}
N 800 120 800 70 {}
N 740 70 800 70 {}
N 740 260 800 260 {}
N 800 260 800 310 {}
N 740 310 800 310 {}
N 450 190 700 190 {}
N 740 190 820 190 {}
N 360 450 450 450 {}
N 450 450 540 450 {}
N 450 450 450 420 {}
N 360 510 450 510 {}
N 450 510 540 510 {}
N 450 510 450 550 {}
N 360 480 270 480 {}
N 540 480 630 480 {}
N 450 610 450 630 {}
N 450 580 510 580 {}
N 510 580 510 630 {}
N 450 630 510 630 {}
N 700 480 700 550 {}
N 700 550 700 620 {}
N 740 510 740 550 {}
N 740 550 740 590 {}
N 740 450 740 430 {}
N 740 650 740 670 {}
N 740 480 800 480 {}
N 800 480 800 430 {}
N 740 430 800 430 {}
N 740 620 800 620 {}
N 800 620 800 670 {}
N 740 670 800 670 {}
N 450 550 700 550 {}
N 740 550 820 550 {}
N 1000 60 1060 60 {}
N 1060 60 1480 60 {}
N 1000 640 1060 640 {}
N 1060 640 1480 640 {}
N 1060 60 1060 130 {}
N 1480 60 1480 130 {}
N 1060 570 1060 640 {}
N 1480 570 1480 640 {}
N 1060 160 1150 160 {}
N 1060 540 1150 540 {}
N 1480 160 1390 160 {}
N 1480 540 1390 540 {}
N 1060 190 1060 320 {}
N 1060 320 1060 510 {}
N 1480 190 1480 380 {}
N 1480 380 1480 510 {}
N 1060 320 1180 320 {}
N 1180 320 1270 320 {}
N 1270 320 1360 320 {}
N 1180 380 1270 380 {}
N 1270 380 1360 380 {}
N 1360 380 1480 380 {}
N 1270 320 1270 260 {}
N 1270 380 1270 440 {}
N 1180 350 1090 350 {}
N 1360 350 1450 350 {}
N 1980 120 1980 190 {}
N 1980 190 1980 260 {}
N 2020 150 2020 190 {}
N 2020 190 2020 230 {}
N 2020 90 2020 70 {}
N 2020 290 2020 310 {}
N 2020 120 2080 120 {}
N 2080 120 2080 70 {}
N 2020 70 2080 70 {}
N 2020 260 2080 260 {}
N 2080 260 2080 310 {}
N 2020 310 2080 310 {}
N 1920 190 1980 190 {}
N 2020 190 2080 190 {}
N 2260 90 2350 90 {}
N 2350 90 2440 90 {}
N 2350 90 2350 60 {}
N 2260 150 2350 150 {}
N 2350 150 2440 150 {}
N 2350 150 2350 190 {}
N 2260 120 2170 120 {}
N 2440 120 2530 120 {}
N 2350 250 2350 270 {}
N 2350 220 2410 220 {}
N 2410 220 2410 270 {}
N 2350 270 2410 270 {}
N 2600 120 2600 190 {}
N 2600 190 2600 260 {}
N 2640 150 2640 190 {}
N 2640 190 2640 230 {}
N 2640 90 2640 70 {}
N 2640 290 2640 310 {}
N 2640 120 2700 120 {}
N 2700 120 2700 70 {}
N 2640 70 2700 70 {}
N 2640 260 2700 260 {}
N 2700 260 2700 310 {}
N 2640 310 2700 310 {}
N 2350 190 2600 190 {}
N 2640 190 2720 190 {}
N 2260 450 2350 450 {}
N 2350 450 2440 450 {}
N 2350 450 2350 420 {}
N 2260 510 2350 510 {}
N 2350 510 2440 510 {}
N 2350 510 2350 550 {}
N 2260 480 2170 480 {}
N 2440 480 2530 480 {}
N 2350 610 2350 630 {}
N 2350 580 2410 580 {}
N 2410 580 2410 630 {}
N 2350 630 2410 630 {}
N 2600 480 2600 550 {}
N 2600 550 2600 620 {}
N 2640 510 2640 550 {}
N 2640 550 2640 590 {}
N 2640 450 2640 430 {}
N 2640 650 2640 670 {}
N 2640 480 2700 480 {}
N 2700 480 2700 430 {}
N 2640 430 2700 430 {}
N 2640 620 2700 620 {}
N 2700 620 2700 670 {}
N 2640 670 2700 670 {}
N 2350 550 2600 550 {}
N 2640 550 2720 550 {}
N 2900 60 2960 60 {}
N 2960 60 3380 60 {}
N 2900 640 2960 640 {}
N 2960 640 3380 640 {}
N 2960 60 2960 130 {}
N 3380 60 3380 130 {}
N 2960 570 2960 640 {}
N 3380 570 3380 640 {}
N 2960 160 3050 160 {}
N 2960 540 3050 540 {}
N 3380 160 3290 160 {}
N 3380 540 3290 540 {}
N 2960 190 2960 320 {}
N 2960 320 2960 510 {}
N 3380 190 3380 380 {}
N 3380 380 3380 510 {}
N 2960 320 3080 320 {}
N 3080 320 3170 320 {}
N 3170 320 3260 320 {}
N 3080 380 3170 380 {}
N 3170 380 3260 380 {}
N 3260 380 3380 380 {}
N 3170 320 3170 260 {}
N 3170 380 3170 440 {}
N 3080 350 2990 350 {}
N 3260 350 3350 350 {}
N 3880 120 3880 190 {}
N 3880 190 3880 260 {}
N 3920 150 3920 190 {}
N 3920 190 3920 230 {}
N 3920 90 3920 70 {}
N 3920 290 3920 310 {}
N 3920 120 3980 120 {}
N 3980 120 3980 70 {}
N 3920 70 3980 70 {}
N 3920 260 3980 260 {}
N 3980 260 3980 310 {}
N 3920 310 3980 310 {}
N 3820 190 3880 190 {}
N 3920 190 3980 190 {}
N 4160 90 4250 90 {}
N 4250 90 4340 90 {}
N 4250 90 4250 60 {}
N 4160 150 4250 150 {}
N 4250 150 4340 150 {}
N 4250 150 4250 190 {}
N 4160 120 4070 120 {}
N 4340 120 4430 120 {}
N 4250 250 4250 270 {}
N 4250 220 4310 220 {}
N 4310 220 4310 270 {}
N 4250 270 4310 270 {}
N 4500 120 4500 190 {}
N 4500 190 4500 260 {}
N 4540 150 4540 190 {}
N 4540 190 4540 230 {}
N 4540 90 4540 70 {}
N 4540 290 4540 310 {}
N 4540 120 4600 120 {}
N 4600 120 4600 70 {}
N 4540 70 4600 70 {}
N 4540 260 4600 260 {}
N 4600 260 4600 310 {}
N 4540 310 4600 310 {}
N 4250 190 4500 190 {}
N 4540 190 4620 190 {}
N 4160 450 4250 450 {}
N 4250 450 4340 450 {}
N 4250 450 4250 420 {}
N 4160 510 4250 510 {}
N 4250 510 4340 510 {}
N 4250 510 4250 550 {}
N 4160 480 4070 480 {}
N 4340 480 4430 480 {}
N 4250 610 4250 630 {}
N 4250 580 4310 580 {}
N 4310 580 4310 630 {}
N 4250 630 4310 630 {}
N 4500 480 4500 550 {}
N 4500 550 4500 620 {}
N 4540 510 4540 550 {}
N 4540 550 4540 590 {}
N 4540 450 4540 430 {}
N 4540 650 4540 670 {}
N 4540 480 4600 480 {}
N 4600 480 4600 430 {}
N 4540 430 4600 430 {}
N 4540 620 4600 620 {}
N 4600 620 4600 670 {}
N 4540 670 4600 670 {}
N 4250 550 4500 550 {}
N 4540 550 4620 550 {}
N 4800 60 4860 60 {}
N 4860 60 5280 60 {}
N 4800 640 4860 640 {}
N 4860 640 5280 640 {}
N 4860 60 4860 130 {}
N 5280 60 5280 130 {}
N 4860 570 4860 640 {}
N 5280 570 5280 640 {}
N 4860 160 4950 160 {}
N 4860 540 4950 540 {}
N 5280 160 5190 160 {}
N 5280 540 5190 540 {}
N 4860 190 4860 320 {}
N 4860 320 4860 510 {}
N 5280 190 5280 380 {}
N 5280 380 5280 510 {}
N 4860 320 4980 320 {}
N 4980 320 5070 320 {}
N 5070 320 5160 320 {}
N 4980 380 5070 380 {}
N 5070 380 5160 380 {}
N 5160 380 5280 380 {}
N 5070 320 5070 260 {}
N 5070 380 5070 440 {}
N 4980 350 4890 350 {}
N 5160 350 5250 350 {}
N 80 1120 80 1190 {}
N 80 1190 80 1260 {}
N 120 1150 120 1190 {}
N 120 1190 120 1230 {}
N 120 1090 120 1070 {}
N 120 1290 120 1310 {}
N 120 1120 180 1120 {}
N 180 1120 180 1070 {}
N 120 1070 180 1070 {}
N 120 1260 180 1260 {}
N 180 1260 180 1310 {}
N 120 1310 180 1310 {}
N 20 1190 80 1190 {}
N 120 1190 180 1190 {}
N 360 1090 450 1090 {}
N 450 1090 540 1090 {}
N 450 1090 450 1060 {}
N 360 1150 450 1150 {}
N 450 1150 540 1150 {}
N 450 1150 450 1190 {}
N 360 1120 270 1120 {}
N 540 1120 630 1120 {}
N 450 1250 450 1270 {}
N 450 1220 510 1220 {}
N 510 1220 510 1270 {}
N 450 1270 510 1270 {}
N 700 1120 700 1190 {}
N 700 1190 700 1260 {}
N 740 1150 740 1190 {}
N 740 1190 740 1230 {}
N 740 1090 740 1070 {}
N 740 1290 740 1310 {}
N 740 1120 800 1120 {}
N 800 1120 800 1070 {}
N 740 1070 800 1070 {}
N 740 1260 800 1260 {}
N 800 1260 800 1310 {}
N 740 1310 800 1310 {}
N 450 1190 700 1190 {}
N 740 1190 820 1190 {}
N 360 1450 450 1450 {}
N 450 1450 540 1450 {}
N 450 1450 450 1420 {}
N 360 1510 450 1510 {}
N 450 1510 540 1510 {}
N 450 1510 450 1550 {}
N 360 1480 270 1480 {}
N 540 1480 630 1480 {}
N 450 1610 450 1630 {}
N 450 1580 510 1580 {}
N 510 1580 510 1630 {}
N 450 1630 510 1630 {}
N 700 1480 700 1550 {}
N 700 1550 700 1620 {}
N 740 1510 740 1550 {}
N 740 1550 740 1590 {}
N 740 1450 740 1430 {}
N 740 1650 740 1670 {}
N 740 1480 800 1480 {}
N 800 1480 800 1430 {}
N 740 1430 800 1430 {}
N 740 1620 800 1620 {}
N 800 1620 800 1670 {}
N 740 1670 800 1670 {}
N 450 1550 700 1550 {}
N 740 1550 820 1550 {}
N 1000 1060 1060 1060 {}
N 1060 1060 1480 1060 {}
N 1000 1640 1060 1640 {}
N 1060 1640 1480 1640 {}
N 1060 1060 1060 1130 {}
N 1480 1060 1480 1130 {}
N 1060 1570 1060 1640 {}
N 1480 1570 1480 1640 {}
N 1060 1160 1150 1160 {}
N 1060 1540 1150 1540 {}
N 1480 1160 1390 1160 {}
N 1480 1540 1390 1540 {}
N 1060 1190 1060 1320 {}
N 1060 1320 1060 1510 {}
N 1480 1190 1480 1380 {}
N 1480 1380 1480 1510 {}
N 1060 1320 1180 1320 {}
N 1180 1320 1270 1320 {}
N 1270 1320 1360 1320 {}
N 1180 1380 1270 1380 {}
N 1270 1380 1360 1380 {}
N 1360 1380 1480 1380 {}
N 1270 1320 1270 1260 {}
N 1270 1380 1270 1440 {}
N 1180 1350 1090 1350 {}
N 1360 1350 1450 1350 {}
N 1980 1120 1980 1190 {}
N 1980 1190 1980 1260 {}
N 2020 1150 2020 1190 {}
N 2020 1190 2020 1230 {}
N 2020 1090 2020 1070 {}
N 2020 1290 2020 1310 {}
N 2020 1120 2080 1120 {}
N 2080 1120 2080 1070 {}
N 2020 1070 2080 1070 {}
N 2020 1260 2080 1260 {}
N 2080 1260 2080 1310 {}
N 2020 1310 2080 1310 {}
N 1920 1190 1980 1190 {}
N 2020 1190 2080 1190 {}
N 2260 1090 2350 1090 {}
N 2350 1090 2440 1090 {}
N 2350 1090 2350 1060 {}
N 2260 1150 2350 1150 {}
N 2350 1150 2440 1150 {}
N 2350 1150 2350 1190 {}
N 2260 1120 2170 1120 {}
N 2440 1120 2530 1120 {}
N 2350 1250 2350 1270 {}
N 2350 1220 2410 1220 {}
N 2410 1220 2410 1270 {}
N 2350 1270 2410 1270 {}
N 2600 1120 2600 1190 {}
N 2600 1190 2600 1260 {}
N 2640 1150 2640 1190 {}
N 2640 1190 2640 1230 {}
N 2640 1090 2640 1070 {}
N 2640 1290 2640 1310 {}
N 2640 1120 2700 1120 {}
N 2700 1120 2700 1070 {}
N 2640 1070 2700 1070 {}
N 2640 1260 2700 1260 {}
N 2700 1260 2700 1310 {}
N 2640 1310 2700 1310 {}
N 2350 1190 2600 1190 {}
N 2640 1190 2720 1190 {}
N 2260 1450 2350 1450 {}
N 2350 1450 2440 1450 {}
N 2350 1450 2350 1420 {}
N 2260 1510 2350 1510 {}
N 2350 1510 2440 1510 {}
N 2350 1510 2350 1550 {}
N 2260 1480 2170 1480 {}
N 2440 1480 2530 1480 {}
N 2350 1610 2350 1630 {}
N 2350 1580 2410 1580 {}
N 2410 1580 2410 1630 {}
N 2350 1630 2410 1630 {}
N 2600 1480 2600 1550 {}
N 2600 1550 2600 1620 {}
N 2640 1510 2640 1550 {}
N 2640 1550 2640 1590 {}
N 2640 1450 2640 1430 {}
N 2640 1650 2640 1670 {}
N 2640 1480 2700 1480 {}
N 2700 1480 2700 1430 {}
N 2640 1430 2700 1430 {}
N 2640 1620 2700 1620 {}
N 2700 1620 2700 1670 {}
N 2640 1670 2700 1670 {}
N 2350 1550 2600 1550 {}
N 2640 1550 2720 1550 {}
N 2900 1060 2960 1060 {}
N 2960 1060 3380 1060 {}
N 2900 1640 2960 1640 {}
N 2960 1640 3380 1640 {}
N 2960 1060 2960 1130 {}
N 3380 1060 3380 1130 {}
N 2960 1570 2960 1640 {}
N 3380 1570 3380 1640 {}
N 2960 1160 3050 1160 {}
N 2960 1540 3050 1540 {}
N 3380 1160 3290 1160 {}
N 3380 1540 3290 1540 {}
N 2960 1190 2960 1320 {}
N 2960 1320 2960 1510 {}
N 3380 1190 3380 1380 {}
N 3380 1380 3380 1510 {}
N 2960 1320 3080 1320 {}
N 3080 1320 3170 1320 {}
N 3170 1320 3260 1320 {}
N 3080 1380 3170 1380 {}
N 3170 1380 3260 1380 {}
N 3260 1380 3380 1380 {}
N 3170 1320 3170 1260 {}
N 3170 1380 3170 1440 {}
N 3080 1350 2990 1350 {}
N 3260 1350 3350 1350 {}
N 3880 1120 3880 1190 {}
N 3880 1190 3880 1260 {}
N 3920 1150 3920 1190 {}
N 3920 1190 3920 1230 {}
N 3920 1090 3920 1070 {}
N 3920 1290 3920 1310 {}
N 3920 1120 3980 1120 {}
N 3980 1120 3980 1070 {}
N 3920 1070 3980 1070 {}
N 3920 1260 3980 1260 {}
N 3980 1260 3980 1310 {}
N 3920 1310 3980 1310 {}
N 3820 1190 3880 1190 {}
N 3920 1190 3980 1190 {}
N 4160 1090 4250 1090 {}
N 4250 1090 4340 1090 {}
N 4250 1090 4250 1060 {}
N 4160 1150 4250 1150 {}
N 4250 1150 4340 1150 {}
N 4250 1150 4250 1190 {}
N 4160 1120 4070 1120 {}
N 4340 1120 4430 1120 {}
N 4250 1250 4250 1270 {}
N 4250 1220 4310 1220 {}
N 4310 1220 4310 1270 {}
N 4250 1270 4310 1270 {}
N 4500 1120 4500 1190 {}
N 4500 1190 4500 1260 {}
N 4540 1150 4540 1190 {}
N 4540 1190 4540 1230 {}
N 4540 1090 4540 1070 {}
N 4540 1290 4540 1310 {}
N 4540 1120 4600 1120 {}
N 4600 1120 4600 1070 {}
N 4540 1070 4600 1070 {}
N 4540 1260 4600 1260 {}
N 4600 1260 4600 1310 {}
N 4540 1310 4600 1310 {}
N 4250 1190 4500 1190 {}
N 4540 1190 4620 1190 {}
N 4160 1450 4250 1450 {}
N 4250 1450 4340 1450 {}
N 4250 1450 4250 1420 {}
N 4160 1510 4250 1510 {}
N 4250 1510 4340 1510 {}
N 4250 1510 4250 1550 {}
N 4160 1480 4070 1480 {}
N 4340 1480 4430 1480 {}
N 4250 1610 4250 1630 {}
N 4250 1580 4310 1580 {}
N 4310 1580 4310 1630 {}
N 4250 1630 4310 1630 {}
N 4500 1480 4500 1550 {}
N 4500 1550 4500 1620 {}
N 4540 1510 4540 1550 {}
N 4540 1550 4540 1590 {}
N 4540 1450 4540 1430 {}
N 4540 1650 4540 1670 {}
N 4540 1480 4600 1480 {}
N 4600 1480 4600 1430 {}
N 4540 1430 4600 1430 {}
N 4540 1620 4600 1620 {}
N 4600 1620 4600 1670 {}
N 4540 1670 4600 1670 {}
N 4250 1550 4500 1550 {}
N 4540 1550 4620 1550 {}
N 4800 1060 4860 1060 {}
N 4860 1060 5280 1060 {}
N 4800 1640 4860 1640 {}
N 4860 1640 5280 1640 {}
N 4860 1060 4860 1130 {}
N 5280 1060 5280 1130 {}
N 4860 1570 4860 1640 {}
N 5280 1570 5280 1640 {}
N 4860 1160 4950 1160 {}
N 4860 1540 4950 1540 {}
N 5280 1160 5190 1160 {}
N 5280 1540 5190 1540 {}
N 4860 1190 4860 1320 {}
N 4860 1320 4860 1510 {}
N 5280 1190 5280 1380 {}
N 5280 1380 5280 1510 {}
N 4860 1320 4980 1320 {}
N 4980 1320 5070 1320 {}
N 5070 1320 5160 1320 {}
N 4980 1380 5070 1380 {}
N 5070 1380 5160 1380 {}
N 5160 1380 5280 1380 {}
N 5070 1320 5070 1260 {}
N 5070 1380 5070 1440 {}
N 4980 1350 4890 1350 {}
N 5160 1350 5250 1350 {}
N 80 2120 80 2190 {}
N 80 2190 80 2260 {}
N 120 2150 120 2190 {}
N 120 2190 120 2230 {}
N 120 2090 120 2070 {}
N 120 2290 120 2310 {}
N 120 2120 180 2120 {}
N 180 2120 180 2070 {}
N 120 2070 180 2070 {}
N 120 2260 180 2260 {}
N 180 2260 180 2310 {}
N 120 2310 180 2310 {}
N 20 2190 80 2190 {}
N 120 2190 180 2190 {}
N 360 2090 450 2090 {}
N 450 2090 540 2090 {}
N 450 2090 450 2060 {}
N 360 2150 450 2150 {}
N 450 2150 540 2150 {}
N 450 2150 450 2190 {}
N 360 2120 270 2120 {}
N 540 2120 630 2120 {}
N 450 2250 450 2270 {}
N 450 2220 510 2220 {}
N 510 2220 510 2270 {}
N 450 2270 510 2270 {}
N 700 2120 700 2190 {}
N 700 2190 700 2260 {}
N 740 2150 740 2190 {}
N 740 2190 740 2230 {}
N 740 2090 740 2070 {}
N 740 2290 740 2310 {}
N 740 2120 800 2120 {}
N 800 2120 800 2070 {}
N 740 2070 800 2070 {}
N 740 2260 800 2260 {}
N 800 2260 800 2310 {}
N 740 2310 800 2310 {}
N 450 2190 700 2190 {}
N 740 2190 820 2190 {}
N 360 2450 450 2450 {}
N 450 2450 540 2450 {}
N 450 2450 450 2420 {}
N 360 2510 450 2510 {}
N 450 2510 540 2510 {}
N 450 2510 450 2550 {}
N 360 2480 270 2480 {}
N 540 2480 630 2480 {}
N 450 2610 450 2630 {}
N 450 2580 510 2580 {}
N 510 2580 510 2630 {}
N 450 2630 510 2630 {}
N 700 2480 700 2550 {}
N 700 2550 700 2620 {}
N 740 2510 740 2550 {}
N 740 2550 740 2590 {}
N 740 2450 740 2430 {}
N 740 2650 740 2670 {}
N 740 2480 800 2480 {}
N 800 2480 800 2430 {}
N 740 2430 800 2430 {}
N 740 2620 800 2620 {}
N 800 2620 800 2670 {}
N 740 2670 800 2670 {}
N 450 2550 700 2550 {}
N 740 2550 820 2550 {}
N 1000 2060 1060 2060 {}
N 1060 2060 1480 2060 {}
N 1000 2640 1060 2640 {}
N 1060 2640 1480 2640 {}
N 1060 2060 1060 2130 {}
N 1480 2060 1480 2130 {}
N 1060 2570 1060 2640 {}
N 1480 2570 1480 2640 {}
N 1060 2160 1150 2160 {}
N 1060 2540 1150 2540 {}
N 1480 2160 1390 2160 {}
N 1480 2540 1390 2540 {}
N 1060 2190 1060 2320 {}
N 1060 2320 1060 2510 {}
N 1480 2190 1480 2380 {}
N 1480 2380 1480 2510 {}
N 1060 2320 1180 2320 {}
N 1180 2320 1270 2320 {}
N 1270 2320 1360 2320 {}
N 1180 2380 1270 2380 {}
N 1270 2380 1360 2380 {}
N 1360 2380 1480 2380 {}
N 1270 2320 1270 2260 {}
N 1270 2380 1270 2440 {}
N 1180 2350 1090 2350 {}
N 1360 2350 1450 2350 {}
C {ipin.sym} 20 190 0 0 {name=p1 lab=S0}
C {ipin.sym} 1920 190 0 0 {name=p2 lab=S1}
C {ipin.sym} 3820 190 0 0 {name=p3 lab=S2}
C {ipin.sym} 20 1190 0 0 {name=p4 lab=S3}
C {ipin.sym} 1920 1190 0 0 {name=p5 lab=S4}
C {ipin.sym} 3820 1190 0 0 {name=p6 lab=S5}
C {ipin.sym} 20 2190 0 0 {name=p7 lab=S6}
C {ipin.sym} -300 -360 0 0 {name=p8 lab=P1}
C {ipin.sym} -300 -320 0 0 {name=p9 lab=P1B}
C {ipin.sym} 1380 -490 0 0 {name=p10 lab=P2D}
C {iopin.sym} 1270 260 3 0 {name=p11 lab=DP0}
C {iopin.sym} 3170 260 3 0 {name=p12 lab=DP1}
C {iopin.sym} 5070 260 3 0 {name=p13 lab=DP2}
C {iopin.sym} 1270 1260 3 0 {name=p14 lab=DP3}
C {iopin.sym} 3170 1260 3 0 {name=p15 lab=DP4}
C {iopin.sym} 5070 1260 3 0 {name=p16 lab=DP5}
C {iopin.sym} 1270 2260 3 0 {name=p17 lab=DP6}
C {iopin.sym} 1270 440 1 0 {name=p18 lab=DN0}
C {iopin.sym} 3170 440 1 0 {name=p19 lab=DN1}
C {iopin.sym} 5070 440 1 0 {name=p20 lab=DN2}
C {iopin.sym} 1270 1440 1 0 {name=p21 lab=DN3}
C {iopin.sym} 3170 1440 1 0 {name=p22 lab=DN4}
C {iopin.sym} 5070 1440 1 0 {name=p23 lab=DN5}
C {iopin.sym} 1270 2440 1 0 {name=p24 lab=DN6}
C {iopin.sym} -300 -260 0 1 {name=p25 lab=VREFP}
C {iopin.sym} -300 -220 0 1 {name=p26 lab=VREFN}
C {iopin.sym} -300 -180 0 1 {name=p27 lab=VDD}
C {iopin.sym} -300 -140 0 1 {name=p28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -560 0 0 {name=MB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -420 0 0 {name=MB1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -610 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 1520 -370 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -560 0 0 {name=MB2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -420 0 0 {name=MB2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 -610 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 1760 -370 0 0 {name=l4 lab=VSS}
C {lab_wire.sym} 1620 -490 0 0 {name=l5 lab=P2DB}
C {lab_pin.sym} 1840 -490 0 1 {name=l6 lab=P2DL}
C {lab_pin.sym} -240 -360 0 1 {name=l7 lab=P1}
C {lab_pin.sym} -240 -320 0 1 {name=l8 lab=P1B}
C {lab_pin.sym} -240 -260 0 1 {name=l9 lab=VREFP}
C {lab_pin.sym} -240 -220 0 1 {name=l10 lab=VREFN}
C {lab_pin.sym} -240 -180 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} -240 -140 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 120 0 0 {name=MS0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=MS0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 120 310 0 0 {name=l14 lab=VSS}
C {lab_wire.sym} 160 190 0 0 {name=l15 lab=SB0}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 120 0 1 {name=MH0TN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 120 0 0 {name=MH0TP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 450 60 0 0 {name=l16 lab=P2DL}
C {lab_pin.sym} 400 120 0 1 {name=l17 lab=S0}
C {lab_pin.sym} 500 120 0 0 {name=l18 lab=SB0}
C {lab_pin.sym} 270 120 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 630 120 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 220 0 0 {name=MH0Z l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 410 220 0 0 {name=l21 lab=SB0}
C {lab_pin.sym} 450 270 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 120 0 0 {name=MHI0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 0 {name=MHI0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 70 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 740 310 0 0 {name=l24 lab=VSS}
C {lab_wire.sym} 575 190 0 0 {name=l25 lab=HI0}
C {lab_wire.sym} 790 190 0 0 {name=l26 lab=HIB0}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 480 0 1 {name=ML0TN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 480 0 0 {name=ML0TP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 450 420 0 0 {name=l27 lab=P2DL}
C {lab_pin.sym} 400 480 0 1 {name=l28 lab=SB0}
C {lab_pin.sym} 500 480 0 0 {name=l29 lab=S0}
C {lab_pin.sym} 270 480 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 630 480 0 1 {name=l31 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 580 0 0 {name=ML0Z l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 410 580 0 0 {name=l32 lab=S0}
C {lab_pin.sym} 450 630 0 0 {name=l33 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 480 0 0 {name=MLI0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 620 0 0 {name=MLI0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 430 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 740 670 0 0 {name=l35 lab=VSS}
C {lab_wire.sym} 575 550 0 0 {name=l36 lab=LO0}
C {lab_wire.sym} 790 550 0 0 {name=l37 lab=LOB0}
C {lab_pin.sym} 1000 60 0 0 {name=l38 lab=VREFP}
C {lab_pin.sym} 1000 640 0 0 {name=l39 lab=VREFN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 160 0 0 {name=MPH0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 540 0 0 {name=MPL0 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 160 0 1 {name=MNH0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 540 0 1 {name=MNL0 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 160 0 0 {name=l40 lab=HIB0}
C {lab_pin.sym} 1020 540 0 0 {name=l41 lab=LO0}
C {lab_pin.sym} 1520 160 0 1 {name=l42 lab=LOB0}
C {lab_pin.sym} 1520 540 0 1 {name=l43 lab=HI0}
C {lab_pin.sym} 1150 160 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 1150 540 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1390 160 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 1390 540 0 0 {name=l47 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 350 0 1 {name=MTN0 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 350 0 0 {name=MTP0 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 350 0 1 {name=l48 lab=P1}
C {lab_pin.sym} 1320 350 0 0 {name=l49 lab=P1B}
C {lab_pin.sym} 1090 350 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1450 350 0 1 {name=l51 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 120 0 0 {name=MS1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 260 0 0 {name=MS1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} 2020 310 0 0 {name=l53 lab=VSS}
C {lab_wire.sym} 2060 190 0 0 {name=l54 lab=SB1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 120 0 1 {name=MH1TN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 120 0 0 {name=MH1TP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2350 60 0 0 {name=l55 lab=P2DL}
C {lab_pin.sym} 2300 120 0 1 {name=l56 lab=S1}
C {lab_pin.sym} 2400 120 0 0 {name=l57 lab=SB1}
C {lab_pin.sym} 2170 120 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 2530 120 0 1 {name=l59 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2330 220 0 0 {name=MH1Z l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2310 220 0 0 {name=l60 lab=SB1}
C {lab_pin.sym} 2350 270 0 0 {name=l61 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 120 0 0 {name=MHI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 260 0 0 {name=MHI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2640 70 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 2640 310 0 0 {name=l63 lab=VSS}
C {lab_wire.sym} 2475 190 0 0 {name=l64 lab=HI1}
C {lab_wire.sym} 2690 190 0 0 {name=l65 lab=HIB1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 480 0 1 {name=ML1TN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 480 0 0 {name=ML1TP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2350 420 0 0 {name=l66 lab=P2DL}
C {lab_pin.sym} 2300 480 0 1 {name=l67 lab=SB1}
C {lab_pin.sym} 2400 480 0 0 {name=l68 lab=S1}
C {lab_pin.sym} 2170 480 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 2530 480 0 1 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2330 580 0 0 {name=ML1Z l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2310 580 0 0 {name=l71 lab=S1}
C {lab_pin.sym} 2350 630 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 480 0 0 {name=MLI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 620 0 0 {name=MLI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2640 430 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 2640 670 0 0 {name=l74 lab=VSS}
C {lab_wire.sym} 2475 550 0 0 {name=l75 lab=LO1}
C {lab_wire.sym} 2690 550 0 0 {name=l76 lab=LOB1}
C {lab_pin.sym} 2900 60 0 0 {name=l77 lab=VREFP}
C {lab_pin.sym} 2900 640 0 0 {name=l78 lab=VREFN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 160 0 0 {name=MPH1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 540 0 0 {name=MPL1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 160 0 1 {name=MNH1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 540 0 1 {name=MNL1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 160 0 0 {name=l79 lab=HIB1}
C {lab_pin.sym} 2920 540 0 0 {name=l80 lab=LO1}
C {lab_pin.sym} 3420 160 0 1 {name=l81 lab=LOB1}
C {lab_pin.sym} 3420 540 0 1 {name=l82 lab=HI1}
C {lab_pin.sym} 3050 160 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 3050 540 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 3290 160 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 3290 540 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 350 0 1 {name=MTN1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 350 0 0 {name=MTP1 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 350 0 1 {name=l87 lab=P1}
C {lab_pin.sym} 3220 350 0 0 {name=l88 lab=P1B}
C {lab_pin.sym} 2990 350 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 3350 350 0 1 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 120 0 0 {name=MS2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 260 0 0 {name=MS2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 70 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 3920 310 0 0 {name=l92 lab=VSS}
C {lab_wire.sym} 3960 190 0 0 {name=l93 lab=SB2}
C {sg13g2_pr/sg13_lv_nmos.sym} 4180 120 0 1 {name=MH2TN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 120 0 0 {name=MH2TP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4250 60 0 0 {name=l94 lab=P2DL}
C {lab_pin.sym} 4200 120 0 1 {name=l95 lab=S2}
C {lab_pin.sym} 4300 120 0 0 {name=l96 lab=SB2}
C {lab_pin.sym} 4070 120 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 4430 120 0 1 {name=l98 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4230 220 0 0 {name=MH2Z l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4210 220 0 0 {name=l99 lab=SB2}
C {lab_pin.sym} 4250 270 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4520 120 0 0 {name=MHI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 260 0 0 {name=MHI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4540 70 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 4540 310 0 0 {name=l102 lab=VSS}
C {lab_wire.sym} 4375 190 0 0 {name=l103 lab=HI2}
C {lab_wire.sym} 4590 190 0 0 {name=l104 lab=HIB2}
C {sg13g2_pr/sg13_lv_nmos.sym} 4180 480 0 1 {name=ML2TN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 480 0 0 {name=ML2TP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4250 420 0 0 {name=l105 lab=P2DL}
C {lab_pin.sym} 4200 480 0 1 {name=l106 lab=SB2}
C {lab_pin.sym} 4300 480 0 0 {name=l107 lab=S2}
C {lab_pin.sym} 4070 480 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 4430 480 0 1 {name=l109 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4230 580 0 0 {name=ML2Z l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4210 580 0 0 {name=l110 lab=S2}
C {lab_pin.sym} 4250 630 0 0 {name=l111 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4520 480 0 0 {name=MLI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 620 0 0 {name=MLI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4540 430 0 0 {name=l112 lab=VDD}
C {lab_pin.sym} 4540 670 0 0 {name=l113 lab=VSS}
C {lab_wire.sym} 4375 550 0 0 {name=l114 lab=LO2}
C {lab_wire.sym} 4590 550 0 0 {name=l115 lab=LOB2}
C {lab_pin.sym} 4800 60 0 0 {name=l116 lab=VREFP}
C {lab_pin.sym} 4800 640 0 0 {name=l117 lab=VREFN}
C {sg13g2_pr/sg13_lv_pmos.sym} 4840 160 0 0 {name=MPH2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4840 540 0 0 {name=MPL2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5300 160 0 1 {name=MNH2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 540 0 1 {name=MNL2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 160 0 0 {name=l118 lab=HIB2}
C {lab_pin.sym} 4820 540 0 0 {name=l119 lab=LO2}
C {lab_pin.sym} 5320 160 0 1 {name=l120 lab=LOB2}
C {lab_pin.sym} 5320 540 0 1 {name=l121 lab=HI2}
C {lab_pin.sym} 4950 160 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 4950 540 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 5190 160 0 0 {name=l124 lab=VDD}
C {lab_pin.sym} 5190 540 0 0 {name=l125 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 350 0 1 {name=MTN2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5140 350 0 0 {name=MTP2 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 350 0 1 {name=l126 lab=P1}
C {lab_pin.sym} 5120 350 0 0 {name=l127 lab=P1B}
C {lab_pin.sym} 4890 350 0 0 {name=l128 lab=VSS}
C {lab_pin.sym} 5250 350 0 1 {name=l129 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1120 0 0 {name=MS3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1260 0 0 {name=MS3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1070 0 0 {name=l130 lab=VDD}
C {lab_pin.sym} 120 1310 0 0 {name=l131 lab=VSS}
C {lab_wire.sym} 160 1190 0 0 {name=l132 lab=SB3}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1120 0 1 {name=MH3TN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1120 0 0 {name=MH3TP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 450 1060 0 0 {name=l133 lab=P2DL}
C {lab_pin.sym} 400 1120 0 1 {name=l134 lab=S3}
C {lab_pin.sym} 500 1120 0 0 {name=l135 lab=SB3}
C {lab_pin.sym} 270 1120 0 0 {name=l136 lab=VSS}
C {lab_pin.sym} 630 1120 0 1 {name=l137 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 1220 0 0 {name=MH3Z l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 410 1220 0 0 {name=l138 lab=SB3}
C {lab_pin.sym} 450 1270 0 0 {name=l139 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1120 0 0 {name=MHI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1260 0 0 {name=MHI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1070 0 0 {name=l140 lab=VDD}
C {lab_pin.sym} 740 1310 0 0 {name=l141 lab=VSS}
C {lab_wire.sym} 575 1190 0 0 {name=l142 lab=HI3}
C {lab_wire.sym} 790 1190 0 0 {name=l143 lab=HIB3}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1480 0 1 {name=ML3TN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1480 0 0 {name=ML3TP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 450 1420 0 0 {name=l144 lab=P2DL}
C {lab_pin.sym} 400 1480 0 1 {name=l145 lab=SB3}
C {lab_pin.sym} 500 1480 0 0 {name=l146 lab=S3}
C {lab_pin.sym} 270 1480 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 630 1480 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 1580 0 0 {name=ML3Z l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 410 1580 0 0 {name=l149 lab=S3}
C {lab_pin.sym} 450 1630 0 0 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1480 0 0 {name=MLI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1620 0 0 {name=MLI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1430 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} 740 1670 0 0 {name=l152 lab=VSS}
C {lab_wire.sym} 575 1550 0 0 {name=l153 lab=LO3}
C {lab_wire.sym} 790 1550 0 0 {name=l154 lab=LOB3}
C {lab_pin.sym} 1000 1060 0 0 {name=l155 lab=VREFP}
C {lab_pin.sym} 1000 1640 0 0 {name=l156 lab=VREFN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1160 0 0 {name=MPH3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1540 0 0 {name=MPL3 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1160 0 1 {name=MNH3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1540 0 1 {name=MNL3 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1160 0 0 {name=l157 lab=HIB3}
C {lab_pin.sym} 1020 1540 0 0 {name=l158 lab=LO3}
C {lab_pin.sym} 1520 1160 0 1 {name=l159 lab=LOB3}
C {lab_pin.sym} 1520 1540 0 1 {name=l160 lab=HI3}
C {lab_pin.sym} 1150 1160 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 1150 1540 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 1390 1160 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 1390 1540 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1350 0 1 {name=MTN3 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 1350 0 0 {name=MTP3 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1350 0 1 {name=l165 lab=P1}
C {lab_pin.sym} 1320 1350 0 0 {name=l166 lab=P1B}
C {lab_pin.sym} 1090 1350 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 1450 1350 0 1 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1120 0 0 {name=MS4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1260 0 0 {name=MS4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 2020 1310 0 0 {name=l170 lab=VSS}
C {lab_wire.sym} 2060 1190 0 0 {name=l171 lab=SB4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 1120 0 1 {name=MH4TN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 1120 0 0 {name=MH4TP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2350 1060 0 0 {name=l172 lab=P2DL}
C {lab_pin.sym} 2300 1120 0 1 {name=l173 lab=S4}
C {lab_pin.sym} 2400 1120 0 0 {name=l174 lab=SB4}
C {lab_pin.sym} 2170 1120 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 2530 1120 0 1 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2330 1220 0 0 {name=MH4Z l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2310 1220 0 0 {name=l177 lab=SB4}
C {lab_pin.sym} 2350 1270 0 0 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 1120 0 0 {name=MHI4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 1260 0 0 {name=MHI4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2640 1070 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 2640 1310 0 0 {name=l180 lab=VSS}
C {lab_wire.sym} 2475 1190 0 0 {name=l181 lab=HI4}
C {lab_wire.sym} 2690 1190 0 0 {name=l182 lab=HIB4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 1480 0 1 {name=ML4TN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 1480 0 0 {name=ML4TP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2350 1420 0 0 {name=l183 lab=P2DL}
C {lab_pin.sym} 2300 1480 0 1 {name=l184 lab=SB4}
C {lab_pin.sym} 2400 1480 0 0 {name=l185 lab=S4}
C {lab_pin.sym} 2170 1480 0 0 {name=l186 lab=VSS}
C {lab_pin.sym} 2530 1480 0 1 {name=l187 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2330 1580 0 0 {name=ML4Z l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2310 1580 0 0 {name=l188 lab=S4}
C {lab_pin.sym} 2350 1630 0 0 {name=l189 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 1480 0 0 {name=MLI4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 1620 0 0 {name=MLI4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2640 1430 0 0 {name=l190 lab=VDD}
C {lab_pin.sym} 2640 1670 0 0 {name=l191 lab=VSS}
C {lab_wire.sym} 2475 1550 0 0 {name=l192 lab=LO4}
C {lab_wire.sym} 2690 1550 0 0 {name=l193 lab=LOB4}
C {lab_pin.sym} 2900 1060 0 0 {name=l194 lab=VREFP}
C {lab_pin.sym} 2900 1640 0 0 {name=l195 lab=VREFN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 1160 0 0 {name=MPH4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1540 0 0 {name=MPL4 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 1160 0 1 {name=MNH4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1540 0 1 {name=MNL4 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1160 0 0 {name=l196 lab=HIB4}
C {lab_pin.sym} 2920 1540 0 0 {name=l197 lab=LO4}
C {lab_pin.sym} 3420 1160 0 1 {name=l198 lab=LOB4}
C {lab_pin.sym} 3420 1540 0 1 {name=l199 lab=HI4}
C {lab_pin.sym} 3050 1160 0 1 {name=l200 lab=VDD}
C {lab_pin.sym} 3050 1540 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 3290 1160 0 0 {name=l202 lab=VDD}
C {lab_pin.sym} 3290 1540 0 0 {name=l203 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1350 0 1 {name=MTN4 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 1350 0 0 {name=MTP4 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 1350 0 1 {name=l204 lab=P1}
C {lab_pin.sym} 3220 1350 0 0 {name=l205 lab=P1B}
C {lab_pin.sym} 2990 1350 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 3350 1350 0 1 {name=l207 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 1120 0 0 {name=MS5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 1260 0 0 {name=MS5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 1070 0 0 {name=l208 lab=VDD}
C {lab_pin.sym} 3920 1310 0 0 {name=l209 lab=VSS}
C {lab_wire.sym} 3960 1190 0 0 {name=l210 lab=SB5}
C {sg13g2_pr/sg13_lv_nmos.sym} 4180 1120 0 1 {name=MH5TN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 1120 0 0 {name=MH5TP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4250 1060 0 0 {name=l211 lab=P2DL}
C {lab_pin.sym} 4200 1120 0 1 {name=l212 lab=S5}
C {lab_pin.sym} 4300 1120 0 0 {name=l213 lab=SB5}
C {lab_pin.sym} 4070 1120 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 4430 1120 0 1 {name=l215 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4230 1220 0 0 {name=MH5Z l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4210 1220 0 0 {name=l216 lab=SB5}
C {lab_pin.sym} 4250 1270 0 0 {name=l217 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4520 1120 0 0 {name=MHI5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 1260 0 0 {name=MHI5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4540 1070 0 0 {name=l218 lab=VDD}
C {lab_pin.sym} 4540 1310 0 0 {name=l219 lab=VSS}
C {lab_wire.sym} 4375 1190 0 0 {name=l220 lab=HI5}
C {lab_wire.sym} 4590 1190 0 0 {name=l221 lab=HIB5}
C {sg13g2_pr/sg13_lv_nmos.sym} 4180 1480 0 1 {name=ML5TN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 1480 0 0 {name=ML5TP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4250 1420 0 0 {name=l222 lab=P2DL}
C {lab_pin.sym} 4200 1480 0 1 {name=l223 lab=SB5}
C {lab_pin.sym} 4300 1480 0 0 {name=l224 lab=S5}
C {lab_pin.sym} 4070 1480 0 0 {name=l225 lab=VSS}
C {lab_pin.sym} 4430 1480 0 1 {name=l226 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4230 1580 0 0 {name=ML5Z l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4210 1580 0 0 {name=l227 lab=S5}
C {lab_pin.sym} 4250 1630 0 0 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4520 1480 0 0 {name=MLI5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 1620 0 0 {name=MLI5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4540 1430 0 0 {name=l229 lab=VDD}
C {lab_pin.sym} 4540 1670 0 0 {name=l230 lab=VSS}
C {lab_wire.sym} 4375 1550 0 0 {name=l231 lab=LO5}
C {lab_wire.sym} 4590 1550 0 0 {name=l232 lab=LOB5}
C {lab_pin.sym} 4800 1060 0 0 {name=l233 lab=VREFP}
C {lab_pin.sym} 4800 1640 0 0 {name=l234 lab=VREFN}
C {sg13g2_pr/sg13_lv_pmos.sym} 4840 1160 0 0 {name=MPH5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4840 1540 0 0 {name=MPL5 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5300 1160 0 1 {name=MNH5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 1540 0 1 {name=MNL5 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 1160 0 0 {name=l235 lab=HIB5}
C {lab_pin.sym} 4820 1540 0 0 {name=l236 lab=LO5}
C {lab_pin.sym} 5320 1160 0 1 {name=l237 lab=LOB5}
C {lab_pin.sym} 5320 1540 0 1 {name=l238 lab=HI5}
C {lab_pin.sym} 4950 1160 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 4950 1540 0 1 {name=l240 lab=VSS}
C {lab_pin.sym} 5190 1160 0 0 {name=l241 lab=VDD}
C {lab_pin.sym} 5190 1540 0 0 {name=l242 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 1350 0 1 {name=MTN5 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5140 1350 0 0 {name=MTP5 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 1350 0 1 {name=l243 lab=P1}
C {lab_pin.sym} 5120 1350 0 0 {name=l244 lab=P1B}
C {lab_pin.sym} 4890 1350 0 0 {name=l245 lab=VSS}
C {lab_pin.sym} 5250 1350 0 1 {name=l246 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2120 0 0 {name=MS6P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2260 0 0 {name=MS6N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2070 0 0 {name=l247 lab=VDD}
C {lab_pin.sym} 120 2310 0 0 {name=l248 lab=VSS}
C {lab_wire.sym} 160 2190 0 0 {name=l249 lab=SB6}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 2120 0 1 {name=MH6TN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2120 0 0 {name=MH6TP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 450 2060 0 0 {name=l250 lab=P2DL}
C {lab_pin.sym} 400 2120 0 1 {name=l251 lab=S6}
C {lab_pin.sym} 500 2120 0 0 {name=l252 lab=SB6}
C {lab_pin.sym} 270 2120 0 0 {name=l253 lab=VSS}
C {lab_pin.sym} 630 2120 0 1 {name=l254 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 2220 0 0 {name=MH6Z l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 410 2220 0 0 {name=l255 lab=SB6}
C {lab_pin.sym} 450 2270 0 0 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2120 0 0 {name=MHI6P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2260 0 0 {name=MHI6N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2070 0 0 {name=l257 lab=VDD}
C {lab_pin.sym} 740 2310 0 0 {name=l258 lab=VSS}
C {lab_wire.sym} 575 2190 0 0 {name=l259 lab=HI6}
C {lab_wire.sym} 790 2190 0 0 {name=l260 lab=HIB6}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 2480 0 1 {name=ML6TN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2480 0 0 {name=ML6TP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 450 2420 0 0 {name=l261 lab=P2DL}
C {lab_pin.sym} 400 2480 0 1 {name=l262 lab=SB6}
C {lab_pin.sym} 500 2480 0 0 {name=l263 lab=S6}
C {lab_pin.sym} 270 2480 0 0 {name=l264 lab=VSS}
C {lab_pin.sym} 630 2480 0 1 {name=l265 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 2580 0 0 {name=ML6Z l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 410 2580 0 0 {name=l266 lab=S6}
C {lab_pin.sym} 450 2630 0 0 {name=l267 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2480 0 0 {name=MLI6P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2620 0 0 {name=MLI6N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2430 0 0 {name=l268 lab=VDD}
C {lab_pin.sym} 740 2670 0 0 {name=l269 lab=VSS}
C {lab_wire.sym} 575 2550 0 0 {name=l270 lab=LO6}
C {lab_wire.sym} 790 2550 0 0 {name=l271 lab=LOB6}
C {lab_pin.sym} 1000 2060 0 0 {name=l272 lab=VREFP}
C {lab_pin.sym} 1000 2640 0 0 {name=l273 lab=VREFN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2160 0 0 {name=MPH6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2540 0 0 {name=MPL6 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2160 0 1 {name=MNH6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2540 0 1 {name=MNL6 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2160 0 0 {name=l274 lab=HIB6}
C {lab_pin.sym} 1020 2540 0 0 {name=l275 lab=LO6}
C {lab_pin.sym} 1520 2160 0 1 {name=l276 lab=LOB6}
C {lab_pin.sym} 1520 2540 0 1 {name=l277 lab=HI6}
C {lab_pin.sym} 1150 2160 0 1 {name=l278 lab=VDD}
C {lab_pin.sym} 1150 2540 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 1390 2160 0 0 {name=l280 lab=VDD}
C {lab_pin.sym} 1390 2540 0 0 {name=l281 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2350 0 1 {name=MTN6 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 2350 0 0 {name=MTP6 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2350 0 1 {name=l282 lab=P1}
C {lab_pin.sym} 1320 2350 0 0 {name=l283 lab=P1B}
C {lab_pin.sym} 1090 2350 0 0 {name=l284 lab=VSS}
C {lab_pin.sym} 1450 2350 0 1 {name=l285 lab=VDD}
