* ==================================================================================================
* centaz_latch.spice  StrongARM latch with SR latch and drivers
* ==================================================================================================

.subckt centaz_latch vdd vss gp gn clk out outb

* ---- clock inverter ----
xclk_n    clkb     clk      vss      vss      sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ drives tail and four resets
xclk_p    clkb     clk      vdd      vdd      sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ twice the NMOS for equal edges

* ---- StrongARM core ----
* The PMOS pair inverts, so latch_p sits on the gn branch and rises when gp > gn.
* Keep the pair's well on vdd. A well on tail drags mid_p and mid_n up with the tail
* and lets the cross-coupled PMOS set the offset.
xtail     tail     clkb     vdd      vdd      sky130_fd_pr__pfet_01v8     w=4    l=0.5  nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ long, limits tail current
xin_p     mid_p    gp       tail     vdd      sky130_fd_pr__pfet_01v8_lvt w=92   l=0.7  nf=1 ad=26.68 as=26.68 pd=184.58 ps=184.58 $ 64 um2, four times the first cut, for offset
xin_n     mid_n    gn       tail     vdd      sky130_fd_pr__pfet_01v8_lvt w=92   l=0.7  nf=1 ad=26.68 as=26.68 pd=184.58 ps=184.58 $ 64 um2, four times the first cut, for offset
xcross_pp latch_n  latch_p  mid_p    vdd      sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ lvt for low supply
xcross_pn latch_p  latch_n  mid_n    vdd      sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ lvt for low supply
xcross_np latch_n  latch_p  vss      vss      sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 2 um2, long for matching
xcross_nn latch_p  latch_n  vss      vss      sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 2 um2, long for matching

* ---- reset low ----
xreset_mp mid_p    clkb     vss      vss      sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ small, resets well within the low phase of clk
xreset_mn mid_n    clkb     vss      vss      sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ small, resets well within the low phase of clk
xreset_lp latch_p  clkb     vss      vss      sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ small, resets well within the low phase of clk
xreset_ln latch_n  clkb     vss      vss      sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ small, resets well within the low phase of clk

* ---- output inverters ----
* Weak NMOS raises the threshold above the common rise of both outputs.
xinv_pn   setb     latch_p  vss      vss      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum width, weak
xinv_pp   setb     latch_p  vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ high threshold
xinv_nn   resetb   latch_n  vss      vss      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum width, weak
xinv_np   resetb   latch_n  vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ high threshold

* ---- NAND SR latch ----
xset_pa   q        setb     vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ small logic size
xset_pb   q        qb       vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ small logic size
xset_na   q        setb     stack_q  vss      sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ series pair
xset_nb   stack_q  qb       vss      vss      sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ series pair
xrst_pa   qb       resetb   vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ small logic size
xrst_pb   qb       q        vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ small logic size
xrst_na   qb       resetb   stack_qb vss      sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ series pair
xrst_nb   stack_qb q        vss      vss      sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ series pair

* ---- output drivers ----
xdrv_pn   out      qb       vss      vss      sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ one standard-cell load
xdrv_pp   out      qb       vdd      vdd      sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ twice the NMOS for equal edges
xdrv_nn   outb     q        vss      vss      sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ one standard-cell load
xdrv_np   outb     q        vdd      vdd      sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ twice the NMOS for equal edges


.ends centaz_latch
