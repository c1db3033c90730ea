* Centaz chop drop bench
* ==================================================================================================
* chop_drop.sp  chop dropped inside phi2 while the crossed set conducts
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
vphi2   phi2s   0  pulse(0 {vdd} 150n 1n 1n 44n  200n)
vclk    clks    0  pulse(0 {vdd} 175n 1n 1n 22n  200n)
rphi1   phi1s   phi1   200
rphi1e  phi1es  phi1e  200
rphi2   phi2s   phi2   200
rclk    clks    clk    200

* chop is high for three cycles and falls 10 ns into phi2 of the fourth (760 ns), as a reset
* inside phi2 drops it. The fifth cycle runs straight throughout, for reference.
vchop   chops   0  pwl(0 {vdd} 760n {vdd} 761n 0)
rchop   chops   chop   200

* --------------------------------------------------------------------------------------------------
* Inputs through 1 kohm
* --------------------------------------------------------------------------------------------------

* +3 mV at vcm 1.0 V in every cycle
vcm     vcms    0      dc 1.0
vpos    inps    vcms   dc 1.5m
vneg    vcms    inns   dc 1.5m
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
save v(vdd) v(vcm) v(chop) v(out) v(xdut.ap) v(xdut.an) v(xdut.gp) v(xdut.gn)
save v(xdut.xsampler.phi2s) v(xdut.xsampler.phi2x) v(xdut.xsampler.phi2sb) v(xdut.xsampler.phi2xb)
tran 0.1n 1000n

* --------------------------------------------------------------------------------------------------
* Instants from the sources
* --------------------------------------------------------------------------------------------------

let period = 200e-9
let sampling = @vphi2[pulse]
let clock = @vclk[pulse]
let dropped = 3 * period
let drop = dropped + sampling[2] + 10e-9
let before_clock = clock[2] - 1e-9
let decided = clock[2] + clock[3] + clock[5]

* --------------------------------------------------------------------------------------------------
* Gated phases over the period of the drop
* --------------------------------------------------------------------------------------------------

* Each set's gate drive as the NMOS sees it (phi2s, phi2x) and as the PMOS sees it (vdd less
* phi2sb, phi2xb). Both sets conduct only where a product is large.
let inside = (time ge dropped) and (time le dropped + period)
let nmos = v(xdut.xsampler.phi2s) * v(xdut.xsampler.phi2x)
let pmos = (v(vdd) - v(xdut.xsampler.phi2sb)) * (v(vdd) - v(xdut.xsampler.phi2xb))
let gate_product_nmos_v2 = vecmax(nmos * inside)
let gate_product_pmos_v2 = vecmax(pmos * inside)
let gate_product_v2 = (gate_product_nmos_v2 + gate_product_pmos_v2 + abs(gate_product_nmos_v2 - gate_product_pmos_v2)) / 2
echo "gate_product_v2 = $&gate_product_v2"
echo "gate_product_nmos_v2 = $&gate_product_nmos_v2"
echo "gate_product_pmos_v2 = $&gate_product_pmos_v2"

* Time for which both sets' NMOS gates stand above half the supply after the drop: the first time
* point where each has crossed is picked out by adding 1 s to every point where it has not.
let half = v(vdd)[0] / 2
let after = time ge drop
let straight_on = vecmin(time + 1 - (v(xdut.xsampler.phi2s) gt half) * after)
let crossed_off = vecmin(time + 1 - (v(xdut.xsampler.phi2x) lt half) * after)
let overlap_ns = (crossed_off - straight_on) * 1e9
echo "overlap_ns = $&overlap_ns"

* the same in the cycle before, where chop holds through phi2
let earlier_cycle = (time ge dropped - period) and (time le dropped)
let steady_nmos = vecmax(nmos * earlier_cycle)
let steady_pmos = vecmax(pmos * earlier_cycle)
let steady_product = (steady_nmos + steady_pmos + abs(steady_nmos - steady_pmos)) / 2
echo "steady_product_v2 = $&steady_product"

* --------------------------------------------------------------------------------------------------
* ap and an from the drop to clk
* --------------------------------------------------------------------------------------------------

* ap - an swings from -3 mV (crossed) to +3 mV (straight). The peak beyond the 3 mV and the
* common mode's excursion from vcm show what the swap itself injects.
let swap = (time ge drop) and (time le dropped + clock[2])
let difference = (v(xdut.ap) - v(xdut.an)) * 1e3
let common = ((v(xdut.ap) + v(xdut.an)) / 2 - v(vcm)) * 1e3
let ap_an_peak_mv = vecmax(abs(difference) * swap)
let cm_peak_mv = vecmax(abs(common) * swap)
echo "ap_an_peak_mv = $&ap_an_peak_mv"
echo "cm_peak_mv = $&cm_peak_mv"

* the same window of the straight cycle after it, for reference
let later = (time ge drop + period) and (time le dropped + period + clock[2])
let ap_an_reference_mv = vecmax(abs(difference) * later)
let cm_reference_mv = vecmax(abs(common) * later)
echo "ap_an_reference_mv = $&ap_an_reference_mv"
echo "cm_reference_mv = $&cm_reference_mv"

* gp - gn and ap - an 1 ns before clk, in the dropped cycle and in the straight one after it,
* interpolated between the two time points around each instant
let gap = (v(xdut.gp) - v(xdut.gn)) * 1e3
let readings = vector(4)
let cycles = vector(2)
let cycles[0] = dropped
let cycles[1] = dropped + period
let k = 0
while k lt 2
  let at = cycles[k] + before_clock
  let earlier = time le at
  let i = floor(mean(earlier) * length(earlier) - 0.5)
  let share = (at - time[i]) / (time[i + 1] - time[i])
  let readings[2 * k] = gap[i] + share * (gap[i + 1] - gap[i])
  let readings[2 * k + 1] = difference[i] + share * (difference[i + 1] - difference[i])
  let k = k + 1
end
let gap_dropped_mv = readings[0]
let ap_an_dropped_mv = readings[1]
let gap_straight_mv = readings[2]
let ap_an_straight_mv = readings[3]
echo "gap_dropped_mv = $&gap_dropped_mv"
echo "gap_straight_mv = $&gap_straight_mv"
echo "ap_an_dropped_mv = $&ap_an_dropped_mv"
echo "ap_an_straight_mv = $&ap_an_straight_mv"

* --------------------------------------------------------------------------------------------------
* Decision of the dropped cycle
* --------------------------------------------------------------------------------------------------

* chop is low at clk, so out is read as it stands: +3 mV must give 1.
let at = dropped + decided
let earlier = time le at
let i = floor(mean(earlier) * length(earlier) - 0.5)
let decision = v(out)[i] gt v(vdd)[i] / 2
let wrong = 1 - decision
let supply_v = v(vdd)[0]
echo "wrong = $&wrong"
echo "supply_v = $&supply_v"
.endc

.end
