Centaz bias unit current, vref and vrefl after a supply ramp
* ==================================================================================================
* bias.sp  Bias unit current, vref and vrefl after a supply ramp
* ==================================================================================================

.include ../spice/centaz_bias.spice

.param vdd=1.8

* ---- Ramped supply and the bias ------------------------------------------------------------------
bvdd    vdd     0  v = {vdd} * min(1, time / 10u)
xdut    vdd     0  nbias  vref  vrefl  centaz_bias

* ---- Unit copy -----------------------------------------------------------------------------------

* A tail unit outside the cell, drain held at 0.9 V, so that its current is read from its own source.
vprobe  drain   0  0.9
xprobe  drain   nbias  0  0  sky130_fd_pr__nfet_01v8  w=8  l=1  ad=2.32  as=2.32  pd=16.58  ps=16.58

* ---- Latch pair at the start of evaluation -------------------------------------------------------

* One half of the latch's input stage as clk rises: 16 fingers of W = 4, L = 1 with the gate on
* vrefl and the drain precharged to vdd, over half the clocked tail (two of its four W = 2,
* L = 0.15 fingers) with the gate at vdd. The source settles where the pair's current meets the
* tail's, which is the level the overdrive is taken from.
xpair   vdd     vrefl  pfoot  0  sky130_fd_pr__nfet_01v8  w=64  nf=16  l=1     ad=9.28  as=9.28  pd=68.64  ps=68.64
xtail   pfoot   vdd    0      0  sky130_fd_pr__nfet_01v8  w=4   nf=2   l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58

.save v(vdd) v(nbias) v(vref) v(vrefl) v(pfoot) i(vprobe)
.save @m.xpair.msky130_fd_pr__nfet_01v8[vth]

.control
tran 20n 50u 0 50n

let last = length(time) - 1
let unit = -i(vprobe)[last] * 1e6
let vref_end = v(vref)[last]
let vrefl_end = v(vrefl)[last]
let vth = @m.xpair.msky130_fd_pr__nfet_01v8[vth]
let overdrive = vrefl_end - v(pfoot)[last] - vth[last]

* A core that never started carries no current and is a failure, not a figure.
if unit lt 0.1
  echo "bias failed: the unit copy carries $&unit uA at the end of the ramp"
else
  echo "unit_ua = $&unit"
  echo "vref_v = $&vref_end"
  echo "vrefl_v = $&vrefl_end"
  echo "overdrive_v = $&overdrive"
end
.endc

.end
