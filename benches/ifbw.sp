verity-beat ifbw bench
* ----------------------------------------------------------------------------
* ifbw.sp  IF bandwidth and 2 GHz beat droop
* ----------------------------------------------------------------------------

.include cells/verity_beat.sp
.include benches/fixture.inc

* test current into the squaring pair collectors, AC only
itest 0 xdut.x_sq dc 0 ac 1u

.save v(out_p) v(out_n)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
option noinit

* transimpedance from x_sq to the differential output
ac dec 50 10meg 30g
let zt        = (v(out_p) - v(out_n)) / 1u
let zt_db     = db(zt / zt[0])
let zt_lf_ohm = mag(zt[0])
print zt_lf_ohm
meas ac bw_hz when zt_db=-3 fall=1
let bw_ghz = bw_hz / 1e9
print bw_ghz

* Beat at 0.5 and 2 GHz spacing, LO fixed at 60 GHz. The RF tone moves from
* 60.5 to 62 GHz, so drop_2ghz_db holds the match and junction response at
* 62 GHz against 60.5 GHz as well as the IF roll-off at 2 GHz. The beat is
* correlated over 2 to 6 ns, whole periods of both beats and of every mixing
* product of 60, 60.5 and 62 GHz.
set t_settle = 2n
set t_stop   = 6n
set t_step   = 0.25p

alterparam flo = 60g
alterparam frf = 60.5g
reset
tran $t_step $t_stop 0 $t_step
linearize v(out_p) v(out_n)
let f_if   = 0.5g
let win    = (time gt $t_settle - $t_step/2) * (time lt $t_stop - $t_step/2)
let if_out = v(out_p) - v(out_n)
let c_if   = mean(if_out * cos(2*pi*f_if*time) * win) / mean(win)
let s_if   = mean(if_out * sin(2*pi*f_if*time) * win) / mean(win)
let beat_500m_mv = 2e3 * sqrt(c_if^2 + s_if^2)
print beat_500m_mv
set beat_500m = "$&beat_500m_mv"

alterparam frf = 62g
reset
tran $t_step $t_stop 0 $t_step
linearize v(out_p) v(out_n)
let f_if   = 2g
let win    = (time gt $t_settle - $t_step/2) * (time lt $t_stop - $t_step/2)
let if_out = v(out_p) - v(out_n)
let c_if   = mean(if_out * cos(2*pi*f_if*time) * win) / mean(win)
let s_if   = mean(if_out * sin(2*pi*f_if*time) * win) / mean(win)
let beat_2g_mv = 2e3 * sqrt(c_if^2 + s_if^2)
print beat_2g_mv

let drop_2ghz_db = db(beat_2g_mv / $beat_500m)
print drop_2ghz_db
.endc

.end
