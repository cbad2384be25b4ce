verity-beat power bench
* ----------------------------------------------------------------------------
* power.sp  idle supply power, no RF
* ----------------------------------------------------------------------------
.include cells/verity_beat.sp
.include benches/fixture.inc

* tones off
.param alo = 0
.param arf = 0

.control
set num_threads=1
save vcc i(vcc) out_p out_n

* Read the idle point at the end of a transient. A failed operating
* point falls back to a transient without a message and may not settle.
tran 0.1n 200n

* vcc also feeds the reference current
let supply_mw = -v(vcc)*i(vcc)*1e3
meas tran power_mw avg supply_mw from=150n to=200n

* idle output offset with no mismatch, from the replica's and the feed's scaling
let out_mv = (v(out_p) - v(out_n))*1e3
meas tran offset_mv avg out_mv from=150n to=200n

* idle output level, the DC that the pin tables give for out_p and out_n
let cm_mv = (v(out_p) + v(out_n))*0.5e3
meas tran out_cm_mv avg cm_mv from=150n to=200n
.endc

.end
