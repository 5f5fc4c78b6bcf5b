* A cell whose input is a plain 1 fF capacitor, for hand checks of the pin-capacitance check deck

.subckt CAP_PIN VSS VDD A Y
C_IN A VSS 1f
R_Y Y VSS 1k
.ends
