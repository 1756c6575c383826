gilbert supply current, inputs at their common modes
.param vlocm=0.56 vrfcm=0.38 ibias=20u

vdd vdd 0 {vdd}
ibias vdd ibias {ibias}
vlop lop 0 {vlocm}
vlon lon 0 {vlocm}
vrfp rfp 0 {vrfcm}
vrfn rfn 0 {vrfcm}
x1 vdd 0 lop lon rfp rfn ifp ifn ibias tsign trim3 trim2 trim1 trim0 gilbert
cp ifp 0 0.5p
cn ifn 0 0.5p

* Trim at its full code, the DAC's largest draw
vtsign tsign 0 {vdd}
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 {vdd}

.control
op
let idd_ma = -i(vdd) * 1000
print idd_ma
.endc
.end
