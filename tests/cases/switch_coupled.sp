* Inverter of ideal switches whose input couples into its output, for pin capacitance hand checks

.subckt SWITCH_COUPLED VSS VDD A Y
* The pull-up opens as A passes mid swing and closes only once a 100 ps copy of A has fallen
* past it, so Y floats through the second half of a falling input.
.model halfway sw vt=0.35 vh=0 ron=2k roff=1e12
C_IN A VSS 0.5f
C_M A Y 1f
S_DOWN Y VSS A VSS halfway
E_COPY A_COPY VSS A VSS 1
R_LATE A_COPY A_LATE 100k
C_LATE A_LATE VSS 1f
S_UP_LATE VDD Y_UP VDD A_LATE halfway
S_UP Y_UP Y VDD A halfway
R_RAIL VDD VSS 2e9
.ends
