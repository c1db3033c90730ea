* Centaz history bench
* ==================================================================================================
* history.sp  Trip point after large inputs of either sign
* ==================================================================================================

.include ../spice/centaz_channel.spice
.param vdd=1.8

* --------------------------------------------------------------------------------------------------
* Supplies and phases
* --------------------------------------------------------------------------------------------------

vdd     vdd     0  {vdd}
vss     vss     0  0

vphi1   phi1s   0  pulse(0 {vdd} 0    1n 1n 144n 200n)
vphi1e  phi1es  0  pulse(0 {vdd} 0    1n 1n 139n 200n)
vphi2   phi2s   0  pulse(0 {vdd} 150n 1n 1n 44n 200n)
vclk    clks    0  pulse(0 {vdd} 175n 1n 1n 22n 200n)
vchop   chops   0  dc 0
rphi1   phi1s   phi1   200
rphi1e  phi1es  phi1e  200
rphi2   phi2s   phi2   200
rclk    clks    clk    200
rchop   chops   chop   200

* --------------------------------------------------------------------------------------------------
* Inputs through 1 kohm
* --------------------------------------------------------------------------------------------------

vcm     vcms    0      dc 1.0
vpos    inps    vcms   dc 0
vneg    vcms    inns   dc 0
rinp    inps    inp    1k
rinn    inns    inn    1k
rvcm    vcms    vcm    1k

* --------------------------------------------------------------------------------------------------
* Channel and its load
* --------------------------------------------------------------------------------------------------

xdut    vdd vss inp inn vcm phi1 phi1e phi2 clk chop out outb  centaz_channel
xloadp  out  vss vss vdd vdd loadp  sky130_fd_sc_hd__inv_1
xloadn  outb vss vss vdd vdd loadn  sky130_fd_sc_hd__inv_1

.control
save v(out) v(vdd) v(xdut.gp) v(xdut.gn) v(xdut.xgain.gp0) v(xdut.xgain.gn0)

* --------------------------------------------------------------------------------------------------
* Plan of the searches
* --------------------------------------------------------------------------------------------------

* Every probe cycle follows a history cycle at +300 or -300 mV. Each search reads gp - gn 1 ns
* before clk at two probes 1 mV apart, takes the input where the line through them reaches the
* latch's own trip level, and confirms it with a decision 5 uV either side. A decision that
* disagrees hands over to a bracket of decisions closed at 10 uV. The trip level starts at zero
* and is taken from each search's line at the trip it found, because the drawn latch trips
* about 0.16 mV from zero at gp - gn, twice the confirming step. The first two searches are
* repeated under the same history.
compose histories values 0.3 (-0.3) 0.3 (-0.3)
let searches = 4
let trips = vector(searches) * 0
let period = 200e-9
let clock = @vclk[pulse]
let reading = clock[2] - 1e-9
let span = 1e-3
let confirm = 5e-6
let width = 10e-6
let budget = 12

* warm-up cycle at the first history, not judged
let half = histories[0] / 2
alter vpos dc = $&half
alter vneg dc = $&half
stop when time > 201e-9
tran 1n 20001n

let cycle = 1
let failed = 0
let estimate = 0
let confirmed = 0
let target = 0

* --------------------------------------------------------------------------------------------------
* Searches
* --------------------------------------------------------------------------------------------------

