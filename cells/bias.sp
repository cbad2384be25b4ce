* ----------------------------------------------------------------------------
* bias.sp  mirror reference for the squaring pair
* ----------------------------------------------------------------------------
.subckt bias iref vbias gnd

* diode Qr, 4 unit instances at the pair's density (150 uA / 4)
* four instances hold I0 to 5 % a sigma against the pair
xqra iref iref e_r gnd npn13G2 Nx=1
xqrb iref iref e_r gnd npn13G2 Nx=1
xqrc iref iref e_r gnd npn13G2 Nx=1
xqrd iref iref e_r gnd npn13G2 Nx=1

* 4 R_t at a quarter of the pair's current, the same drop as at e_sq
xrr1 e_r  rr_m gnd rsil w=1e-6 l=5.68e-6
xrr2 rr_m gnd  gnd rsil w=1e-6 l=5.68e-6

* RC with C_B, filters the diode noise off the base feed
xrbias iref vbias gnd rppd w=2e-6 l=1e-6

* C_B, 2 pF MIM, RF and IF ground for the base feed
xcb vbias gnd cap_cmim w=36e-6 l=36e-6
.ends bias
