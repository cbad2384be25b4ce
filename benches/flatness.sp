rx flatness bench
* ----------------------------------------------------------------------------
* flatness.sp  receiver beat gain across the band, small signal
* ----------------------------------------------------------------------------
.include cells/verity_beat.sp
.include cells/verity_beat_rx.sp
.include benches/rx_source.inc

* ----------------------------------------------------------------------------
* LNA alone between 50 ohm ports
* ----------------------------------------------------------------------------

vcca       vcca 0 {vdd}
biref_lnaa vcca iref_lnaa i=150u*(temper + 273.15)/300.15
vvgca      vgca 0 {vdd}

xlna rf_a lna_a iref_lnaa vgca pd vcca 0 lna
v1   rf_a  0 dc 0 ac 0 portnum 1 z0 50
v2   lna_a 0 dc 0 ac 0 portnum 2 z0 50

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* The converter is square law at -55 dBm per tone, so a tone pair's beat
* gain is the product of the two tones' transfers from rf_in to the core's
* rf pins, a sum in dB. Each transfer is taken against the voltage that the
* 50 ohm source would put across a matched load, so the input match counts.
* The 0.5 GHz grid holds all six tones.

.control
set num_threads=1

alter @vlo[acmag] = 1
ac lin 13 58g 64g
let rf_db = db((v(xdut.xconv.rf_p) - v(xdut.xconv.rf_n))/(0.5*v(srf)))
meas ac tone_58g0_db find rf_db at=58.0g
meas ac tone_58g5_db find rf_db at=58.5g
meas ac tone_61g0_db find rf_db at=61.0g
meas ac tone_61g5_db find rf_db at=61.5g
meas ac tone_63g5_db find rf_db at=63.5g
meas ac tone_64g0_db find rf_db at=64.0g
let beat_58g_db = tone_58g0_db + tone_58g5_db
let beat_61g_db = tone_61g0_db + tone_61g5_db
let beat_64g_db = tone_63g5_db + tone_64g0_db
compose beats values beat_58g_db beat_61g_db beat_64g_db
let flatness_db = vecmax(beats) - vecmin(beats)
print beat_58g_db beat_61g_db beat_64g_db flatness_db

* LNA alone, 58 to 64 GHz
sp lin 13 58g 64g
let s21_db = db(s_2_1)
let lna_spread_db = vecmax(s21_db) - vecmin(s21_db)
print lna_spread_db
.endc

.end
