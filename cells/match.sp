* ----------------------------------------------------------------------------
* match.sp  off-core 60 GHz LC input match
* ----------------------------------------------------------------------------
.subckt match pad_p pad_n rf_p rf_n

* series MIM per side, 43.75 fF, DC block and series arm of the L-section
* The core's input at typical is 833 ohm in parallel with 35.7 fF
* differential at 61 GHz, behind the rf feed's resistance. The series MIM
* moves by 10 % between the capacitor corners and sets most of the band's
* spread, so L and C are chosen for the least worst S11 from 58 to 64 GHz
* over the four corners rather than for a match at one frequency.
xcs_p pad_p rf_p cap_cmim w=5.345e-6 l=5.345e-6
xcs_n pad_n rf_n cap_cmim w=5.345e-6 l=5.345e-6

* differential shunt L with its loss, Q = 15 at 61 GHz
* the kit has no inductor model, so L is ideal with a series R
lsh rf_p lsh_m 143.0p
rsh lsh_m rf_n 3.65
.ends match
