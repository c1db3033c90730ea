* ==================================================================================================
* centaz_bias.spice  Constant-gm bias with start-up, vref and vrefl
* ==================================================================================================

.subckt centaz_bias vdd vss nbias vref vrefl

* ---- Beta multiplier core ------------------------------------------------------------------------

* pmos mirror, long for output resistance, in the drawn 4 um units because the vrefl branch
* follows the mirror's ratio closely and a W = 8 device falls in another model bin
xmp1a nbias  pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=4     l=2     ad=1.16  as=1.16  pd=8.58   ps=8.58
xmp1b nbias  pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=4     l=2     ad=1.16  as=1.16  pd=8.58   ps=8.58
xmp2a pbias  pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=4     l=2     ad=1.16  as=1.16  pd=8.58   ps=8.58
xmp2b pbias  pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=4     l=2     ad=1.16  as=1.16  pd=8.58   ps=8.58

* unit reference, 10 uA at tt
xmn1  nbias  nbias  vss    vss    sky130_fd_pr__nfet_01v8      w=8     l=1     ad=2.32  as=2.32  pd=16.58  ps=16.58

* four units, K = 4
xmn2a pbias  nbias  degen  vss    sky130_fd_pr__nfet_01v8      w=8     l=1     ad=2.32  as=2.32  pd=16.58  ps=16.58
xmn2b pbias  nbias  degen  vss    sky130_fd_pr__nfet_01v8      w=8     l=1     ad=2.32  as=2.32  pd=16.58  ps=16.58
xmn2c pbias  nbias  degen  vss    sky130_fd_pr__nfet_01v8      w=8     l=1     ad=2.32  as=2.32  pd=16.58  ps=16.58
xmn2d pbias  nbias  degen  vss    sky130_fd_pr__nfet_01v8      w=8     l=1     ad=2.32  as=2.32  pd=16.58  ps=16.58

* gm-setting resistor, preamp load type
xrs   degen  vss    vss           sky130_fd_pr__res_high_po    w=1.41  l=26

* ---- Start-up ------------------------------------------------------------------------------------

* weak pull-up, 1.2 uA. A minimum-width device this long can draw a negative Pclm in a mismatch sample.
xms3  wake   vss    vdd    vdd    sky130_fd_pr__pfet_01v8      w=1     l=20    ad=0.29  as=0.29  pd=2.58   ps=2.58
* running core pulls wake low
xms2  wake   nbias  vss    vss    sky130_fd_pr__nfet_01v8      w=2     l=1     ad=0.58  as=0.58  pd=4.58   ps=4.58
* kick from pbias into nbias
xms1  pbias  wake   nbias  vss    sky130_fd_pr__nfet_01v8      w=1     l=1     ad=0.29  as=0.29  pd=2.58   ps=2.58

* ---- Reference for the gain stage ----------------------------------------------------------------

* 15 uA, 1.5 units, for a lower vref impedance
xmp3a vref   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=4     l=2     ad=1.16  as=1.16  pd=8.58   ps=8.58
xmp3b vref   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=4     l=2     ad=1.16  as=1.16  pd=8.58   ps=8.58
xmp3c vref   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=4     l=2     ad=1.16  as=1.16  pd=8.58   ps=8.58
* gain pair's length and current density, 1 uA per um at L = 2
xmn3  vref   vref   head   vss    sky130_fd_pr__nfet_01v8      w=15    l=2     ad=4.35  as=4.35  pd=30.58  ps=30.58

* Triode device under the diode, gate at vref, so head sits near 90 mV above the tail's Vdsat.
* It is kept short because a short triode device holds vref within 30 mV over the corners.
xmn4  head   vref   vss    vss    sky130_fd_pr__nfet_01v8      w=0.6   l=0.3   ad=0.17  as=0.17  pd=1.78   ps=1.78

* ---- Latch common mode -------------------------------------------------------------------------

* 5 uA at tt, one mirror unit
xmp4  vrefl  pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=4     l=2     ad=1.16  as=1.16  pd=8.58   ps=8.58

