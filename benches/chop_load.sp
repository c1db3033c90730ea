Centaz chop input load
* ==================================================================================================
* chop_load.sp  Charge drawn by the channel's chop input
* ==================================================================================================

.include ../spice/centaz_channel.spice

.param vdd=1.8

* --------------------------------------------------------------------------------------------------
* Supplies and bias
* --------------------------------------------------------------------------------------------------

* phi2 high, so both NAND gates of the chop gating switch with chop
vdd     vdd     0  {vdd}
vss     vss     0  0
vinp    inp     0  0.9
vinn    inn     0  0.9
vvcm    vcm     0  0.9
vphi1   phi1    0  0
vphi1e  phi1e   0  0
vphi2   phi2    0  {vdd}
vclk    clk     0  0
vchop   chop    0  pwl(0 0 10n 0 11n {vdd} 40n {vdd} 41n 0)

xdut    vdd vss inp inn vcm phi1 phi1e phi2 clk chop out outb  centaz_channel

* --------------------------------------------------------------------------------------------------
* Charge of each edge
* --------------------------------------------------------------------------------------------------

.control
tran 0.01n 70n
meas tran charge_rise integ i(vchop) from=5n to=35n
meas tran charge_fall integ i(vchop) from=35n to=69n
meas tran supply find v(vdd) at=1n
let load_rise_ff = -charge_rise / supply * 1e15
let load_fall_ff = charge_fall / supply * 1e15
echo "load_rise_ff = $&load_rise_ff"
echo "load_fall_ff = $&load_fall_ff"
.endc

.end
