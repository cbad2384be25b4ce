* ----------------------------------------------------------------------------
* match.sp  off-core 60 GHz LC input match
* ----------------------------------------------------------------------------
.subckt match pad_p pad_n rf_p rf_n

* series MIM per side, 36.3 fF, DC block and series arm of the L-section
* sized for the extracted core's input at 61 GHz, typical: 459 ohm in
* parallel with 30.3 fF differential, wiring included
xcs_p pad_p rf_p cap_cmim w=4.87e-6 l=4.87e-6
xcs_n pad_n rf_n cap_cmim w=4.87e-6 l=4.87e-6

* differential shunt L with its loss, Q = 15 at 61 GHz
* the kit has no inductor model, so L is ideal with a series R
lsh rf_p lsh_m 159.4p
rsh lsh_m rf_n 4.07
.ends match
