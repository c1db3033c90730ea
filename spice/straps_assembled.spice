* ==================================================================================================
* straps_assembled.spice  Strap capacitance not counted: the assembled channel extracted
* ==================================================================================================

* Included by signoff/centaz_channel.toml. Its benches simulate the assembled channel's extracted
* netlist, which holds the straps already, so the capacitors typed at the end of
* centaz_channel.spice count nothing.
.param straps = 0
