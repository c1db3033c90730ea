* ==================================================================================================
* centaz_latch.spice  StrongARM latch with SR latch and drivers
* ==================================================================================================

.subckt centaz_latch vdd vss gp gn clk out outb

* Every drawn finger is its own instance, because copies made with m share one mismatch draw.
* Areas and perimeters are those of the drawn strips, a shared strip split between its fingers.

* ---- Clock buffer ----------------------------------------------------------------------------------

* Two stages, so that the tail and the resets switch on a local edge whatever drives clk. The first
* stage is split in halves either side of the second, which sits on the axis.
xclk_n0     clkb     clk      vss      vss      sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xclk_n1     clkb     clk      vss      vss      sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xclk_p0     clkb     clk      vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xclk_p1     clkb     clk      vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xclkd_n0    clkd     clkb     vss      vss      sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.145  as=0.29   pd=1.29  ps=2.58  $ tail and four resets, about 20 fF
xclkd_n1    clkd     clkb     vss      vss      sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.145  as=0.29   pd=1.29  ps=2.58
xclkd_p0    clkd     clkb     vdd      vdd      sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.29   as=0.58   pd=2.29  ps=4.58  $ twice the NMOS for equal edges
xclkd_p1    clkd     clkb     vdd      vdd      sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.29   as=0.58   pd=2.29  ps=4.58

* ---- Tail ----------------------------------------------------------------------------------------

* A switch, not a current source: the pair's current is set by its overdrive from vrefl, and the
* tail node stays within about 60 mV of vss. The bias's overdrive probe holds half of this tail.
xtail0      tail     clkd     vss      vss      sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.29   as=0.58   pd=2.29  ps=4.58  $ 8 um in all for the pair's 0.4 to 1.1 mA
xtail1      tail     clkd     vss      vss      sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.29   as=0.29   pd=2.29  ps=2.29
xtail2      tail     clkd     vss      vss      sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.29   as=0.29   pd=2.29  ps=2.29
xtail3      tail     clkd     vss      vss      sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.29   as=0.58   pd=2.29  ps=4.58

* ---- Input pair ----------------------------------------------------------------------------------

* 16 fingers a side of W = 4, L = 1: 64 um2 a side, 1.78 mV (3 sigma) of pair offset. gp pulls
* mid_p and then latch_p down, so latch_p falls first when gp > gn.

* upper row ABBABAAB
xin_p0      mid_p    gp       tail     vss      sky130_fd_pr__nfet_01v8     w=4    l=1    ad=0.58   as=1.16   pd=4.29  ps=8.58
xin_p1      mid_p    gp       tail     vss      sky130_fd_pr__nfet_01v8     w=4    l=1    ad=0.58   as=0.58   pd=4.29  ps=4.29
xin_p2      mid_p    gp       tail     vss      sky130_fd_pr__nfet_01v8     w=4    l=1    ad=0.58   as=0.58   pd=4.29  ps=4.29
xin_p3      mid_p    gp       tail     vss      sky130_fd_pr__nfet_01v8     w=4    l=1    ad=0.58   as=0.58   pd=4.29  ps=4.29
xin_p4      mid_p    gp       tail     vss      sky130_fd_pr__nfet_01v8     w=4    l=1    ad=0.58   as=0.58   pd=4.29  ps=4.29
xin_p5      mid_p    gp       tail     vss      sky130_fd_pr__nfet_01v8     w=4    l=1    ad=0.58   as=0.58   pd=4.29  ps=4.29
xin_p6      mid_p    gp       tail     vss      sky130_fd_pr__nfet_01v8     w=4    l=1    ad=0.58   as=0.58   pd=4.29  ps=4.29
xin_p7      mid_p    gp       tail     vss      sky130_fd_pr__nfet_01v8     w=4    l=1    ad=0.58   as=0.58   pd=4.29  ps=4.29
xin_n0      mid_n    gn       tail     vss      sky130_fd_pr__nfet_01v8     w=4    l=1    ad=0.58   as=0.58   pd=4.29  ps=4.29
xin_n1      mid_n    gn       tail     vss      sky130_fd_pr__nfet_01v8     w=4    l=1    ad=0.58   as=0.58   pd=4.29  ps=4.29
xin_n2      mid_n    gn       tail     vss      sky130_fd_pr__nfet_01v8     w=4    l=1    ad=0.58   as=0.58   pd=4.29  ps=4.29
xin_n3      mid_n    gn       tail     vss      sky130_fd_pr__nfet_01v8     w=4    l=1    ad=0.58   as=0.58   pd=4.29  ps=4.29
xin_n4      mid_n    gn       tail     vss      sky130_fd_pr__nfet_01v8     w=4    l=1    ad=0.58   as=0.58   pd=4.29  ps=4.29
xin_n5      mid_n    gn       tail     vss      sky130_fd_pr__nfet_01v8     w=4    l=1    ad=0.58   as=0.58   pd=4.29  ps=4.29
xin_n6      mid_n    gn       tail     vss      sky130_fd_pr__nfet_01v8     w=4    l=1    ad=0.58   as=0.58   pd=4.29  ps=4.29
xin_n7      mid_n    gn       tail     vss      sky130_fd_pr__nfet_01v8     w=4    l=1    ad=0.58   as=1.16   pd=4.29  ps=8.58

