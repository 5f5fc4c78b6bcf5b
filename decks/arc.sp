itwire arc {cell} {pin} {edge} state {state} slew {slew_ps} ps at {corner}
.include "{models}"
.include "{netlist}"
.temp {temp}
.options klu
.param cload=1f
VDD VDD 0 {vdd}
VSS VSS 0 0
VIN {pin} 0 PWL(0 {v_start} {t0} {v_start} {t1} {v_end})
{side_sources}
{nodesets}
XDUT {ports} {cell}
CLOAD {output} 0 {{cload}}
.control
set num_threads=1
foreach point {points}
  alterparam cload=$point
  reset
  let tstop = {t1} + {settle_base} + {settle_per_ff} * $point / 1e-15
  tran {tstep} $&tstop 0 {tmax}
  let t_stop = $&tstop
  let t_end = t_stop - {tmax_s}
  let t_reached = time[length(time) - 1]
  meas tran delay trig v({pin}) val={v_mid} {in_dir}=1 targ v({output}) val={v_mid} {out_dir}=1
  meas tran t_low when v({output})={v_low} {out_dir}=1
  meas tran t_high when v({output})={v_high} {out_dir}=1
  meas tran t_in_mid when v({pin})={v_mid} {in_dir}=1
  meas tran t_out_first when v({output})={v_mid} cross=1
  meas tran t_out_last when v({output})={v_mid} cross=LAST
  meas tran q_vdd integ i(VDD) from=0 to=$&t_end
  meas tran v_initial find v({output}) at=0
  meas tran v_final find v({output}) at=$&t_end
  echo "point $point"
  print t_stop t_reached t_end delay t_low t_high t_in_mid t_out_first t_out_last q_vdd v_initial v_final
  echo "end point"
end
.endc
.end
