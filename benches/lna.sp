lna small-signal bench
* ----------------------------------------------------------------------------
* lna.sp  LNA gain, stability, match, noise figure and supply power
* ----------------------------------------------------------------------------
.include cells/verity_beat.sp
.include cells/verity_beat_rx.sp

* ----------------------------------------------------------------------------
* LNA alone between 50 ohm ports
* ----------------------------------------------------------------------------

vcca      vcca 0 {vdd}
biref_lnaa vcca iref_lnaa i=150u*(temper + 273.15)/300.15
vpd       pd 0 0
vvgca     vgca 0 {vdd}

xlna rf_a lna_a iref_lnaa vgca pd vcca 0 lna
v1   rf_a  0 dc 0 ac 0 portnum 1 z0 50
v2   lna_a 0 dc 0 ac 0 portnum 2 z0 50

* ----------------------------------------------------------------------------
* Receiver behind a 50 ohm source
* ----------------------------------------------------------------------------

vccb      vccb 0 {vdd}
irefb     vccb irefb     150u
biref_lnab vccb iref_lnab i=150u*(temper + 273.15)/300.15

vsrc src 0 dc 0 ac 0
rsrc src rf_b 50
vvgcb vgcb 0 {vdd}
xrx  rf_b irefb iref_lnab vgcb pd out_p out_n vccb 0 verity_beat_rx

rl   out_p out_n 100
cl_p out_p 0 50f
cl_n out_n 0 50f

* ngspice's own temperature in C
btemp n_temp 0 v=temper

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* mu is the single-sided stability factor of the LNA alone. The source
* resistor's noise is scaled from the corner's temperature to 290 K for the
* noise figure, F = 1 + (total - source) / (source at 290 K), taken at the
* differential pads of the converter, which stays connected as the load.

.control
set num_threads=1

* S-parameters of the LNA alone
sp lin 120 1g 120g
let s21_db = db(s_2_1)
let s11_db = db(s_1_1)
let s22_db = db(s_2_2)
let delta  = s_1_1*s_2_2 - s_1_2*s_2_1
let s11_cj = real(s_1_1) - j(imag(s_1_1))
let mu     = (1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*s11_cj) + mag(s_1_2*s_2_1))
meas sp s21_61g_db find s21_db at=61g
meas sp s21_58g_db find s21_db at=58g
meas sp s21_64g_db find s21_db at=64g
meas sp lna_s11_db max  s11_db from=58g to=64g
meas sp lna_s22_db max  s22_db from=58g to=64g
meas sp mu_min     min  mu     from=1g  to=120g
wrdata lna_sp.dat s21_db s11_db s22_db mu

* input match of the loaded receiver, 50 to 70 GHz for the datasheet
alter @vsrc[acmag] = 1
ac lin 81 50g 70g
let i_in   = (v(src) - v(rf_b))/50
let s11_rx = db((v(rf_b) - 50*i_in)/(v(rf_b) + 50*i_in))
meas ac rx_s11_db max s11_rx from=58g to=64g
meas ac rx_s11_61g_db find s11_rx at=61g
wrdata rx_s11_curve.dat s11_rx

* noise figure into the converter's pads at 61 GHz
op
let iref_lna_ua = 1e6*@biref_lnaa[i]
print iref_lna_ua
let temp_k = v(n_temp) + 273.15
set temp_k = "$&temp_k"
noise v(xrx.pad_p,xrx.pad_n) vsrc lin 1 61g 61g 1
let n_total  = onoise_spectrum^2
let n_source = onoise_rsrc^2
let nf_db = 10*log10(1 + (n_total - n_source)/(n_source*290/$temp_k))
print nf_db

* supply power of the LNA alone, no RF
tran 10p 3n
let supply_mw = -v(vcca)*i(vcca)*1e3
meas tran power_mw avg supply_mw from=2n to=3n
.endc

.end
