* sakmod step windows: breakpoints around each CLK edge for the whole-circuit benches
* Needs the parameter period; CLK rises at period / 2 and falls at period.
* A breakpoint every 2.5 ns from 2.5 ns before each CLK fall to 47.5 ns after it
* (phi2, P2D, LAT, DAC plates), every 0.5 ns from 17.5 ns to 35 ns after it (P2D and LAT, where
* the extracted loop stopped at fast, 1 MHz), every 0.5 ns for 5 ns after it (the comparators'
* decision), and every 2.5 ns from 2.5 ns before each CLK rise to 30 ns after it (phi1, LCLK,
* select lines). After a breakpoint ngspice starts at a tenth of the spacing and doubles, so no
* step in a window exceeds 1 ns. PSP103 through OSDI has no voltage limiting and a retry starts
* from the failed iterate, so a longer step onto an internal edge diverged (doc/notes/loop-stop.md).
* The source drives only its own resistor.
vwin win 0 pwl(0 0 2.5n 0 5n 0 7.5n 0 10n 0 12.5n 0 15n 0 17.5n 0 18n 0 18.5n 0 19n 0 19.5n 0 20n 0
+ 20.5n 0 21n 0 21.5n 0 22n 0 22.5n 0 23n 0 23.5n 0 24n 0 24.5n 0 25n 0 25.5n 0 26n 0 26.5n 0 27n 0
+ 27.5n 0 28n 0 28.5n 0 29n 0 29.5n 0 30n 0 30.5n 0 31n 0 31.5n 0 32n 0 32.5n 0 33n 0 33.5n 0 34n 0
+ 34.5n 0 35n 0 37.5n 0 40n 0 42.5n 0 45n 0 47.5n 0
+ {period / 2 - 2.5n} 0 {period / 2} 0 {period / 2 + 2.5n} 0 {period / 2 + 5n} 0
+ {period / 2 + 7.5n} 0 {period / 2 + 10n} 0 {period / 2 + 12.5n} 0 {period / 2 + 15n} 0
+ {period / 2 + 17.5n} 0 {period / 2 + 20n} 0 {period / 2 + 22.5n} 0 {period / 2 + 25n} 0
+ {period / 2 + 27.5n} 0 {period / 2 + 30n} 0 {period - 2.5n} 0 {period} 0) r=0
rwin win 0 1k

* CLK fall: every 0.5 ns for 5 ns, where two 1 MHz loop runs at xtrtol 7 stopped 3 ns after the
* fall (doc/notes/loop-runtime.md)
vfall fallwin 0 pwl(0 0 0.5n 0 1n 0 1.5n 0 2n 0 2.5n 0 3n 0 3.5n 0 4n 0 4.5n 0 5n 0 {period} 0) r=0
rfall fallwin 0 1k
