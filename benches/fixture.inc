* ----------------------------------------------------------------------------
* fixture.inc  source, load and supply around verity_beat
* ----------------------------------------------------------------------------
.include benches/source.inc

* power-down held low
vpd pd 0 0

xdut pad_p pad_n iref pd out_p out_n vcc 0 verity_beat

* 100 ohm differential load with 50 fF a side
rl   out_p out_n 100
cl_p out_p 0 50f
cl_n out_n 0 50f
