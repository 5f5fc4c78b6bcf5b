* One cell with resistors either side of the 0.01 ohm floor, written as the kit writes them and with scale letters

.subckt FLOOR_INV VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M1 Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
R0 A A1 1e-05
R1 A1 A2 0.0308642
R2 A2 A3 0.00999
R3 A3 A4 0.01
R4 A4 A5 5m
R5 A5 A6 15m
R6 A6 A7 2k
.ends
