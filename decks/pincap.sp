itwire pin capacitance {cell} {pin} {edge} state {state} at {corner}
.include "{models}"
.include "{netlist}"
.temp {temp}
.options klu
VDD VDD 0 {vdd}
VSS VSS 0 0
VIN {pin} 0 PWL(0 {v_start} {t0} {v_start} {t1} {v_end})
{side_sources}
{nodesets}
XDUT {ports} {cell}
{loads}
.control
set num_threads=1
tran {tstep} {tstop} 0 {tmax}
meas tran q_in integ i(VIN) from={t0} to={t1}
meas tran q_half integ i(VIN) from={t0} to={t_half}
let t_stop = {tstop_s}
let t_reached = time[length(time) - 1]
echo "point pin"
print t_stop t_reached q_in q_half
echo "end point"
.endc
.end
