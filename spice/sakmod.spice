* sakmod: modulator top level
* The logic subcircuit sakmod_logic comes from the deck: build/logic/sakmod_logic_gates.spice
* (XSPICE gates) or build/logic/sakmod_logic_cells.spice (standard-cell transistors).

.subckt sakmod INP INN VREFP VREFN CLK PD FAST D0 D1 D2 VDD VSS

* bias and clocks
xbias PD FAST VBP VCMI VCMO VDD VSS sakmod_bias
xclk CLK PD HOLD P1 P1B P1E P1EB P2 P2B P2E P2EB P2D P2DB C1 C1B C2 C2B LCLK LAT RST RSTB VDD VSS
+ sakmod_clkgen

* loop filter
xint1 INP INN V1P V1N VREFP VREFN VBP VCMI VCMO S0 S1 S2 S3 S4 S5 S6
+ P1 P1B P1E P2 P2D P2DB C1 C1B C2 C2B RST RSTB PD VDD VSS sakmod_int1
xint2 V1P V1N V2P V2N VBP VCMI VCMO P1 P1B P1E P2 P2B C1 C1B C2 C2B RST RSTB PD VDD VSS
+ sakmod_int2

* quantizer and logic
xquant INP INN V1P V1N V2P V2N VREFP VREFN P1 P1B P2 P2B P2E P2EB LAT PD
+ T0 T1 T2 T3 T4 T5 T6 VDD VSS sakmod_quantizer
xlogic PD FAST LCLK T0 T1 T2 T3 T4 T5 T6 HOLD S0 S1 S2 S3 S4 S5 S6 D0 D1 D2 VDD VSS
+ sakmod_logic

* estimated wire loads, phase lines across the core
cw_p1 P1 VSS 20f
cw_p2 P2 VSS 20f
cw_p2d P2D VSS 20f
cw_s0 S0 VSS 5f
cw_s1 S1 VSS 5f
cw_s2 S2 VSS 5f
cw_s3 S3 VSS 5f
cw_s4 S4 VSS 5f
cw_s5 S5 VSS 5f
cw_s6 S6 VSS 5f
.ends sakmod
