tian probe on a two-pole test loop
* ----------------------------------------------------------------------------
* tian_two_pole.sp  loop gain sign check against a known answer
* ----------------------------------------------------------------------------

* Inverting transconductor into Ro || Co, fed back through Rf into Rin || Cin.
* The return ratio of g1 is T = gm Zin Zo / (Zo + Rf + Zin), 33.3 at DC and
* unity near 1.55 GHz with 23.0 deg of phase margin. Zo and Rf + Zin are of
* the same order, so voltage or current injection alone would be well off.

.param gm  = 0.1
.param ro  = 1k
.param co  = 1p
.param rf  = 1k
.param rin = 1k
.param cin = 1p
.csparam gm  = {gm}
.csparam ro  = {ro}
.csparam co  = {co}
.csparam rf  = {rf}
.csparam rin = {rin}
.csparam cin = {cin}

g1  x  0 in 0 {gm}
ro  x  0 {ro}
co  x  0 {co}
rf  y  in {rf}
rin in 0 {rin}
cin in 0 {cin}

* probe, x on the amplifier side and y on the feedback side
vprobe y x dc 0 ac 0
iprobe 0 x dc 0 ac 0

.control
set num_threads=1

* voltage then current injection, same lines as the stability bench
alter @vprobe[acmag] = 1
ac dec 50 10meg 1t
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 10meg 1t

let tv     = -ac1.x / ac1.y
let ti     = -(1 + ac2.vprobe#branch) / ac2.vprobe#branch
let t_loop = (tv*ti - 1) / (tv + ti + 2)
let t_db   = db(t_loop)
let t_ph   = 180/pi * cph(t_loop)
meas ac ugf_hz when t_db=0 fall=1
meas ac ph_ugf find t_ph at=ugf_hz
let pm_deg = 180 + ph_ugf
let t0     = mag(t_loop[0])

* exact return ratio
let s      = j(2*pi*real(frequency))
let zo     = ro / (1 + s*ro*co)
let zin    = rin / (1 + s*rin*cin)
let t_true = gm * zin * zo / (zo + rf + zin)
let t_err  = vecmax(mag(t_loop - t_true) / mag(t_true))
let t_true_db = db(t_true)
let t_true_ph = 180/pi * cph(t_true)
meas ac ugf_true_hz when t_true_db=0 fall=1
meas ac ph_true find t_true_ph at=ugf_true_hz
let pm_true_deg = 180 + ph_true

print t0 pm_deg pm_true_deg t_err
.endc

.end
