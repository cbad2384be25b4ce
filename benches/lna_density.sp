lna npn13G2 density bench
* ----------------------------------------------------------------------------
* lna_density.sp  npn13G2 minimum noise figure against collector current
* ----------------------------------------------------------------------------

* one unit at VCE = vdd - 0.5 V, the cascodes' idle VCE, base voltage
* stepped through a bias tee
.param vbe = 0.80
vce  vc 0 {vdd - 0.5}
vbe  vb 0 {vbe}
lbc  vc c 100n
lbb  vb b 100n
xq   c b 0 0 npn13G2 Nx=1

* 50 ohm ports, AC coupled
v1   p1 0 dc 0 ac 1 portnum 1 z0 50
v2   p2 0 dc 0 ac 0 portnum 2 z0 50
cb1  p1 b 100p
cb2  p2 c 100p

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* NFmin at 60 GHz from the noise correlation matrix of the sp analysis
.control
set num_threads=1
let ic_ma    = vector(36)
let nfmin_db = vector(36)
let best     = 100
let ic_best  = 0
let index    = 0
while index < 36
  let base = 0.80 + 0.005 * index
  alterparam vbe = $&base
  reset
  op
  let ic_ma[index] = -1e3 * i(vce)
  sp lin 1 60g 60g 1
  let nfmin_db[index] = 10 * log10(real(nfmin))
  if nfmin_db[index] < best
    let best    = nfmin_db[index]
    let ic_best = ic_ma[index]
  end
  let ic_now = ic_ma[index]
  let nf_now = nfmin_db[index]
  echo density $&ic_now mA NFmin $&nf_now dB
  let index = index + 1
end

let nfmin_least_db = best
let ic_least_nf_ma = ic_best
print nfmin_least_db ic_least_nf_ma
.endc

.end
