itwire playback of net {net} into its {load_kind} at {corner} {layer_corner}, input {edge}
.include "{models}"
.include "{driver_netlist}"
{rc_include}
.temp {temp}
.options klu
VDD VDD 0 {vdd}
VSS VSS 0 0
VIN IN 0 PWL(0 {v_start} {t0} {v_start} {t1} {v_end})
.nodeset v(DRV)={v_out_start}
XDRV {driver_ports} {driver}
{load}
.control
set num_threads=1
tran {tstep} {tstop} 0 {tmax}
meas tran delay trig v(IN) val={v_mid} {in_dir}=1 targ v(DRV) val={v_mid} {out_dir}=1
meas tran t_low when v(DRV)={v_low} {out_dir}=1
meas tran t_high when v(DRV)={v_high} {out_dir}=1
meas tran v_final find v(DRV) at={t_end}
echo "point {edge}"
print delay t_low t_high v_final
echo "end point"
.endc
.end
