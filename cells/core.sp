* ----------------------------------------------------------------------------
* core.sp  drawn core: squaring pair, bias and TIA
* ----------------------------------------------------------------------------
.include sqpair.sp
.include bias.sp
.include tia.sp

.subckt core rf_p rf_n iref fb_p fb_n tia_p tia_n x_sq x_ref vcc gnd
xsq   rf_p rf_n vbias x_sq x_ref gnd sqpair
xbias iref vbias gnd bias
xtia  x_sq x_ref fb_p fb_n tia_p tia_n vcc gnd tia
.ends core
