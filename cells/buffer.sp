* ----------------------------------------------------------------------------
* buffer.sp  emitter-follower IF output buffer
* ----------------------------------------------------------------------------
.subckt buffer tia_p tia_n en out_p out_n vcc gnd

* Q7 and Q8, 12 unit instances each, about 0.3 mA an instance
xq7a vcc tia_p out_p gnd npn13G2 Nx=1
xq7b vcc tia_p out_p gnd npn13G2 Nx=1
xq7c vcc tia_p out_p gnd npn13G2 Nx=1
xq7d vcc tia_p out_p gnd npn13G2 Nx=1
xq7e vcc tia_p out_p gnd npn13G2 Nx=1
xq7f vcc tia_p out_p gnd npn13G2 Nx=1
xq7g vcc tia_p out_p gnd npn13G2 Nx=1
xq7h vcc tia_p out_p gnd npn13G2 Nx=1
xq7i vcc tia_p out_p gnd npn13G2 Nx=1
xq7j vcc tia_p out_p gnd npn13G2 Nx=1
xq7k vcc tia_p out_p gnd npn13G2 Nx=1
xq7l vcc tia_p out_p gnd npn13G2 Nx=1
xq8a vcc tia_n out_n gnd npn13G2 Nx=1
xq8b vcc tia_n out_n gnd npn13G2 Nx=1
xq8c vcc tia_n out_n gnd npn13G2 Nx=1
xq8d vcc tia_n out_n gnd npn13G2 Nx=1
xq8e vcc tia_n out_n gnd npn13G2 Nx=1
xq8f vcc tia_n out_n gnd npn13G2 Nx=1
xq8g vcc tia_n out_n gnd npn13G2 Nx=1
xq8h vcc tia_n out_n gnd npn13G2 Nx=1
xq8i vcc tia_n out_n gnd npn13G2 Nx=1
xq8j vcc tia_n out_n gnd npn13G2 Nx=1
xq8k vcc tia_n out_n gnd npn13G2 Nx=1
xq8l vcc tia_n out_n gnd npn13G2 Nx=1

* R_E = 2 units in parallel a side, 69 ohm, about 3.7 mA from 0.255 V
xre7a out_p foot_p gnd rppd w=4e-6 l=1.85e-6
xre7b out_p foot_p gnd rppd w=4e-6 l=1.85e-6
xre8a out_n foot_n gnd rppd w=4e-6 l=1.85e-6
xre8b out_n foot_n gnd rppd w=4e-6 l=1.85e-6

* foot switches, thick-oxide NMOS, 2 mm in 200 fingers a side
* 1.7 ohm at slow_cold against the 69 ohm of R_E, so the outputs move
* by a few mV and the gain by much less than 0.1 dB.
xmf7 foot_p en gnd gnd sg13_hv_nmos w=2000e-6 l=0.45e-6 ng=200 as=3.83e-10 ad=3.8e-10 ps=2.097e-3 pd=2.076e-3
xmf8 foot_n en gnd gnd sg13_hv_nmos w=2000e-6 l=0.45e-6 ng=200 as=3.83e-10 ad=3.8e-10 ps=2.097e-3 pd=2.076e-3
.ends buffer
