gilbert phase detector, static exclusive-OR states and five phases of 100 MHz squares
.param vlocm=0.56 vrfcm=0.38 ibias=20u

* Differential drive around the common modes
vdd vdd 0 {vdd}
ibias vdd ibias {ibias}
vx x 0 dc 0 pulse(-0.2 0.2 0 0.2n 0.2n 4.8n 10n)
vy y 0 dc 0 pulse(-0.2 0.2 0 0.2n 0.2n 4.8n 10n)
blop lop 0 v={vlocm} + v(x) / 2
blon lon 0 v={vlocm} - v(x) / 2
brfp rfp 0 v={vrfcm} + v(y) / 2
brfn rfn 0 v={vrfcm} - v(y) / 2
x1 vdd 0 lop lon rfp rfn ifp ifn ibias tsign trim3 trim2 trim1 trim0 gilbert
cp ifp 0 0.5p
cn ifn 0 0.5p

* Trim bits, each set to 0 or the supply during the search
vtsign tsign 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* Initial guesses near the tt operating point of sizing.json, on the bench's
* own nodes only. Without them every operating point of the search fell back
* to gmin stepping, about a second each on the extracted netlist.
.nodeset v(ifp)={vdd - 0.25} v(ifn)={vdd - 0.25} v(ibias)=0.36

.control
set numdgt=10
option noinit
set wr_singlescale
set wr_vecnames

* TRIM SEARCH
* The same search as the dc bench's, at this corner only.
op
let vdd_now = v(vdd)
set high = "$&vdd_now"
set calibrating = 0
set at_calibration = 0
* sign first, from the untrimmed offset at Vx = Vy = 0
alter vtsign dc = 0
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
op
let offset = v(ifp) - v(ifn)
let positive = offset gt 0
let level = positive * $high
set offset_untrimmed = "$&offset"
set offset_kept = "$&offset"
set sign = "$&positive"
set level = "$&level"
alter vtsign dc = $level

* magnitude bits from the largest, each kept while the offset keeps its sign
set magnitude = 0
foreach weight 8 4 2 1 0
  let trial = $magnitude + $weight
  if $weight eq 0
    let trial = $magnitude + 1
  end
  if trial gt 15
    break
  end
  let level3 = floor(trial / 8) * $high
  let level2 = (floor(trial / 4) - 2 * floor(trial / 8)) * $high
  let level1 = (floor(trial / 2) - 2 * floor(trial / 4)) * $high
  let level0 = (trial - 2 * floor(trial / 2)) * $high
  set level3 = "$&level3"
  set level2 = "$&level2"
  set level1 = "$&level1"
  set level0 = "$&level0"
  set trial = "$&trial"
  alter vtrim3 dc = $level3
  alter vtrim2 dc = $level2
  alter vtrim1 dc = $level1
  alter vtrim0 dc = $level0
  op
  let residual = v(ifp) - v(ifn)
  if $weight eq 0
    * last step: one code up when that leaves the smaller offset
    let closer = abs(residual) lt abs($offset_kept)
    if closer
      set magnitude = $trial
      set offset_kept = "$&residual"
    end
  else
    let same_sign = residual * ($offset_untrimmed) gt 0
    if same_sign
      set magnitude = $trial
      set offset_kept = "$&residual"
    end
  end
end
let beyond = $magnitude eq 15 and ($offset_kept) * ($offset_untrimmed) gt 0
set saturated = "$&beyond"

* the code found, at this corner's supply and temperature
if $calibrating eq 1
  alter vdd dc = $vdd_corner
  option temp = $temp_corner
  set high = $vdd_corner
end
let code = $magnitude
let level = $sign * $high
let level3 = floor(code / 8) * $high
let level2 = (floor(code / 4) - 2 * floor(code / 8)) * $high
let level1 = (floor(code / 2) - 2 * floor(code / 4)) * $high
let level0 = (code - 2 * floor(code / 2)) * $high
set level = "$&level"
set level3 = "$&level3"
set level2 = "$&level2"
set level1 = "$&level1"
set level0 = "$&level0"
alter vtsign dc = $level
alter vtrim3 dc = $level3
alter vtrim2 dc = $level2
alter vtrim1 dc = $level1
alter vtrim0 dc = $level0
op
let signed_code = (2 * $sign - 1) * $magnitude
let offset_untrimmed_mv = $offset_untrimmed * 1000
let offset_left_mv = (v(ifp) - v(ifn)) * 1000
if $calibrating eq 1
  let trim_code_calibration = signed_code
  let trim_drift_offset_mv = offset_left_mv
  print trim_code_calibration trim_drift_offset_mv
else
  let trim_code = signed_code
  let trim_offset_untrimmed_mv = offset_untrimmed_mv
  let trim_offset_left_mv = offset_left_mv
  let trim_saturated = $saturated
  print trim_code trim_offset_untrimmed_mv trim_offset_left_mv trim_saturated
  if $at_calibration eq 1
    let trim_code_calibration = signed_code
    print trim_code_calibration
  end
end
if $saturated eq 1
  echo trim saturated: the offset lies beyond the full code
end

* STATIC EXCLUSIVE-OR STATES
alter vx dc=0.2
alter vy dc=0.2
op
let state_pp = v(ifp) - v(ifn)
print state_pp > pd_states.txt
alter vy dc=-0.2
op
let state_pn = v(ifp) - v(ifn)
print state_pn >> pd_states.txt
alter vx dc=-0.2
alter vy dc=0.2
op
let state_np = v(ifp) - v(ifn)
print state_np >> pd_states.txt
alter vy dc=-0.2
op
let state_nn = v(ifp) - v(ifn)
print state_nn >> pd_states.txt

* PHASE STEPS
* RF lags the LO by pi/4 to 3pi/4 of the 10 ns period. The stop time is the
* settling plus the averaged periods of glamix/phase.py, which refuses a shorter record.
set delays = ( 1.25n 1.875n 2.5n 3.125n 3.75n )
foreach index 1 2 3 4 5
  set delay = $delays[$index]
  alter @vy[pulse] = [ -0.2 0.2 $delay 0.2n 0.2n 4.8n 10n ]
  tran 50p 15n 0 50p
  let vout = v(ifp) - v(ifn)
  wrdata pd_phase_{$index}.txt vout v(x) v(y)
end
.endc
.end
