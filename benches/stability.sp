verity-beat stability bench
* ----------------------------------------------------------------------------
* stability.sp  TIA loop gain by double injection
* ----------------------------------------------------------------------------

.include cells/match.sp
.include cells/core.sp
.include cells/buffer.sp
.include cells/pdctl.sp

* supply, reference current, power-down held low and idle 50 ohm source
vcc  vcc 0 {vdd}
iref vcc iref 150u
vpd  pd  0 0
rs_p pad_p 0 50
rs_n pad_n 0 50

* verity_beat wiring with both loops opened at the top level
xmatch  pad_p pad_n rf_p rf_n match
xpdctl  pd vcc vcc_core en 0 pdctl
xcore   rf_p rf_n iref fb_p fb_n tia_p tia_n x_sq x_ref e_sq e_ref vcc_core 0 core
xbuffer tia_p tia_n en out_p out_n vcc 0 buffer

* Tian probes, amplifier output on the minus side of each source
vprobe_p fb_p tia_p dc 0 ac 0
iprobe_p 0    tia_p dc 0 ac 0
vprobe_n fb_n tia_n dc 0 ac 0
iprobe_n 0    tia_n dc 0 ac 0

* 100 ohm differential load with 50 fF a side
rl   out_p out_n 100
cl_p out_p 0 50f
cl_n out_n 0 50f

.save v(tia_p) v(fb_p) v(tia_n) v(fb_n) i(vprobe_p) i(vprobe_n)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* Tv = -v(amplifier side)/v(feedback side) with the voltage source driven,
* Ti = i(amplifier side)/i(feedback side) with the current source driven, and
* T = (Tv Ti - 1)/(Tv + Ti + 2). T is positive at DC for negative feedback,
* and the phase margin is 180 deg plus the phase of T where |T| = 1. The same
* lines give the known margin of tests/cases/tian_two_pole.sp.

.control
set num_threads=1
set loops_valid = 1

* main loop
alter @vprobe_p[acmag] = 1
ac dec 50 10meg 1t
alter @vprobe_p[acmag] = 0
alter @iprobe_p[acmag] = 1
ac dec 50 10meg 1t
alter @iprobe_p[acmag] = 0

let tv     = -ac1.tia_p / ac1.fb_p
let ti     = -(1 + ac2.vprobe_p#branch) / ac2.vprobe_p#branch
let t_main = (tv*ti - 1) / (tv + ti + 2)
let t_db   = db(t_main)
let t_ph   = 180/pi * cph(t_main)
meas ac ugf_main_hz when t_db=0 fall=1
meas ac ph_main find t_ph at=ugf_main_hz
let t0_main      = mag(t_main[0])
let ph0_main     = t_ph[0]
let ugf_main_ghz = ugf_main_hz / 1e9
let pm_main_deg  = 180 + ph_main
print t0_main ph0_main ugf_main_ghz
if abs(ph0_main) < 30
  print pm_main_deg
  set pm_main = "$&pm_main_deg"
else
  set loops_valid = 0
end

* replica loop
alter @vprobe_n[acmag] = 1
ac dec 50 10meg 1t
alter @vprobe_n[acmag] = 0
alter @iprobe_n[acmag] = 1
ac dec 50 10meg 1t
alter @iprobe_n[acmag] = 0

let tv    = -ac3.tia_n / ac3.fb_n
let ti    = -(1 + ac4.vprobe_n#branch) / ac4.vprobe_n#branch
let t_ref = (tv*ti - 1) / (tv + ti + 2)
let t_db  = db(t_ref)
let t_ph  = 180/pi * cph(t_ref)
meas ac ugf_ref_hz when t_db=0 fall=1
meas ac ph_ref find t_ph at=ugf_ref_hz
let t0_ref      = mag(t_ref[0])
let ph0_ref     = t_ph[0]
let ugf_ref_ghz = ugf_ref_hz / 1e9
let pm_ref_deg  = 180 + ph_ref
print t0_ref ph0_ref ugf_ref_ghz
if abs(ph0_ref) < 30
  print pm_ref_deg
else
  set loops_valid = 0
end

* worse loop
* A T that does not start near 0 deg means the break is not in a negative
* feedback loop, so no margin is printed and the stability row fails.
if $loops_valid = 1
  let pm_deg = $pm_main
  if pm_ref_deg < pm_deg
    let pm_deg = pm_ref_deg
  end
  print pm_deg
else
  echo "stability: loop gain does not start near 0 deg, no phase margin"
end
.endc

.end
