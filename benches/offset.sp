* Centaz offset bench
* ==================================================================================================
* offset.sp  Residual offset after auto-zero by decision search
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
* chop rises with a 1 ns edge at chop_on and falls at chop_off, both set by the search inside phi1
vchopon   chop_on   0  dc 1
vchopoff  chop_off  0  dc 1
bchop     chops     0  v = {vdd} * min(1, max(0, (time - v(chop_on)) * 1e9)) * (1 - min(1, max(0, (time - v(chop_off)) * 1e9)))
rphi1   phi1s   phi1   200
rphi1e  phi1es  phi1e  200
rphi2   phi2s   phi2   200
rclk    clks    clk    200
rchop   chops   chop   200

* --------------------------------------------------------------------------------------------------
* Inputs through 1 kohm
* --------------------------------------------------------------------------------------------------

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

* Storage plates start about 100 mV either side of vref, so the first auto-zero has to settle.
.ic v(xdut.op)=1.05 v(xdut.on)=0.85

.control
save v(out) v(vdd) v(chop) v(xdut.op) v(xdut.on) v(xdut.gp) v(xdut.gn)

* --------------------------------------------------------------------------------------------------
* Settling cycle
* --------------------------------------------------------------------------------------------------

stop when time > 201e-9
tran 1n 12001n

let period = 200e-9

* instants of each cycle from the phase sources: 0.5 ns before the storage switches and the
* input gates open, and 1 ns before clk rises
let storage = @vphi1e[pulse]
let sampling = @vphi1[pulse]
let clock = @vclk[pulse]
let before_open = storage[2] + storage[3] + storage[5] - 0.5e-9
let before_input = sampling[2] + sampling[3] + sampling[5] - 0.5e-9
let before_clock = clock[2] - 1e-9
let after_release = sampling[2] + sampling[3] + sampling[5] + sampling[4] + 1e-9
* Searches at vcm 0.8, 1.0 and 1.2 V in the straight state, then at 1.0 V in the crossed state.
* The two at 1.0 V close to 0.01 mV and give the chopped offset.
compose levels values 0.8 1.0 1.2 1.0
compose crossed values 0 0 0 1
compose widths values 0.1e-3 0.01e-3 0.1e-3 0.01e-3
compose steps values 0.4e-3 0.05e-3 0.05e-3 0.05e-3
let budget = 12
let trips = vector(4) * 0
let spent = 0

* --------------------------------------------------------------------------------------------------
* Search at each vcm and chop state
* --------------------------------------------------------------------------------------------------

* Each probe is one cycle. The bracket [low, high] closes on the input where the decision turns
* to 1, widening by doubling steps from the start and then halving to the level's width. In the
* crossed state each decision is out XOR chop, and the trip stays in inp - inn as found.
let level = 0
let probe = 0
let cycle = 1
let failed = 0
while level lt 4
  let count = 0
  let haslow = 0
  let hashigh = 0
  let low = 0
  let high = 0
  let step = steps[level]
  let width = widths[level]
  let vcmnow = levels[level]
  alter vcm dc = $&vcmnow
  if crossed[level] eq 1
    let probe = -trips[1]
    let rise = cycle * period + 20e-9
    alter vchopon dc = $&rise
  end
  let closed = 0
  while closed eq 0
    let half = probe / 2
    alter vpos dc = $&half
    alter vneg dc = $&half
    delete all
    let until = (cycle + 1) * period + 1e-9
    stop when time > $&until
    resume
    let cycle = cycle + 1
    let count = count + 1
    let now = length(time) - 1
    let decision = (v(out)[now] gt v(vdd)[now] / 2) ne (v(chop)[now] gt v(vdd)[now] / 2)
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
    if (haslow eq 1) and (hashigh eq 1)
      if high - low le width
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
      let closed = 1
      let failed = 1
    end
  end
  if failed eq 1
    echo "offset search did not close at vcm = $&vcmnow"
    let level = 4
  else
    let trips[level] = (low + high) / 2
    let probe = trips[level]
    let spent = spent + count
    let level = level + 1
  end
end

* chop falls again 20 ns into the next cycle, so the gain cycles run straight
let fall = cycle * period + 20e-9
alter vchopoff dc = $&fall

* --------------------------------------------------------------------------------------------------
* Gain to the storage nodes and switch injection
* --------------------------------------------------------------------------------------------------

* Two more cycles at +/-5 mV. The plates' swing from the end of auto-zero to the decision, over
* the 10 mV between them, gives the gain from the input to op/on with the offsets cancelled, and
* the swing of gp - gn the gain to the latch's input, both 1 ns before clk. The plates' step
* while phi1e opens and phi1 still holds the input, divided by that gain, is the storage
* switches' injection referred to the input.
let swings = vector(2) * 0
let latch_swings = vector(2) * 0
let side = 0
while (side lt 2) and (failed eq 0)
  let half = 2.5e-3 * (1 - 2 * side)
  alter vpos dc = $&half
  alter vneg dc = $&half
  delete all
  let until = (cycle + 1) * period + 1e-9
  stop when time > $&until
  resume
  let plates = v(xdut.op) - v(xdut.on)
  let start = cycle * period
  let held = start + before_input
  let decided = start + before_clock
  let before = start + before_open
  let plate_held = 0
  let plate_decided = 0
  let plate_before = 0
  meas tran plate_held find plates at=$&held
  meas tran plate_decided find plates at=$&decided
  meas tran plate_before find plates at=$&before
  let swings[side] = plate_decided - plate_held
  let step_out = plate_held - plate_before
  let latch_in = v(xdut.gp) - v(xdut.gn)
  let latch_held = 0
  let latch_decided = 0
  meas tran latch_held find latch_in at=$&held
  meas tran latch_decided find latch_in at=$&decided
  let latch_swings[side] = latch_decided - latch_held
  let cycle = cycle + 1
  let side = side + 1
