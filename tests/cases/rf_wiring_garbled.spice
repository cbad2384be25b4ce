* rf wiring case: one capacitor value is no number
.subckt core rf_p rf_n iref fb_p fb_n tia_p tia_n x_sq x_ref e_sq e_ref vcc gnd
Cw0 gnd rf_p 1e-14
Cw1 rf_n gnd 1.2e-14
Cw2 e_sq rf_p four
.ends core