* lower row BAABABBA
xin_p8      mid_p    gp       tail     vss      sky130_fd_pr__nfet_01v8     w=4    l=1    ad=0.58   as=0.58   pd=4.29  ps=4.29
xin_p9      mid_p    gp       tail     vss      sky130_fd_pr__nfet_01v8     w=4    l=1    ad=0.58   as=0.58   pd=4.29  ps=4.29
xin_p10     mid_p    gp       tail     vss      sky130_fd_pr__nfet_01v8     w=4    l=1    ad=0.58   as=0.58   pd=4.29  ps=4.29
xin_p11     mid_p    gp       tail     vss      sky130_fd_pr__nfet_01v8     w=4    l=1    ad=0.58   as=0.58   pd=4.29  ps=4.29
xin_p12     mid_p    gp       tail     vss      sky130_fd_pr__nfet_01v8     w=4    l=1    ad=0.58   as=0.58   pd=4.29  ps=4.29
xin_p13     mid_p    gp       tail     vss      sky130_fd_pr__nfet_01v8     w=4    l=1    ad=0.58   as=0.58   pd=4.29  ps=4.29
xin_p14     mid_p    gp       tail     vss      sky130_fd_pr__nfet_01v8     w=4    l=1    ad=0.58   as=0.58   pd=4.29  ps=4.29
xin_p15     mid_p    gp       tail     vss      sky130_fd_pr__nfet_01v8     w=4    l=1    ad=0.58   as=1.16   pd=4.29  ps=8.58
xin_n8      mid_n    gn       tail     vss      sky130_fd_pr__nfet_01v8     w=4    l=1    ad=0.58   as=1.16   pd=4.29  ps=8.58
xin_n9      mid_n    gn       tail     vss      sky130_fd_pr__nfet_01v8     w=4    l=1    ad=0.58   as=0.58   pd=4.29  ps=4.29
xin_n10     mid_n    gn       tail     vss      sky130_fd_pr__nfet_01v8     w=4    l=1    ad=0.58   as=0.58   pd=4.29  ps=4.29
xin_n11     mid_n    gn       tail     vss      sky130_fd_pr__nfet_01v8     w=4    l=1    ad=0.58   as=0.58   pd=4.29  ps=4.29
xin_n12     mid_n    gn       tail     vss      sky130_fd_pr__nfet_01v8     w=4    l=1    ad=0.58   as=0.58   pd=4.29  ps=4.29
xin_n13     mid_n    gn       tail     vss      sky130_fd_pr__nfet_01v8     w=4    l=1    ad=0.58   as=0.58   pd=4.29  ps=4.29
xin_n14     mid_n    gn       tail     vss      sky130_fd_pr__nfet_01v8     w=4    l=1    ad=0.58   as=0.58   pd=4.29  ps=4.29
xin_n15     mid_n    gn       tail     vss      sky130_fd_pr__nfet_01v8     w=4    l=1    ad=0.58   as=0.58   pd=4.29  ps=4.29

* row-end dummies
xdummy0     vss      vss      vss      vss      sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58  $ equal neighbours for the end fingers
xdummy1     vss      vss      vss      vss      sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy2     vss      vss      vss      vss      sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58
xdummy3     vss      vss      vss      vss      sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58

* ---- Cross-coupled NMOS --------------------------------------------------------------------------

