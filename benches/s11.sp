verity-beat s11 bench
* ----------------------------------------------------------------------------
* s11.sp  differential input match, 50 to 70 GHz
* ----------------------------------------------------------------------------

.include cells/verity_beat.sp
.include benches/fixture.inc

.save v(pad_p) v(pad_n) v(srf_p) v(srf_n)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* The fixture's LO sources get an AC magnitude of 0.5 V each in antiphase, so
* the pads see a 1 V balanced source behind 50 ohm a side. The reference plane
* is pad_p/pad_n and the reference impedance 100 ohm differential (mixed-mode
* Sdd11 from Vd = v(pad_p) - v(pad_n) and Id = (i_p - i_n)/2 into the pads).

.control
set num_threads=1

alter @vlo_p[acmag]   = 0.5
alter @vlo_n[acmag]   = 0.5
alter @vlo_n[acphase] = 180
ac lin 201 50g 70g

* mixed-mode reflection at the pads
let vd  = v(pad_p) - v(pad_n)
let id  = ((v(srf_p) - v(pad_p)) - (v(srf_n) - v(pad_n))) / 100
let s11 = (vd - 100*id) / (vd + 100*id)
let s11_db = db(s11)
wrdata s11_curve.dat s11_db

meas ac s11_max_db max  s11_db from=58g to=64g
meas ac s11_58g_db find s11_db at=58g
meas ac s11_61g_db find s11_db at=61g
meas ac s11_64g_db find s11_db at=64g
.endc

.end
