* ----------------------------------------------------------------------------
* feed.sp  mirrored DC feed into the TIA inputs
* ----------------------------------------------------------------------------
.subckt feed vbias x_sq x_ref vcc gnd

* reference Qf, 4 unit instances at Qr's density, 150 uA from vbias
* Its collector sits at the mirror gate, about 0.3 V at slow_cold, and the
* npn13G2 keeps its current down to VCE = 0.2 V, so no cascode is needed.
xqfa gate vbias e_f gnd npn13G2 Nx=1
xqfb gate vbias e_f gnd npn13G2 Nx=1
xqfc gate vbias e_f gnd npn13G2 Nx=1
xqfd gate vbias e_f gnd npn13G2 Nx=1

* 4 R_t as Qr, the same drop at the same density
xrfe1 e_f  rfe_m gnd rsil w=1e-6 l=5.68e-6
xrfe2 rfe_m gnd  gnd rsil w=1e-6 l=5.68e-6

* PMOS unit: 25/0.4 um in two fingers round one drain, 75 uA
* The hv PMOS needs about 1.03 V of VSG there at slow_cold, which with the
* source drop still leaves Qf's collector 0.18 V, past its 0.12 V knee.
* source resistor: rppd 1 x 10 um, 2.64 kohm, 0.2 V at 75 uA
* It holds the units' offset to about 0.5 % and their noise current near
* that of a 3.5 kohm resistor each.

* diode, 2 units, 150 uA
xmda gate gate sda vcc sg13_hv_pmos w=25e-6 l=0.4e-6 ng=2 as=7.5e-12 ad=3.75e-12 ps=51.2e-6 pd=25.6e-6
xmdb gate gate sdb vcc sg13_hv_pmos w=25e-6 l=0.4e-6 ng=2 as=7.5e-12 ad=3.75e-12 ps=51.2e-6 pd=25.6e-6
xrda vcc sda gnd rppd w=1e-6 l=10e-6
xrdb vcc sdb gnd rppd w=1e-6 l=10e-6

* main feed into x_sq, 4 units, 300 uA, half of 2 I0
* Half of 2 I0 lifts Q5's idle current enough to hold its crest margin
* with Rf 1.26 times; the drain capacitance of the units loads x_sq.
xmma x_sq gate sma vcc sg13_hv_pmos w=25e-6 l=0.4e-6 ng=2 as=7.5e-12 ad=3.75e-12 ps=51.2e-6 pd=25.6e-6
xmmb x_sq gate smb vcc sg13_hv_pmos w=25e-6 l=0.4e-6 ng=2 as=7.5e-12 ad=3.75e-12 ps=51.2e-6 pd=25.6e-6
xmmc x_sq gate smc vcc sg13_hv_pmos w=25e-6 l=0.4e-6 ng=2 as=7.5e-12 ad=3.75e-12 ps=51.2e-6 pd=25.6e-6
xmmd x_sq gate smd vcc sg13_hv_pmos w=25e-6 l=0.4e-6 ng=2 as=7.5e-12 ad=3.75e-12 ps=51.2e-6 pd=25.6e-6
xrma vcc sma gnd rppd w=1e-6 l=10e-6
xrmb vcc smb gnd rppd w=1e-6 l=10e-6
xrmc vcc smc gnd rppd w=1e-6 l=10e-6
xrmd vcc smd gnd rppd w=1e-6 l=10e-6

* replica feed into x_ref, 1 unit, a quarter of the main feed
xmr x_ref gate sr vcc sg13_hv_pmos w=25e-6 l=0.4e-6 ng=2 as=7.5e-12 ad=3.75e-12 ps=51.2e-6 pd=25.6e-6
xrr vcc sr gnd rppd w=1e-6 l=10e-6

* gate filter, 0.6 pF MIM to vcc, puts the diode's noise below 0.2 GHz
xcg gate vcc cap_cmim w=20e-6 l=20e-6
.ends feed
