verity-beat mismatch bench
* ----------------------------------------------------------------------------
* mismatch.sp  squaring headroom and IF offset, one sample
* ----------------------------------------------------------------------------
.include cells/verity_beat.sp
.include benches/fixture.inc

* tones off
.param alo = 0
.param arf = 0

.control
set num_threads=1
save out_p out_n xdut.x_sq xdut.x_ref
+ @q.xdut.xcore.xsq.xq1a.qnpn13g2[ic] @q.xdut.xcore.xsq.xq1b.qnpn13g2[ic]
+ @q.xdut.xcore.xsq.xq1c.qnpn13g2[ic] @q.xdut.xcore.xsq.xq1d.qnpn13g2[ic]
+ @q.xdut.xcore.xsq.xq1e.qnpn13g2[ic] @q.xdut.xcore.xsq.xq1f.qnpn13g2[ic]
+ @q.xdut.xcore.xsq.xq1g.qnpn13g2[ic] @q.xdut.xcore.xsq.xq1h.qnpn13g2[ic]

* Read the idle point at the end of a transient. A failed operating
* point falls back to a transient without a message and may not settle.
tran 0.1n 200n

* squaring VCE, emitters at ground
meas tran vce_sq_v  min xdut.x_sq  from=150n to=200n
meas tran vce_ref_v min xdut.x_ref from=150n to=200n
let vce_min_v = vce_sq_v
if vce_ref_v lt vce_min_v
  let vce_min_v = vce_ref_v
end
print vce_min_v

* untrimmed output offset
let out_mv = (v(out_p) - v(out_n))*1e3
meas tran offset_mv avg out_mv from=150n to=200n

* Q1 idle current, eight instances
let q1_ua = 1e6*(@q.xdut.xcore.xsq.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xsq.xq1b.qnpn13g2[ic]
+ + @q.xdut.xcore.xsq.xq1c.qnpn13g2[ic] + @q.xdut.xcore.xsq.xq1d.qnpn13g2[ic]
+ + @q.xdut.xcore.xsq.xq1e.qnpn13g2[ic] + @q.xdut.xcore.xsq.xq1f.qnpn13g2[ic]
+ + @q.xdut.xcore.xsq.xq1g.qnpn13g2[ic] + @q.xdut.xcore.xsq.xq1h.qnpn13g2[ic])
meas tran i0_ua avg q1_ua from=150n to=200n

* sample passes
let ok = (vce_min_v gt 0.3) and (abs(offset_mv) le 60)
print ok
.endc

.end
