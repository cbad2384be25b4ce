* ----------------------------------------------------------------------------
* balun.sp  lumped lattice balun, 50 ohm to 100 ohm differential
* ----------------------------------------------------------------------------
.subckt balun lna_out pad_p pad_n gnd

* series arms, 184 pH and 37 fF
* inductor2 w = 5u, s = 2.1u, d = 72u, 1 turn: 184 pH estimated (current sheet)
lser  lna_out lser_m 184p
rser  lser_m  pad_p  4.70
xcser lna_out pad_n  cap_cmim w=4.91e-6 l=4.91e-6

* shunt arms, 44.4 fF and 184 pH
* inductor2 w = 5u, s = 2.1u, d = 72u, 1 turn: 184 pH estimated (current sheet)
xcsh  pad_p gnd   cap_cmim w=5.39e-6 l=5.39e-6
lsh   pad_n lsh_m 184p
rsh   lsh_m gnd   4.70

* common-mode trap, 249 pH a pad, 54.8 fF and 13.6 fF
* The lattice balances only into equal loads to ground, and the converter's
* common mode is near -j106 ohm a side. The pads' inductors and the shared
* MIM resonate at 61 GHz for the common mode only, and the bridge MIM tunes
* the same inductors out of the differential path.
* inductor2 w = 5u, s = 2.1u, d = 92.5u, 1 turn: 249 pH estimated (current sheet)
ltp   pad_p ltp_m 249p
rtp   ltp_m trap  6.36
ltn   pad_n ltn_m 249p
rtn   ltn_m trap  6.36
xctr  trap  gnd   cap_cmim w=5.99e-6 l=5.99e-6
xcbr  pad_p pad_n cap_cmim w=2.96e-6 l=2.96e-6
.ends balun
