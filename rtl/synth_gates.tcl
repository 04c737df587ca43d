# sakmod_logic synthesis to generic gates, for the XSPICE netlist of the whole-circuit benches

yosys -import

# take paths from the environment (set by rtl/logic.mk)
read_slang $::env(SOURCE)
hierarchy -check -top sakmod_logic
synth -top sakmod_logic -flatten

# flops with asynchronous reset only (XSPICE d_dff), gates that XSPICE has
dfflegalize -cell {$_DFF_PP0_} 01
abc -g AND,NAND,OR,NOR,XOR,XNOR,ANDNOT,ORNOT
opt_clean -purge

# buffer feed-throughs
insbuf -buf {$_BUF_} A Y
opt_clean -purge

# report and write
check -assert
tee -o $::env(NETLIST).stat stat
write_verilog -noattr -noexpr -nohex -nodec $::env(NETLIST)
