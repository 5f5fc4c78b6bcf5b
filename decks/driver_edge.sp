itwire driver edge: {cell} at {corner}, output {edge}
.include "{models}"
{netlist}
.temp {temp}
.options klu
VDD VDD 0 {vdd}
VSS VSS 0 0
* A straight ramp of {input_slew_ps} ps into the gate; its output into {load_ff} fF is the edge, written out whole.
VIN IN 0 PWL(0 {v_start} {t0} {v_start} {t1} {v_end})
X1 {ports} {cell}
CLOAD OUT 0 {load_ff}f
.control
set num_threads=1
tran 0.02p 600p 0 0.02p
wrdata edge.txt v(OUT)
.endc
.end
