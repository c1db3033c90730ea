* ==================================================================================================
* centaz_gain.spice  Gain stage with output offset storage
* ==================================================================================================

.subckt centaz_gain vdd vss op on nbias vrefl phi1 gp gn

* ---- Input pair ----------------------------------------------------------------------------------

* W*L = 80 a side, four times the first cut: this pair's offset is a third of the budget behind A1
xm1   gn0    op     tail   vss    sky130_fd_pr__nfet_01v8      w=40    l=2     ad=11.6  as=11.6  pd=80.58  ps=80.58
xm2   gp0    on     tail   vss    sky130_fd_pr__nfet_01v8      w=40    l=2     ad=11.6  as=11.6  pd=80.58  ps=80.58

* ---- Loads ---------------------------------------------------------------------------------------

* W*L = 160, four times the first cut for matching; W/L kept, so A2 and output common mode stay
xm3   gn0    gn0    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=26    l=6.16  ad=7.54  as=7.54  pd=52.58  ps=52.58
xm4   gp0    gp0    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=26    l=6.16  ad=7.54  as=7.54  pd=52.58  ps=52.58

* ---- Tail, eight units ---------------------------------------------------------------------------

xm5a  tail   nbias  vss    vss    sky130_fd_pr__nfet_01v8      w=8     l=1     ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5b  tail   nbias  vss    vss    sky130_fd_pr__nfet_01v8      w=8     l=1     ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5c  tail   nbias  vss    vss    sky130_fd_pr__nfet_01v8      w=8     l=1     ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5d  tail   nbias  vss    vss    sky130_fd_pr__nfet_01v8      w=8     l=1     ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5e  tail   nbias  vss    vss    sky130_fd_pr__nfet_01v8      w=8     l=1     ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5f  tail   nbias  vss    vss    sky130_fd_pr__nfet_01v8      w=8     l=1     ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5g  tail   nbias  vss    vss    sky130_fd_pr__nfet_01v8      w=8     l=1     ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5h  tail   nbias  vss    vss    sky130_fd_pr__nfet_01v8      w=8     l=1     ad=2.32  as=2.32  pd=16.58  ps=16.58

* ---- Storage capacitors --------------------------------------------------------------------------

* 1.5 pF each, several times the latch's input. 2 pF put the auto-zero pole at gp0 past 20 ns at
* ss_1v70_m40c and ff_1v70_125c_rchi, and a larger tail to pull it back cost the pair its headroom
* at ss_1v70_125c. gp/gn on the top plate, so the gp0/gn0 bottom plate shields them from below.
xcsp  gp     gp0                  sky130_fd_pr__cap_mim_m3_1   w=15    l=50
xcsn  gn     gn0                  sky130_fd_pr__cap_mim_m3_1   w=15    l=50

* ---- Storage switches ----------------------------------------------------------------------------

* The preamplifier's storage gates, which conduct at every corner's vrefl (0.75 to 1.01 V)
xsnp  gp     phi1   vrefl  vss    sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58
xspp  gp     phi1b  vrefl  vdd    sky130_fd_pr__pfet_01v8_lvt  w=24    l=0.35  ad=6.96  as=6.96  pd=48.58  ps=48.58
xsnn  gn     phi1   vrefl  vss    sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58
xspn  gn     phi1b  vrefl  vdd    sky130_fd_pr__pfet_01v8_lvt  w=24    l=0.35  ad=6.96  as=6.96  pd=48.58  ps=48.58

* phi1 complement, about 1 ns on two PMOS gates, in halves either side of the axis
xin1  phi1b  phi1   vss    vss    sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58   ps=1.58
xin2  phi1b  phi1   vss    vss    sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58   ps=1.58
xip1  phi1b  phi1   vdd    vdd    sky130_fd_pr__pfet_01v8      w=1.5   l=0.15  ad=0.435 as=0.435 pd=3.58   ps=3.58
xip2  phi1b  phi1   vdd    vdd    sky130_fd_pr__pfet_01v8      w=1.5   l=0.15  ad=0.435 as=0.435 pd=3.58   ps=3.58

.ends centaz_gain
