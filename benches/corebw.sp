verity-beat corebw bench
* ----------------------------------------------------------------------------
* corebw.sp  IF bandwidth of the core alone, loaded by the buffer
* ----------------------------------------------------------------------------

.include cells/match.sp
.include cells/core.sp
.include cells/buffer.sp
.include cells/pdctl.sp

* supply, reference current and power-down held low
vcc  vcc 0 {vdd}
iref vcc iref 150u
vpd  pd  0 0

* rf inputs idle through the match and a 50 ohm source a side
rs_p   pad_p 0 50
rs_n   pad_n 0 50
xmatch pad_p pad_n rf_p rf_n match

* loops closed as in verity_beat.sp
xpdctl  pd vcc vcc_core en 0 pdctl
xcore   rf_p rf_n iref tia_p tia_n tia_p tia_n x_sq x_ref e_sq e_ref vcc_core 0 core
xbuffer tia_p tia_n en out_p out_n vcc 0 buffer

* 100 ohm differential load with 50 fF a side
rl   out_p out_n 100
cl_p out_p 0 50f
cl_n out_n 0 50f

* test current into the squaring pair collectors, AC only
itest 0 x_sq dc 0 ac 1u

.save v(tia_p) v(tia_n)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
option noinit

* transimpedance from x_sq to tia_p - tia_n
ac dec 50 10meg 30g
let zt        = (v(tia_p) - v(tia_n)) / 1u
let zt_db     = db(zt / zt[0])
let zt_lf_ohm = mag(zt[0])
print zt_lf_ohm
meas ac bw_hz when zt_db=-3 fall=1
let bw_ghz = bw_hz / 1e9
print bw_ghz
.endc

.end
