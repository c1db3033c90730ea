Centaz gains ahead of the latch
* ==================================================================================================
* gains.sp  Gain from the input to op/on and to gp/gn at decision time
* ==================================================================================================

.include ../../spice/centaz_preamp.spice
.include ../../spice/centaz_gain.spice
.include ../../spice/centaz_latch.spice
.include ../../spice/centaz_bias.spice
.param vdd=1.8

* --------------------------------------------------------------------------------------------------
* Supply, bias and phases
* --------------------------------------------------------------------------------------------------

vdd     vdd     0  {vdd}
vss     vss     0  0
xbias   vdd vss nbias vref  centaz_bias

vphi1e  phi1es  0  pulse(0 {vdd} 0    1n 1n 84n 200n)
vclk    clks    0  pulse(0 {vdd} 175n 1n 1n 22n 200n)
rphi1e  phi1es  phi1e  200
rclk    clks    clk    200

* --------------------------------------------------------------------------------------------------
* Input steps at the start of each comparison phase
* --------------------------------------------------------------------------------------------------

* The difference is zero while the storage switches are closed, then +1 mV in the second cycle
* and -1 mV in the third, so the injection of the opening switches cancels in the difference.
vcm     cm      0      dc 1.0
vdiff   diff    0      pwl(0 0 295n 0 296n 1m 390n 1m 391n 0 495n 0 496n -1m 600n -1m)
eap     apx     cm     diff  0   0.5
ean     anx     cm     diff  0  -0.5
rap     apx     ap     1k
ran     anx     an     1k

* --------------------------------------------------------------------------------------------------
* Preamplifier, gain stage and latch as its load
* --------------------------------------------------------------------------------------------------

xpre    vdd vss ap an nbias vref phi1e dp dn op on  centaz_preamp
xgain   vdd vss op on nbias gp gn                   centaz_gain
xlatch  vdd vss gp gn clk out outb                  centaz_latch

.control
save v(op) v(on) v(gp) v(gn)
tran 0.2n 600n

* Held at 94 ns into each cycle (switches open, input not yet stepped) and at 174 ns (clk rises
* at 175 ns).
let stored = vector(4) * 0
let latched = vector(4) * 0
compose instants values 294n 374n 494n 574n
let k = 0
while k lt 4
  let at = instants[k]
  let seen = 0
  meas tran seen find v(op) at=$&at
  let stored[k] = seen
  meas tran seen find v(on) at=$&at
  let stored[k] = stored[k] - seen
  meas tran seen find v(gp) at=$&at
  let latched[k] = seen
  meas tran seen find v(gn) at=$&at
  let latched[k] = latched[k] - seen
  let k = k + 1
end

let a1k = ((stored[1] - stored[0]) - (stored[3] - stored[2])) / 2e-3
let ahead = ((latched[1] - latched[0]) - (latched[3] - latched[2])) / 2e-3
echo "a1k = $&a1k"
echo "latch_gain = $&ahead"
.endc

.end
