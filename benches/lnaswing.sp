lna swing bench
* ----------------------------------------------------------------------------
* lnaswing.sp  largest VCE of each LNA stage at full gain, two strong tones
* ----------------------------------------------------------------------------
.include cells/verity_beat.sp
.include cells/verity_beat_rx.sp
.include benches/rx_source.inc

.options reltol=1e-4
.save v(xdut.xlna.c1) v(xdut.xlna.m1) v(xdut.xlna.e1)
+     v(xdut.xlna.c2) v(xdut.xlna.m2)
+     v(xdut.xlna.c3) v(xdut.xlna.m3) v(xdut.xlna.vcc3)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* Each level (-30, -20 and 0 dBm per tone) settles 0.5 ns and is read
* over one IF period, which holds the crest of the two tones' envelope at
* 2 ns.

.control
set num_threads=1

foreach level 30 20 0
  alterparam plo = -$level
  alterparam prf = -$level
  reset
  tran 0.5p 2.5n 0 0.5p
  let vce1_lower   = v(xdut.xlna.m1) - v(xdut.xlna.e1)
  let vce1_cascode = v(xdut.xlna.c1) - v(xdut.xlna.m1)
  let vce2_lower   = v(xdut.xlna.m2)
  let vce2_cascode = v(xdut.xlna.c2) - v(xdut.xlna.m2)
  let vce3_lower   = v(xdut.xlna.m3)
  let vce3_cascode = v(xdut.xlna.c3) - v(xdut.xlna.m3)
  let vce3_clamp   = v(xdut.xlna.c3) - v(xdut.xlna.vcc3)
  meas tran vce1_lower_m{$level}   max vce1_lower   from=0.5n to=2.5n
  meas tran vce1_cascode_m{$level} max vce1_cascode from=0.5n to=2.5n
  meas tran vce2_lower_m{$level}   max vce2_lower   from=0.5n to=2.5n
  meas tran vce2_cascode_m{$level} max vce2_cascode from=0.5n to=2.5n
  meas tran vce3_lower_m{$level}   max vce3_lower   from=0.5n to=2.5n
  meas tran vce3_cascode_m{$level} max vce3_cascode from=0.5n to=2.5n
  meas tran vce3_clamp_m{$level}   max vce3_clamp   from=0.5n to=2.5n
  destroy all
end
.endc

.end
