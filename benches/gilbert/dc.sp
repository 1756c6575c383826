gilbert DC transfer surface, both inputs within +/-50 mV
.param vlocm=0.56 vrfcm=0.38 ibias=20u

* Differential drive around the common modes
vdd vdd 0 {vdd}
ibias vdd ibias {ibias}
vx x 0 0
vy y 0 0
blop lop 0 v={vlocm} + v(x) / 2
blon lon 0 v={vlocm} - v(x) / 2
brfp rfp 0 v={vrfcm} + v(y) / 2
brfn rfn 0 v={vrfcm} - v(y) / 2
x1 vdd 0 lop lon rfp rfn ifp ifn ibias gilbert
cp ifp 0 0.5p
cn ifn 0 0.5p

.control
dc vx -0.05 0.05 0.01 vy -0.05 0.05 0.01
let vout = v(ifp) - v(ifn)
let product = v(x) * v(y)

* K by least squares through the origin, full scale K*(50 mV)^2
let k_per_v = mean(vout * product) / mean(product * product)
let full_scale = abs(k_per_v) * 0.05 * 0.05
let error_pct = vecmax(abs(vout - k_per_v * product)) / full_scale * 100
print k_per_v error_pct
.endc
.end
