verity-beat receiver power-down bench
* ----------------------------------------------------------------------------
* pd.sp  supply current with pd high, vgc at vcc and at gnd
* ----------------------------------------------------------------------------
.include cells/verity_beat.sp
.include cells/verity_beat_rx.sp
.include benches/refsource.inc

* supply and switched references
vcc       vcc 0 {vdd}
xiref     pd iref     vcc 0 refsource
xiref_lna pd iref_lna vcc 0 refsource ptat=1

* pd low, then high from 200 ns, 1 ns edge through 100 ohm
vpd  pd_drive 0 pwl(0 0 200n 0 201n {vdd})
rpd  pd_drive pd 100

* quiet 50 ohm source
rs rf_in 0 50

* gain control from its own source, so the pin's current is counted
vvgc vgc 0 {vdd}

xdut rf_in iref iref_lna vgc pd out_p out_n vcc 0 verity_beat_rx

* 100 ohm differential load with 50 fF a side
rl   out_p out_n 100
cl_p out_p 0 50f
cl_n out_n 0 50f

.control
set num_threads=1
save vcc i(vcc) i(vvgc)

* Both figures come from the transient. A failed operating point falls back
* to a transient without a message and may not settle.
tran 1n 3u

* vcc feeds everything, both reference mirrors too
let supply_mw = -v(vcc)*i(vcc)*1e3
meas tran power_on_mw avg supply_mw from=150n to=200n

* The current falls under 10 uA within 0.3 us of pd rising and under 1 uA
* by 2 us. The nodes behind the switches keep discharging for several us
* (0.5 uA at 6 us, fast_hot), so the mean of the third microsecond is an
* upper bound of the settled current. The vgc pin's current adds in either
* direction.
let supply_ua = -i(vcc)*1e6 + abs(i(vvgc))*1e6
let pin_ua    = abs(i(vvgc))*1e6
meas tran pd_current_vcc_ua avg supply_ua from=2u to=3u
meas tran pin_vcc_ua avg pin_ua from=2u to=3u

* again with vgc at gnd
alter vvgc dc = 0
tran 1n 3u
let supply_ua = -i(vcc)*1e6 + abs(i(vvgc))*1e6
let pin_ua    = abs(i(vvgc))*1e6
meas tran pd_current_gnd_ua avg supply_ua from=2u to=3u
meas tran pin_gnd_ua avg pin_ua from=2u to=3u

let pd_current_ua = max(tran1.pd_current_vcc_ua, tran2.pd_current_gnd_ua)
print pd_current_ua
.endc

.end
