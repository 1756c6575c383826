{% macro sources(level) %}
{% for net in trim.nets %}
v{{ net }} {{ net }} 0 {{ level }}
{% endfor %}
{% endmacro %}

{#
  The guesses stay fixed rather than following the sizing's predicted tt
  nodes, because at the default reltol the dc sweep settles within tolerance
  of where it starts, and the dc error at tt moved by about 5% of itself when
  the prediction was used.
#}
{% macro guesses() %}
* Initial guesses near the operating point at 27 C and 1.2 V, where every
* trim search runs. Without them each operating point of the search fell
* back to gmin stepping, about a second each on the extracted netlist.
.nodeset v(ifp)=0.94 v(ifn)=0.94 v(ibias)=0.37
{% endmacro %}

{% macro clear(indent="") %}
{% for net in trim.nets %}
{{ indent }}alter v{{ net }} dc = 0
{% endfor %}
{% endmacro %}

{% macro hold(dac, tag) %}
let code = ${{ tag }}magnitude
let level = ${{ tag }}sign * $high
{% for bit, net in dac.bits %}
let level{{ bit }} = {{ level("code", bit, dac.count) }} * $high
{% endfor %}
set level = "$&level"
{% for bit, net in dac.bits %}
set level{{ bit }} = "$&level{{ bit }}"
{% endfor %}
alter v{{ dac.sign }} dc = $level
{% for bit, net in dac.bits %}
alter v{{ net }} dc = $level{{ bit }}
{% endfor %}
{% endmacro %}

{#
  One code of one DAC. The caller leaves the measured residual in the vector
  residual; the sign is set when the untrimmed residual compares with zero as
  `sense` says, and a magnitude bit is kept while the residual keeps its sign.
#}
{% macro find(dac, tag, sense) %}
{{ caller() | trim }}
let raise = residual {{ sense }} 0
let level = raise * $high
set {{ tag }}untrimmed = "$&residual"
set {{ tag }}kept = "$&residual"
set {{ tag }}sign = "$&raise"
set level = "$&level"
alter v{{ dac.sign }} dc = $level

set {{ tag }}magnitude = 0
foreach weight {{ dac.weights | join(" ") }} 0
  let trial = ${{ tag }}magnitude + $weight
  if $weight eq 0
    let trial = ${{ tag }}magnitude + 1
  end
  if trial gt {{ dac.full }}
    break
  end
{% for bit, net in dac.bits %}
  let level{{ bit }} = {{ level("trial", bit, dac.count) }} * $high
{% endfor %}
{% for bit, net in dac.bits %}
  set level{{ bit }} = "$&level{{ bit }}"
{% endfor %}
  set trial = "$&trial"
{% for bit, net in dac.bits %}
  alter v{{ net }} dc = $level{{ bit }}
{% endfor %}
  {{ caller() | trim | indent(2) }}
  if $weight eq 0
    * last step: one code up when that leaves the smaller residual
    let closer = abs(residual) lt abs(${{ tag }}kept)
    if closer
      set {{ tag }}magnitude = $trial
      set {{ tag }}kept = "$&residual"
    end
  else
    let same_sign = residual * (${{ tag }}untrimmed) gt 0
    if same_sign
      set {{ tag }}magnitude = $trial
      set {{ tag }}kept = "$&residual"
    end
  end
end
let beyond = ${{ tag }}magnitude eq {{ dac.full }} and (${{ tag }}kept) * (${{ tag }}untrimmed) gt 0
set {{ tag }}saturated = "$&beyond"
{% endmacro %}

{% macro search(report_offset=false) %}
* CORNER
op
let vdd_now = v(vdd)
let temp_now = v(temperature)
set vdd_corner = "$&vdd_now"
set temp_corner = "$&temp_now"
let calibration_here = abs(vdd_now - 1.2) lt 1e-6 and abs(temp_now - 27) lt 1e-6
set at_calibration = "$&calibration_here"

* CALIBRATION POINT
* A part is trimmed once, at test, at 27 C and 1.2 V, and keeps both codes at
* every supply and temperature. The bits are set with alter, because a reset
* would parse the deck and the kit's models again at every step.
set high = 1.2
if $at_calibration eq 0
  alter vdd dc = 1.2
  option temp = 27
end
{{ clear() | trim }}

* FEEDTHROUGH CODE
* The LO is held high, then low, with the RF input at its common mode, and the
* code nulls O(high) - O(low). FSIGN is set when that swing is negative. Each
* state ends a sweep from the balanced LO, which the initial guesses fit,
* because a sweep that began with the LO held fell back to gmin stepping at
* the ss corners.
{% call find(trim.feedthrough, "ft_", "lt") %}
dc vx 0 0.2 0.2
let out = v(ifp) - v(ifn)
let out_high = out[1]
set out_high = "$&out_high"
dc vx 0 -0.2 -0.2
let out = v(ifp) - v(ifn)
let residual = ($out_high) - out[1]
{% endcall %}

* OUTPUT-OFFSET CODE
* At Vx = Vy = 0 with the feedthrough code applied. TSIGN is set when the
* offset is positive.
{{ hold(trim.feedthrough, "ft_") | trim }}
{% call find(trim.output, "out_", "gt") %}
op
let residual = v(ifp) - v(ifn)
{% endcall %}

* CODES HELD AT THE CORNER
if $at_calibration eq 0
  alter vdd dc = $vdd_corner
  option temp = $temp_corner
end
set high = $vdd_corner
{{ hold(trim.output, "out_") | trim }}
{{ hold(trim.feedthrough, "ft_") | trim }}
let trim_code = (2 * $out_sign - 1) * $out_magnitude
let trim_saturated = $out_saturated
let ft_trim_code = (2 * $ft_sign - 1) * $ft_magnitude
let ft_trim_saturated = $ft_saturated
let ft_trim_swing_untrimmed_mv = $ft_untrimmed * 1000
{% if report_offset %}
let trim_offset_untrimmed_mv = $out_untrimmed * 1000
print trim_code trim_offset_untrimmed_mv trim_saturated
{% else %}
print trim_code trim_saturated
{% endif %}
print ft_trim_code ft_trim_swing_untrimmed_mv ft_trim_saturated
if $out_saturated eq 1
  echo trim saturated: the offset lies beyond the full code
end
if $ft_saturated eq 1
  echo feedthrough trim saturated: the swing lies beyond the full code
end
{% endmacro %}
