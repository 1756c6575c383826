{% import "trim.j2" as trimming with context %}
{{ cell }} LO feedthrough and DC transfer surface of one sample after both trims {{ generated }}
{{ params }}

* LO held for the searches, the slopes and the grid, then a 100 MHz square of
* 0.4 V peak-to-peak differential with 0.2 ns edges, as in the mix bench
vdd vdd 0 {vdd}
ibias vdd ibias {ibias}
vx x 0 dc 0 pulse(-0.2 0.2 0 0.2n 0.2n 4.8n 10n)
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

* The run's temperature, read back for the calibration
btemperature temperature 0 v=temper
rtemperature temperature 0 1k

.control
set wr_singlescale
set wr_vecnames
set numdgt=15

{{ trimming.search(report_offset=true) | trim }}

* FULL-SCALE SLOPES
* RF at -50, 0 and +50 mV (fastest) with the LO at -0.2, 0 and +0.2 V, in
* one sweep, so that only its first point starts from the initial guesses.
dc vy -0.05 0.05 0.05 vx -0.2 0.2 0.2
let out = v(ifp) - v(ifn)
let out_low_minus = out[0]
let out_low_plus = out[2]
let out_high_minus = out[6]
let out_high_plus = out[8]
print out_high_plus out_high_minus out_low_plus out_low_minus > ft_static.txt

* GRID
* Both inputs over the dc bench's grid with both codes held. ft_post.py
* reads the dc error from it as dc_post.py does, and the grid's centre,
* index 60 of 121, is the offset left at this corner.
{{ dc_sweep }}
let vout = v(ifp) - v(ifn)
let trim_offset_left_mv = vout[60] * 1000
print trim_offset_left_mv
wrdata {{ grid_file }} v(x) v(y) vout

* LO LINE
* RF at its common mode and the LO switching from t = 0; ft_post.py takes
* 20 LO periods after 20 ns of settling.
tran 10p {{ ft_stop }} 0 400p
let vout = v(ifp) - v(ifn)
wrdata ft.txt vout

* UNTRIMMED GRID
* At the calibration point only, and last, because it clears both codes.
* ft_post.py reads the flag to know whether dc_untrimmed.txt is due.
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
