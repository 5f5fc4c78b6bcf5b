itwire race {race} at {corner} {layer_corner}
.include "{models}"
.include "{cells}"
.include "{rc}"
.temp {temp}
* The race powers up from 0 V instead of starting from an operating point, which ngspice's Newton, gmin and
* source stepping fail to find for a third of the race decks with the OSDI BSIM-CMG devices.
.options klu {options}
VDD VDD 0 PWL(0 0 {t_power} {vdd})
VSS VSS 0 0
VROOT root 0 PWL(0 0 {t_rise_start} 0 {t_rise_end} {vdd} {t_fall_start} {vdd} {t_fall_end} 0 {tstop} 0)
{instances}
.control
set num_threads=1
tran {tstep} {tstop} 0 {tmax} uic
let t_stop = {tstop_s}
let t_reached = time[length(time) - 1]
meas tran t_root_rise when v(root)={v_mid} rise=1 {td}
meas tran t_root_fall when v(root)={v_mid} fall=1 {td}
{measures}
echo "point race"
print t_stop t_reached t_root_rise t_root_fall {values}
echo "end point"
.endc
.end
