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
T {element 1} 1800 -60 0 0 0.3 0.3 {}
T {element 2} 3600 -60 0 0 0.3 0.3 {}
T {element 3} 0 940 0 0 0.3 0.3 {}
T {element 4} 1800 940 0 0 0.3 0.3 {}
T {element 5} 3600 940 0 0 0.3 0.3 {}
T {element 6} 0 1940 0 0 0.3 0.3 {}
T {select inverter,
loads two TG gates
and one pull-down} 40 420 0 0 0.25 0.25 {}
T {gate muxes: a TG passes P2DL to HI (LO)
when S is high (low), else the pull-down
holds it low, so the gate net is always
driven. 0.3u/0.6u TGs drive about 3 fF} 230 -40 0 0 0.25 0.25 {}
T {gate inverters, one
1u pmos gate each} 560 840 0 0 0.25 0.25 {}
T {plate switches: 1u pmos to VREFP, as strong as the former
2u + 2u series pair. The nmos to VREFN is 0.75u because a
single 0.5u device settled slower than the 1u + 1u pair.
Every plate is within 1 mV 5 ns after P2D at slow} 1080 -60 0 0 0.25 0.25 {}
T {pair short in phi1, long TG
for mid-rail at 1.08 V} 1040 700 0 0 0.25 0.25 {}
T {P2D buffer, so the 14 gate muxes load the
clock generator with one inverter only} 1460 -360 0 0 0.25 0.25 {}
N 1480 -560 1480 -490 {}
N 1480 -490 1480 -420 {}
N 1520 -530 1520 -490 {}
N 1520 -490 1520 -450 {}
N 1520 -590 1520 -610 {}
N 1520 -390 1520 -370 {}
N 1520 -560 1560 -560 {}
N 1520 -420 1560 -420 {}
N 1380 -490 1480 -490 {}
N 1720 -560 1720 -490 {}
N 1720 -490 1720 -420 {}
N 1760 -530 1760 -490 {}
N 1760 -490 1760 -450 {}
N 1760 -590 1760 -610 {}
N 1760 -390 1760 -370 {}
N 1760 -560 1800 -560 {}
N 1760 -420 1800 -420 {}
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
N 120 120 160 120 {}
N 120 260 160 260 {}
N 20 190 80 190 {}
N 120 190 180 190 {}
N 300 90 390 90 {}
N 390 90 480 90 {}
N 390 90 390 60 {}
N 300 150 390 150 {}
N 390 150 480 150 {}
N 390 150 390 190 {}
N 300 120 260 120 {}
N 480 120 520 120 {}
N 390 250 390 270 {}
N 390 220 430 220 {}
N 640 120 640 190 {}
N 640 190 640 260 {}
N 680 150 680 190 {}
N 680 190 680 230 {}
N 680 90 680 70 {}
N 680 290 680 310 {}
N 680 120 720 120 {}
N 680 260 720 260 {}
N 390 190 640 190 {}
N 680 190 760 190 {}
N 300 450 390 450 {}
N 390 450 480 450 {}
N 390 450 390 420 {}
N 300 510 390 510 {}
N 390 510 480 510 {}
N 390 510 390 550 {}
N 300 480 260 480 {}
N 480 480 520 480 {}
N 390 610 390 630 {}
N 390 580 430 580 {}
N 640 480 640 550 {}
N 640 550 640 620 {}
N 680 510 680 550 {}
N 680 550 680 590 {}
N 680 450 680 430 {}
N 680 650 680 670 {}
N 680 480 720 480 {}
N 680 620 720 620 {}
N 390 550 640 550 {}
N 680 550 760 550 {}
N 940 60 1000 60 {}
N 1000 60 1420 60 {}
N 940 640 1000 640 {}
N 1000 640 1420 640 {}
N 1000 60 1000 130 {}
N 1420 60 1420 130 {}
N 1000 570 1000 640 {}
N 1420 570 1420 640 {}
N 1000 160 1040 160 {}
N 1000 540 1040 540 {}
N 1420 160 1380 160 {}
N 1420 540 1380 540 {}
N 1000 190 1000 320 {}
N 1000 320 1000 510 {}
N 1420 190 1420 380 {}
N 1420 380 1420 510 {}
N 1000 320 1120 320 {}
N 1120 320 1210 320 {}
N 1210 320 1300 320 {}
N 1120 380 1210 380 {}
N 1210 380 1300 380 {}
N 1300 380 1420 380 {}
N 1210 320 1210 260 {}
N 1210 380 1210 440 {}
N 1120 350 1080 350 {}
N 1300 350 1340 350 {}
N 1880 120 1880 190 {}
N 1880 190 1880 260 {}
N 1920 150 1920 190 {}
N 1920 190 1920 230 {}
N 1920 90 1920 70 {}
N 1920 290 1920 310 {}
N 1920 120 1960 120 {}
N 1920 260 1960 260 {}
N 1820 190 1880 190 {}
N 1920 190 1980 190 {}
N 2100 90 2190 90 {}
N 2190 90 2280 90 {}
N 2190 90 2190 60 {}
N 2100 150 2190 150 {}
N 2190 150 2280 150 {}
N 2190 150 2190 190 {}
N 2100 120 2060 120 {}
N 2280 120 2320 120 {}
N 2190 250 2190 270 {}
N 2190 220 2230 220 {}
N 2440 120 2440 190 {}
N 2440 190 2440 260 {}
N 2480 150 2480 190 {}
N 2480 190 2480 230 {}
N 2480 90 2480 70 {}
N 2480 290 2480 310 {}
N 2480 120 2520 120 {}
N 2480 260 2520 260 {}
N 2190 190 2440 190 {}
N 2480 190 2560 190 {}
N 2100 450 2190 450 {}
N 2190 450 2280 450 {}
N 2190 450 2190 420 {}
N 2100 510 2190 510 {}
N 2190 510 2280 510 {}
N 2190 510 2190 550 {}
N 2100 480 2060 480 {}
N 2280 480 2320 480 {}
N 2190 610 2190 630 {}
N 2190 580 2230 580 {}
N 2440 480 2440 550 {}
N 2440 550 2440 620 {}
N 2480 510 2480 550 {}
N 2480 550 2480 590 {}
N 2480 450 2480 430 {}
N 2480 650 2480 670 {}
N 2480 480 2520 480 {}
N 2480 620 2520 620 {}
N 2190 550 2440 550 {}
N 2480 550 2560 550 {}
N 2740 60 2800 60 {}
N 2800 60 3220 60 {}
N 2740 640 2800 640 {}
N 2800 640 3220 640 {}
N 2800 60 2800 130 {}
N 3220 60 3220 130 {}
N 2800 570 2800 640 {}
N 3220 570 3220 640 {}
N 2800 160 2840 160 {}
N 2800 540 2840 540 {}
N 3220 160 3180 160 {}
N 3220 540 3180 540 {}
N 2800 190 2800 320 {}
N 2800 320 2800 510 {}
N 3220 190 3220 380 {}
N 3220 380 3220 510 {}
N 2800 320 2920 320 {}
N 2920 320 3010 320 {}
N 3010 320 3100 320 {}
N 2920 380 3010 380 {}
N 3010 380 3100 380 {}
N 3100 380 3220 380 {}
N 3010 320 3010 260 {}
N 3010 380 3010 440 {}
N 2920 350 2880 350 {}
N 3100 350 3140 350 {}
N 3680 120 3680 190 {}
N 3680 190 3680 260 {}
N 3720 150 3720 190 {}
N 3720 190 3720 230 {}
N 3720 90 3720 70 {}
N 3720 290 3720 310 {}
N 3720 120 3760 120 {}
N 3720 260 3760 260 {}
N 3620 190 3680 190 {}
N 3720 190 3780 190 {}
N 3900 90 3990 90 {}
N 3990 90 4080 90 {}
N 3990 90 3990 60 {}
N 3900 150 3990 150 {}
N 3990 150 4080 150 {}
N 3990 150 3990 190 {}
N 3900 120 3860 120 {}
N 4080 120 4120 120 {}
N 3990 250 3990 270 {}
N 3990 220 4030 220 {}
N 4240 120 4240 190 {}
N 4240 190 4240 260 {}
N 4280 150 4280 190 {}
N 4280 190 4280 230 {}
N 4280 90 4280 70 {}
N 4280 290 4280 310 {}
N 4280 120 4320 120 {}
N 4280 260 4320 260 {}
N 3990 190 4240 190 {}
N 4280 190 4360 190 {}
N 3900 450 3990 450 {}
N 3990 450 4080 450 {}
N 3990 450 3990 420 {}
N 3900 510 3990 510 {}
N 3990 510 4080 510 {}
N 3990 510 3990 550 {}
N 3900 480 3860 480 {}
N 4080 480 4120 480 {}
N 3990 610 3990 630 {}
N 3990 580 4030 580 {}
N 4240 480 4240 550 {}
N 4240 550 4240 620 {}
N 4280 510 4280 550 {}
N 4280 550 4280 590 {}
N 4280 450 4280 430 {}
N 4280 650 4280 670 {}
N 4280 480 4320 480 {}
N 4280 620 4320 620 {}
N 3990 550 4240 550 {}
N 4280 550 4360 550 {}
N 4540 60 4600 60 {}
N 4600 60 5020 60 {}
N 4540 640 4600 640 {}
N 4600 640 5020 640 {}
N 4600 60 4600 130 {}
N 5020 60 5020 130 {}
N 4600 570 4600 640 {}
N 5020 570 5020 640 {}
N 4600 160 4640 160 {}
N 4600 540 4640 540 {}
N 5020 160 4980 160 {}
N 5020 540 4980 540 {}
N 4600 190 4600 320 {}
N 4600 320 4600 510 {}
N 5020 190 5020 380 {}
N 5020 380 5020 510 {}
N 4600 320 4720 320 {}
N 4720 320 4810 320 {}
N 4810 320 4900 320 {}
N 4720 380 4810 380 {}
N 4810 380 4900 380 {}
N 4900 380 5020 380 {}
N 4810 320 4810 260 {}
N 4810 380 4810 440 {}
N 4720 350 4680 350 {}
N 4900 350 4940 350 {}
N 80 1120 80 1190 {}
N 80 1190 80 1260 {}
N 120 1150 120 1190 {}
N 120 1190 120 1230 {}
N 120 1090 120 1070 {}
N 120 1290 120 1310 {}
N 120 1120 160 1120 {}
N 120 1260 160 1260 {}
N 20 1190 80 1190 {}
N 120 1190 180 1190 {}
N 300 1090 390 1090 {}
N 390 1090 480 1090 {}
N 390 1090 390 1060 {}
N 300 1150 390 1150 {}
N 390 1150 480 1150 {}
N 390 1150 390 1190 {}
N 300 1120 260 1120 {}
N 480 1120 520 1120 {}
N 390 1250 390 1270 {}
N 390 1220 430 1220 {}
N 640 1120 640 1190 {}
N 640 1190 640 1260 {}
N 680 1150 680 1190 {}
N 680 1190 680 1230 {}
N 680 1090 680 1070 {}
N 680 1290 680 1310 {}
N 680 1120 720 1120 {}
N 680 1260 720 1260 {}
N 390 1190 640 1190 {}
N 680 1190 760 1190 {}
N 300 1450 390 1450 {}
N 390 1450 480 1450 {}
N 390 1450 390 1420 {}
N 300 1510 390 1510 {}
N 390 1510 480 1510 {}
N 390 1510 390 1550 {}
N 300 1480 260 1480 {}
N 480 1480 520 1480 {}
N 390 1610 390 1630 {}
N 390 1580 430 1580 {}
N 640 1480 640 1550 {}
N 640 1550 640 1620 {}
N 680 1510 680 1550 {}
N 680 1550 680 1590 {}
N 680 1450 680 1430 {}
N 680 1650 680 1670 {}
N 680 1480 720 1480 {}
N 680 1620 720 1620 {}
N 390 1550 640 1550 {}
N 680 1550 760 1550 {}
N 940 1060 1000 1060 {}
N 1000 1060 1420 1060 {}
N 940 1640 1000 1640 {}
N 1000 1640 1420 1640 {}
N 1000 1060 1000 1130 {}
N 1420 1060 1420 1130 {}
N 1000 1570 1000 1640 {}
N 1420 1570 1420 1640 {}
N 1000 1160 1040 1160 {}
N 1000 1540 1040 1540 {}
N 1420 1160 1380 1160 {}
N 1420 1540 1380 1540 {}
N 1000 1190 1000 1320 {}
N 1000 1320 1000 1510 {}
N 1420 1190 1420 1380 {}
N 1420 1380 1420 1510 {}
N 1000 1320 1120 1320 {}
N 1120 1320 1210 1320 {}
N 1210 1320 1300 1320 {}
N 1120 1380 1210 1380 {}
N 1210 1380 1300 1380 {}
N 1300 1380 1420 1380 {}
N 1210 1320 1210 1260 {}
N 1210 1380 1210 1440 {}
N 1120 1350 1080 1350 {}
N 1300 1350 1340 1350 {}
N 1880 1120 1880 1190 {}
N 1880 1190 1880 1260 {}
N 1920 1150 1920 1190 {}
N 1920 1190 1920 1230 {}
N 1920 1090 1920 1070 {}
N 1920 1290 1920 1310 {}
N 1920 1120 1960 1120 {}
N 1920 1260 1960 1260 {}
N 1820 1190 1880 1190 {}
N 1920 1190 1980 1190 {}
N 2100 1090 2190 1090 {}
N 2190 1090 2280 1090 {}
N 2190 1090 2190 1060 {}
N 2100 1150 2190 1150 {}
N 2190 1150 2280 1150 {}
N 2190 1150 2190 1190 {}
N 2100 1120 2060 1120 {}
N 2280 1120 2320 1120 {}
N 2190 1250 2190 1270 {}
N 2190 1220 2230 1220 {}
N 2440 1120 2440 1190 {}
N 2440 1190 2440 1260 {}
N 2480 1150 2480 1190 {}
N 2480 1190 2480 1230 {}
N 2480 1090 2480 1070 {}
N 2480 1290 2480 1310 {}
N 2480 1120 2520 1120 {}
N 2480 1260 2520 1260 {}
N 2190 1190 2440 1190 {}
N 2480 1190 2560 1190 {}
N 2100 1450 2190 1450 {}
N 2190 1450 2280 1450 {}
N 2190 1450 2190 1420 {}
N 2100 1510 2190 1510 {}
N 2190 1510 2280 1510 {}
N 2190 1510 2190 1550 {}
N 2100 1480 2060 1480 {}
N 2280 1480 2320 1480 {}
N 2190 1610 2190 1630 {}
N 2190 1580 2230 1580 {}
N 2440 1480 2440 1550 {}
N 2440 1550 2440 1620 {}
N 2480 1510 2480 1550 {}
N 2480 1550 2480 1590 {}
N 2480 1450 2480 1430 {}
N 2480 1650 2480 1670 {}
N 2480 1480 2520 1480 {}
N 2480 1620 2520 1620 {}
N 2190 1550 2440 1550 {}
N 2480 1550 2560 1550 {}
N 2740 1060 2800 1060 {}
N 2800 1060 3220 1060 {}
N 2740 1640 2800 1640 {}
N 2800 1640 3220 1640 {}
N 2800 1060 2800 1130 {}
N 3220 1060 3220 1130 {}
N 2800 1570 2800 1640 {}
N 3220 1570 3220 1640 {}
N 2800 1160 2840 1160 {}
N 2800 1540 2840 1540 {}
N 3220 1160 3180 1160 {}
N 3220 1540 3180 1540 {}
N 2800 1190 2800 1320 {}
N 2800 1320 2800 1510 {}
N 3220 1190 3220 1380 {}
N 3220 1380 3220 1510 {}
N 2800 1320 2920 1320 {}
N 2920 1320 3010 1320 {}
N 3010 1320 3100 1320 {}
N 2920 1380 3010 1380 {}
N 3010 1380 3100 1380 {}
N 3100 1380 3220 1380 {}
N 3010 1320 3010 1260 {}
N 3010 1380 3010 1440 {}
N 2920 1350 2880 1350 {}
N 3100 1350 3140 1350 {}
N 3680 1120 3680 1190 {}
N 3680 1190 3680 1260 {}
N 3720 1150 3720 1190 {}
N 3720 1190 3720 1230 {}
N 3720 1090 3720 1070 {}
N 3720 1290 3720 1310 {}
N 3720 1120 3760 1120 {}
N 3720 1260 3760 1260 {}
N 3620 1190 3680 1190 {}
N 3720 1190 3780 1190 {}
N 3900 1090 3990 1090 {}
N 3990 1090 4080 1090 {}
N 3990 1090 3990 1060 {}
N 3900 1150 3990 1150 {}
N 3990 1150 4080 1150 {}
N 3990 1150 3990 1190 {}
N 3900 1120 3860 1120 {}
N 4080 1120 4120 1120 {}
N 3990 1250 3990 1270 {}
N 3990 1220 4030 1220 {}
N 4240 1120 4240 1190 {}
N 4240 1190 4240 1260 {}
N 4280 1150 4280 1190 {}
N 4280 1190 4280 1230 {}
N 4280 1090 4280 1070 {}
N 4280 1290 4280 1310 {}
N 4280 1120 4320 1120 {}
N 4280 1260 4320 1260 {}
N 3990 1190 4240 1190 {}
N 4280 1190 4360 1190 {}
N 3900 1450 3990 1450 {}
N 3990 1450 4080 1450 {}
N 3990 1450 3990 1420 {}
N 3900 1510 3990 1510 {}
N 3990 1510 4080 1510 {}
N 3990 1510 3990 1550 {}
N 3900 1480 3860 1480 {}
N 4080 1480 4120 1480 {}
N 3990 1610 3990 1630 {}
N 3990 1580 4030 1580 {}
N 4240 1480 4240 1550 {}
N 4240 1550 4240 1620 {}
N 4280 1510 4280 1550 {}
N 4280 1550 4280 1590 {}
N 4280 1450 4280 1430 {}
N 4280 1650 4280 1670 {}
N 4280 1480 4320 1480 {}
N 4280 1620 4320 1620 {}
N 3990 1550 4240 1550 {}
N 4280 1550 4360 1550 {}
N 4540 1060 4600 1060 {}
N 4600 1060 5020 1060 {}
N 4540 1640 4600 1640 {}
N 4600 1640 5020 1640 {}
N 4600 1060 4600 1130 {}
N 5020 1060 5020 1130 {}
N 4600 1570 4600 1640 {}
N 5020 1570 5020 1640 {}
N 4600 1160 4640 1160 {}
N 4600 1540 4640 1540 {}
N 5020 1160 4980 1160 {}
N 5020 1540 4980 1540 {}
N 4600 1190 4600 1320 {}
N 4600 1320 4600 1510 {}
N 5020 1190 5020 1380 {}
N 5020 1380 5020 1510 {}
N 4600 1320 4720 1320 {}
N 4720 1320 4810 1320 {}
N 4810 1320 4900 1320 {}
N 4720 1380 4810 1380 {}
N 4810 1380 4900 1380 {}
N 4900 1380 5020 1380 {}
N 4810 1320 4810 1260 {}
N 4810 1380 4810 1440 {}
N 4720 1350 4680 1350 {}
N 4900 1350 4940 1350 {}
N 80 2120 80 2190 {}
N 80 2190 80 2260 {}
N 120 2150 120 2190 {}
N 120 2190 120 2230 {}
N 120 2090 120 2070 {}
N 120 2290 120 2310 {}
N 120 2120 160 2120 {}
N 120 2260 160 2260 {}
N 20 2190 80 2190 {}
N 120 2190 180 2190 {}
N 300 2090 390 2090 {}
N 390 2090 480 2090 {}
N 390 2090 390 2060 {}
N 300 2150 390 2150 {}
N 390 2150 480 2150 {}
N 390 2150 390 2190 {}
N 300 2120 260 2120 {}
N 480 2120 520 2120 {}
N 390 2250 390 2270 {}
N 390 2220 430 2220 {}
N 640 2120 640 2190 {}
N 640 2190 640 2260 {}
N 680 2150 680 2190 {}
N 680 2190 680 2230 {}
N 680 2090 680 2070 {}
N 680 2290 680 2310 {}
N 680 2120 720 2120 {}
N 680 2260 720 2260 {}
N 390 2190 640 2190 {}
N 680 2190 760 2190 {}
N 300 2450 390 2450 {}
N 390 2450 480 2450 {}
N 390 2450 390 2420 {}
N 300 2510 390 2510 {}
N 390 2510 480 2510 {}
N 390 2510 390 2550 {}
N 300 2480 260 2480 {}
N 480 2480 520 2480 {}
N 390 2610 390 2630 {}
N 390 2580 430 2580 {}
N 640 2480 640 2550 {}
N 640 2550 640 2620 {}
N 680 2510 680 2550 {}
N 680 2550 680 2590 {}
N 680 2450 680 2430 {}
N 680 2650 680 2670 {}
N 680 2480 720 2480 {}
N 680 2620 720 2620 {}
N 390 2550 640 2550 {}
N 680 2550 760 2550 {}
N 940 2060 1000 2060 {}
N 1000 2060 1420 2060 {}
N 940 2640 1000 2640 {}
N 1000 2640 1420 2640 {}
N 1000 2060 1000 2130 {}
N 1420 2060 1420 2130 {}
N 1000 2570 1000 2640 {}
N 1420 2570 1420 2640 {}
N 1000 2160 1040 2160 {}
N 1000 2540 1040 2540 {}
N 1420 2160 1380 2160 {}
N 1420 2540 1380 2540 {}
N 1000 2190 1000 2320 {}
N 1000 2320 1000 2510 {}
N 1420 2190 1420 2380 {}
N 1420 2380 1420 2510 {}
N 1000 2320 1120 2320 {}
N 1120 2320 1210 2320 {}
N 1210 2320 1300 2320 {}
N 1120 2380 1210 2380 {}
N 1210 2380 1300 2380 {}
N 1300 2380 1420 2380 {}
N 1210 2320 1210 2260 {}
N 1210 2380 1210 2440 {}
N 1120 2350 1080 2350 {}
N 1300 2350 1340 2350 {}
C {ipin.sym} 20 190 0 0 {name=p1 lab=S0}
C {ipin.sym} 1820 190 0 0 {name=p2 lab=S1}
C {ipin.sym} 3620 190 0 0 {name=p3 lab=S2}
C {ipin.sym} 20 1190 0 0 {name=p4 lab=S3}
C {ipin.sym} 1820 1190 0 0 {name=p5 lab=S4}
C {ipin.sym} 3620 1190 0 0 {name=p6 lab=S5}
C {ipin.sym} 20 2190 0 0 {name=p7 lab=S6}
C {ipin.sym} -300 -360 0 0 {name=p8 lab=P1}
C {ipin.sym} -300 -320 0 0 {name=p9 lab=P1B}
C {ipin.sym} 1380 -490 0 0 {name=p10 lab=P2D}
C {iopin.sym} 1210 260 3 0 {name=p11 lab=DP0}
C {iopin.sym} 3010 260 3 0 {name=p12 lab=DP1}
C {iopin.sym} 4810 260 3 0 {name=p13 lab=DP2}
C {iopin.sym} 1210 1260 3 0 {name=p14 lab=DP3}
C {iopin.sym} 3010 1260 3 0 {name=p15 lab=DP4}
C {iopin.sym} 4810 1260 3 0 {name=p16 lab=DP5}
C {iopin.sym} 1210 2260 3 0 {name=p17 lab=DP6}
C {iopin.sym} 1210 440 1 0 {name=p18 lab=DN0}
C {iopin.sym} 3010 440 1 0 {name=p19 lab=DN1}
C {iopin.sym} 4810 440 1 0 {name=p20 lab=DN2}
C {iopin.sym} 1210 1440 1 0 {name=p21 lab=DN3}
C {iopin.sym} 3010 1440 1 0 {name=p22 lab=DN4}
C {iopin.sym} 4810 1440 1 0 {name=p23 lab=DN5}
C {iopin.sym} 1210 2440 1 0 {name=p24 lab=DN6}
C {iopin.sym} -300 -260 0 1 {name=p25 lab=VREFP}
C {iopin.sym} -300 -220 0 1 {name=p26 lab=VREFN}
C {iopin.sym} -300 -180 0 1 {name=p27 lab=VDD}
C {iopin.sym} -300 -140 0 1 {name=p28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -560 0 0 {name=MB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -420 0 0 {name=MB1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -610 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 1520 -370 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 1560 -560 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 1560 -420 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -560 0 0 {name=MB2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -420 0 0 {name=MB2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 -610 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 1760 -370 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 1800 -560 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 1800 -420 0 1 {name=l8 lab=VSS}
C {lab_wire.sym} 1620 -490 0 0 {name=l9 lab=P2DB}
C {lab_pin.sym} 1840 -490 0 1 {name=l10 lab=P2DL}
C {lab_pin.sym} -240 -360 0 1 {name=l11 lab=P1}
C {lab_pin.sym} -240 -320 0 1 {name=l12 lab=P1B}
C {lab_pin.sym} -240 -260 0 1 {name=l13 lab=VREFP}
C {lab_pin.sym} -240 -220 0 1 {name=l14 lab=VREFN}
C {lab_pin.sym} -240 -180 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} -240 -140 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 120 0 0 {name=MS0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=MS0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 120 310 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 160 120 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 160 260 0 1 {name=l20 lab=VSS}
C {lab_wire.sym} 160 190 0 0 {name=l21 lab=SB0}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 120 0 1 {name=MH0TN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 120 0 0 {name=MH0TP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 390 60 0 0 {name=l22 lab=P2DL}
C {lab_pin.sym} 340 120 0 1 {name=l23 lab=S0}
C {lab_pin.sym} 440 120 0 0 {name=l24 lab=SB0}
C {lab_pin.sym} 260 120 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 520 120 0 1 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 220 0 0 {name=MH0Z l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 350 220 0 0 {name=l27 lab=SB0}
C {lab_pin.sym} 390 270 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 430 220 0 1 {name=l29 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 120 0 0 {name=MHI0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 260 0 0 {name=MHI0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 70 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 680 310 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 720 120 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 720 260 0 1 {name=l33 lab=VSS}
C {lab_wire.sym} 515 190 0 0 {name=l34 lab=HI0}
C {lab_wire.sym} 730 190 0 0 {name=l35 lab=HIB0}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 480 0 1 {name=ML0TN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 480 0 0 {name=ML0TP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 390 420 0 0 {name=l36 lab=P2DL}
C {lab_pin.sym} 340 480 0 1 {name=l37 lab=SB0}
C {lab_pin.sym} 440 480 0 0 {name=l38 lab=S0}
C {lab_pin.sym} 260 480 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 520 480 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 580 0 0 {name=ML0Z l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 350 580 0 0 {name=l41 lab=S0}
C {lab_pin.sym} 390 630 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 430 580 0 1 {name=l43 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 480 0 0 {name=MLI0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 620 0 0 {name=MLI0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 430 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 680 670 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 720 480 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 720 620 0 1 {name=l47 lab=VSS}
C {lab_wire.sym} 515 550 0 0 {name=l48 lab=LO0}
C {lab_wire.sym} 730 550 0 0 {name=l49 lab=LOB0}
C {lab_pin.sym} 940 60 0 0 {name=l50 lab=VREFP}
C {lab_pin.sym} 940 640 0 0 {name=l51 lab=VREFN}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 160 0 0 {name=MPH0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 540 0 0 {name=MPL0 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 160 0 1 {name=MNH0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 540 0 1 {name=MNL0 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 160 0 0 {name=l52 lab=HIB0}
C {lab_pin.sym} 960 540 0 0 {name=l53 lab=LO0}
C {lab_pin.sym} 1460 160 0 1 {name=l54 lab=LOB0}
C {lab_pin.sym} 1460 540 0 1 {name=l55 lab=HI0}
C {lab_pin.sym} 1040 160 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 1040 540 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1380 160 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1380 540 0 0 {name=l59 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 350 0 1 {name=MTN0 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 350 0 0 {name=MTP0 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 350 0 1 {name=l60 lab=P1}
C {lab_pin.sym} 1260 350 0 0 {name=l61 lab=P1B}
C {lab_pin.sym} 1080 350 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1340 350 0 1 {name=l63 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 120 0 0 {name=MS1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 260 0 0 {name=MS1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 70 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 1920 310 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 1960 120 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1960 260 0 1 {name=l67 lab=VSS}
C {lab_wire.sym} 1960 190 0 0 {name=l68 lab=SB1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 120 0 1 {name=MH1TN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 120 0 0 {name=MH1TP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2190 60 0 0 {name=l69 lab=P2DL}
C {lab_pin.sym} 2140 120 0 1 {name=l70 lab=S1}
C {lab_pin.sym} 2240 120 0 0 {name=l71 lab=SB1}
C {lab_pin.sym} 2060 120 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 2320 120 0 1 {name=l73 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2170 220 0 0 {name=MH1Z l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2150 220 0 0 {name=l74 lab=SB1}
C {lab_pin.sym} 2190 270 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 2230 220 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 120 0 0 {name=MHI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 260 0 0 {name=MHI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 70 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 2480 310 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 2520 120 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 2520 260 0 1 {name=l80 lab=VSS}
C {lab_wire.sym} 2315 190 0 0 {name=l81 lab=HI1}
C {lab_wire.sym} 2530 190 0 0 {name=l82 lab=HIB1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 480 0 1 {name=ML1TN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 480 0 0 {name=ML1TP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2190 420 0 0 {name=l83 lab=P2DL}
C {lab_pin.sym} 2140 480 0 1 {name=l84 lab=SB1}
C {lab_pin.sym} 2240 480 0 0 {name=l85 lab=S1}
C {lab_pin.sym} 2060 480 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 2320 480 0 1 {name=l87 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2170 580 0 0 {name=ML1Z l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2150 580 0 0 {name=l88 lab=S1}
C {lab_pin.sym} 2190 630 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 2230 580 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 480 0 0 {name=MLI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 620 0 0 {name=MLI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 430 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 2480 670 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 2520 480 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 2520 620 0 1 {name=l94 lab=VSS}
C {lab_wire.sym} 2315 550 0 0 {name=l95 lab=LO1}
C {lab_wire.sym} 2530 550 0 0 {name=l96 lab=LOB1}
C {lab_pin.sym} 2740 60 0 0 {name=l97 lab=VREFP}
C {lab_pin.sym} 2740 640 0 0 {name=l98 lab=VREFN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 160 0 0 {name=MPH1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 540 0 0 {name=MPL1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 160 0 1 {name=MNH1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 540 0 1 {name=MNL1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 160 0 0 {name=l99 lab=HIB1}
C {lab_pin.sym} 2760 540 0 0 {name=l100 lab=LO1}
C {lab_pin.sym} 3260 160 0 1 {name=l101 lab=LOB1}
C {lab_pin.sym} 3260 540 0 1 {name=l102 lab=HI1}
C {lab_pin.sym} 2840 160 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 2840 540 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 3180 160 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 3180 540 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 350 0 1 {name=MTN1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 350 0 0 {name=MTP1 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 350 0 1 {name=l107 lab=P1}
C {lab_pin.sym} 3060 350 0 0 {name=l108 lab=P1B}
C {lab_pin.sym} 2880 350 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 3140 350 0 1 {name=l110 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 120 0 0 {name=MS2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 260 0 0 {name=MS2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 70 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 3720 310 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 3760 120 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 3760 260 0 1 {name=l114 lab=VSS}
C {lab_wire.sym} 3760 190 0 0 {name=l115 lab=SB2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 120 0 1 {name=MH2TN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4060 120 0 0 {name=MH2TP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3990 60 0 0 {name=l116 lab=P2DL}
C {lab_pin.sym} 3940 120 0 1 {name=l117 lab=S2}
C {lab_pin.sym} 4040 120 0 0 {name=l118 lab=SB2}
C {lab_pin.sym} 3860 120 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 4120 120 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3970 220 0 0 {name=MH2Z l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3950 220 0 0 {name=l121 lab=SB2}
C {lab_pin.sym} 3990 270 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 4030 220 0 1 {name=l123 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4260 120 0 0 {name=MHI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4260 260 0 0 {name=MHI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4280 70 0 0 {name=l124 lab=VDD}
C {lab_pin.sym} 4280 310 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 4320 120 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 4320 260 0 1 {name=l127 lab=VSS}
C {lab_wire.sym} 4115 190 0 0 {name=l128 lab=HI2}
C {lab_wire.sym} 4330 190 0 0 {name=l129 lab=HIB2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 480 0 1 {name=ML2TN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4060 480 0 0 {name=ML2TP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3990 420 0 0 {name=l130 lab=P2DL}
C {lab_pin.sym} 3940 480 0 1 {name=l131 lab=SB2}
C {lab_pin.sym} 4040 480 0 0 {name=l132 lab=S2}
C {lab_pin.sym} 3860 480 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 4120 480 0 1 {name=l134 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3970 580 0 0 {name=ML2Z l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3950 580 0 0 {name=l135 lab=S2}
C {lab_pin.sym} 3990 630 0 0 {name=l136 lab=VSS}
C {lab_pin.sym} 4030 580 0 1 {name=l137 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4260 480 0 0 {name=MLI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4260 620 0 0 {name=MLI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4280 430 0 0 {name=l138 lab=VDD}
C {lab_pin.sym} 4280 670 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 4320 480 0 1 {name=l140 lab=VDD}
C {lab_pin.sym} 4320 620 0 1 {name=l141 lab=VSS}
C {lab_wire.sym} 4115 550 0 0 {name=l142 lab=LO2}
C {lab_wire.sym} 4330 550 0 0 {name=l143 lab=LOB2}
C {lab_pin.sym} 4540 60 0 0 {name=l144 lab=VREFP}
C {lab_pin.sym} 4540 640 0 0 {name=l145 lab=VREFN}
C {sg13g2_pr/sg13_lv_pmos.sym} 4580 160 0 0 {name=MPH2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4580 540 0 0 {name=MPL2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 160 0 1 {name=MNH2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 540 0 1 {name=MNL2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4560 160 0 0 {name=l146 lab=HIB2}
C {lab_pin.sym} 4560 540 0 0 {name=l147 lab=LO2}
C {lab_pin.sym} 5060 160 0 1 {name=l148 lab=LOB2}
C {lab_pin.sym} 5060 540 0 1 {name=l149 lab=HI2}
C {lab_pin.sym} 4640 160 0 1 {name=l150 lab=VDD}
C {lab_pin.sym} 4640 540 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 4980 160 0 0 {name=l152 lab=VDD}
C {lab_pin.sym} 4980 540 0 0 {name=l153 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4740 350 0 1 {name=MTN2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4880 350 0 0 {name=MTP2 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4760 350 0 1 {name=l154 lab=P1}
C {lab_pin.sym} 4860 350 0 0 {name=l155 lab=P1B}
C {lab_pin.sym} 4680 350 0 0 {name=l156 lab=VSS}
C {lab_pin.sym} 4940 350 0 1 {name=l157 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1120 0 0 {name=MS3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1260 0 0 {name=MS3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1070 0 0 {name=l158 lab=VDD}
C {lab_pin.sym} 120 1310 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 160 1120 0 1 {name=l160 lab=VDD}
C {lab_pin.sym} 160 1260 0 1 {name=l161 lab=VSS}
C {lab_wire.sym} 160 1190 0 0 {name=l162 lab=SB3}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1120 0 1 {name=MH3TN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1120 0 0 {name=MH3TP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 390 1060 0 0 {name=l163 lab=P2DL}
C {lab_pin.sym} 340 1120 0 1 {name=l164 lab=S3}
C {lab_pin.sym} 440 1120 0 0 {name=l165 lab=SB3}
C {lab_pin.sym} 260 1120 0 0 {name=l166 lab=VSS}
C {lab_pin.sym} 520 1120 0 1 {name=l167 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 1220 0 0 {name=MH3Z l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 350 1220 0 0 {name=l168 lab=SB3}
C {lab_pin.sym} 390 1270 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 430 1220 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1120 0 0 {name=MHI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1260 0 0 {name=MHI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1070 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 680 1310 0 0 {name=l172 lab=VSS}
C {lab_pin.sym} 720 1120 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 720 1260 0 1 {name=l174 lab=VSS}
C {lab_wire.sym} 515 1190 0 0 {name=l175 lab=HI3}
C {lab_wire.sym} 730 1190 0 0 {name=l176 lab=HIB3}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1480 0 1 {name=ML3TN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1480 0 0 {name=ML3TP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 390 1420 0 0 {name=l177 lab=P2DL}
C {lab_pin.sym} 340 1480 0 1 {name=l178 lab=SB3}
C {lab_pin.sym} 440 1480 0 0 {name=l179 lab=S3}
C {lab_pin.sym} 260 1480 0 0 {name=l180 lab=VSS}
C {lab_pin.sym} 520 1480 0 1 {name=l181 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 1580 0 0 {name=ML3Z l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 350 1580 0 0 {name=l182 lab=S3}
C {lab_pin.sym} 390 1630 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 430 1580 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1480 0 0 {name=MLI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1620 0 0 {name=MLI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1430 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 680 1670 0 0 {name=l186 lab=VSS}
C {lab_pin.sym} 720 1480 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 720 1620 0 1 {name=l188 lab=VSS}
C {lab_wire.sym} 515 1550 0 0 {name=l189 lab=LO3}
C {lab_wire.sym} 730 1550 0 0 {name=l190 lab=LOB3}
C {lab_pin.sym} 940 1060 0 0 {name=l191 lab=VREFP}
C {lab_pin.sym} 940 1640 0 0 {name=l192 lab=VREFN}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1160 0 0 {name=MPH3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1540 0 0 {name=MPL3 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1160 0 1 {name=MNH3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1540 0 1 {name=MNL3 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1160 0 0 {name=l193 lab=HIB3}
C {lab_pin.sym} 960 1540 0 0 {name=l194 lab=LO3}
C {lab_pin.sym} 1460 1160 0 1 {name=l195 lab=LOB3}
C {lab_pin.sym} 1460 1540 0 1 {name=l196 lab=HI3}
C {lab_pin.sym} 1040 1160 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 1040 1540 0 1 {name=l198 lab=VSS}
C {lab_pin.sym} 1380 1160 0 0 {name=l199 lab=VDD}
C {lab_pin.sym} 1380 1540 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1350 0 1 {name=MTN3 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1350 0 0 {name=MTP3 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1350 0 1 {name=l201 lab=P1}
C {lab_pin.sym} 1260 1350 0 0 {name=l202 lab=P1B}
C {lab_pin.sym} 1080 1350 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 1340 1350 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1120 0 0 {name=MS4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1260 0 0 {name=MS4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1070 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 1920 1310 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 1960 1120 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 1960 1260 0 1 {name=l208 lab=VSS}
C {lab_wire.sym} 1960 1190 0 0 {name=l209 lab=SB4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 1120 0 1 {name=MH4TN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 1120 0 0 {name=MH4TP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2190 1060 0 0 {name=l210 lab=P2DL}
C {lab_pin.sym} 2140 1120 0 1 {name=l211 lab=S4}
C {lab_pin.sym} 2240 1120 0 0 {name=l212 lab=SB4}
C {lab_pin.sym} 2060 1120 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} 2320 1120 0 1 {name=l214 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2170 1220 0 0 {name=MH4Z l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2150 1220 0 0 {name=l215 lab=SB4}
C {lab_pin.sym} 2190 1270 0 0 {name=l216 lab=VSS}
C {lab_pin.sym} 2230 1220 0 1 {name=l217 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 1120 0 0 {name=MHI4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 1260 0 0 {name=MHI4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 1070 0 0 {name=l218 lab=VDD}
C {lab_pin.sym} 2480 1310 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 2520 1120 0 1 {name=l220 lab=VDD}
C {lab_pin.sym} 2520 1260 0 1 {name=l221 lab=VSS}
C {lab_wire.sym} 2315 1190 0 0 {name=l222 lab=HI4}
C {lab_wire.sym} 2530 1190 0 0 {name=l223 lab=HIB4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 1480 0 1 {name=ML4TN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 1480 0 0 {name=ML4TP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2190 1420 0 0 {name=l224 lab=P2DL}
C {lab_pin.sym} 2140 1480 0 1 {name=l225 lab=SB4}
C {lab_pin.sym} 2240 1480 0 0 {name=l226 lab=S4}
C {lab_pin.sym} 2060 1480 0 0 {name=l227 lab=VSS}
C {lab_pin.sym} 2320 1480 0 1 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2170 1580 0 0 {name=ML4Z l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2150 1580 0 0 {name=l229 lab=S4}
C {lab_pin.sym} 2190 1630 0 0 {name=l230 lab=VSS}
C {lab_pin.sym} 2230 1580 0 1 {name=l231 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 1480 0 0 {name=MLI4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 1620 0 0 {name=MLI4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 1430 0 0 {name=l232 lab=VDD}
C {lab_pin.sym} 2480 1670 0 0 {name=l233 lab=VSS}
C {lab_pin.sym} 2520 1480 0 1 {name=l234 lab=VDD}
C {lab_pin.sym} 2520 1620 0 1 {name=l235 lab=VSS}
C {lab_wire.sym} 2315 1550 0 0 {name=l236 lab=LO4}
C {lab_wire.sym} 2530 1550 0 0 {name=l237 lab=LOB4}
C {lab_pin.sym} 2740 1060 0 0 {name=l238 lab=VREFP}
C {lab_pin.sym} 2740 1640 0 0 {name=l239 lab=VREFN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 1160 0 0 {name=MPH4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 1540 0 0 {name=MPL4 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 1160 0 1 {name=MNH4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 1540 0 1 {name=MNL4 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 1160 0 0 {name=l240 lab=HIB4}
C {lab_pin.sym} 2760 1540 0 0 {name=l241 lab=LO4}
C {lab_pin.sym} 3260 1160 0 1 {name=l242 lab=LOB4}
C {lab_pin.sym} 3260 1540 0 1 {name=l243 lab=HI4}
C {lab_pin.sym} 2840 1160 0 1 {name=l244 lab=VDD}
C {lab_pin.sym} 2840 1540 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 3180 1160 0 0 {name=l246 lab=VDD}
C {lab_pin.sym} 3180 1540 0 0 {name=l247 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1350 0 1 {name=MTN4 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 1350 0 0 {name=MTP4 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 1350 0 1 {name=l248 lab=P1}
C {lab_pin.sym} 3060 1350 0 0 {name=l249 lab=P1B}
C {lab_pin.sym} 2880 1350 0 0 {name=l250 lab=VSS}
C {lab_pin.sym} 3140 1350 0 1 {name=l251 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 1120 0 0 {name=MS5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1260 0 0 {name=MS5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 1070 0 0 {name=l252 lab=VDD}
C {lab_pin.sym} 3720 1310 0 0 {name=l253 lab=VSS}
C {lab_pin.sym} 3760 1120 0 1 {name=l254 lab=VDD}
C {lab_pin.sym} 3760 1260 0 1 {name=l255 lab=VSS}
C {lab_wire.sym} 3760 1190 0 0 {name=l256 lab=SB5}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 1120 0 1 {name=MH5TN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4060 1120 0 0 {name=MH5TP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3990 1060 0 0 {name=l257 lab=P2DL}
C {lab_pin.sym} 3940 1120 0 1 {name=l258 lab=S5}
C {lab_pin.sym} 4040 1120 0 0 {name=l259 lab=SB5}
C {lab_pin.sym} 3860 1120 0 0 {name=l260 lab=VSS}
C {lab_pin.sym} 4120 1120 0 1 {name=l261 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3970 1220 0 0 {name=MH5Z l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3950 1220 0 0 {name=l262 lab=SB5}
C {lab_pin.sym} 3990 1270 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 4030 1220 0 1 {name=l264 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4260 1120 0 0 {name=MHI5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4260 1260 0 0 {name=MHI5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4280 1070 0 0 {name=l265 lab=VDD}
C {lab_pin.sym} 4280 1310 0 0 {name=l266 lab=VSS}
C {lab_pin.sym} 4320 1120 0 1 {name=l267 lab=VDD}
C {lab_pin.sym} 4320 1260 0 1 {name=l268 lab=VSS}
C {lab_wire.sym} 4115 1190 0 0 {name=l269 lab=HI5}
C {lab_wire.sym} 4330 1190 0 0 {name=l270 lab=HIB5}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 1480 0 1 {name=ML5TN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4060 1480 0 0 {name=ML5TP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3990 1420 0 0 {name=l271 lab=P2DL}
C {lab_pin.sym} 3940 1480 0 1 {name=l272 lab=SB5}
C {lab_pin.sym} 4040 1480 0 0 {name=l273 lab=S5}
C {lab_pin.sym} 3860 1480 0 0 {name=l274 lab=VSS}
C {lab_pin.sym} 4120 1480 0 1 {name=l275 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3970 1580 0 0 {name=ML5Z l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3950 1580 0 0 {name=l276 lab=S5}
C {lab_pin.sym} 3990 1630 0 0 {name=l277 lab=VSS}
C {lab_pin.sym} 4030 1580 0 1 {name=l278 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4260 1480 0 0 {name=MLI5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4260 1620 0 0 {name=MLI5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4280 1430 0 0 {name=l279 lab=VDD}
C {lab_pin.sym} 4280 1670 0 0 {name=l280 lab=VSS}
C {lab_pin.sym} 4320 1480 0 1 {name=l281 lab=VDD}
C {lab_pin.sym} 4320 1620 0 1 {name=l282 lab=VSS}
C {lab_wire.sym} 4115 1550 0 0 {name=l283 lab=LO5}
C {lab_wire.sym} 4330 1550 0 0 {name=l284 lab=LOB5}
C {lab_pin.sym} 4540 1060 0 0 {name=l285 lab=VREFP}
C {lab_pin.sym} 4540 1640 0 0 {name=l286 lab=VREFN}
C {sg13g2_pr/sg13_lv_pmos.sym} 4580 1160 0 0 {name=MPH5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4580 1540 0 0 {name=MPL5 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 1160 0 1 {name=MNH5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 1540 0 1 {name=MNL5 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4560 1160 0 0 {name=l287 lab=HIB5}
C {lab_pin.sym} 4560 1540 0 0 {name=l288 lab=LO5}
C {lab_pin.sym} 5060 1160 0 1 {name=l289 lab=LOB5}
C {lab_pin.sym} 5060 1540 0 1 {name=l290 lab=HI5}
C {lab_pin.sym} 4640 1160 0 1 {name=l291 lab=VDD}
C {lab_pin.sym} 4640 1540 0 1 {name=l292 lab=VSS}
C {lab_pin.sym} 4980 1160 0 0 {name=l293 lab=VDD}
C {lab_pin.sym} 4980 1540 0 0 {name=l294 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4740 1350 0 1 {name=MTN5 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4880 1350 0 0 {name=MTP5 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4760 1350 0 1 {name=l295 lab=P1}
C {lab_pin.sym} 4860 1350 0 0 {name=l296 lab=P1B}
C {lab_pin.sym} 4680 1350 0 0 {name=l297 lab=VSS}
C {lab_pin.sym} 4940 1350 0 1 {name=l298 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2120 0 0 {name=MS6P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2260 0 0 {name=MS6N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2070 0 0 {name=l299 lab=VDD}
C {lab_pin.sym} 120 2310 0 0 {name=l300 lab=VSS}
C {lab_pin.sym} 160 2120 0 1 {name=l301 lab=VDD}
C {lab_pin.sym} 160 2260 0 1 {name=l302 lab=VSS}
C {lab_wire.sym} 160 2190 0 0 {name=l303 lab=SB6}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2120 0 1 {name=MH6TN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 2120 0 0 {name=MH6TP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 390 2060 0 0 {name=l304 lab=P2DL}
C {lab_pin.sym} 340 2120 0 1 {name=l305 lab=S6}
C {lab_pin.sym} 440 2120 0 0 {name=l306 lab=SB6}
C {lab_pin.sym} 260 2120 0 0 {name=l307 lab=VSS}
C {lab_pin.sym} 520 2120 0 1 {name=l308 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 2220 0 0 {name=MH6Z l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 350 2220 0 0 {name=l309 lab=SB6}
C {lab_pin.sym} 390 2270 0 0 {name=l310 lab=VSS}
C {lab_pin.sym} 430 2220 0 1 {name=l311 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 2120 0 0 {name=MHI6P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2260 0 0 {name=MHI6N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2070 0 0 {name=l312 lab=VDD}
C {lab_pin.sym} 680 2310 0 0 {name=l313 lab=VSS}
C {lab_pin.sym} 720 2120 0 1 {name=l314 lab=VDD}
C {lab_pin.sym} 720 2260 0 1 {name=l315 lab=VSS}
C {lab_wire.sym} 515 2190 0 0 {name=l316 lab=HI6}
C {lab_wire.sym} 730 2190 0 0 {name=l317 lab=HIB6}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2480 0 1 {name=ML6TN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 2480 0 0 {name=ML6TP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 390 2420 0 0 {name=l318 lab=P2DL}
C {lab_pin.sym} 340 2480 0 1 {name=l319 lab=SB6}
C {lab_pin.sym} 440 2480 0 0 {name=l320 lab=S6}
C {lab_pin.sym} 260 2480 0 0 {name=l321 lab=VSS}
C {lab_pin.sym} 520 2480 0 1 {name=l322 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 2580 0 0 {name=ML6Z l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 350 2580 0 0 {name=l323 lab=S6}
C {lab_pin.sym} 390 2630 0 0 {name=l324 lab=VSS}
C {lab_pin.sym} 430 2580 0 1 {name=l325 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 2480 0 0 {name=MLI6P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2620 0 0 {name=MLI6N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2430 0 0 {name=l326 lab=VDD}
C {lab_pin.sym} 680 2670 0 0 {name=l327 lab=VSS}
C {lab_pin.sym} 720 2480 0 1 {name=l328 lab=VDD}
C {lab_pin.sym} 720 2620 0 1 {name=l329 lab=VSS}
C {lab_wire.sym} 515 2550 0 0 {name=l330 lab=LO6}
C {lab_wire.sym} 730 2550 0 0 {name=l331 lab=LOB6}
C {lab_pin.sym} 940 2060 0 0 {name=l332 lab=VREFP}
C {lab_pin.sym} 940 2640 0 0 {name=l333 lab=VREFN}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 2160 0 0 {name=MPH6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 2540 0 0 {name=MPL6 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2160 0 1 {name=MNH6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2540 0 1 {name=MNL6 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 2160 0 0 {name=l334 lab=HIB6}
C {lab_pin.sym} 960 2540 0 0 {name=l335 lab=LO6}
C {lab_pin.sym} 1460 2160 0 1 {name=l336 lab=LOB6}
C {lab_pin.sym} 1460 2540 0 1 {name=l337 lab=HI6}
C {lab_pin.sym} 1040 2160 0 1 {name=l338 lab=VDD}
C {lab_pin.sym} 1040 2540 0 1 {name=l339 lab=VSS}
C {lab_pin.sym} 1380 2160 0 0 {name=l340 lab=VDD}
C {lab_pin.sym} 1380 2540 0 0 {name=l341 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 2350 0 1 {name=MTN6 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2350 0 0 {name=MTP6 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 2350 0 1 {name=l342 lab=P1}
C {lab_pin.sym} 1260 2350 0 0 {name=l343 lab=P1B}
C {lab_pin.sym} 1080 2350 0 0 {name=l344 lab=VSS}
C {lab_pin.sym} 1340 2350 0 1 {name=l345 lab=VDD}
