* rf wiring case: capacitors outside any subcircuit
Cw0 gnd rf_p 1e-14
Cw1 rf_n gnd 1.2e-14
