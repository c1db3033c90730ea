# ==================================================================================================
# lef.tcl  LEF abstract of the assembled channel, written by Magic from its GDS
# ==================================================================================================
# Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lef.tcl

gds read build/gds/centaz_channel.gds
load centaz_channel
select top cell

# every label of the top cell becomes a port; then each gets its direction and use
port makeall
foreach name {inp inn vcm phi1 phi1e phi2 clk chop} {
    port $name class input
    port $name use signal
}
foreach name {out outb} {
    port $name class output
    port $name use signal
}
port vdd class inout
port vdd use power
port vss class inout
port vss use ground

file mkdir build/lef
# -hide covers everything but the pins with obstructions
lef write build/lef/centaz_channel.lef -hide
quit -noprompt
