v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {First integrator capacitor array} -100 -820 0 0 0.5 0.5 {}
T {Cs1, seven 150 fF units like the DAC, so a1 is set by matching} -100 -660 0 0 0.25 0.25 {}
T {DAC, one 150 fF unit per element and side, sized
for kT/C and matching} 940 -660 0 0 0.25 0.25 {}
T {Ci1, seven units, Ci1 = Cs1 for a1 = 1} -100 -400 0 0 0.25 0.25 {}
T {Cs1, N side} -100 -100 0 0 0.25 0.25 {}
T {DAC, N side} 940 -100 0 0 0.25 0.25 {}
T {Ci1, N side} -100 160 0 0 0.25 0.25 {}
T {dummy units, the ring of the common-centroid array} -100 440 0 0 0.25 0.25 {}
N 0 -600 0 -550 {}
N 0 -490 0 -440 {}
N 120 -600 120 -550 {}
N 120 -490 120 -440 {}
N 240 -600 240 -550 {}
N 240 -490 240 -440 {}
N 360 -600 360 -550 {}
N 360 -490 360 -440 {}
N 480 -600 480 -550 {}
N 480 -490 480 -440 {}
N 600 -600 600 -550 {}
N 600 -490 600 -440 {}
N 720 -600 720 -550 {}
N 720 -490 720 -440 {}
N -100 -600 720 -600 {}
N -100 -440 720 -440 {}
N 0 -340 0 -290 {}
N 0 -230 0 -180 {}
N 120 -340 120 -290 {}
N 120 -230 120 -180 {}
N 240 -340 240 -290 {}
N 240 -230 240 -180 {}
N 360 -340 360 -290 {}
N 360 -230 360 -180 {}
N 480 -340 480 -290 {}
N 480 -230 480 -180 {}
N 600 -340 600 -290 {}
N 600 -230 600 -180 {}
N 720 -340 720 -290 {}
N 720 -230 720 -180 {}
N -100 -340 720 -340 {}
N -100 -180 720 -180 {}
N 960 -600 960 -550 {}
N 960 -490 960 -440 {}
N 1080 -600 1080 -550 {}
N 1080 -490 1080 -440 {}
N 1200 -600 1200 -550 {}
N 1200 -490 1200 -440 {}
N 1320 -600 1320 -550 {}
N 1320 -490 1320 -440 {}
N 1440 -600 1440 -550 {}
N 1440 -490 1440 -440 {}
N 1560 -600 1560 -550 {}
N 1560 -490 1560 -440 {}
N 1680 -600 1680 -550 {}
N 1680 -490 1680 -440 {}
N 720 -600 1680 -600 {}
N 0 -40 0 10 {}
N 0 70 0 120 {}
N 120 -40 120 10 {}
N 120 70 120 120 {}
N 240 -40 240 10 {}
N 240 70 240 120 {}
N 360 -40 360 10 {}
N 360 70 360 120 {}
N 480 -40 480 10 {}
N 480 70 480 120 {}
N 600 -40 600 10 {}
N 600 70 600 120 {}
N 720 -40 720 10 {}
N 720 70 720 120 {}
N -100 -40 720 -40 {}
N -100 120 720 120 {}
N 0 220 0 270 {}
N 0 330 0 380 {}
N 120 220 120 270 {}
N 120 330 120 380 {}
N 240 220 240 270 {}
N 240 330 240 380 {}
N 360 220 360 270 {}
N 360 330 360 380 {}
N 480 220 480 270 {}
N 480 330 480 380 {}
N 600 220 600 270 {}
N 600 330 600 380 {}
N 720 220 720 270 {}
N 720 330 720 380 {}
N -100 220 720 220 {}
N -100 380 720 380 {}
N 960 -40 960 10 {}
N 960 70 960 120 {}
N 1080 -40 1080 10 {}
N 1080 70 1080 120 {}
N 1200 -40 1200 10 {}
N 1200 70 1200 120 {}
N 1320 -40 1320 10 {}
N 1320 70 1320 120 {}
N 1440 -40 1440 10 {}
N 1440 70 1440 120 {}
N 1560 -40 1560 10 {}
N 1560 70 1560 120 {}
N 1680 -40 1680 10 {}
N 1680 70 1680 120 {}
N 720 -40 1680 -40 {}
N 0 520 0 570 {}
N 0 630 0 680 {}
N 120 520 120 570 {}
N 120 630 120 680 {}
N 240 520 240 570 {}
N 240 630 240 680 {}
N 360 520 360 570 {}
N 360 630 360 680 {}
N 480 520 480 570 {}
N 480 630 480 680 {}
N 600 520 600 570 {}
N 600 630 600 680 {}
N 720 520 720 570 {}
N 720 630 720 680 {}
N 840 520 840 570 {}
N 840 630 840 680 {}
N -40 520 840 520 {}
N -40 680 840 680 {}
N -40 520 -40 680 {}
N -100 600 -40 600 {}
C {iopin.sym} -100 -600 0 1 {name=p1 lab=TPP}
C {iopin.sym} -100 -40 0 1 {name=p2 lab=TPN}
C {iopin.sym} -100 -440 0 1 {name=p3 lab=BSP}
C {iopin.sym} -100 120 0 1 {name=p4 lab=BSN}
C {iopin.sym} -100 -340 0 1 {name=p5 lab=VGP}
C {iopin.sym} -100 220 0 1 {name=p6 lab=VGN}
C {iopin.sym} -100 -180 0 1 {name=p7 lab=FBP}
C {iopin.sym} -100 380 0 1 {name=p8 lab=FBN}
C {iopin.sym} 960 -440 1 0 {name=p9 lab=DP0}
C {iopin.sym} 1080 -440 1 0 {name=p10 lab=DP1}
C {iopin.sym} 1200 -440 1 0 {name=p11 lab=DP2}
C {iopin.sym} 1320 -440 1 0 {name=p12 lab=DP3}
C {iopin.sym} 1440 -440 1 0 {name=p13 lab=DP4}
C {iopin.sym} 1560 -440 1 0 {name=p14 lab=DP5}
C {iopin.sym} 1680 -440 1 0 {name=p15 lab=DP6}
C {iopin.sym} 960 120 1 0 {name=p16 lab=DN0}
C {iopin.sym} 1080 120 1 0 {name=p17 lab=DN1}
C {iopin.sym} 1200 120 1 0 {name=p18 lab=DN2}
C {iopin.sym} 1320 120 1 0 {name=p19 lab=DN3}
C {iopin.sym} 1440 120 1 0 {name=p20 lab=DN4}
C {iopin.sym} 1560 120 1 0 {name=p21 lab=DN5}
C {iopin.sym} 1680 120 1 0 {name=p22 lab=DN6}
C {iopin.sym} -100 600 0 1 {name=p23 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -520 0 0 {name=CSP0 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 120 -520 0 0 {name=CSP1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 240 -520 0 0 {name=CSP2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 360 -520 0 0 {name=CSP3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 480 -520 0 0 {name=CSP4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 -520 0 0 {name=CSP5 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 720 -520 0 0 {name=CSP6 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 40 0 0 {name=CSN0 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 120 40 0 0 {name=CSN1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 240 40 0 0 {name=CSN2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 360 40 0 0 {name=CSN3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 480 40 0 0 {name=CSN4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 40 0 0 {name=CSN5 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 720 40 0 0 {name=CSN6 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 -260 0 0 {name=CIP0 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 120 -260 0 0 {name=CIP1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 240 -260 0 0 {name=CIP2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 360 -260 0 0 {name=CIP3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 480 -260 0 0 {name=CIP4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 -260 0 0 {name=CIP5 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 720 -260 0 0 {name=CIP6 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CIN0 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 120 300 0 0 {name=CIN1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 240 300 0 0 {name=CIN2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 360 300 0 0 {name=CIN3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 480 300 0 0 {name=CIN4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=CIN5 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 720 300 0 0 {name=CIN6 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 960 -520 0 0 {name=CDP0 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 960 40 0 0 {name=CDN0 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1080 -520 0 0 {name=CDP1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1080 40 0 0 {name=CDN1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1200 -520 0 0 {name=CDP2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1200 40 0 0 {name=CDN2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1320 -520 0 0 {name=CDP3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1320 40 0 0 {name=CDN3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1440 -520 0 0 {name=CDP4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1440 40 0 0 {name=CDN4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1560 -520 0 0 {name=CDP5 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1560 40 0 0 {name=CDN5 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1680 -520 0 0 {name=CDP6 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1680 40 0 0 {name=CDN6 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CX0 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 120 600 0 0 {name=CX1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 240 600 0 0 {name=CX2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 360 600 0 0 {name=CX3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 480 600 0 0 {name=CX4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=CX5 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 720 600 0 0 {name=CX6 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 840 600 0 0 {name=CX7 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
