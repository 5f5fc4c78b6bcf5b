* An inverter of ideal switches with 10 kohm on each side, the pin-capacitance check's driver in tests: into a
* capacitor C its output crosses 50 % 10 kohm x C x ln 2 after its input does.

.subckt SWITCH_DRV VSS VDD A Y
.model drvswitch sw vt=0.35 vh=0 ron=10k roff=1e12
S_DOWN Y VSS A VSS drvswitch
S_UP VDD Y VDD A drvswitch
.ends
