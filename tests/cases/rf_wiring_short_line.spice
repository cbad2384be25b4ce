* rf wiring case: a capacitor line without its value
.subckt core rf_p rf_n iref fb_p fb_n tia_p tia_n x_sq x_ref e_sq e_ref vcc gnd
Cw0 gnd rf_p 1e-14
Cw1 rf_n gnd
.ends core
