* Fixed output waveforms, for tests of the arc deck's measurements, step rule and stop. Each subcircuit's
* output is a PWL voltage source whatever its input does, so every load sees the same waveform (VDD 0.7 V, tt).

* A fall from 0.7 V at 80 ps to 0 V at 100 ps: 16 ps from 90 to 10 %, 50 % at 90 ps.
.subckt FAKE_FALL VSS VDD A Y
VY Y VSS PWL(0 0.7 80p 0.7 100p 0)
.ends

* The same fall after a coupling dip to 85 % (0.595 V) between 40 and 60 ps, which crosses 90 % twice.
.subckt FAKE_DIP VSS VDD A Y
VY Y VSS PWL(0 0.7 40p 0.7 50p 0.595 60p 0.7 80p 0.7 100p 0)
.ends

* The same fall after a dip to 0.3 V, which crosses 50 % before the edge.
.subckt FAKE_DEEP_DIP VSS VDD A Y
VY Y VSS PWL(0 0.7 40p 0.7 50p 0.3 60p 0.7 80p 0.7 100p 0)
.ends

* A fall that ends 2 mV above its rail, so the settled stop never comes and the run reaches its planned stop.
.subckt FAKE_SHORT VSS VDD A Y
VY Y VSS PWL(0 0.7 80p 0.7 100p 0.002)
.ends
