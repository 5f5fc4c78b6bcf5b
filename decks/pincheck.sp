itwire pin capacitance check {cell} {pin} {edge} state {state} at {corner}
.include "{models}"
{includes}
.temp {temp}
.options klu
VDD VDD 0 {vdd}
VSS VSS 0 0
* One driver input feeds four drivers: one into the cell's real pin, and one into a capacitor each of the timed value
* and of the least and the largest value of the pin's side states.
VDRV DRV 0 PWL(0 {v_start} {t0} {v_start} {t1} {v_end})
{side_sources}
{nodesets}
* Every driven node starts at the level that its edge leaves.
.nodeset v({pin})={v_from} v(PIN_CAP)={v_from} v(PIN_LOW)={v_from} v(PIN_HIGH)={v_from}
XREAL {real_ports} {driver}
XCAP {cap_ports} {driver}
XLOW {low_ports} {driver}
XHIGH {high_ports} {driver}
XDUT {ports} {cell}
{loads}
CPIN PIN_CAP 0 {timed_ff}f
CLOW PIN_LOW 0 {low_ff}f
CHIGH PIN_HIGH 0 {high_ff}f
.control
set num_threads=1
tran {tmax} {tstop} 0 {tmax}
meas tran d_real trig v(DRV) val={v_mid} {drv_dir}=1 targ v({pin}) val={v_mid} {edge}=1
meas tran d_cap trig v(DRV) val={v_mid} {drv_dir}=1 targ v(PIN_CAP) val={v_mid} {edge}=1
meas tran d_low trig v(DRV) val={v_mid} {drv_dir}=1 targ v(PIN_LOW) val={v_mid} {edge}=1
meas tran d_high trig v(DRV) val={v_mid} {drv_dir}=1 targ v(PIN_HIGH) val={v_mid} {edge}=1
meas tran s_real trig v({pin}) val={v_first} {edge}=1 targ v({pin}) val={v_second} {edge}=1
meas tran s_cap trig v(PIN_CAP) val={v_first} {edge}=1 targ v(PIN_CAP) val={v_second} {edge}=1
let t_stop = {tstop_s}
let t_reached = time[length(time) - 1]
echo "point check"
print t_stop t_reached d_real d_cap d_low d_high s_real s_cap
echo "end point"
.endc
.end
