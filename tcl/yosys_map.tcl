# Maps the design onto one Liberty with ABC; any cell left that is not the library's stops the run.
# The caller sets liberty, abc_liberty (a copy of it under a plain path), design, top and netlist.
yosys -import
read_liberty -lib $liberty
read_verilog $design
hierarchy -check -top $top
synth -top $top -flatten
abc -liberty $abc_liberty
opt_clean
stat -liberty $liberty
select -assert-none {t:$*}
write_verilog -noattr $netlist
