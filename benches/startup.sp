verity-beat start-up bench
* ----------------------------------------------------------------------------
* startup.sp  power-up from 0 V to the operating point
* ----------------------------------------------------------------------------
.include cells/verity_beat.sp

* supply and reference current, 100 ns ramp from zero
* the DC values serve the operating point that the ramp must reach
vcc  vcc 0    dc {vdd} pwl(0 0 100n {vdd})
iref vcc iref dc 150u  pwl(0 0 100n 150u)

* quiet source, 50 ohm a side
rs_p pad_p 0 50
rs_n pad_n 0 50

xdut pad_p pad_n iref 0 out_p out_n vcc 0 verity_beat

* 100 ohm differential load with 50 fF a side
rl   out_p out_n 100
cl_p out_p 0 50f
cl_n out_n 0 50f

.control
set num_threads=1
save xdut.x_sq xdut.x_ref xdut.tia_p xdut.tia_n out_p out_n iref

* operating point, in the order of the loop below
op
let target = vector(7)
let target[0] = v(xdut.x_sq)
let target[1] = v(xdut.x_ref)
let target[2] = v(xdut.tia_p)
let target[3] = v(xdut.tia_n)
let target[4] = v(out_p)
let target[5] = v(out_n)
let target[6] = v(iref)

* uic skips the operating point, and every node and every HBT thermal
* node starts at zero
tran 1n 2u uic

* 1 ns grid, index n at n ns
linearize

* band of 5 mV around the mean of the last 100 ns
* Settling counts from the ramp's end. The nodes track the ramp and may
* enter their band before it ends, which then reads as 0 ns.
let band    = 5m
let started = 1
let entry   = 100n
let index   = 0
foreach node xdut.x_sq xdut.x_ref xdut.tia_p xdut.tia_n out_p out_n iref
  let wave  = v($node)
  let final = mean(wave[1900,2000])
  let error = abs(wave - final)

  * in band from 1.1 us on, and at the operating point
  if vecmax(error[1100,2000]) gt band
    let started = 0
  end
  if abs(final - op1.target[index]) gt band
    let started = 0
  end

  * first sample in band for good
  let last = vecmax(time*(error gt band)) + 1n
  if last gt entry
    let entry = last
  end
  let index = index + 1
end

let settle_ns = (entry - 100n)*1e9
print started
print settle_ns
.endc

.end
