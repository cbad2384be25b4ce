verity-beat receiver wake bench
* ----------------------------------------------------------------------------
* pdwake.sp  beat 200 ns after pd falls, against a copy awake throughout
* ----------------------------------------------------------------------------
.include cells/verity_beat.sp
.include cells/verity_beat_rx.sp
.include benches/refsource.inc

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* pd falls at tfall, the tones start 197 ns later, and tools/pdmeas.py reads
* the IF period from 198 to 200 ns after the fall, where the run ends
* Both copies get the same tones at the same time, so the IF chain's
* settling after the tones start is common to both and cancels in the
* comparison.
.param tfall  = 5n
.param tdelay = {tfall + 197n}

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

.param prf = -55
.param plo = {prf}
.param flo = 60g
.param frf = 60.5g
.param alo = {sqrt(8*50*1e-3*10**(plo/10))}
.param arf = {sqrt(8*50*1e-3*10**(prf/10))}

vcc vcc 0 {vdd}

* single-ended tones, silent until tdelay, 50 ohm into each copy
vlo slo 0   sin(0 {alo} {flo} {tdelay})
vrf srf slo sin(0 {arf} {frf} {tdelay})

* ----------------------------------------------------------------------------
* Waking copy
* ----------------------------------------------------------------------------

* pd high from the start, falls at tfall with a 1 ns edge through 100 ohm
vpd_wake   pd_wake_drive 0 pwl(0 {vdd} {tfall} {vdd} {tfall + 1n} 0)
rpd_wake   pd_wake_drive pd_wake 100
xiref_wake     pd_wake iref_wake     vcc 0 refsource
xiref_lna_wake pd_wake iref_lna_wake vcc 0 refsource ptat=1

rs_wake srf rf_in_wake 50
xwake rf_in_wake iref_wake iref_lna_wake vcc pd_wake out_p_wake out_n_wake vcc 0 verity_beat_rx

rl_wake   out_p_wake out_n_wake 100
cl_p_wake out_p_wake 0 50f
cl_n_wake out_n_wake 0 50f

* ----------------------------------------------------------------------------
* Awake copy
* ----------------------------------------------------------------------------

vpd_awake   pd_awake_drive 0 0
rpd_awake   pd_awake_drive pd_awake 100
xiref_awake     pd_awake iref_awake     vcc 0 refsource
xiref_lna_awake pd_awake iref_lna_awake vcc 0 refsource ptat=1

rs_awake srf rf_in_awake 50
xawake rf_in_awake iref_awake iref_lna_awake vcc pd_awake out_p_awake out_n_awake vcc 0 verity_beat_rx

rl_awake   out_p_awake out_n_awake 100
cl_p_awake out_p_awake 0 50f
cl_n_awake out_n_awake 0 50f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* The 100 ps ceiling holds while the tones are off. Once they start, the
* truncation error alone sets the step, about 0.5 ps with trtol=3. Each
* copy's beat then reads 0.2 dB above a run at trtol=1 (near the beat
* bench's 0.25 ps ceiling) at typical, and both copies move alike, so the
* wake error does not.
.options reltol=1e-4 trtol=3
.save v(out_p_wake) v(out_n_wake) v(out_p_awake) v(out_n_awake)

.control
set num_threads=1
set wr_singlescale
tran 100p 205n 0 100p
wrdata pdwake.dat v(out_p_wake)-v(out_n_wake) v(out_p_awake)-v(out_n_awake)
.endc

.end
