itwire step response of net {net} at {layer_corner}
.include "{rc_netlist}"
VSTEP IN 0 PWL(0 0 {t0} 0 {t1} 1)
XRC IN {sink_nodes} rc_{net}
{sink_loads}
.control
set num_threads=1
tran {tstep} {tstop} 0 {tmax}
meas tran t_in when v(IN)=0.5 rise=1
{sink_measures}
echo "point step"
print t_in {sink_names}
echo "end point"
.endc
.end
