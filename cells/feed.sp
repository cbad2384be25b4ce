* ----------------------------------------------------------------------------
* feed.sp  mirrored DC feed into the TIA inputs
* ----------------------------------------------------------------------------
.subckt feed vbias x_sq x_ref vcc gnd

* reference Qf, 4 unit instances at Qr's density, 150 uA from vbias
* Its collector sits at the mirror gate, 0.19 V at slow_cold. The npn13G2
* holds its current within 1 % down to VCE = 0.15 V, so no cascode is needed.
xqfa gate vbias e_f gnd npn13G2 Nx=1
xqfb gate vbias e_f gnd npn13G2 Nx=1
xqfc gate vbias e_f gnd npn13G2 Nx=1
xqfd gate vbias e_f gnd npn13G2 Nx=1

* 4 R_t as Qr, the same drop at the same density
xrfe1 e_f  rfe_m gnd rsil w=1e-6 l=5.68e-6
xrfe2 rfe_m gnd  gnd rsil w=1e-6 l=5.68e-6

* PMOS unit: 12.5/0.4 um in two fingers round one drain, 37.5 uA
* The hv PMOS needs 1.03 V of VSG at slow_cold, so the unit is as short as
* the kit allows and wide enough to keep the gate above Qf's knee. Its
* drain at x_sq keeps 0.35 V of VSD there.
* source resistor: rppd 1 x 20 um, 5.3 kohm, 0.2 V at 37.5 uA
* It holds each unit to about 0.7 % a sigma and its noise current near
* that of a 6 kohm resistor.

* diode, 4 units, 150 uA
xmda gate gate sda vcc sg13_hv_pmos w=12.5e-6 l=0.4e-6 ng=2 as=3.75e-12 ad=1.875e-12 ps=26.2e-6 pd=13.1e-6
xmdb gate gate sdb vcc sg13_hv_pmos w=12.5e-6 l=0.4e-6 ng=2 as=3.75e-12 ad=1.875e-12 ps=26.2e-6 pd=13.1e-6
xmdc gate gate sdc vcc sg13_hv_pmos w=12.5e-6 l=0.4e-6 ng=2 as=3.75e-12 ad=1.875e-12 ps=26.2e-6 pd=13.1e-6
xmdd gate gate sdd vcc sg13_hv_pmos w=12.5e-6 l=0.4e-6 ng=2 as=3.75e-12 ad=1.875e-12 ps=26.2e-6 pd=13.1e-6
xrda vcc sda gnd rppd w=1e-6 l=20e-6
xrdb vcc sdb gnd rppd w=1e-6 l=20e-6
xrdc vcc sdc gnd rppd w=1e-6 l=20e-6
xrdd vcc sdd gnd rppd w=1e-6 l=20e-6

* main feed into x_sq, 4 units, 150 uA, a quarter of 2 I0
* Q5's crest margin at P1dB does not grow with more feed (0.566 at 150 uA
* against 0.548 at 300 uA, slow_hot), so gain, noise and x_sq's load set
* the feed at the least that keeps tia_p near its old level.
xmma x_sq gate sma vcc sg13_hv_pmos w=12.5e-6 l=0.4e-6 ng=2 as=3.75e-12 ad=1.875e-12 ps=26.2e-6 pd=13.1e-6
xmmb x_sq gate smb vcc sg13_hv_pmos w=12.5e-6 l=0.4e-6 ng=2 as=3.75e-12 ad=1.875e-12 ps=26.2e-6 pd=13.1e-6
xmmc x_sq gate smc vcc sg13_hv_pmos w=12.5e-6 l=0.4e-6 ng=2 as=3.75e-12 ad=1.875e-12 ps=26.2e-6 pd=13.1e-6
xmmd x_sq gate smd vcc sg13_hv_pmos w=12.5e-6 l=0.4e-6 ng=2 as=3.75e-12 ad=1.875e-12 ps=26.2e-6 pd=13.1e-6
xrma vcc sma gnd rppd w=1e-6 l=20e-6
xrmb vcc smb gnd rppd w=1e-6 l=20e-6
xrmc vcc smc gnd rppd w=1e-6 l=20e-6
xrmd vcc smd gnd rppd w=1e-6 l=20e-6

* replica feed into x_ref, 1 unit, a quarter of the main feed
xmr x_ref gate sr vcc sg13_hv_pmos w=12.5e-6 l=0.4e-6 ng=2 as=3.75e-12 ad=1.875e-12 ps=26.2e-6 pd=13.1e-6
xrr vcc sr gnd rppd w=1e-6 l=20e-6

* gate filter, 0.6 pF MIM to vcc, puts the diode's noise below 0.2 GHz
xcg gate vcc cap_cmim w=20e-6 l=20e-6
.ends feed
