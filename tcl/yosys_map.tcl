# Maps the design onto one Liberty with ABC; any cell left that is not the library's stops the run.
# The caller sets ITWIRE_LIBERTY, ITWIRE_DESIGN, ITWIRE_TOP and ITWIRE_NETLIST.
yosys -import
set liberty $::env(ITWIRE_LIBERTY)
read_liberty -lib $liberty
read_verilog $::env(ITWIRE_DESIGN)
hierarchy -check -top $::env(ITWIRE_TOP)
synth -top $::env(ITWIRE_TOP) -flatten
abc -liberty $liberty
opt_clean
stat -liberty $liberty
select -assert-none {t:$*}
write_verilog -noattr $::env(ITWIRE_NETLIST)
