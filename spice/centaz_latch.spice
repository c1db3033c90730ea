* ==================================================================================================
* centaz_latch.spice  StrongARM latch with SR latch and drivers
* ==================================================================================================

.subckt centaz_latch vdd vss gp gn clk out outb

* Every drawn finger is its own instance, because copies made with m share one mismatch draw.
* Areas and perimeters are those of the drawn strips, a shared strip split between its fingers.

* ---- clock inverter ----
xclk_n0     clkb     clk      vss      vss      sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.0725  as=0.145   pd=0.79  ps=1.58  $ drives tail and four resets
xclk_n1     clkb     clk      vss      vss      sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.0725  as=0.145   pd=0.79  ps=1.58
xclk_p0     clkb     clk      vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.145   as=0.29    pd=1.29  ps=2.58  $ twice the NMOS for equal edges
xclk_p1     clkb     clk      vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.145   as=0.29    pd=1.29  ps=2.58

* ---- StrongARM core ----
* The PMOS pair inverts, so latch_p sits on the gn branch and rises when gp > gn.
* Keep the pair's well on vdd. A well on tail drags mid_p and mid_n up with the tail
* and lets the cross-coupled PMOS set the offset.
xtail0      tail     clkb     vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=0.5  nf=1 ad=0.145   as=0.29    pd=1.29  ps=2.58  $ long, limits tail current
xtail1      tail     clkb     vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=0.5  nf=1 ad=0.145   as=0.145   pd=1.29  ps=1.29
xtail2      tail     clkb     vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=0.5  nf=1 ad=0.145   as=0.145   pd=1.29  ps=1.29
xtail3      tail     clkb     vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=0.5  nf=1 ad=0.145   as=0.29    pd=1.29  ps=2.58

* input pair, upper row ABBABAAB
xin_p0      mid_p    gp       tail     vdd      sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.7  nf=1 ad=0.83375 as=1.6675  pd=6.04  ps=12.08 $ 16 fingers a side, 64 um2 for offset
xin_p1      mid_p    gp       tail     vdd      sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.7  nf=1 ad=0.83375 as=0.83375 pd=6.04  ps=6.04
xin_p2      mid_p    gp       tail     vdd      sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.7  nf=1 ad=0.83375 as=0.83375 pd=6.04  ps=6.04
xin_p3      mid_p    gp       tail     vdd      sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.7  nf=1 ad=0.83375 as=0.83375 pd=6.04  ps=6.04
xin_p4      mid_p    gp       tail     vdd      sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.7  nf=1 ad=0.83375 as=0.83375 pd=6.04  ps=6.04
xin_p5      mid_p    gp       tail     vdd      sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.7  nf=1 ad=0.83375 as=0.83375 pd=6.04  ps=6.04
xin_p6      mid_p    gp       tail     vdd      sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.7  nf=1 ad=0.83375 as=0.83375 pd=6.04  ps=6.04
xin_p7      mid_p    gp       tail     vdd      sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.7  nf=1 ad=0.83375 as=0.83375 pd=6.04  ps=6.04
xin_n0      mid_n    gn       tail     vdd      sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.7  nf=1 ad=0.83375 as=0.83375 pd=6.04  ps=6.04  $ 16 fingers a side, 64 um2 for offset
xin_n1      mid_n    gn       tail     vdd      sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.7  nf=1 ad=0.83375 as=0.83375 pd=6.04  ps=6.04
xin_n2      mid_n    gn       tail     vdd      sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.7  nf=1 ad=0.83375 as=0.83375 pd=6.04  ps=6.04
xin_n3      mid_n    gn       tail     vdd      sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.7  nf=1 ad=0.83375 as=0.83375 pd=6.04  ps=6.04
xin_n4      mid_n    gn       tail     vdd      sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.7  nf=1 ad=0.83375 as=0.83375 pd=6.04  ps=6.04
xin_n5      mid_n    gn       tail     vdd      sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.7  nf=1 ad=0.83375 as=0.83375 pd=6.04  ps=6.04
xin_n6      mid_n    gn       tail     vdd      sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.7  nf=1 ad=0.83375 as=0.83375 pd=6.04  ps=6.04
xin_n7      mid_n    gn       tail     vdd      sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.7  nf=1 ad=0.83375 as=1.6675  pd=6.04  ps=12.08

