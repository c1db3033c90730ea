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
xbias   vdd vss nbias vref vrefl  centaz_bias

vphi1   phi1s   0  pulse(0 {vdd} 0    1n 1n 144n 200n)
vphi1e  phi1es  0  pulse(0 {vdd} 0    1n 1n 139n 200n)
vphi2   phi2s   0  pulse(0 {vdd} 150n 1n 1n 44n 200n)
vclk    clks    0  pulse(0 {vdd} 175n 1n 1n 22n 200n)
rphi1   phi1s   phi1   200
rphi1e  phi1es  phi1e  200
rclk    clks    clk    200

* --------------------------------------------------------------------------------------------------
* Input steps at the start of each comparison phase
* --------------------------------------------------------------------------------------------------

* The difference follows phi2: +1 mV in the second cycle's comparison and -1 mV in the third, so
* the injection of the opening switches cancels in the difference. phi2 drives nothing else here.
* Held only from phi2 to clk, the steps pass both storages, which store whatever phi1 sees.
vcm     cm      0      dc 1.0
vsign   sign    0      pwl(0 0 200n 0 201n 1 400n 1 401n -1 600n -1)
bdiff   diff    0      v = 1m * v(sign) * v(phi2s) / {vdd}
eap     apx     cm     diff  0   0.5
ean     anx     cm     diff  0  -0.5
rap     apx     ap     1k
ran     anx     an     1k

* --------------------------------------------------------------------------------------------------
* Preamplifier, gain stage and latch as its load
* --------------------------------------------------------------------------------------------------

xpre    vdd vss ap an nbias vref phi1e dp dn op on  centaz_preamp
xgain   vdd vss op on nbias vrefl phi1 gp gn        centaz_gain
xlatch  vdd vss gp gn clk out outb                  centaz_latch

.control
save v(op) v(on) v(gp) v(gn)
tran 0.2n 600n

* Held 1 ns before phi2 rises (switches open, input not yet stepped) and 1 ns before clk rises,
* in the second and third cycles.
let stored = vector(4) * 0
let latched = vector(4) * 0
let comparison = @vphi2[pulse]
let clock = @vclk[pulse]
let instants = vector(4)
let instants[0] = clock[6] + comparison[2] - 1e-9
let instants[1] = clock[6] + clock[2] - 1e-9
let instants[2] = instants[0] + clock[6]
let instants[3] = instants[1] + clock[6]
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
