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
xgain     vdd vss op on nbias vrefl phi1 gp gn                centaz_gain
xlatch    vdd vss gp gn clk out outb                          centaz_latch

* --------------------------------------------------------------------------------------------------
* Bias and reference
* --------------------------------------------------------------------------------------------------

xbias     vdd vss nbias vref vrefl                            centaz_bias

.ends centaz_channel

* --------------------------------------------------------------------------------------------------
* Capacitance of the assembly's straps
* --------------------------------------------------------------------------------------------------

* The extracted capacitance that the assembly (layout/channel.py) adds to its five cells: each
* net's ground capacitance between cells, and every coupling of 0.05 fF or more between a matched-
* pair strap and another net, from the extracted netlists of signoff/centaz_channel.toml and
* signoff/centaz_core.toml as `make strap-caps` gives them (the lines between the markers are its
* output, typed here unchanged). They stand at the top level, on the nets of the bench's instance
* xdut, because LVS refuses an ideal capacitor inside the channel's subcircuit; every channel deck
* names its instance xdut and its supply nets vdd and vss. The channel's own configuration
* simulates its extracted netlist, which holds the straps already, so each value is scaled by the
* parameter straps that each configuration sets (spice/straps_cells.spice, straps_assembled.spice).
* ---- begin: written by layout/strap_caps.py from make strap-caps ----
cs1   xdut.ap    vss  {0.130f * straps}  $ ap to vss
cs2   xdut.an    vss  {0.061f * straps}  $ an to vss
cs3   xdut.op    vss  {0.235f * straps}  $ op to vss
cs4   xdut.on    vss  {0.547f * straps}  $ on to vss
cs5   xdut.nbias vss  {6.435f * straps}  $ nbias to vss
cs6   xdut.vref  vss  {1.805f * straps}  $ vref to vss
cs7   xdut.an    xdut.nbias {0.055f * straps}  $ an to nbias
cs8   xdut.gn    vdd        {0.050f * straps}  $ gn to vdd
cs9   xdut.gn    xdut.vrefl {0.061f * straps}  $ gn to vrefl
cs10  xdut.gp    vdd        {0.170f * straps}  $ gp to vdd
cs11  xdut.on    phi1       {0.124f * straps}  $ on to phi1
cs12  xdut.on    vdd        {0.105f * straps}  $ on to vdd
cs13  xdut.op    phi1       {0.124f * straps}  $ op to phi1
cs14  xdut.op    vdd        {0.288f * straps}  $ op to vdd
* ---- end ----