* 16 um2 a side. Their mismatch reaches gp/gn scaled by 0.08 to 0.13 at the corners. L = 0.7
* decides 13 to 15% sooner than L = 1 at the same area; L = 0.5 raised their share by 70% at fs.
xcross_np0  latch_p  latch_n  mid_p    vss      sky130_fd_pr__nfet_01v8     w=5.75 l=0.7  ad=0.83375 as=1.6675 pd=6.04 ps=12.08
xcross_np1  latch_p  latch_n  mid_p    vss      sky130_fd_pr__nfet_01v8     w=5.75 l=0.7  ad=0.83375 as=0.83375 pd=6.04 ps=6.04
xcross_np2  latch_p  latch_n  mid_p    vss      sky130_fd_pr__nfet_01v8     w=5.75 l=0.7  ad=0.83375 as=0.83375 pd=6.04 ps=6.04
xcross_np3  latch_p  latch_n  mid_p    vss      sky130_fd_pr__nfet_01v8     w=5.75 l=0.7  ad=0.83375 as=1.6675 pd=6.04 ps=12.08
xcross_nn0  latch_n  latch_p  mid_n    vss      sky130_fd_pr__nfet_01v8     w=5.75 l=0.7  ad=0.83375 as=1.6675 pd=6.04 ps=12.08
xcross_nn1  latch_n  latch_p  mid_n    vss      sky130_fd_pr__nfet_01v8     w=5.75 l=0.7  ad=0.83375 as=0.83375 pd=6.04 ps=6.04
xcross_nn2  latch_n  latch_p  mid_n    vss      sky130_fd_pr__nfet_01v8     w=5.75 l=0.7  ad=0.83375 as=0.83375 pd=6.04 ps=6.04
xcross_nn3  latch_n  latch_p  mid_n    vss      sky130_fd_pr__nfet_01v8     w=5.75 l=0.7  ad=0.83375 as=1.6675 pd=6.04 ps=12.08

* ---- Cross-coupled PMOS --------------------------------------------------------------------------

* Low threshold and long. Both outputs fall together until these turn on, and the level where
* they hold them with both sides balanced (0.66 to 0.74 V) must stay above the first buffer's
* threshold; pfet_01v8 held it at 0.56 to 0.70 V. At L = 1 they come in late enough that their
* mismatch reaches gp/gn scaled by 0.02 or less (hot) and near zero cold.
xcross_pp0  latch_p  latch_n  vdd      vdd      sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.29   as=0.58   pd=2.29  ps=4.58
xcross_pp1  latch_p  latch_n  vdd      vdd      sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.29   as=0.58   pd=2.29  ps=4.58
xcross_pn0  latch_n  latch_p  vdd      vdd      sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.29   as=0.58   pd=2.29  ps=4.58
xcross_pn1  latch_n  latch_p  vdd      vdd      sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.29   as=0.58   pd=2.29  ps=4.58

* ---- Reset high ----------------------------------------------------------------------------------

* Each side's mid and latch resets share one vdd strip.
xreset_mp   mid_p    clkd     vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.145  pd=2.58  ps=1.29  $ within 0.1 V of vdd 3 ns after clk falls
xreset_lp   latch_p  clkd     vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.145  pd=2.58  ps=1.29
xreset_mn   mid_n    clkd     vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.145  pd=2.58  ps=1.29
xreset_ln   latch_n  clkd     vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.145  pd=2.58  ps=1.29

* ---- Output buffers ------------------------------------------------------------------------------

* Two inverters a side, so that the SR latch's state-dependent input load sits two stages away
* from the StrongARM. The first one's threshold (0.52 to 0.63 V) is held at least 85 mV below
* the level where both outputs rest when the latch is balanced, by a low-threshold NMOS and a
* long, weak PMOS. With a minimum inverter both buffers fired on small decisions, and the SR
* latch saw both inputs low.
xbuf1_np    buf_p    latch_p  vss      vss      sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ low threshold
xbuf1_pp    buf_p    latch_p  vdd      vdd      sky130_fd_pr__pfet_01v8     w=0.84 l=1    ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ weak; 0.84 wide for a quicker edge
xbuf2_np    setb     buf_p    vss      vss      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
xbuf2_pp    setb     buf_p    vdd      vdd      sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
xbuf1_nn    buf_n    latch_n  vss      vss      sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ low threshold
xbuf1_pn    buf_n    latch_n  vdd      vdd      sky130_fd_pr__pfet_01v8     w=0.84 l=1    ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ weak; 0.84 wide for a quicker edge
xbuf2_nn    resetb   buf_n    vss      vss      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
xbuf2_pn    resetb   buf_n    vdd      vdd      sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum

* ---- NAND SR latch -------------------------------------------------------------------------------

* Holds while setb and resetb are both high, through the whole reset.
xset_pa     q        setb     vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ small logic size
xset_pb     q        qb       vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ small logic size
xset_na     q        setb     stack_q  vss      sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ series pair
xset_nb     stack_q  qb       vss      vss      sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ series pair
xrst_pa     qb       resetb   vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ small logic size
xrst_pb     qb       q        vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ small logic size
xrst_na     qb       resetb   stack_qb vss      sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ series pair
xrst_nb     stack_qb q        vss      vss      sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ series pair

* ---- Output drivers ------------------------------------------------------------------------------

xdrv_pn     out      qb       vss      vss      sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ one standard-cell load
xdrv_pp     out      qb       vdd      vdd      sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ twice the NMOS for equal edges
xdrv_nn     outb     q        vss      vss      sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ one standard-cell load
xdrv_np     outb     q        vdd      vdd      sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ twice the NMOS for equal edges

.ends centaz_latch
