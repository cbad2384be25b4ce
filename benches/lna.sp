lna small-signal bench
* ----------------------------------------------------------------------------
* lna.sp  LNA gain law, stability, match, noise figure and supply power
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
.csparam vdd_level = {vdd}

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
* tools/lnameas.py reads the gain law, mu and the receiver's S11 over vgc
* from the files written below.

.control
set num_threads=1

* LNA alone, vgc from vcc down to 0 in tenths
* Every setting's plot is destroyed before the next one, so a setting whose
* analysis fails leaves no file rather than the previous setting's curves.
* vce_low_min_v is the least VCE of the lower devices of stages 1 and 2.
let vce_low_min_v = 10
let setting = 10
while setting >= 0
  let vgc_level = setting*vdd_level/10
  alter vvgca dc = $&vgc_level
  op
  let vce_low = min(v(xlna.m1) - v(xlna.e1), v(xlna.m2))
  set vce_low = "$&vce_low"
  sp lin 120 1g 120g
  set index = "$&setting"
  let s21_db = db(s_2_1)
  let s11_db = db(s_1_1)
  let s22_db = db(s_2_2)
  let delta  = s_1_1*s_2_2 - s_1_2*s_2_1
  let s11_cj = real(s_1_1) - j(imag(s_1_1))
  let mu     = (1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*s11_cj) + mag(s_1_2*s_2_1))
  let vgc    = vgc_level + 0*real(frequency)
  meas sp s21_vgc{$index}_db find s21_db at=61g
  wrdata lna_vgc{$index}.dat s21_db mu vgc
  if setting = 10
    meas sp s21_61g_db find s21_db at=61g
    meas sp s21_58g_db find s21_db at=58g
    meas sp s21_64g_db find s21_db at=64g
    meas sp lna_s11_db max  s11_db from=58g to=64g
    meas sp lna_s22_db max  s22_db from=58g to=64g
    wrdata lna_sp.dat s21_db s11_db s22_db mu
  end
  destroy all
  let vce_low_min_v = min(vce_low_min_v, $vce_low)
  let setting = setting - 1
end
print vce_low_min_v

* S21 from 50 to 70 GHz at vgc = vcc, vcc/2 and 0, for the datasheet
let setting = 10
while setting >= 0
  let vgc_level = setting*vdd_level/10
  alter vvgca dc = $&vgc_level
  sp lin 81 50g 70g
  set index = "$&setting"
  let s21_db = db(s_2_1)
  wrdata lna_band_vgc{$index}.dat s21_db
  destroy all
  let setting = setting - 5
end
alter vvgca dc = $&vdd_level

* input match of the loaded receiver at vgc = vcc, vcc/2 and 0, 50 to 70 GHz
alter @vsrc[acmag] = 1
let setting = 10
while setting >= 0
  let vgc_level = setting*vdd_level/10
  alter vvgcb dc = $&vgc_level
  ac lin 81 50g 70g
  set index = "$&setting"
  let i_in   = (v(src) - v(rf_b))/50
  let s11_rx = db((v(rf_b) - 50*i_in)/(v(rf_b) + 50*i_in))
  meas ac rx_s11_vgc{$index}_db max s11_rx from=58g to=64g
  wrdata rx_s11_vgc{$index}.dat s11_rx
  if setting = 10
    meas ac rx_s11_61g_db find s11_rx at=61g
    wrdata rx_s11_curve.dat s11_rx
  end
  destroy all
  let setting = setting - 5
end
alter vvgcb dc = $&vdd_level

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

* supply power of the LNA alone, no RF, at vgc = vcc and 0
tran 10p 3n
let supply_mw = -v(vcca)*i(vcca)*1e3
meas tran power_mw avg supply_mw from=2n to=3n
alter vvgca dc = 0
tran 10p 3n
let supply_mw = -v(vcca)*i(vcca)*1e3
meas tran power_vgc0_mw avg supply_mw from=2n to=3n
.endc

.end
