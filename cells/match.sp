* ----------------------------------------------------------------------------
* match.sp  off-core 60 GHz LC input match
* ----------------------------------------------------------------------------
.subckt match pad_p pad_n rf_p rf_n

* series MIM per side, 37.9 fF, DC block and series arm of the L-section
* sized for the extracted core's input, behind the rf feed's resistance,
* at typical: 642 ohm in parallel with 44.7 fF differential at 61 GHz. The
* match is centred at 60.5 GHz, because fast_hot is worst at 58 GHz and
* the slow corners at 64 GHz.
xcs_p pad_p rf_p cap_cmim w=4.97e-6 l=4.97e-6
xcs_n pad_n rf_n cap_cmim w=4.97e-6 l=4.97e-6

* differential shunt L with its loss, Q = 15 at 61 GHz
* the kit has no inductor model, so L is ideal with a series R
lsh rf_p lsh_m 121.0p
rsh lsh_m rf_n 3.09
.ends match
