verity-beat input admittance bench
* ----------------------------------------------------------------------------
* yin.sp  differential input admittance of the core
* ----------------------------------------------------------------------------

.include cells/core.sp
.include cells/buffer.sp
.include cells/pdctl.sp

* supply and reference current
vcc  vcc 0 {vdd}
iref vcc iref 150u

* core behind the header with its loops closed, loaded by the buffer
vpd     pd 0 0
xpdctl  pd vcc vcc_core en 0 pdctl
xcore   rf_p rf_n iref tia_p tia_n tia_p tia_n x_sq x_ref e_sq e_ref vcc_core 0 core
xbuffer tia_p tia_n en out_p out_n vcc 0 buffer

* 100 ohm differential load with 50 fF a side
rl   out_p out_n 100
cl_p out_p 0 50f
cl_n out_n 0 50f

* differential test current, 1 A into rf_p and out of rf_n
itest rf_n rf_p dc 0 ac 1

.save v(rf_p) v(rf_n)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* The match is sized from the parallel equivalent at each frequency,
* Yd = g + j w c, read between rf_p and rf_n.
.control
set num_threads=1
ac lin 7 58g 64g
let yd    = 1 / (v(rf_p) - v(rf_n))
let g_ms  = 1e3 * real(yd)
let c_ff  = 1e15 * imag(yd) / (2*pi*frequency)
meas ac g58_ms find g_ms at=58g
meas ac c58_ff find c_ff at=58g
meas ac g61_ms find g_ms at=61g
meas ac c61_ff find c_ff at=61g
meas ac g64_ms find g_ms at=64g
meas ac c64_ff find c_ff at=64g
.endc

.end
