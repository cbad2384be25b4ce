* The cells of bench beat
* core
.subckt core rf_p rf_n iref fb_p fb_n tia_p tia_n x_sq x_ref e_sq e_ref vcc gnd
.ends
