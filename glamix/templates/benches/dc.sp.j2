{% import "trim.j2" as trimming with context %}
{{ cell }} DC transfer surface, both inputs within +/-50 mV, after both trims {{ generated }}
{{ params }}

* Differential drive around the common modes
vdd vdd 0 {vdd}
ibias vdd ibias {ibias}
vx x 0 0
vy y 0 0
blop lop 0 v={vlocm} + v(x) / 2
blon lon 0 v={vlocm} - v(x) / 2
brfp rfp 0 v={vrfcm} + v(y) / 2
brfn rfn 0 v={vrfcm} - v(y) / 2
{{ instance }}
cp ifp 0 0.5p
cn ifn 0 0.5p

* Trim bits, each set to 0 or the supply during the search
{{ trimming.sources(0) | trim }}

{{ trimming.guesses() | trim }}

* The run's temperature, read back for the drift part
btemperature temperature 0 v=temper
rtemperature temperature 0 1k

.control
set numdgt=10
set wr_singlescale
set wr_vecnames

{{ trimming.search(report_offset=true) | trim }}

* GRIDS
* With both codes, dc_post.py takes K by least squares through the origin and
* the worst residual in % of K*(50 mV)^2. The grid's centre, index 60 of 121,
* is the offset left at this corner.
{{ dc_sweep }}
let vout = v(ifp) - v(ifn)
let trim_offset_left_mv = vout[60] * 1000
print trim_offset_left_mv
wrdata {{ grid_file }} v(x) v(y) vout

* Untrimmed, both DACs at zero, at the calibration point only. dc_post.py
* reads the flag to know whether dc_untrimmed.txt is due.
let trim_at_calibration = $at_calibration
print trim_at_calibration
if $at_calibration eq 1
  {{ trimming.clear("  ") | trim }}
  {{ dc_sweep }}
  let vout = v(ifp) - v(ifn)
  wrdata {{ untrimmed_file }} v(x) v(y) vout
end
.endc
.end
