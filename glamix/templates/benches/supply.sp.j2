{% import "trim.j2" as trimming with context %}
{{ cell }} supply current, inputs at their common modes {{ generated }}
{{ params }}

vdd vdd 0 {vdd}
ibias vdd ibias {ibias}
vlop lop 0 {vlocm}
vlon lon 0 {vlocm}
vrfp rfp 0 {vrfcm}
vrfn rfn 0 {vrfcm}
{{ instance }}
cp ifp 0 0.5p
cn ifn 0 0.5p
{% if trim %}

* Every trim bit at zero, where the two DACs draw 2 to 2.5 uA more than at
* their full codes, because the dumped units' drains sit near VDD
{{ trimming.sources(0) | trim }}
{% endif %}

.control
op
let idd_ma = -i(vdd) * 1000
print idd_ma
.endc
.end
