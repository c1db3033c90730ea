* Centaz chop bench
* ==================================================================================================
* chop.sp  Demodulated decisions with chop toggling every cycle
* ==================================================================================================

.include ../spice/centaz_channel.spice
.param vdd=1.8

* --------------------------------------------------------------------------------------------------
* Supplies and phases
* --------------------------------------------------------------------------------------------------

vdd     vdd     0  {vdd}
vss     vss     0  0

* phi1 and phi1e start high, so that the operating point is the auto-zero state with both
* storages' plates tied to their references. From a start with the plates floating, their first
* auto-zero pulls vrefl away, and at the hot crossings the third decision still came out wrong.
vphi1   phi1s   0  pulse({vdd} 0 145n 1n 1n 54n 200n)
vphi1e  phi1es  0  pulse({vdd} 0 140n 1n 1n 59n 200n)
vphi2   phi2s   0  pulse(0 {vdd} 150n 1n 1n 44n  200n)
vclk    clks    0  pulse(0 {vdd} 175n 1n 1n 22n  200n)
rphi1   phi1s   phi1   200
rphi1e  phi1es  phi1e  200
rphi2   phi2s   phi2   200
rclk    clks    clk    200

* chop moves 50 ns into each cycle, inside phi1: high in cycles 0, 2, 4 and low in cycles 1, 3, 5
vchop   chops   0  pulse({vdd} 0 250n 1n 1n 199n 400n)
rchop   chops   chop   200

* --------------------------------------------------------------------------------------------------
* Inputs through 1 kohm
* --------------------------------------------------------------------------------------------------

* vpos and vneg each carry half the difference, so inp - inn = 2 * vpos about vcm.
vcm     vcms    0      dc 0.8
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
save v(out) v(outb) v(chop) v(vdd) v(xdut.gp) v(xdut.gn)

* sequence at each vcm: the +/-3 mV decisions follow 100 mV of the same sign and of the other sign
compose group values 0.1 0.003 (-0.1) 0.003 (-0.1) (-0.003) 0.1 (-0.003)
compose levels values 0.8 1.0 1.2

* Two runs of a warm-up cycle and 24 decisions back to back. Each run is 25 cycles long, so the
* second meets every input of the first in the other chop state.
let runs = 2
let span = 25
let cycles = runs * span
let period = 200e-9
let input = vector(cycles) * 0
let vcmlevel = vector(cycles) * 0 + 0.8
let judged = vector(cycles) * 0
let k = 0
while k lt cycles
  let step = k % span
  if step eq 0
    let input[k] = -0.1
  else
    let input[k] = group[(step - 1) % 8]
    let vcmlevel[k] = levels[floor((step - 1) / 8)]
    let judged[k] = 1
  end
  let k = k + 1
end

* warm-up cycle at -100 mV
alter vpos dc = -0.05
alter vneg dc = -0.05
stop when time > 201e-9
tran 1n 10001n

* A decision counts as wrong too when chop is not in its scheduled state, so that a stuck chop
* cannot leave both runs in one state.
let chopped = vector(cycles) * 0
let wrong = 0

let k = 1
while k le cycles
  let now = length(time) - 1
  let decision = v(out)[now] gt v(vdd)[now] / 2
  let complement = v(outb)[now] gt v(vdd)[now] / 2
  let chopped[k - 1] = v(chop)[now] gt v(vdd)[now] / 2
  if judged[k - 1] eq 1
    let cycle = k - 1
    let state = chopped[k - 1]
    let demodulated = decision ne state
    let expected = input[k - 1] gt 0
    if (demodulated ne expected) or (complement eq decision) or (state ne k % 2)
      let wrong = wrong + 1
      echo "wrong decision in cycle $&cycle, chop $&state"
    end
  end
  if k lt cycles
    let half = input[k] / 2
    let level = vcmlevel[k]
    alter vpos dc = $&half
    alter vneg dc = $&half
    alter vcm dc = $&level
    delete all
    let until = (k + 1) * period + 1e-9
    stop when time > $&until
    resume
  end
  let k = k + 1
end

* smallest demodulated gap at the latch input, 1 ns before clk rises, over the 3 mV decisions
* meas would print every reading as a figure, so the gap is interpolated here between the two
* time points around the instant, which is taken from the clock source.
let gapwave = v(xdut.gp) - v(xdut.gn)
let clock = @vclk[pulse]
let before_clock = clock[2] - 1e-9
let gap_straight = 1e3
let gap_crossed = 1e3
let k = 0
while k lt cycles
  if (judged[k] eq 1) and (abs(input[k]) lt 0.01)
    let at = k * period + before_clock
    let earlier = time le at
    let i = floor(mean(earlier) * length(earlier) - 0.5)
    let share = (at - time[i]) / (time[i + 1] - time[i])
    let sense = (1 - 2 * chopped[k]) * (2 * (input[k] gt 0) - 1)
    let gap = (gapwave[i] + share * (gapwave[i + 1] - gapwave[i])) * sense * 1e3
    if (chopped[k] eq 0) and (gap lt gap_straight)
      let gap_straight = gap
    end
    if (chopped[k] eq 1) and (gap lt gap_crossed)
      let gap_crossed = gap
    end
  end
  let k = k + 1
end

echo "wrong = $&wrong"
echo "gap_straight_mv = $&gap_straight"
echo "gap_crossed_mv = $&gap_crossed"
.endc

.end