end

* --------------------------------------------------------------------------------------------------
* Budget in this sample
* --------------------------------------------------------------------------------------------------

* One more straight cycle at vcm 1.0 V with the input at the trip found there. 1 ns before clk
* gp - gn is the latch's own trip level. op - on, less what it held when the second storage
* opened and less that trip level and the second storage's step referred back through the gain
* stage, is what the gain stage adds. The steps of op - on at the opening of phi1e and of gp - gn
* at the opening of phi1 are the two storages' injections. Each is referred to the input by the
* gains of the cycles above, and the rest is what the trip holds beyond the four.
let budget_read = 0
if failed eq 0
  let half = trips[1] / 2
  alter vpos dc = $&half
  alter vneg dc = $&half
  delete all
  let until = (cycle + 1) * period + 1e-9
  stop when time > $&until
  resume
  let plates = v(xdut.op) - v(xdut.on)
  let latch_in = v(xdut.gp) - v(xdut.gn)
  let start = cycle * period
  let held = start + before_input
  let decided = start + before_clock
  let before = start + before_open
  let trip_plates = 1e9
  let trip_latch = 1e9
  let trip_held = 1e9
  let trip_before = 1e9
  let release_before = 1e9
  let release_after = 1e9
  let released = start + after_release
  meas tran release_before find latch_in at=$&held
  meas tran release_after find latch_in at=$&released
  meas tran trip_plates find plates at=$&decided
  meas tran trip_latch find latch_in at=$&decided
  meas tran trip_held find plates at=$&held
  meas tran trip_before find plates at=$&before
  let cycle = cycle + 1
  let unread = (trip_plates gt 1e8) or (trip_latch gt 1e8) or (trip_held gt 1e8) or (trip_before gt 1e8)
  if unread or (release_before gt 1e8) or (release_after gt 1e8)
    echo "budget cycle not read"
  else
    let budget_read = 1
  end
end

* --------------------------------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------------------------------

let plates = v(xdut.op) - v(xdut.on)
let first_end = before_open
let second_end = period + before_open
let first = 1e9
let second = 1e9
meas tran first find plates at=$&first_end
meas tran second find plates at=$&second_end
if (first gt 1e8) or (second gt 1e8)
  echo "settling error not read"
else
  let settle = abs(first - second) * 1e3
  echo "settle_mv = $&settle"
end
if failed eq 0
  let trips = trips * 1e3
  let worst = trips[0]
  if abs(trips[1]) gt abs(worst)
    let worst = trips[1]
  end
  if abs(trips[2]) gt abs(worst)
    let worst = trips[2]
  end
  let straight = vector(3)
  let straight[0] = trips[0]
  let straight[1] = trips[1]
  let straight[2] = trips[2]
  let shift = vecmax(straight) - vecmin(straight)
  let chopped = (trips[1] + trips[3]) / 2
  let chop_half = (trips[3] - trips[1]) / 2
  let crossedcm = trips[3]
  let lowcm = trips[0]
  let midcm = trips[1]
  let highcm = trips[2]
  echo "offset_0v8_mv = $&lowcm"
  echo "offset_1v0_mv = $&midcm"
  echo "offset_1v2_mv = $&highcm"
  echo "residual_mv = $&worst"
  echo "cm_shift_mv = $&shift"
  echo "crossed_1v0_mv = $&crossedcm"
  echo "chop_offset_mv = $&chopped"
  echo "chop_half_difference_mv = $&chop_half"
  echo "search_cycles = $&spent"
  let a1k = (swings[0] - swings[1]) / 10e-3
  let injection = step_out / a1k * 1e3
  echo "a1k = $&a1k"
  echo "injection_mv = $&injection"
  if budget_read eq 1
    let gain_latch = (latch_swings[0] - latch_swings[1]) / 10e-3
    let release = release_after - release_before
    let budget_latch = trip_latch / gain_latch * 1e3
    let budget_gain = ((trip_plates - trip_held) / a1k - (trip_latch - release) / gain_latch) * 1e3
    let budget_injection = -(trip_held - trip_before) / a1k * 1e3
    let budget_injection2 = -release / gain_latch * 1e3
    let budget_rest = trips[1] - budget_latch - budget_gain - budget_injection - budget_injection2
    echo "gain_latch = $&gain_latch"
    echo "budget_trip_mv = $&midcm"
    echo "budget_latch_mv = $&budget_latch"
    echo "budget_gain_mv = $&budget_gain"
    echo "budget_injection_mv = $&budget_injection"
    echo "budget_injection2_mv = $&budget_injection2"
    echo "budget_rest_mv = $&budget_rest"
  end
end
.endc

.end