* input pair, lower row BAABABBA
xin_p8      mid_p    gp       tail     vdd      sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.7  nf=1 ad=0.83375 as=0.83375 pd=6.04  ps=6.04
xin_p9      mid_p    gp       tail     vdd      sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.7  nf=1 ad=0.83375 as=0.83375 pd=6.04  ps=6.04
xin_p10     mid_p    gp       tail     vdd      sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.7  nf=1 ad=0.83375 as=0.83375 pd=6.04  ps=6.04
xin_p11     mid_p    gp       tail     vdd      sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.7  nf=1 ad=0.83375 as=0.83375 pd=6.04  ps=6.04
xin_p12     mid_p    gp       tail     vdd      sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.7  nf=1 ad=0.83375 as=0.83375 pd=6.04  ps=6.04
xin_p13     mid_p    gp       tail     vdd      sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.7  nf=1 ad=0.83375 as=0.83375 pd=6.04  ps=6.04
xin_p14     mid_p    gp       tail     vdd      sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.7  nf=1 ad=0.83375 as=0.83375 pd=6.04  ps=6.04
xin_p15     mid_p    gp       tail     vdd      sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.7  nf=1 ad=0.83375 as=1.6675  pd=6.04  ps=12.08
xin_n8      mid_n    gn       tail     vdd      sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.7  nf=1 ad=0.83375 as=1.6675  pd=6.04  ps=12.08
xin_n9      mid_n    gn       tail     vdd      sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.7  nf=1 ad=0.83375 as=0.83375 pd=6.04  ps=6.04
xin_n10     mid_n    gn       tail     vdd      sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.7  nf=1 ad=0.83375 as=0.83375 pd=6.04  ps=6.04
xin_n11     mid_n    gn       tail     vdd      sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.7  nf=1 ad=0.83375 as=0.83375 pd=6.04  ps=6.04
xin_n12     mid_n    gn       tail     vdd      sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.7  nf=1 ad=0.83375 as=0.83375 pd=6.04  ps=6.04
xin_n13     mid_n    gn       tail     vdd      sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.7  nf=1 ad=0.83375 as=0.83375 pd=6.04  ps=6.04
xin_n14     mid_n    gn       tail     vdd      sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.7  nf=1 ad=0.83375 as=0.83375 pd=6.04  ps=6.04
xin_n15     mid_n    gn       tail     vdd      sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.7  nf=1 ad=0.83375 as=0.83375 pd=6.04  ps=6.04

* row-end dummies
xdummy0     vdd      vdd      vdd      vdd      sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.7  nf=1 ad=1.6675  as=1.6675  pd=12.08 ps=12.08 $ equal neighbours for the end fingers
xdummy1     vdd      vdd      vdd      vdd      sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.7  nf=1 ad=1.6675  as=1.6675  pd=12.08 ps=12.08
xdummy2     vdd      vdd      vdd      vdd      sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.7  nf=1 ad=1.6675  as=1.6675  pd=12.08 ps=12.08
xdummy3     vdd      vdd      vdd      vdd      sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.7  nf=1 ad=1.6675  as=1.6675  pd=12.08 ps=12.08

* cross-coupled PMOS
xcross_pp0  latch_n  latch_p  mid_p    vdd      sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 nf=1 ad=0.29    as=0.58    pd=2.29  ps=4.58  $ lvt for low supply
xcross_pp1  latch_n  latch_p  mid_p    vdd      sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 nf=1 ad=0.29    as=0.29    pd=2.29  ps=2.29
xcross_pp2  latch_n  latch_p  mid_p    vdd      sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 nf=1 ad=0.29    as=0.29    pd=2.29  ps=2.29
xcross_pp3  latch_n  latch_p  mid_p    vdd      sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 nf=1 ad=0.29    as=0.58    pd=2.29  ps=4.58
xcross_pn0  latch_p  latch_n  mid_n    vdd      sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 nf=1 ad=0.29    as=0.58    pd=2.29  ps=4.58  $ lvt for low supply
xcross_pn1  latch_p  latch_n  mid_n    vdd      sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 nf=1 ad=0.29    as=0.29    pd=2.29  ps=2.29
xcross_pn2  latch_p  latch_n  mid_n    vdd      sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 nf=1 ad=0.29    as=0.29    pd=2.29  ps=2.29
xcross_pn3  latch_p  latch_n  mid_n    vdd      sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 nf=1 ad=0.29    as=0.58    pd=2.29  ps=4.58

