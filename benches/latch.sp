Centaz latch bench
* ==================================================================================================
* latch.sp  StrongARM offset, hysteresis and delay, driven by the gain stage
* ==================================================================================================

.include ../spice/centaz_gain.spice
.include ../spice/centaz_latch.spice
.include ../spice/centaz_bias.spice
.param vdd=1.8

* --------------------------------------------------------------------------------------------------
* Supplies, bias and phases
* --------------------------------------------------------------------------------------------------

* The latch has a supply source of its own, so that its current is read apart.
vdd     vdd     0  {vdd}
vddl    vddl    0  {vdd}
vss     vss     0  0
xbias   vdd vss nbias vref vrefl  centaz_bias

vphi1   phi1s   0  pulse(0 {vdd} 0    1n 1n 144n 200n)
vclk    clks    0  pulse(0 {vdd} 175n 1n 1n 22n  200n)
rphi1   phi1s   phi1   200
rclk    clks    clk    200

* --------------------------------------------------------------------------------------------------
* Gain stage inputs about vref
* --------------------------------------------------------------------------------------------------

* vpos and vneg each hold half of a level of op - on through the whole period, which the second
* storage takes up while phi1 is high. The step that reaches the latch is vstep, applied by bpos
* and bneg only while the phase source is high, from 150 ns until clk ends.
eref    opcm    0      vref  0  1
vpos    oplevel opcm   dc 0
vneg    opcm    onlevel dc 0
vphase  phase   0      pulse(0 1 150n 1n 1n 47n 200n)
vstep   amplitude 0    dc 0
bpos    ops     oplevel v = v(phase) * v(amplitude) / 2
bneg    onlevel ons     v = v(phase) * v(amplitude) / 2
rop     ops     op     1k
ron     ons     on     1k

xgain   vdd  vss op on nbias vrefl phi1 gp gn  centaz_gain
xlatch  vddl vss gp gn clk out outb  centaz_latch
xloadp  out  vss vss vdd vdd loadp  sky130_fd_sc_hd__inv_1
xloadn  outb vss vss vdd vdd loadn  sky130_fd_sc_hd__inv_1

.control
save v(out) v(clk) v(vdd) v(gp) v(gn) i(vddl)

* --------------------------------------------------------------------------------------------------
* Plan
* --------------------------------------------------------------------------------------------------

* One probe is one period. Stages, in order:
*   0  gain: steps of +2 and -2 mV, read as gp - gn 1 ns before clk
*   1  known answer: a 10 mV level held through phi1, two periods with it and two without
*   2  offset: trip point with no history
*   3  trip point, each probe after a period at +50 mV at gp - gn
*   4  trip point, each probe after a period at -50 mV
*   5  delay: 0.1 mV to set out high, then -/+ 1, 3, 10 and 100 mV about the trip
* A search closes on a bracket of 10 uV at gp - gn.
let period = 200e-9
let clock = @vclk[pulse]
let reading = clock[2] - 1e-9
let lag = 0.6e-9
let gain_step = 2e-3
let known_level = 10e-3
let history_level = 50e-3
let bracket_limit = 10e-6
let budget = 24

let stage = 0
let part = 0
let failed = 0
let known_failed = 0
let gain = 0
let centre = 0
let plus = 0
let estimate = 0
let low = 0
let high = 0
let inlow = 0
let inhigh = 0
let haslow = 0
let hashigh = 0
let step = 0
let probe = 0
let count = 0
let trips = vector(3) * 0
let brackets = vector(3) * 0
let counts = vector(3) * 0
compose levels values 0.1e-3 1e-3 3e-3 10e-3 100e-3
let rises = vector(5) * 0
let falls = vector(5) * 0
let shares = vector(2) * 0
let level_index = 0
let sign_index = 0
let drawn = 0

* warm-up period, not judged. The time step is bounded at 1 ns: a bound of 0.05 ns took five
* times the CPU and moved no figure by more than 1%.
stop when time > 201e-9
tran 0.1n 100001n 0 1n
let cycle = 1

* --------------------------------------------------------------------------------------------------
* Periods
* --------------------------------------------------------------------------------------------------

