centaz bias start-up from slow and fast supply ramps
* ==================================================================================================
* startup.sp  Bias start-up time over two supply ramps
* ==================================================================================================

.include ../spice/centaz_bias.spice

.param vdd=1.8

* ---- Reference copy, core forced on --------------------------------------------------------------

vdd_ref  vdd_ref   0  {vdd}
xref     vdd_ref   0  nbias_ref  vref_ref  centaz_bias
.nodeset v(nbias_ref)=0.65 v(xref.pbias)=1.0

* ---- Ramped copies -------------------------------------------------------------------------------

vdd_fast vdd_fast  0  pwl(0 0 10u {vdd})
xfast    vdd_fast  0  nbias_fast vref_fast centaz_bias

vdd_slow vdd_slow  0  pwl(0 0 1m {vdd})
xslow    vdd_slow  0  nbias_slow vref_slow centaz_bias

.save v(vdd_fast) v(vdd_slow)
.save @m.xref.xmn1.msky130_fd_pr__nfet_01v8[id]
.save @m.xfast.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xslow.xmn1.msky130_fd_pr__nfet_01v8[id]

.control
op
* Carry the started current across as a string, because the op plot is left behind by tran.
let i_op = @m.xref.xmn1.msky130_fd_pr__nfet_01v8[id]
set i_on_text = "$&i_op"

tran 20n 1.05m 0 50n
let i_on = $i_on_text

* Crossing times come from vector arithmetic, not meas, so a band that is never left fails nothing.
let settle = 0
let failed = 0
let never = 1
let v_end = v(vdd_fast)[length(v(vdd_fast)) - 1]

foreach ramp 1 2
  if $ramp = 1
    let i_now = @m.xfast.xmn1.msky130_fd_pr__nfet_01v8[id]
    let v_now = v(vdd_fast)
  else
    let i_now = @m.xslow.xmn1.msky130_fd_pr__nfet_01v8[id]
    let v_now = v(vdd_slow)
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
end

if failed = 0
  let settle_us = settle * 1e6
  echo "settle_us = $&settle_us"
end
.endc

.end
