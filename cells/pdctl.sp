* ----------------------------------------------------------------------------
* pdctl.sp  power-down header and switch drivers
* ----------------------------------------------------------------------------
.subckt pdctl pd vcc vcc_core en gnd

* input inverter, pd to pd_n
xmi1n pd_n pd gnd gnd sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-6 pd=4.68e-6
xmi1p pd_n pd vcc vcc sg13_hv_pmos w=4e-6 l=0.4e-6 ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6

* second stage, pd_n to pd_b
xmi2n pd_b pd_n gnd gnd sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 as=3.4e-12 ad=3.4e-12 ps=20.68e-6 pd=20.68e-6
xmi2p pd_b pd_n vcc vcc sg13_hv_pmos w=20e-6 l=0.4e-6 ng=2 as=6.8e-12 ad=3.8e-12 ps=41.36e-6 pd=20.76e-6

* en driver, loads the foot switches of the buffer
xmi3n en pd_b gnd gnd sg13_hv_nmos w=40e-6 l=0.45e-6 ng=4 as=1.06e-11 ad=7.6e-12 ps=62.12e-6 pd=41.52e-6
xmi3p en pd_b vcc vcc sg13_hv_pmos w=80e-6 l=0.4e-6 ng=8 as=1.82e-11 ad=1.52e-11 ps=103.6e-6 pd=83.04e-6

* header gate driver, follows en so the header turns on after the followers
xmi4n gate en gnd gnd sg13_hv_nmos w=100e-6 l=0.45e-6 ng=10 as=2.2e-11 ad=1.9e-11 ps=124.4e-6 pd=103.8e-6
xmi4p gate en vcc vcc sg13_hv_pmos w=200e-6 l=0.4e-6 ng=20 as=4.1e-11 ad=3.8e-11 ps=228.2e-6 pd=207.6e-6

* header, thick-oxide PMOS, 40 mm in 4000 fingers, about 90 pF of gate
* It carries the TIA's and the feed's 7 to 8 mA. Every mV it drops comes off
* Q5's idle current through Rc, and Q5 keeps just half of it at P1dB, so the
* header is 0.34 ohm at slow_hot (2.5 mV). At 13 and 26 mm tia_crest_current
* fell to 0.498 and 0.4996.
xmh vcc_core gate vcc vcc sg13_hv_pmos w=40000e-6 l=0.4e-6 ng=4000 as=7.603e-9 ad=7.6e-9 ps=41.54e-3 pd=41.52e-3
.ends pdctl
