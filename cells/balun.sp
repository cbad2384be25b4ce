* ----------------------------------------------------------------------------
* balun.sp  lumped lattice balun, 50 ohm to 100 ohm differential
* ----------------------------------------------------------------------------
.subckt balun lna_out pad_p pad_n gnd

* Tuned into the converter's own input rather than 100 ohm. Its common mode
* is a high capacitive impedance, so the shunt L is raised above the
* textbook 184 pH to hold the pads' phase balance across the band.

* series arms, 184 pH and 37 fF
* inductor2 w = 5u, s = 2.1u, d = 72u, 1 turn: 184 pH estimated (current sheet)
lser  lna_out lser_m 184p
rser  lser_m  pad_p  4.70
xcser lna_out pad_n  cap_cmim w=4.91e-6 l=4.91e-6

* shunt arms, 44.4 fF and 249 pH
* inductor2 w = 5u, s = 2.1u, d = 92.5u, 1 turn: 249 pH estimated (current sheet)
xcsh  pad_p gnd   cap_cmim w=5.39e-6 l=5.39e-6
lsh   pad_n lsh_m 249p
rsh   lsh_m gnd   6.36
.ends balun