* Vgs multiplier: vrefl = (1 + 6/8) Vgs of the replica xmn5. At a fixed share of the constant-gm
* current a diode keeps its gm, and its overdrive grows about 2.5 times from -40 C to 125 C; the
* 0.75 Vgs on top falls with the threshold and cancels that, so the latch pair sees 0.18 to 0.22 V
* at every corner and crossing. Twelve fingers of the pair's W = 4, L = 1 hold xmn5 near weak
* inversion, where its own overdrive moves least.
xmn5a vrefl  gvm    vss    vss    sky130_fd_pr__nfet_01v8      w=4     l=1     ad=1.16  as=1.16  pd=8.58   ps=8.58
xmn5b vrefl  gvm    vss    vss    sky130_fd_pr__nfet_01v8      w=4     l=1     ad=1.16  as=1.16  pd=8.58   ps=8.58
xmn5c vrefl  gvm    vss    vss    sky130_fd_pr__nfet_01v8      w=4     l=1     ad=1.16  as=1.16  pd=8.58   ps=8.58
xmn5d vrefl  gvm    vss    vss    sky130_fd_pr__nfet_01v8      w=4     l=1     ad=1.16  as=1.16  pd=8.58   ps=8.58
xmn5e vrefl  gvm    vss    vss    sky130_fd_pr__nfet_01v8      w=4     l=1     ad=1.16  as=1.16  pd=8.58   ps=8.58
xmn5f vrefl  gvm    vss    vss    sky130_fd_pr__nfet_01v8      w=4     l=1     ad=1.16  as=1.16  pd=8.58   ps=8.58
xmn5g vrefl  gvm    vss    vss    sky130_fd_pr__nfet_01v8      w=4     l=1     ad=1.16  as=1.16  pd=8.58   ps=8.58
xmn5h vrefl  gvm    vss    vss    sky130_fd_pr__nfet_01v8      w=4     l=1     ad=1.16  as=1.16  pd=8.58   ps=8.58
xmn5i vrefl  gvm    vss    vss    sky130_fd_pr__nfet_01v8      w=4     l=1     ad=1.16  as=1.16  pd=8.58   ps=8.58
xmn5j vrefl  gvm    vss    vss    sky130_fd_pr__nfet_01v8      w=4     l=1     ad=1.16  as=1.16  pd=8.58   ps=8.58
xmn5k vrefl  gvm    vss    vss    sky130_fd_pr__nfet_01v8      w=4     l=1     ad=1.16  as=1.16  pd=8.58   ps=8.58
xmn5l vrefl  gvm    vss    vss    sky130_fd_pr__nfet_01v8      w=4     l=1     ad=1.16  as=1.16  pd=8.58   ps=8.58

* ratio arm, matched strips of 26 kohm: six above the gate, eight below
xrv1  vrefl  ra1    vss           sky130_fd_pr__res_high_po    w=0.35  l=25
xrv2  ra1    ra2    vss           sky130_fd_pr__res_high_po    w=0.35  l=25
xrv3  ra2    ra3    vss           sky130_fd_pr__res_high_po    w=0.35  l=25
xrv4  ra3    ra4    vss           sky130_fd_pr__res_high_po    w=0.35  l=25
xrv5  ra4    ra5    vss           sky130_fd_pr__res_high_po    w=0.35  l=25
xrv6  ra5    gvm    vss           sky130_fd_pr__res_high_po    w=0.35  l=25
xrv7  gvm    rb1    vss           sky130_fd_pr__res_high_po    w=0.35  l=25
xrv8  rb1    rb2    vss           sky130_fd_pr__res_high_po    w=0.35  l=25
xrv9  rb2    rb3    vss           sky130_fd_pr__res_high_po    w=0.35  l=25
xrv10 rb3    rb4    vss           sky130_fd_pr__res_high_po    w=0.35  l=25
xrv11 rb4    rb5    vss           sky130_fd_pr__res_high_po    w=0.35  l=25
xrv12 rb5    rb6    vss           sky130_fd_pr__res_high_po    w=0.35  l=25
xrv13 rb6    rb7    vss           sky130_fd_pr__res_high_po    w=0.35  l=25
xrv14 rb7    vss    vss           sky130_fd_pr__res_high_po    w=0.35  l=25

* ---- Decoupling ----------------------------------------------------------------------------------

* 1 pF mim on nbias
xcn   nbias  vss                  sky130_fd_pr__cap_mim_m3_1   w=22    l=22
* nmos gate capacitors on vref, 3.4 pF
xcra  vss    vref   vss    vss    sky130_fd_pr__nfet_01v8      w=20    l=10    ad=5.8   as=5.8   pd=40.58  ps=40.58
xcrb  vss    vref   vss    vss    sky130_fd_pr__nfet_01v8      w=20    l=10    ad=5.8   as=5.8   pd=40.58  ps=40.58
* nmos gate capacitors on vrefl, 3.4 pF for the second storage's charge each cycle
xcla  vss    vrefl  vss    vss    sky130_fd_pr__nfet_01v8      w=28    l=7.2   ad=8.12  as=8.12  pd=56.58  ps=56.58
xclb  vss    vrefl  vss    vss    sky130_fd_pr__nfet_01v8      w=28    l=7.2   ad=8.12  as=8.12  pd=56.58  ps=56.58

.ends centaz_bias
