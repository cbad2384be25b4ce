* ----------------------------------------------------------------------------
* buffer.sp  emitter-follower IF output buffer
* ----------------------------------------------------------------------------
.subckt buffer tia_p tia_n out_p out_n vcc gnd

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
xre7a out_p gnd gnd rppd w=4e-6 l=1.85e-6
xre7b out_p gnd gnd rppd w=4e-6 l=1.85e-6
xre8a out_n gnd gnd rppd w=4e-6 l=1.85e-6
xre8b out_n gnd gnd rppd w=4e-6 l=1.85e-6
.ends buffer
