* ==================================================================================================
* centaz_preamp.spice  Auto-zeroed preamplifier with output offset storage
* ==================================================================================================

.subckt centaz_preamp vdd vss ap an nbias vref phi1e dp dn op on

* ---- Input pair ----------------------------------------------------------------------------------
* Four fingers a side, 24 um2 a side for about 5 mV (3 sigma) of offset
xmp1   dp   an  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=12  l=0.5  ad=3.48  as=3.48  pd=24.58  ps=24.58
xmp2   dp   an  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=12  l=0.5  ad=3.48  as=3.48  pd=24.58  ps=24.58
xmp3   dp   an  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=12  l=0.5  ad=3.48  as=3.48  pd=24.58  ps=24.58
xmp4   dp   an  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=12  l=0.5  ad=3.48  as=3.48  pd=24.58  ps=24.58
xmn1   dn   ap  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=12  l=0.5  ad=3.48  as=3.48  pd=24.58  ps=24.58
xmn2   dn   ap  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=12  l=0.5  ad=3.48  as=3.48  pd=24.58  ps=24.58
xmn3   dn   ap  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=12  l=0.5  ad=3.48  as=3.48  pd=24.58  ps=24.58
xmn4   dn   ap  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=12  l=0.5  ad=3.48  as=3.48  pd=24.58  ps=24.58

* ---- Loads ---------------------------------------------------------------------------------------
* 7.7 kohm for a gain near 7. Each load is drawn as two segments for an ABBA placement, and
* every segment carries its own head resistance, so the segments are written out here too.
xrlp1  vdd   dp_m  vss  sky130_fd_pr__res_high_po  w=1.41  l=16
xrlp2  dp_m  dp    vss  sky130_fd_pr__res_high_po  w=1.41  l=16
xrln1  vdd   dn_m  vss  sky130_fd_pr__res_high_po  w=1.41  l=16
xrln2  dn_m  dn    vss  sky130_fd_pr__res_high_po  w=1.41  l=16

* ---- Tail ----------------------------------------------------------------------------------------
* Ten nbias units, 100 uA
xmt1   tail nbias vss vss  sky130_fd_pr__nfet_01v8  w=8  l=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
xmt2   tail nbias vss vss  sky130_fd_pr__nfet_01v8  w=8  l=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
xmt3   tail nbias vss vss  sky130_fd_pr__nfet_01v8  w=8  l=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
xmt4   tail nbias vss vss  sky130_fd_pr__nfet_01v8  w=8  l=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
xmt5   tail nbias vss vss  sky130_fd_pr__nfet_01v8  w=8  l=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
xmt6   tail nbias vss vss  sky130_fd_pr__nfet_01v8  w=8  l=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
xmt7   tail nbias vss vss  sky130_fd_pr__nfet_01v8  w=8  l=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
xmt8   tail nbias vss vss  sky130_fd_pr__nfet_01v8  w=8  l=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
xmt9   tail nbias vss vss  sky130_fd_pr__nfet_01v8  w=8  l=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
xmt10  tail nbias vss vss  sky130_fd_pr__nfet_01v8  w=8  l=1  ad=2.32  as=2.32  pd=16.58  ps=16.58

* ---- Storage capacitors --------------------------------------------------------------------------
* 1.94 pF each, about five times the gain stage's input, so the stored offset reaches it with k near 0.8.
* op/on on the top plate, so the dp/dn bottom plate shields them from below.
xcsp   op   dp  sky130_fd_pr__cap_mim_m3_1  w=22  l=43.7
xcsn   on   dn  sky130_fd_pr__cap_mim_m3_1  w=22  l=43.7

* ---- Storage switches ----------------------------------------------------------------------------
* Low-threshold gates, because standard devices leave a dead band near vref at ss, -40 C
xsnp   op   phi1e   vref  vss  sky130_fd_pr__nfet_01v8_lvt  w=8   l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58
xspp   op   phi1eb  vref  vdd  sky130_fd_pr__pfet_01v8_lvt  w=24  l=0.35  ad=6.96  as=6.96  pd=48.58  ps=48.58
xsnn   on   phi1e   vref  vss  sky130_fd_pr__nfet_01v8_lvt  w=8   l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58
xspn   on   phi1eb  vref  vdd  sky130_fd_pr__pfet_01v8_lvt  w=24  l=0.35  ad=6.96  as=6.96  pd=48.58  ps=48.58

* phi1e complement, about 1 ns on two PMOS gates, in halves either side of the axis
xin1   phi1eb  phi1e  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xin2   phi1eb  phi1e  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xip1   phi1eb  phi1e  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
xip2   phi1eb  phi1e  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58


.ends centaz_preamp
