itwire arc {cell} {pin} {edge} state {state} slew {slew_ps} ps at {corner}
.include "{models}"
.include "{netlist}"
.temp {temp}
.options klu
.param cload=1f
VDD VDD 0 {vdd}
VSS VSS 0 0
* The input edge: the driver waveform, its 10 to 90 % time the slew.
VIN {pin} 0 PWL(0 {v_start} {edge_pwl})
{side_sources}
{nodesets}
XDUT {ports} {cell}
CLOAD {output} 0 {{cload}}
.control
set num_threads=1
* Maximum step: the input-slew step, and at most a share of the previous load's output slew; the first load of
* the run has no previous load and takes at most the first-load step.
let tmax_in = {tmax_s}
let tmax_now = {first_step_s}
foreach point {points}
  alterparam cload=$point
  reset
  delete all
  let tstop = {t1} + {settle_base} + {settle_per_ff} * $point / 1e-15
* The run stops once the input edge has ended and the output lies within {settled_pct} % of its rail, but not in its
* last maximum step: ngspice keeps the pause of a stop met at a run's last time point and ends the next run at its
* initial solution (INVx6 R at ss, 5 ps, 184.32 fF after 92.16 fF).
  let t_guard = tstop - tmax_now
  stop when time > {t1} when time < $&t_guard when v({output}) {settled_test}
  let tstep_now = tmax_now
  if tstep_now > 1e-12
    let tstep_now = 1e-12
  end
  tran $&tstep_now $&tstop 0 $&tmax_now
  let t_stop = $&tstop
  let max_step = tmax_now
  let t_reached = time[length(time) - 1]
  let v_last = v({output})[length(time) - 1]
* Measurements end a maximum step before a planned stop, or just inside the last time point of a settled stop
* ($& hands a time to a measurement in 6 digits, so 1e-5 of it keeps that time inside the run).
  let t_end = t_stop - tmax_now
  if t_reached < t_end
    let t_end = t_reached * (1 - 1e-5)
  end
  meas tran delay trig v({pin}) val={v_mid} {in_dir}=1 targ v({output}) val={v_mid} {out_dir}=1
* The slew is taken on the output's own edge: the far threshold's last crossing and the near one's first.
  meas tran t_low when v({output})={v_low} {out_dir}={low_cross}
  meas tran t_high when v({output})={v_high} {out_dir}={high_cross}
  meas tran t_in_mid when v({pin})={v_mid} {in_dir}=1
  meas tran t_out_first when v({output})={v_mid} cross=1
  meas tran t_out_last when v({output})={v_mid} cross=LAST
  meas tran q_vdd integ i(VDD) from=0 to=$&t_end
  meas tran v_initial find v({output}) at=0
  meas tran v_final find v({output}) at=$&t_end
  echo "point $point"
  print t_stop t_reached t_end max_step delay t_low t_high t_in_mid t_out_first t_out_last q_vdd v_initial v_final v_last
  echo "end point"
  let tmax_now = tmax_in
  if (abs(t_high - t_low) / {output_share}) < tmax_now
    let tmax_now = abs(t_high - t_low) / {output_share}
  end
end
.endc
.end
