Centaz bias start-up from a supply step and slow and fast ramps
* ==================================================================================================
* startup.sp  Bias start-up time over three supply ramps
* ==================================================================================================

.include ../spice/centaz_bias.spice

.param vdd=1.8

* ---- Ramped copies -------------------------------------------------------------------------------

* Each copy is judged against its own started operating point, because mismatch moves a
* constant-gm core's current by more than the 10% band from one copy to the next. With
* held at 1 the supplies sit at vdd for that operating point; at 0 they ramp from zero.
* Each copy's current is read from the drain source of a unit mirror outside the cell, because
* extraction renumbers the devices inside and the supply's own current follows vdd along a ramp.
vhold    held      0  dc 1
bfast    vdd_fast  0  v = {vdd} * max(v(held), min(1, time / 10u))
bslow    vdd_slow  0  v = {vdd} * max(v(held), min(1, time / 1m))
bstep    vdd_step  0  v = {vdd} * max(v(held), min(1, time / 100n))

xfast    vdd_fast  0  nbias_fast vref_fast vrefl_fast centaz_bias
xslow    vdd_slow  0  nbias_slow vref_slow vrefl_slow centaz_bias
xstep    vdd_step  0  nbias_step vref_step vrefl_step centaz_bias

* unit probes, drains held at 0.9 V by their own sources
vpfast   dfast     0  dc 0.9
vpslow   dslow     0  dc 0.9
vpstep   dstep     0  dc 0.9
xpfast   dfast  nbias_fast  0  0  sky130_fd_pr__nfet_01v8  w=8  l=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
xpslow   dslow  nbias_slow  0  0  sky130_fd_pr__nfet_01v8  w=8  l=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
xpstep   dstep  nbias_step  0  0  sky130_fd_pr__nfet_01v8  w=8  l=1  ad=2.32  as=2.32  pd=16.58  ps=16.58

.nodeset v(nbias_fast)=0.65 v(xfast.pbias)=1.0
.nodeset v(nbias_slow)=0.65 v(xslow.pbias)=1.0
.nodeset v(nbias_step)=0.65 v(xstep.pbias)=1.0

.save v(vdd_fast) v(vdd_slow) v(vdd_step)
.save v(vrefl_fast) v(vrefl_slow) v(vrefl_step)
.save vpfast#branch vpslow#branch vpstep#branch

.control
op
* Carry the started currents across as strings, because the op plot is left behind by tran.
let i_op = -vpfast#branch
set i_on_1 = "$&i_op"
let i_op = -vpslow#branch
set i_on_2 = "$&i_op"
let i_op = -vpstep#branch
set i_on_3 = "$&i_op"

alter vhold dc = 0
tran 20n 1.05m 0 50n

* Crossing times come from vector arithmetic, not meas, so a band that is never left fails nothing.
let settle = 0
let settle_l = 0
let failed = 0
let never = 1
let v_end = v(vdd_fast)[length(v(vdd_fast)) - 1]

foreach ramp 1 2 3
  if $ramp = 1
    let i_now = -vpfast#branch
    let v_now = v(vdd_fast)
    let l_now = v(vrefl_fast)
    let i_on = $i_on_1
  end
  if $ramp = 2
    let i_now = -vpslow#branch
    let v_now = v(vdd_slow)
    let l_now = v(vrefl_slow)
    let i_on = $i_on_2
  end
  if $ramp = 3
    let i_now = -vpstep#branch
    let v_now = v(vdd_step)
    let l_now = v(vrefl_step)
    let i_on = $i_on_3
  end
  let i_end = i_now[length(i_now) - 1]

  let t_95 = vecmin(time + never * (v_now lt 0.95 * v_end))
  let t_half = vecmin(time + never * (i_now lt 0.5 * i_on))
  let t_out = vecmax(time * (abs(i_now - i_end) gt 0.02 * i_end))

  if abs(i_end / i_on - 1) gt 0.1
    echo "startup failed on ramp $ramp: final current off the started core by more than 10 percent"
    let failed = 1
  end
  if t_half ge never
    echo "startup failed on ramp $ramp: current never crossed half the started core"
    let failed = 1
  end
  if t_out - t_95 gt settle
    let settle = t_out - t_95
  end
  let each_us = (t_out - t_95) * 1e6 * (t_out gt t_95)
  echo "settle_us_$ramp = $&each_us"

  * vrefl, whose band is 2% of its own final level
  let l_end = l_now[length(l_now) - 1]
  let t_l = vecmax(time * (abs(l_now - l_end) gt 0.02 * l_end))
  if t_l - t_95 gt settle_l
    let settle_l = t_l - t_95
  end
  let each_us = (t_l - t_95) * 1e6 * (t_l gt t_95)
  echo "vrefl_settle_us_$ramp = $&each_us"
end

if failed = 0
  let settle_us = settle * 1e6
  echo "settle_us = $&settle_us"
  let vrefl_settle_us = settle_l * 1e6
  echo "vrefl_settle_us = $&vrefl_settle_us"
end
.endc

.end
