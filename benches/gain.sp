Centaz gain stage gain, output levels and auto-zero settling
* ==================================================================================================
* gain.sp  Gain stage gain, output levels and auto-zero settling
* ==================================================================================================

.include ../spice/centaz_gain.spice
.include ../spice/centaz_bias.spice
.param vdd=1.8

* ---- Supply and bias -----------------------------------------------------------------------------
vdd    vdd   0      {vdd}
xbias  vdd   0      nbias  vref  vrefl  centaz_bias

* ---- Storage switches closed ---------------------------------------------------------------------
vphi   phis  0      {vdd}
rphi   phis  phi1   200

* ---- Inputs about vref ---------------------------------------------------------------------------
* A 10 mV step at 20 ns for the settling run, nothing during the DC sweep
vdiff  diff  0      0
vstep  kick  0      pwl(0 0 20n 0 21n 10m)
eop    opx   vref   vol='0.5 * (v(diff) + v(kick))'
eon    onx   vref   vol='-0.5 * (v(diff) + v(kick))'
rop    opx   op     200
ron    onx   on     200

* ---- Device under test ---------------------------------------------------------------------------
xdut   vdd 0 op on nbias vrefl phi1 gp gn  centaz_gain

.control
save v(op) v(on) v(gp) v(gn) v(xdut.gp0) v(xdut.gn0)

* ---- Gain and levels -----------------------------------------------------------------------------
* Five points over +/-2 mV, because each point of a DC sweep restarts with gmin stepping
dc vdiff -2m 2m 1m
let vin  = v(op) - v(on)
let vout = v(xdut.gp0) - v(xdut.gn0)
let gain = (vout[3] - vout[1]) / (vin[3] - vin[1])
let cm_v = (v(xdut.gp0)[2] + v(xdut.gn0)[2]) / 2
let cm_gp_v = (v(gp)[2] + v(gn)[2]) / 2
echo "gain = $&gain"
echo "cm_v = $&cm_v"
echo "cm_gp_v = $&cm_gp_v"

* ---- Auto-zero settling --------------------------------------------------------------------------
* gp0 - gn0 after the input step, with gp/gn held at vrefl. The time from 63.2% to 95.0% of the
* final step is two time constants of a single pole, whatever the delay ahead of it.
tran 0.05n 300n
let out = v(xdut.gp0) - v(xdut.gn0)
meas tran start avg out from=15n to=20n
meas tran final avg out from=290n to=300n
let level1 = start + 0.632 * (final - start)
let level3 = start + 0.950 * (final - start)
meas tran t1 when out=$&level1 cross=1
meas tran t3 when out=$&level3 cross=1
let az_tau_ns = (t3 - t1) / 2 * 1e9
echo "az_tau_ns = $&az_tau_ns"
.endc

.end
