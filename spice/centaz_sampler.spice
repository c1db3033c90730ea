* ==================================================================================================
* centaz_sampler.spice  Input and common-mode transmission gates
* ==================================================================================================

.subckt centaz_sampler vdd vss inp inn vcm phi1 phi2 ap an

* ---- Input gates, phi2 ---------------------------------------------------------------------------
* Low-threshold gates, because standard devices leave a dead band near 1 V at ss, -40 C
xsn2p  inp  phi2   ap  vss  sky130_fd_pr__nfet_01v8_lvt  w=8   l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58
xsp2p  inp  phi2b  ap  vdd  sky130_fd_pr__pfet_01v8_lvt  w=24  l=0.35  ad=6.96  as=6.96  pd=48.58  ps=48.58
xsn2n  inn  phi2   an  vss  sky130_fd_pr__nfet_01v8_lvt  w=8   l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58
xsp2n  inn  phi2b  an  vdd  sky130_fd_pr__pfet_01v8_lvt  w=24  l=0.35  ad=6.96  as=6.96  pd=48.58  ps=48.58

* ---- Common-mode gates, phi1 ---------------------------------------------------------------------
xsn1p  vcm  phi1   ap  vss  sky130_fd_pr__nfet_01v8_lvt  w=8   l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58
xsp1p  vcm  phi1b  ap  vdd  sky130_fd_pr__pfet_01v8_lvt  w=24  l=0.35  ad=6.96  as=6.96  pd=48.58  ps=48.58
xsn1n  vcm  phi1   an  vss  sky130_fd_pr__nfet_01v8_lvt  w=8   l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58
xsp1n  vcm  phi1b  an  vdd  sky130_fd_pr__pfet_01v8_lvt  w=24  l=0.35  ad=6.96  as=6.96  pd=48.58  ps=48.58

* ---- Clock complements ---------------------------------------------------------------------------
* Sized for about 1 ns edges on two PMOS gates
xi1n   phi1b  phi1  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xi1p   phi1b  phi1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=3  l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58
xi2n   phi2b  phi2  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xi2p   phi2b  phi2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=3  l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58

* ---- Wiring --------------------------------------------------------------------------------------
cw_ap     ap     vss  5f   $ wire estimate
cw_an     an     vss  5f   $ wire estimate
cw_phi1b  phi1b  vss  10f  $ wire estimate
cw_phi2b  phi2b  vss  10f  $ wire estimate

.ends centaz_sampler
