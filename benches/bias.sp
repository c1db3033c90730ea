Centaz bias unit current and vref after a supply ramp
* ==================================================================================================
* bias.sp  Bias unit current and vref after a supply ramp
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

.save v(vdd) v(nbias) v(vref) v(vrefl) i(vprobe)

.control
tran 20n 50u 0 50n

let last = length(time) - 1
let unit = -i(vprobe)[last] * 1e6
let vref_end = v(vref)[last]
let vrefl_end = v(vrefl)[last]

* A core that never started carries no current and is a failure, not a figure.
if unit lt 0.1
  echo "bias failed: the unit copy carries $&unit uA at the end of the ramp"
else
  echo "unit_ua = $&unit"
  echo "vref_v = $&vref_end"
  echo "vrefl_v = $&vrefl_end"
end
.endc

.end
