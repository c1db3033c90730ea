* ==================================================================================================
* centaz_channel.spice  Auto-zeroed comparator channel, top level
* ==================================================================================================

.include centaz_sampler.spice
.include centaz_preamp.spice
.include centaz_gain.spice
.include centaz_latch.spice
.include centaz_bias.spice

.subckt centaz_channel vdd vss inp inn vcm phi1 phi1e phi2 clk chop out outb

* --------------------------------------------------------------------------------------------------
* Signal path
* --------------------------------------------------------------------------------------------------

xsampler  vdd vss inp inn vcm phi1 phi2 chop ap an            centaz_sampler
xpreamp   vdd vss ap an nbias vref phi1e dp dn op on          centaz_preamp
xgain     vdd vss op on nbias gp gn                           centaz_gain
xlatch    vdd vss gp gn clk out outb                          centaz_latch

* --------------------------------------------------------------------------------------------------
* Bias and reference
* --------------------------------------------------------------------------------------------------

xbias     vdd vss nbias vref                                  centaz_bias

* --------------------------------------------------------------------------------------------------
* Wire estimates between blocks
* --------------------------------------------------------------------------------------------------

* Matched pairs get equal loads, so the estimates add no offset.
cw_ap     ap     vss  4f
cw_an     an     vss  4f
cw_op     op     vss  6f
cw_on     on     vss  6f
cw_gp     gp     vss  5f
cw_gn     gn     vss  5f
cw_nbias  nbias  vss  20f
cw_vref   vref   vss  20f
cw_inp    inp    vss  10f
cw_inn    inn    vss  10f
cw_vcm    vcm    vss  15f

.ends centaz_channel
