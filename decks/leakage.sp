itwire leakage {cell} at {corner}
.include "{models}"
.include "{netlist}"
.temp {temp}
.options klu vntol=1e-9
VDD VDD 0 {vdd}
VSS VSS 0 0
{input_sources}
{nodesets}
XDUT {ports} {cell}
.control
set num_threads=1
{states}
.endc
.end
