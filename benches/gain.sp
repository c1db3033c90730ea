Centaz gain stage gain and output common mode
* ==================================================================================================
* gain.sp  Gain stage differential gain and output common mode
* ==================================================================================================

.include ../spice/centaz_gain.spice
.include ../spice/centaz_bias.spice
.param vdd=1.8

* ---- Supply and bias -----------------------------------------------------------------------------
vdd    vdd   0      {vdd}
xbias  vdd   0      nbias  vref  centaz_bias

* ---- Inputs about vref ---------------------------------------------------------------------------
vdiff  diff  0      0
eop    op    vref   diff  0   0.5
eon    on    vref   diff  0  -0.5

* ---- Device under test ---------------------------------------------------------------------------
xdut   vdd 0 op on nbias gp gn  centaz_gain

.control
* Five points over +/-2 mV, because each point of a DC sweep restarts with gmin stepping
dc vdiff -2m 2m 1m
let vin  = v(op) - v(on)
let vout = v(gp) - v(gn)
let gain = (vout[3] - vout[1]) / (vin[3] - vin[1])
let cm_v = (v(gp)[2] + v(gn)[2]) / 2
echo "gain = $&gain"
echo "cm_v = $&cm_v"
.endc

.end