while stage lt 6

  * ---- what this period applies ----
  let level = 0
  let x = 0
  let judged = 1
  if stage eq 0
    let x = gain_step
    if part eq 1
      let x = -gain_step
    end
  end
  if stage eq 1
    if part lt 2
      let level = known_level
    end
    if (part eq 0) or (part eq 2)
      let judged = 0
    end
  end
  if stage eq 2
    let x = probe
  end
  if (stage eq 3) or (stage eq 4)
    let x = probe
    if part eq 0
      let judged = 0
      let x = estimate + history_level / gain
      if stage eq 4
        let x = estimate - history_level / gain
      end
    end
  end
  if stage eq 5
    let overdrive = levels[level_index]
    if (sign_index eq 0) and (level_index gt 0)
      let overdrive = -overdrive
    end
    let x = estimate + overdrive / gain
  end

  * ---- one period ----
  let half = level / 2
  alter vpos dc = $&half
  alter vneg dc = $&half
  alter vstep dc = $&x
  delete all
  let until = (cycle + 1) * period + 1e-9
  stop when time > $&until
  resume
  let start = cycle * period
  let cycle = cycle + 1

  * gp - gn before clk and just after it, and the decision held at the next phi1 edge
  let gap = v(gp) - v(gn)
  let at = start + reading
  let before = 1e9
  meas tran before find gap at=$&at
  if before gt 1e8
    echo "gp - gn not read in period $&cycle"
    let failed = 1
    let stage = 6
  end
  let edge = start + clock[2] - 5e-9
  let half_supply = v(vdd)[0] / 2
  let tclk = 0
  meas tran tclk when v(clk)=$&half_supply rise=1 td=$&edge
  let at = tclk + lag
  let after = 0
  meas tran after find gap at=$&at
  let now = length(time) - 1
  let decision = v(out)[now] gt v(vdd)[now] / 2

  * ---- stage 0: gain ----
  if stage eq 0
    if part eq 0
      let plus = before
      let part = 1
    else
      let gain = (plus - before) / (2 * gain_step)
      let centre = (plus + before) / 2
      let estimate = -centre / gain
      let stage = 1
      let part = 0
    end
  else

  * ---- stage 1: known answer ----
  if stage eq 1
    if part eq 1
      let with_level = before
    end
    if part eq 3
      let known = abs(with_level - before) * 1e3
      if known ge 0.5
        echo "known answer failed: a 10 mV level held through phi1 moved gp - gn by $&known mV"
        let known_failed = 1
        let stage = 6
      else
        let stage = 2
        let part = 0
        let probe = estimate
        let step = 0.5e-3 / gain
        let haslow = 0
        let hashigh = 0
        let count = 0
      end
    else
      let part = part + 1
    end
  else

  * ---- stages 2 to 4: trip searches ----
  if stage lt 5
    if judged eq 0
      let part = 1
    else
      let count = count + 1
      if decision eq 1
        if (hashigh eq 0) or (probe lt high)
          let high = probe
          let inhigh = before
        end
        let hashigh = 1
      else
        if (haslow eq 0) or (probe gt low)
          let low = probe
          let inlow = before
        end
        let haslow = 1
      end
      let closed = 0
      if (haslow eq 1) and (hashigh eq 1)
        if inhigh - inlow le bracket_limit
          let closed = 1
        else
          let probe = (low + high) / 2
        end
      else
        if hashigh eq 1
          let probe = high - step
        else
          let probe = low + step
        end
        let step = step * 2
      end
      if (closed eq 0) and (count ge budget)
        echo "trip search $&stage did not close"
        let failed = 1
        let stage = 6
      end
      if closed eq 1
        let index = stage - 2
        let trips[index] = (inlow + inhigh) / 2 * 1e3
        let brackets[index] = (inhigh - inlow) * 1e3
        let counts[index] = count
        if stage eq 2
          let estimate = (low + high) / 2
        end
        let stage = stage + 1
        let probe = estimate - 0.5 * bracket_limit / gain
        let step = bracket_limit / gain
        let haslow = 0
        let hashigh = 0
        let count = 0
        if stage eq 5
          let level_index = 0
          let sign_index = 0
        end
      end
      if stage lt 5
        let part = 0
        if stage eq 2
          let part = 1
        end
      end
    end
  else

  * ---- stage 5: delay against overdrive, and the share of gp - gn that the pair sees ----
    if level_index gt 0
      let tout = 0
      meas tran tout when v(out)=$&half_supply cross=1 td=$&tclk
      if sign_index eq 0
        let falls[level_index] = (tout - tclk) * 1e9
      else
        let rises[level_index] = (tout - tclk) * 1e9
      end
    end
    if level_index eq 3
      if sign_index eq 0
        let before_low = before
        let after_low = after
      else
        let share = (after - after_low) / (before - before_low)
      end
    end
    let sign_index = sign_index + 1
    if (sign_index eq 2) or (level_index eq 0)
      let sign_index = 0
      let level_index = level_index + 1
    end
    if level_index eq 5
      let stage = 6
      let from = start - period
      let supply = 0
      meas tran supply avg i(vddl) from=$&from to=$&until
      let supply = -supply * 1e6
    end
  end
  end
  end
end

* --------------------------------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------------------------------

if (failed eq 0) and (known_failed eq 0)
  let offset = trips[0]
  let bracket = brackets[0]
  let cycles = counts[0]
  let hysteresis = trips[1] - trips[2]
  let delay_1mv = (rises[1] + falls[1]) / 2
  let delay_3mv = (rises[2] + falls[2]) / 2
  let delay_10mv = (rises[3] + falls[3]) / 2
  let delay_100mv = (rises[4] + falls[4]) / 2
  echo "gain = $&gain"
  echo "known_answer_mv = $&known"
  echo "offset_mv = $&offset"
  echo "bracket_mv = $&bracket"
  echo "search_cycles = $&cycles"
  echo "hysteresis_mv = $&hysteresis"
  echo "delay_1mv_ns = $&delay_1mv"
  echo "delay_3mv_ns = $&delay_3mv"
  echo "delay_10mv_ns = $&delay_10mv"
  echo "delay_100mv_ns = $&delay_100mv"
  echo "share = $&share"
  echo "supply_ua = $&supply"
end
.endc

.end
