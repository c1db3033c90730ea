* Centaz decide bench
* ==================================================================================================
* decide.sp  Decisions at +/-3 mV after both history orders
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
* auto-zero pulls vrefl away, and at the hot crossings the first decisions took up to 400 ns.
vphi1   phi1s   0  pulse({vdd} 0 145n 1n 1n 54n 200n)
vphi1e  phi1es  0  pulse({vdd} 0 140n 1n 1n 59n 200n)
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
save v(out) v(outb) v(clk) v(vdd) i(vdd)

* sequence at each vcm: the +/-3 mV decisions follow 100 mV of the same sign and of the other sign
compose group values 0.1 0.003 (-0.1) 0.003 (-0.1) (-0.003) 0.1 (-0.003)
compose levels values 0.8 1.0 1.2

* warm-up cycle at -100 mV, not judged
alter vpos dc = -0.05
alter vneg dc = -0.05
stop when time > 201e-9
tran 1n 5001n

let cycles = 24
let period = 200e-9
let expected = vector(cycles) * 0
let toggled = vector(cycles) * 0
let wrong = 0
let previous = 0

let k = 0
while k lt cycles
  let now = length(time) - 1
  if k gt 0
    let decision = v(out)[now] gt v(vdd)[now] / 2
    let complement = v(outb)[now] gt v(vdd)[now] / 2
    let expected[k - 1] = group[(k - 1) % 8] gt 0
    if (decision ne expected[k - 1]) or (complement eq decision)
      let wrong = wrong + 1
      echo "wrong decision in cycle $&k"
    end
    if decision ne previous
      let toggled[k - 1] = 1
    end
    let previous = decision
  end
  let half = group[k % 8] / 2
  let level = levels[floor(k / 8)]
  alter vpos dc = $&half
  alter vneg dc = $&half
  alter vcm dc = $&level
  delete all
  let until = (k + 2) * period + 1e-9
  stop when time > $&until
  resume
  let k = k + 1
end

* last decision
let now = length(time) - 1
let decision = v(out)[now] gt v(vdd)[now] / 2
let complement = v(outb)[now] gt v(vdd)[now] / 2
let expected[cycles - 1] = group[(cycles - 1) % 8] gt 0
if (decision ne expected[cycles - 1]) or (complement eq decision)
  let wrong = wrong + 1
  echo "wrong decision in cycle $&cycles"
end
if decision ne previous
  let toggled[cycles - 1] = 1
end

* slowest delay, clk rising to out crossing, over the cycles where out moved
let half = v(vdd)[0] / 2
let slowest = 0
let k = 0
while k lt cycles
  if toggled[k] eq 1
    let edge = k + 2
    let tclk = 0
    let tout = 0
    meas tran tclk when v(clk)=$&half rise=$&edge
    meas tran tout when v(out)=$&half cross=1 td=$&tclk
    if tout - tclk gt slowest
      let slowest = tout - tclk
    end
  end
  let k = k + 1
end

meas tran iavg avg i(vdd) from=201n to=5001n
let idd = -iavg * 1e6
let delay = slowest * 1e9
echo "wrong = $&wrong"
echo "idd_ua = $&idd"
echo "delay_ns = $&delay"
.endc

.end
