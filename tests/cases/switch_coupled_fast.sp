* Inverter of ideal switches whose input couples into its output, with a 10 ohm pull-down
* and a pull-up that follows a 100 ps copy of the input

.subckt SWITCH_COUPLED_FAST VSS VDD A Y
.model fast sw vt=0.35 vh=0 ron=10 roff=1e12
.model slow sw vt=0.35 vh=0 ron=10k roff=1e12
C_IN A VSS 0.5f
C_M A Y 1f
S_DOWN Y VSS A VSS fast
E_COPY A_COPY VSS A VSS 1
R_LATE A_COPY A_LATE 100k
C_LATE A_LATE VSS 1f
S_UP VDD Y VDD A_LATE slow
R_RAIL VDD VSS 2e9
.ends
