verity-beat mismatch bench
* ----------------------------------------------------------------------------
* mismatch.sp  squaring headroom and IF offset, one sample
* ----------------------------------------------------------------------------
.include cells/verity_beat.sp
.include benches/fixture.inc

* tones off
.param alo = 0
.param arf = 0

* R_t at this corner: two kit units as in the core, fed a known current
irt   0       rt_test 600u
xrt_a rt_test 0 0 rsil w=1e-6 l=5.68e-6
xrt_b rt_test 0 0 rsil w=1e-6 l=5.68e-6

.control
set num_threads=1
save out_p out_n xdut.x_sq xdut.x_ref xdut.e_sq xdut.e_ref rt_test

* Read the idle point at the end of a transient. A failed operating
* point falls back to a transient without a message and may not settle.
tran 0.1n 200n

* squaring VCE, collector to emitter
let vce_sq  = v(xdut.x_sq) - v(xdut.e_sq)
let vce_ref = v(xdut.x_ref) - v(xdut.e_ref)
meas tran vce_sq_v  min vce_sq  from=150n to=200n
meas tran vce_ref_v min vce_ref from=150n to=200n
let vce_min_v = vce_sq_v
if vce_ref_v lt vce_min_v
  let vce_min_v = vce_ref_v
end
print vce_min_v

* untrimmed output offset
let out_mv = (v(out_p) - v(out_n))*1e3
meas tran offset_mv avg out_mv from=150n to=200n

* Q1 idle current
* i0_ua is half the pair's emitter current, v(e_sq) over R_t, so it holds
* Q1's base current too. The bench's own R_t units draw a mismatch sample
* of their own, and a sample's i0_ua carries their deviation from the core's.
let rt_mv = 1e3*v(rt_test)
meas tran rt_drop_mv avg rt_mv from=150n to=200n
let rt_ohm = 1e-3*rt_drop_mv/@irt[dc]
print rt_ohm
let i0 = 1e6*v(xdut.e_sq)/(2*rt_ohm)
meas tran i0_ua avg i0 from=150n to=200n

* sample passes
let ok = (vce_min_v gt 0.3) and (abs(offset_mv) le 60)
print ok
.endc

.end
