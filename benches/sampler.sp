Centaz sampler gate resistance
* ==================================================================================================
* sampler.sp  On-resistance of the six sampler gates over 0.8 to 1.2 V
* ==================================================================================================

.include ../spice/centaz_sampler.spice

.param vdd=1.8

* ---- Supply and phase levels ---------------------------------------------------------------------
vdd    vdd   0  {vdd}
vhigh  high  0  {vdd}
vlow   low   0  0

* ---- Level of every input and output -------------------------------------------------------------
vlevel level 0  1.0

* ---- Common-mode gates, phi1 ---------------------------------------------------------------------
vapc   apc   level  1m
vanc   anc   level  1m
xcm    vdd 0 level level level high low low apc anc  centaz_sampler

* ---- Straight gates, phi2 with chop low ----------------------------------------------------------
vaps   aps   level  1m
vans   ans   level  1m
xst    vdd 0 level level level low high low aps ans  centaz_sampler

* ---- Crossed gates, phi2 with chop high ----------------------------------------------------------
vapx   apx   level  1m
vanx   anx   level  1m
xcr    vdd 0 level level level low high high apx anx  centaz_sampler

.control
* The gate's resistance peaks between the levels, near 0.92 V at ss_1v70_m40c, where it is about a
* quarter above the value at 1.0 V, so the whole range is swept in 10 mV steps.
dc vlevel 0.8 1.2 0.01

* One gate a source, because each instance has exactly one gate on between each input and output
let ron_apc = 1m / abs(i(vapc))
let ron_anc = 1m / abs(i(vanc))
let ron_aps = 1m / abs(i(vaps))
let ron_ans = 1m / abs(i(vans))
let ron_apx = 1m / abs(i(vapx))
let ron_anx = 1m / abs(i(vanx))

let common_ron_max_ohm = vecmax(ron_apc)
if vecmax(ron_anc) gt common_ron_max_ohm
  let common_ron_max_ohm = vecmax(ron_anc)
end
let straight_ron_max_ohm = vecmax(ron_aps)
if vecmax(ron_ans) gt straight_ron_max_ohm
  let straight_ron_max_ohm = vecmax(ron_ans)
end
let crossed_ron_max_ohm = vecmax(ron_apx)
if vecmax(ron_anx) gt crossed_ron_max_ohm
  let crossed_ron_max_ohm = vecmax(ron_anx)
end

let ron_max_ohm = common_ron_max_ohm
if straight_ron_max_ohm gt ron_max_ohm
  let ron_max_ohm = straight_ron_max_ohm
end
if crossed_ron_max_ohm gt ron_max_ohm
  let ron_max_ohm = crossed_ron_max_ohm
end

* largest of the 18 values at the levels 0.8, 1.0 and 1.2 V alone (points 0, 20 and 40)
let levels_max_ohm = 0
let k = 0
while k le 40
  if ron_apc[k] gt levels_max_ohm
    let levels_max_ohm = ron_apc[k]
  end
  if ron_anc[k] gt levels_max_ohm
    let levels_max_ohm = ron_anc[k]
  end
  if ron_aps[k] gt levels_max_ohm
    let levels_max_ohm = ron_aps[k]
  end
  if ron_ans[k] gt levels_max_ohm
    let levels_max_ohm = ron_ans[k]
  end
  if ron_apx[k] gt levels_max_ohm
    let levels_max_ohm = ron_apx[k]
  end
  if ron_anx[k] gt levels_max_ohm
    let levels_max_ohm = ron_anx[k]
  end
  let k = k + 20
end

echo "ron_max_ohm = $&ron_max_ohm"
echo "straight_ron_max_ohm = $&straight_ron_max_ohm"
echo "crossed_ron_max_ohm = $&crossed_ron_max_ohm"
echo "common_ron_max_ohm = $&common_ron_max_ohm"
echo "levels_ron_max_ohm = $&levels_max_ohm"
.endc

.end
