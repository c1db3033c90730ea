* ==================================================================================================
* centaz_sampler.spice  Input, crossed input and common-mode transmission gates
* ==================================================================================================

.subckt centaz_sampler vdd vss inp inn vcm phi1 phi2 chop ap an

* ---- Input gates, phi2 with chop low -------------------------------------------------------------
* Low-threshold gates, because standard devices leave a dead band near 1 V at ss, -40 C
xsn2p  inp  phi2s   ap  vss  sky130_fd_pr__nfet_01v8_lvt  w=8   l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58
xsp2p  inp  phi2sb  ap  vdd  sky130_fd_pr__pfet_01v8_lvt  w=24  l=0.35  ad=6.96  as=6.96  pd=48.58  ps=48.58
xsn2n  inn  phi2s   an  vss  sky130_fd_pr__nfet_01v8_lvt  w=8   l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58
xsp2n  inn  phi2sb  an  vdd  sky130_fd_pr__pfet_01v8_lvt  w=24  l=0.35  ad=6.96  as=6.96  pd=48.58  ps=48.58

* ---- Crossed input gates, phi2 with chop high ----------------------------------------------------
* Same sizes as the straight set, mirrored about the cell's axis
xsx2p  inp  phi2x   an  vss  sky130_fd_pr__nfet_01v8_lvt  w=8   l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58
xpx2p  inp  phi2xb  an  vdd  sky130_fd_pr__pfet_01v8_lvt  w=24  l=0.35  ad=6.96  as=6.96  pd=48.58  ps=48.58
xsx2n  inn  phi2x   ap  vss  sky130_fd_pr__nfet_01v8_lvt  w=8   l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58
xpx2n  inn  phi2xb  ap  vdd  sky130_fd_pr__pfet_01v8_lvt  w=24  l=0.35  ad=6.96  as=6.96  pd=48.58  ps=48.58

* ---- Common-mode gates, phi1 ---------------------------------------------------------------------
xsn1p  vcm  phi1   ap  vss  sky130_fd_pr__nfet_01v8_lvt  w=8   l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58
xsp1p  vcm  phi1b  ap  vdd  sky130_fd_pr__pfet_01v8_lvt  w=24  l=0.35  ad=6.96  as=6.96  pd=48.58  ps=48.58
xsn1n  vcm  phi1   an  vss  sky130_fd_pr__nfet_01v8_lvt  w=8   l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58
xsp1n  vcm  phi1b  an  vdd  sky130_fd_pr__pfet_01v8_lvt  w=24  l=0.35  ad=6.96  as=6.96  pd=48.58  ps=48.58

* ---- phi1 complement -----------------------------------------------------------------------------
* Sized for about 1 ns edges on two PMOS gates
xi1n   phi1b  phi1  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xi1p   phi1b  phi1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=3  l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58

* ---- Chop gating ---------------------------------------------------------------------------------
* Both sets take phi2 through a NAND, so only one set can follow a phi2 edge while chop holds
xicn   chopb  chop  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xicp   chopb  chop  vdd  vdd  sky130_fd_pr__pfet_01v8  w=3  l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58

* straight set: phi2sb = not (phi2 and chopb)
xnsn1  phi2sb  phi2   nsm    vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xnsn2  nsm     chopb  vss    vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xnsp1  phi2sb  phi2   vdd    vdd  sky130_fd_pr__pfet_01v8  w=3  l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58
xnsp2  phi2sb  chopb  vdd    vdd  sky130_fd_pr__pfet_01v8  w=3  l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58
xisn   phi2s   phi2sb vss    vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xisp   phi2s   phi2sb vdd    vdd  sky130_fd_pr__pfet_01v8  w=3  l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58

* crossed set: phi2xb = not (phi2 and chop)
xnxn1  phi2xb  phi2   nxm    vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xnxn2  nxm     chop   vss    vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xnxp1  phi2xb  phi2   vdd    vdd  sky130_fd_pr__pfet_01v8  w=3  l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58
xnxp2  phi2xb  chop   vdd    vdd  sky130_fd_pr__pfet_01v8  w=3  l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58
xixn   phi2x   phi2xb vss    vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xixp   phi2x   phi2xb vdd    vdd  sky130_fd_pr__pfet_01v8  w=3  l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58

.ends centaz_sampler
