* ==================================================================================================
* straps_cells.spice  Strap capacitance counted: each cell extracted alone
* ==================================================================================================

* Included by signoff/centaz.toml. Its benches simulate the five cells' extracted netlists, which
* hold nothing of the straps between them, so the capacitors typed at the end of
* centaz_channel.spice count in full.
.param straps = 1
