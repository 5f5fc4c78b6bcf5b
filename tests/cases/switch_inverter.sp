* Inverter of ideal switches with leakage resistors, for energy and leakage hand checks

.subckt SWITCH_INV VSS VDD A Y
.model halfway sw vt=0.35 vh=0 ron=1k roff=1e12
S_DOWN Y VSS A VSS halfway
S_UP VDD Y VDD A halfway
C_IN A VSS 0.2f
C_INT Y VSS 3f
R_RAIL VDD VSS 2e9
R_OUT Y VSS 10e9
.ends
