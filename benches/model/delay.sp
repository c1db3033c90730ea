Centaz channel delay at 1 mV
* ==================================================================================================
* delay.sp  Whole channel on transistors at 1 mV of overdrive
* ==================================================================================================

.include ../../spice/centaz_channel.spice
.param vdd=1.8

* --------------------------------------------------------------------------------------------------
* Supplies and phases
* --------------------------------------------------------------------------------------------------

vdd     vdd     0  {vdd}
vss     vss     0  0

* phi1 and phi1e start high, so that the operating point is the auto-zero state with both
* storages' plates tied to their references. From a start with the plates floating, their first
* auto-zero pulls vrefl away, and the 1 mV decisions take about three cycles to settle.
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
* Inputs through 1 kohm, -1, +1, -1, +1 mV
* --------------------------------------------------------------------------------------------------

* vpos and vneg each carry half the difference, so inp - inn = 2 * vpos about vcm.
vcm     vcms    0      dc 1.0
vpos    inps    vcms   pwl(0 -0.5m 199n -0.5m 200n 0.5m 399n 0.5m 400n -0.5m 599n -0.5m 600n 0.5m)
vneg    vcms    inns   pwl(0 -0.5m 199n -0.5m 200n 0.5m 399n 0.5m 400n -0.5m 599n -0.5m 600n 0.5m)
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
save v(out) v(clk) v(vdd)
tran 0.1n 800n

* clk rising to out crossing half the supply, after each change of sign
let half = v(vdd)[0] / 2
let delays = vector(3) * 0
let clock = @vclk[pulse]
let k = 0
while k lt 3
  let edge = (k + 1) * clock[6] + clock[2] - 5e-9
  let tclk = 0
  let tout = 0
  meas tran tclk when v(clk)=$&half rise=1 td=$&edge
  meas tran tout when v(out)=$&half cross=1 td=$&tclk
  let delays[k] = (tout - tclk) * 1e9
  let k = k + 1
end

let rise_ns = (delays[0] + delays[2]) / 2
let fall_ns = delays[1]
let channel_ns = (rise_ns + fall_ns) / 2
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "channel_delay_ns = $&channel_ns"
.endc

.end
