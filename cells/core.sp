* ----------------------------------------------------------------------------
* core.sp  drawn core: squaring pair, bias, feed and TIA
* ----------------------------------------------------------------------------
.include sqpair.sp
.include bias.sp
.include tia.sp
.include feed.sp

* x_sq, x_ref, e_sq and e_ref are test ports for the IF-chain and
* mismatch benches, so the schematic and the extracted core name them alike
.subckt core rf_p rf_n iref fb_p fb_n tia_p tia_n x_sq x_ref e_sq e_ref vcc gnd
xsq   rf_p rf_n vbias x_sq x_ref e_sq e_ref gnd sqpair
xbias iref vbias gnd bias
xfeed vbias x_sq x_ref vcc gnd feed
xtia  x_sq x_ref fb_p fb_n tia_p tia_n vcc gnd tia
.ends core