let search = 0
while (search lt searches) and (failed eq 0)
  let history = histories[search] / 2
  let count = 0
  let slope = 0
  let haslow = 0
  let hashigh = 0
  let low = 0
  let high = 0
  let step = width
  let closed = 0
  let sum = 0
  let probe = estimate - span / 2
  let first_probe = probe
  while closed eq 0

    * history cycle, then the probe cycle
    alter vpos dc = $&history
    alter vneg dc = $&history
    delete all
    let until = (cycle + 1) * period + 1e-9
    stop when time > $&until
    resume
    let cycle = cycle + 1
    let half = probe / 2
    alter vpos dc = $&half
    alter vneg dc = $&half
    delete all
    let until = (cycle + 1) * period + 1e-9
    stop when time > $&until
    resume
    let start = cycle * period
    let cycle = cycle + 1
    let count = count + 1

    * gp - gn before clk, and the decision held at the next phi1 edge
    let gap = v(xdut.gp) - v(xdut.gn)
    let at = start + reading
    let level = 1e9
    meas tran level find gap at=$&at
    if level gt 1e8
      echo "gp - gn not read in cycle $&cycle"
      let failed = 1
      let closed = 1
    end
    let now = length(time) - 1
    let decision = v(out)[now] gt v(vdd)[now] / 2
    if decision eq 1
      if (hashigh eq 0) or (probe lt high)
        let high = probe
      end
      let hashigh = 1
    else
      if (haslow eq 0) or (probe gt low)
        let low = probe
      end
      let haslow = 1
    end

    * two probes a span apart give the line, two more confirm its zero
    if closed eq 0
      if count eq 1
        let first = level
        let probe = probe + span
      else
        if count eq 2
          let slope = (level - first) / span
          let zero = probe - (level - target) / slope
          let probe = zero - confirm
        else
          if count le 4
            let sum = sum + probe - (level - target) / slope
          end
          if (count eq 3) and (decision eq 0)
            let probe = zero + confirm
          else
            if (haslow eq 1) and (hashigh eq 1) and (high - low le 2 * confirm + 1e-12)
              let closed = 1
              if count eq 4
                let trips[search] = sum / 2
                let confirmed = confirmed + 1
              else
                let trips[search] = (low + high) / 2
              end
            else
              if (haslow eq 1) and (hashigh eq 1)
                let probe = (low + high) / 2
              else
                if hashigh eq 1
                  let probe = high - step
                else
                  let probe = low + step
                end
                let step = step * 2
              end
            end
          end
        end
      end
    end
    if (closed eq 0) and (count ge budget)
      echo "history search did not close in search $&search"
      let closed = 1
      let failed = 1
    end
  end
  let estimate = trips[search]
  if failed eq 0
    let target = first + slope * (estimate - first_probe)
  end
  let search = search + 1
end

* --------------------------------------------------------------------------------------------------
* What gp0 keeps of the previous cycle
* --------------------------------------------------------------------------------------------------

* gp0 - gn0 1 ns before phi1 falls, when the second storage takes it, in the cycle after a
* history cycle, less its value after quiet cycles at the trip. A quiet cycle after two quiet
* ones must read under 0.1 mV of that value.
compose sequence values 0 0 0 0.3 0 (-0.3) 0 0 0
compose readings values 0 0 1 0 1 0 1 0 1
let memory = vector(4) * 0
let taken = 0
let sampling = @vphi1[pulse]
let before_release = sampling[2] + sampling[3] + sampling[5] - 1e-9
let gain_out = v(xdut.xgain.gp0) - v(xdut.xgain.gn0)
let k = 0
while (k lt length(sequence)) and (failed eq 0)
  let half = (sequence[k] + estimate * (sequence[k] eq 0)) / 2
  alter vpos dc = $&half
  alter vneg dc = $&half
  delete all
  let until = (cycle + 1) * period + 1e-9
  stop when time > $&until
  resume
  if readings[k] eq 1
    let gain_out = v(xdut.xgain.gp0) - v(xdut.xgain.gn0)
    let at = cycle * period + before_release
    let level = 1e9
    meas tran level find gain_out at=$&at
    if level gt 1e8
      echo "gp0 - gn0 not read in cycle $&cycle"
      let failed = 1
    else
      let memory[taken] = level
      let taken = taken + 1
    end
  end
  let cycle = cycle + 1
  let k = k + 1
end

let memory = (memory - memory[0]) * 1e3
let memory_positive = memory[1]
let memory_negative = memory[2]
let memory_quiet = memory[3]
if (failed eq 0) and (abs(memory_quiet) ge 0.1)
  echo "gp0 after a quiet cycle moved by $&memory_quiet mV, past its 0.1 mV known answer"
  let failed = 1
end

* --------------------------------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------------------------------

if failed eq 0
  let trips = trips * 1e3
  let after_positive = trips[0]
  let after_negative = trips[1]
  let shift = trips[0] - trips[1]
  let repeat = abs(trips[0] - trips[2])
  if abs(trips[1] - trips[3]) gt repeat
    let repeat = abs(trips[1] - trips[3])
  end
  echo "trip_after_positive_mv = $&after_positive"
  echo "trip_after_negative_mv = $&after_negative"
  echo "history_shift_mv = $&shift"
  echo "repeat_mv = $&repeat"
  echo "confirmed_searches = $&confirmed"
  echo "gp0_after_positive_mv = $&memory_positive"
  echo "gp0_after_negative_mv = $&memory_negative"
  echo "gp0_after_quiet_mv = $&memory_quiet"
  echo "history_cycles = $&cycle"
end
.endc

.end