* cross-coupled NMOS
xcross_np0  latch_n  latch_p  vss      vss      sky130_fd_pr__nfet_01v8     w=1    l=1    nf=1 ad=0.145   as=0.29    pd=1.29  ps=2.58  $ 2 um2, long for matching
xcross_np1  latch_n  latch_p  vss      vss      sky130_fd_pr__nfet_01v8     w=1    l=1    nf=1 ad=0.145   as=0.29    pd=1.29  ps=2.58
xcross_nn0  latch_p  latch_n  vss      vss      sky130_fd_pr__nfet_01v8     w=1    l=1    nf=1 ad=0.145   as=0.29    pd=1.29  ps=2.58  $ 2 um2, long for matching
xcross_nn1  latch_p  latch_n  vss      vss      sky130_fd_pr__nfet_01v8     w=1    l=1    nf=1 ad=0.145   as=0.29    pd=1.29  ps=2.58

* ---- reset low ----
* Each side's mid and latch resets share one diffusion and its vss strip.
xreset_mp   mid_p    clkb     vss      vss      sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145   as=0.0725  pd=1.58  ps=0.79  $ small, resets well within the low phase of clk
xreset_lp   latch_p  clkb     vss      vss      sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145   as=0.0725  pd=1.58  ps=0.79  $ small, resets well within the low phase of clk
xreset_mn   mid_n    clkb     vss      vss      sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145   as=0.0725  pd=1.58  ps=0.79  $ small, resets well within the low phase of clk
xreset_ln   latch_n  clkb     vss      vss      sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145   as=0.0725  pd=1.58  ps=0.79  $ small, resets well within the low phase of clk

* ---- output inverters ----
* Weak NMOS raises the threshold above the common rise of both outputs.
xinv_pn     setb     latch_p  vss      vss      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum width, weak
xinv_pp     setb     latch_p  vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29    as=0.29    pd=2.58  ps=2.58  $ high threshold
xinv_nn     resetb   latch_n  vss      vss      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum width, weak
xinv_np     resetb   latch_n  vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29    as=0.29    pd=2.58  ps=2.58  $ high threshold

* ---- NAND SR latch ----
xset_pa     q        setb     vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29    as=0.29    pd=2.58  ps=2.58  $ small logic size
xset_pb     q        qb       vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29    as=0.29    pd=2.58  ps=2.58  $ small logic size
xset_na     q        setb     stack_q  vss      sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29    as=0.29    pd=2.58  ps=2.58  $ series pair
xset_nb     stack_q  qb       vss      vss      sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29    as=0.29    pd=2.58  ps=2.58  $ series pair
xrst_pa     qb       resetb   vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29    as=0.29    pd=2.58  ps=2.58  $ small logic size
xrst_pb     qb       q        vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29    as=0.29    pd=2.58  ps=2.58  $ small logic size
xrst_na     qb       resetb   stack_qb vss      sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29    as=0.29    pd=2.58  ps=2.58  $ series pair
xrst_nb     stack_qb q        vss      vss      sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29    as=0.29    pd=2.58  ps=2.58  $ series pair

* ---- output drivers ----
xdrv_pn     out      qb       vss      vss      sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29    as=0.29    pd=2.58  ps=2.58  $ one standard-cell load
xdrv_pp     out      qb       vdd      vdd      sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 ad=0.58    as=0.58    pd=4.58  ps=4.58  $ twice the NMOS for equal edges
xdrv_nn     outb     q        vss      vss      sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29    as=0.29    pd=2.58  ps=2.58  $ one standard-cell load
xdrv_np     outb     q        vdd      vdd      sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 ad=0.58    as=0.58    pd=4.58  ps=4.58  $ twice the NMOS for equal edges

.ends centaz_latch
