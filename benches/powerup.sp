* Centaz power-up bench
* ==================================================================================================
* powerup.sp  First correct decision after a supply step
* ==================================================================================================

.include ../spice/centaz_channel.spice
.param vdd=1.8

* --------------------------------------------------------------------------------------------------
* Supply step and phases
* --------------------------------------------------------------------------------------------------

* vdd rises in 100 ns while the phases already run; the latch cannot decide until vrefl is up.
bvdd    vdd     0  v = {vdd} * min(1, time / 100n)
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

* +3 mV in even cycles and -3 mV in odd ones, changed while phi1 is high
vcm     vcms    0      dc 1.0
vpos    inps    vcms   pulse(1.5m (-1.5m) 200n 1n 1n 199n 400n)
vneg    vcms    inns   pulse(1.5m (-1.5m) 200n 1n 1n 199n 400n)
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
save v(out) v(outb) v(vdd) v(xdut.vrefl)
let cycles = 16
let period = 200e-9
let stop_at = (cycles + 1) * period
tran 1n $&stop_at

* --------------------------------------------------------------------------------------------------
* Decisions, read 1 ns after the next phi1 edge
* --------------------------------------------------------------------------------------------------

let last_wrong = -1
let k = 0
while k lt cycles
  let at = (k + 1) * period + 1e-9
  let level = 1e9
  let other = 1e9
  let supply = 1e9
  meas tran level find v(out) at=$&at
  meas tran other find v(outb) at=$&at
  meas tran supply find v(vdd) at=$&at
  let decision = level gt supply / 2
  let complement = other gt supply / 2
  let expected = (k % 2) eq 0
  if (decision ne expected) or (complement eq decision)
    let last_wrong = k
  end
  let k = k + 1
end

* --------------------------------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------------------------------

* the first correct decision is the clk edge of the cycle after the last wrong one
let t_95 = 0.95 * 100e-9
let clock = @vclk[pulse]
let vrefl_end = v(xdut.vrefl)[length(time) - 1]
if last_wrong ge cycles - 4
  echo "no run of four correct decisions by the end of $&cycles cycles"
else
  let first = (last_wrong + 1) * period + clock[2]
  let first_us = (first - t_95) * 1e6
  let correct = cycles - last_wrong - 1
  echo "first_correct_us = $&first_us"
  echo "correct_decisions = $&correct"
  echo "vrefl_end_v = $&vrefl_end"
end
.endc

.end
