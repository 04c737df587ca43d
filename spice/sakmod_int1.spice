* sakmod_int1: first integrator with the DAC

.subckt sakmod_int1 INP INN V1P V1N VREFP VREFN VBP VCMI VCMO
+ S0 S1 S2 S3 S4 S5 S6 P1 P1B P1E P2 P2D P2DB C1 C1B C2 C2B RST RSTB PD VDD VSS

* switches, caps, DAC
xsw INP INN BSP BSN TPP TPN VGP VGN V1P V1N VCMI P1 P1B P1E P2 P2D P2DB RST RSTB VDD VSS
+ sakmod_int1_switches
xarray TPP TPN BSP BSN VGP VGN V1P V1N DP0 DP1 DP2 DP3 DP4 DP5 DP6 DN0 DN1 DN2 DN3 DN4 DN5 DN6 VSS
+ sakmod_int1_array
xdac S0 S1 S2 S3 S4 S5 S6 P1 P1B P2D DP0 DP1 DP2 DP3 DP4 DP5 DP6 DN0 DN1 DN2 DN3 DN4 DN5 DN6
+ VREFP VREFN VDD VSS sakmod_dac

* OTA: Ci1 from each input goes to the opposite output, so V1P is OUTN
xota VGP VGN V1N V1P VBP VCMO C1 C1B C2 C2B PD VDD VSS sakmod_ota1

.ends sakmod_int1
