* rf wiring case: hand-written capacitors with a known answer per input
.subckt core rf_p rf_n iref fb_p fb_n tia_p tia_n x_sq x_ref e_sq e_ref vcc gnd
X0 x_sq rf_p e_sq gnd npn13g2 nx=1
X1 x_sq rf_n e_sq gnd npn13g2 nx=1
Cw0 gnd rf_p 1e-14
Cw1 rf_n gnd 1.2e-14
Cw2 e_sq rf_p 4e-15
Cw3 rf_n e_sq 3e-15
Cw4 rf_n rf_p 2e-15
Cw5 rf_p x_sq 1e-15
Cw6 x_sq rf_n 5e-16
Cw7 rf_p net_3_5_7 2.5e-16
Cw8 e_ref rf_n 1.25e-16
Cw9 x_ref e_sq 5e-15
.ends core
