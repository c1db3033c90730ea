Centaz preamplifier offset and gain before auto-zero
* ==================================================================================================
* preamp.sp  Preamplifier offset and gain from a DC sweep
* ==================================================================================================

.include ../spice/centaz_preamp.spice
.include ../spice/centaz_gain.spice
.include ../spice/centaz_bias.spice

.param vdd=1.8
.param vcm=1.0

* ---- Supply and bias -----------------------------------------------------------------------------
vdd    vdd   0      {vdd}
xbias  vdd   0      nbias  vref  vrefl  centaz_bias

* ---- Storage switches closed ---------------------------------------------------------------------
vphi   phi   0      {vdd}
rphi   phi   phi1e  200
rphig  phi   phi1   200

* ---- Differential input --------------------------------------------------------------------------
vcm    cm    0      {vcm}
vdiff  diff  0      0
eap    apx   cm     diff  0   0.5
ean    anx   cm     diff  0  -0.5
rap    apx   ap     1k
ran    anx   an     1k

* ---- Device under test ---------------------------------------------------------------------------
xdut   vdd 0 ap an nbias vref phi1e dp dn op on  centaz_preamp

* ---- Gain stage as the load ---------------------------------------------------------------------
xgain  vdd 0 op on nbias vrefl phi1 gp gn  centaz_gain

.control
* The kit's HSPICE compatibility mode restarts every point of a DC sweep with gmin stepping,
* so the sweep is kept to 41 points over +/-40 mV, above 20 sigma of the preamp offset. Against
* 201 points, 2 mV steps moved the offset by under 0.1 uV and the gain by under 0.02%.
dc vdiff -40m 40m 2m
let vin  = v(ap) - v(an)
let vout = v(dp) - v(dn)
let slope = deriv(vout) / deriv(vin)
meas dc vin_zero   find vin   when vout=0
meas dc slope_zero find slope when vout=0
let offset_mv = 1000 * vin_zero
echo "offset_mv = $&offset_mv"
let gain = slope_zero
echo "gain = $&gain"
.endc

.end
