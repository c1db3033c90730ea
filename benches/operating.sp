* Centaz operating point
* ==================================================================================================
* operating.sp  Quiescent levels and saturation margins of the channel
* ==================================================================================================

* Device parameters are read by instance name, which only the schematic keeps: run with --schematic.

.include ../spice/centaz_channel.spice
.param vdd=1.8

* --------------------------------------------------------------------------------------------------
* Held phases
* --------------------------------------------------------------------------------------------------

* Inputs and both storages' switches closed, latch in reset: the chain sits at its balance point
* with ap = an = vcm, op = on = vref and gp = gn = vrefl. phi1 also closes the sampler's vcm
* gates, which is harmless here because the inputs sit at vcm too.
vdd     vdd     0  {vdd}
vss     vss     0  0
vphi1   phi1s   0  dc {vdd}
vphi1e  phi1es  0  dc {vdd}
vphi2   phi2s   0  dc {vdd}
vclk    clks    0  dc 0
vchop   chops   0  dc 0
rphi1   phi1s   phi1   200
rphi1e  phi1es  phi1e  200
rphi2   phi2s   phi2   200
rclk    clks    clk    200
rchop   chops   chop   200

vcm     vcms    0      dc 0.8
rinp    vcms    inp    1k
rinn    vcms    inn    1k
rvcm    vcms    vcm    1k

xdut    vdd vss inp inn vcm phi1 phi1e phi2 clk chop out outb  centaz_channel
xloadp  out  vss vss vdd vdd loadp  sky130_fd_sc_hd__inv_1
xloadn  outb vss vss vdd vdd loadn  sky130_fd_sc_hd__inv_1

* Half the latch's input stage as clk rises, outside the cell as the bias bench holds it: 16
* fingers of the pair with the gate on vrefl, over half the clocked tail.
xpair   vdd     xdut.vrefl  pfoot  vss  sky130_fd_pr__nfet_01v8  w=64  nf=16  l=1     ad=9.28  as=9.28  pd=68.64  ps=68.64
xtail   pfoot   vdd         vss    vss  sky130_fd_pr__nfet_01v8  w=4   nf=2   l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58

.control

* --------------------------------------------------------------------------------------------------
* Levels at vcm 0.8 V and 1.2 V
* --------------------------------------------------------------------------------------------------

foreach level 0.8 1.2
  alter vcm dc = $level
  op
  if $level eq 0.8
    set tag = "0v8"
  else
    set tag = "1v2"
  end

  let vref = v(xdut.vref)
  let nbias = v(xdut.nbias)
  let gcm = (v(xdut.gp) + v(xdut.gn)) / 2
  let dcm = (v(xdut.dp) + v(xdut.dn)) / 2
  let drop = v(vdd) - dcm
  let ptail = v(xdut.xpreamp.tail)
  echo "vref_$tag = $&vref"
  echo "nbias_$tag = $&nbias"
  echo "gp_gn_cm_$tag = $&gcm"
  echo "preamp_drop_$tag = $&drop"
  echo "preamp_tail_node_$tag = $&ptail"

  * saturation margins, Vds - Vdsat in mV
  let pair = (@m.xdut.xpreamp.xmp1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xpreamp.xmp1.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1e3
  let tail = (@m.xdut.xpreamp.xmt1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xpreamp.xmt1.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
  let gpair = (@m.xdut.xgain.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xgain.xm1.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
  let gtail = (@m.xdut.xgain.xm5a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xgain.xm5a.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
  let gload = (abs(@m.xdut.xgain.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xgain.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
  let gmid = @m.xdut.xpreamp.xmp1.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xdut.xpreamp.xmp1.msky130_fd_pr__nfet_01v8_lvt[id]
  echo "preamp_pair_margin_mv_$tag = $&pair"
  echo "preamp_tail_margin_mv_$tag = $&tail"
  echo "gain_pair_margin_mv_$tag = $&gpair"
  echo "gain_tail_margin_mv_$tag = $&gtail"
  echo "gain_load_margin_mv_$tag = $&gload"
  echo "preamp_gm_id_$tag = $&gmid"

  * second storage and the latch's common mode
  let vrefl = v(xdut.vrefl)
  let g0cm = (v(xdut.xgain.gp0) + v(xdut.xgain.gn0)) / 2
  let lmirror = (abs(@m.xdut.xbias.xmp4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmp4.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
  let lreplica = (@m.xdut.xbias.xmn5a.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xbias.xmn5a.msky130_fd_pr__nfet_01v8[vth]) * 1e3
  echo "vrefl_$tag = $&vrefl"
  echo "gp0_gn0_cm_$tag = $&g0cm"
  echo "vrefl_mirror_margin_mv_$tag = $&lmirror"
  echo "vrefl_replica_overdrive_mv_$tag = $&lreplica"
  let lpair = (v(xdut.vrefl) - v(pfoot) - @m.xpair.msky130_fd_pr__nfet_01v8[vth]) * 1e3
  echo "latch_pair_overdrive_mv_$tag = $&lpair"
end
.endc

.end
