* ==================================================================================================
* centaz_gain.spice  Gain stage with diode-connected PMOS loads
* ==================================================================================================

.subckt centaz_gain vdd vss op on nbias gp gn

* ---- Input pair ----------------------------------------------------------------------------------

* W*L = 80 a side, four times the first cut: this pair's offset is a third of the budget behind A1
xm1   gn     op     tail   vss    sky130_fd_pr__nfet_01v8      w=40    l=2     ad=11.6  as=11.6  pd=80.58  ps=80.58
xm2   gp     on     tail   vss    sky130_fd_pr__nfet_01v8      w=40    l=2     ad=11.6  as=11.6  pd=80.58  ps=80.58

* ---- Loads ---------------------------------------------------------------------------------------

* W*L = 160, four times the first cut for matching; W/L kept, so A2 and output common mode stay
xm3   gn     gn     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=26    l=6.16  ad=7.54  as=7.54  pd=52.58  ps=52.58
xm4   gp     gp     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=26    l=6.16  ad=7.54  as=7.54  pd=52.58  ps=52.58

* ---- Tail, eight units ---------------------------------------------------------------------------

xm5a  tail   nbias  vss    vss    sky130_fd_pr__nfet_01v8      w=8     l=1     ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5b  tail   nbias  vss    vss    sky130_fd_pr__nfet_01v8      w=8     l=1     ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5c  tail   nbias  vss    vss    sky130_fd_pr__nfet_01v8      w=8     l=1     ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5d  tail   nbias  vss    vss    sky130_fd_pr__nfet_01v8      w=8     l=1     ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5e  tail   nbias  vss    vss    sky130_fd_pr__nfet_01v8      w=8     l=1     ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5f  tail   nbias  vss    vss    sky130_fd_pr__nfet_01v8      w=8     l=1     ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5g  tail   nbias  vss    vss    sky130_fd_pr__nfet_01v8      w=8     l=1     ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5h  tail   nbias  vss    vss    sky130_fd_pr__nfet_01v8      w=8     l=1     ad=2.32  as=2.32  pd=16.58  ps=16.58

* ---- Output band limit ---------------------------------------------------------------------------

* Bounds the noise bandwidth. With the latch input as load the output pole is near 8 to 9 ns.
xc1   gp     vss                  sky130_fd_pr__cap_mim_m3_1   w=9.5   l=9.5
xc2   gn     vss                  sky130_fd_pr__cap_mim_m3_1   w=9.5   l=9.5

.ends centaz_gain
