* verity_beat pair law bench
* ----------------------------------------------------------------------------
* pairlaw.sp  squaring pair alone against square law
* ----------------------------------------------------------------------------
.include benches/source.inc

* collectors and feedback ends held at 0.8 V, so the TIA's Rf carries no
* signal and the held sources read the pair current alone
xmatch pad_p pad_n match_p match_n match
xcore  rf_p rf_n iref fb_p fb_n tia_p tia_n x_sq x_ref e_sq e_ref vcc 0 core
vsq    x_sq  0 0.8
vfb_p  fb_p  0 0.8
vref   x_ref 0 0.8
vfb_n  fb_n  0 0.8

* rf feed resistance inside the core, as in verity_beat.sp
rwire_p match_p rf_p 0.574
rwire_n match_n rf_n 0.584

.options reltol=1e-4
.save i(vsq)

* -40 to -12 dBm per tone in 4 dB steps, read by tools/pairlaw.py
.control
set num_threads=1
let power = -40
let index = 0
while power le -12
  alterparam prf = $&power
  reset
  tran 0.25p 4n 0 0.25p
  wrdata pair_{$&index}.dat -i(vsq)
  let power = power + 4
  let index = index + 1
end
.endc

.end
