gilbert DC transfer surface, both inputs within +/-50 mV, after the output-offset trim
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

* The run's temperature, read back for the drift part
btemperature temperature 0 v=temper
rtemperature temperature 0 1k

.control
set numdgt=10

* CORNER
op
let vdd_now = v(vdd)
let temp_now = v(temperature)
set vdd_corner = "$&vdd_now"
set temp_corner = "$&temp_now"
let calibration_here = abs(vdd_now - 1.2) lt 1e-6 and abs(temp_now - 27) lt 1e-6
set at_calibration = "$&calibration_here"

* TRIM SEARCH AND GRIDS
* The first pass searches the code at this corner and measures with it and
* untrimmed. The second pass searches at 27 C and 1.2 V, as a calibration at
* test would, then holds that code at this corner. The bits are set with
* alter, because a reset would parse the deck and the kit's models again at
* every step of the search.
foreach calibrating 0 1
  if $calibrating eq 1 and $at_calibration eq 1
    continue
  end
  set high = $vdd_corner
  if $calibrating eq 1
    alter vdd dc = 1.2
    option temp = 27
    set high = 1.2
  end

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

  * grid with the code, K by least squares through the origin, full scale K*(50 mV)^2
  dc vx -0.05 0.05 0.01 vy -0.05 0.05 0.01
  let vout = v(ifp) - v(ifn)
  let product = v(x) * v(y)
  let k_per_v = mean(vout * product) / mean(product * product)
  let full_scale = abs(k_per_v) * 0.05 * 0.05
  let error_pct = vecmax(abs(vout - k_per_v * product)) / full_scale * 100
  if $calibrating eq 1
    let error_drift_pct = error_pct
    print error_drift_pct
  else
    print k_per_v error_pct
    if $at_calibration eq 1
      let error_drift_pct = error_pct
      print error_drift_pct
    end

    * the same grid untrimmed
    alter vtsign dc = 0
    alter vtrim3 dc = 0
    alter vtrim2 dc = 0
    alter vtrim1 dc = 0
    alter vtrim0 dc = 0
    dc vx -0.05 0.05 0.01 vy -0.05 0.05 0.01
    let vout = v(ifp) - v(ifn)
    let product = v(x) * v(y)
    let k_untrimmed = mean(vout * product) / mean(product * product)
    let error_untrimmed_pct = vecmax(abs(vout - k_untrimmed * product)) / (abs(k_untrimmed) * 0.05 * 0.05) * 100
    print error_untrimmed_pct
  end
end
.endc
.end
