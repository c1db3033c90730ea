Centaz sampler and storage switch resistance and isolation
* ==================================================================================================
* switches.sp  On-resistance and isolation of the sampler and storage gates
* ==================================================================================================

.include ../spice/centaz_sampler.spice
.include ../spice/centaz_preamp.spice

.param vdd=1.8

* ---- Supplies and clocks -------------------------------------------------------------------------
vdd    vdd   0  {vdd}
vhigh  high  0  {vdd}
vlow   low   0  0
rph1a  low   s1phi2  200
rph1b  high  s1phi1  200
rph2a  high  s2phi2  200
rph2b  low   s2phi1  200
rph3a  high  s3phi2  200
rph3b  low   s3phi1  200
rch3   high  s3chop  200
rph4a  high  s4phi2  200
rph4b  low   s4phi1  200
rph1e  high  phi1e   200

* ---- Swept level ---------------------------------------------------------------------------------
vlevel level 0  1.0

* ---- Common-mode gates, phi1 ---------------------------------------------------------------------
vap1   ap1   level  1m
van1   an1   level  1m
xs1    vdd 0 level level level s1phi1 s1phi2 low ap1 an1  centaz_sampler

* ---- Input gates, phi2 with chop low -------------------------------------------------------------
vap2   ap2   level  1m
van2   an2   level  1m
xs2    vdd 0 level level level s2phi1 s2phi2 low ap2 an2  centaz_sampler

* ---- Crossed input gates, phi2 with chop high ----------------------------------------------------
vap3   ap3   level  1m
van3   an3   level  1m
xs3    vdd 0 level level level s3phi1 s3phi2 s3chop ap3 an3  centaz_sampler

* ---- Isolation, phi2 high in each chop state -----------------------------------------------------
* Every node sits on its own source at the level and one input carries the ac step, so the source
* on the far node reads only current through the switches that are off. Junction leakage at 125 C
* depends on each node's own level and drops out.
vipl   ipl   level  dc 0  ac 1
vinl   inl   level  dc 0
vapl   apl   level  dc 0
vanl   anl   level  dc 0
vcml   cml   level  dc 0
xs4    vdd 0 ipl inl cml s4phi1 s4phi2 low apl anl  centaz_sampler

vipm   ipm   level  dc 0
vinm   inm   level  dc 0  ac 1
vapm   apm   level  dc 0
vanm   anm   level  dc 0
vcmm   cmm   level  dc 0
xs5    vdd 0 ipm inm cmm s4phi1 s4phi2 low apm anm  centaz_sampler

vipx   ipx   level  dc 0  ac 1
vinx   inx   level  dc 0
vapx   apx   level  dc 0
vanx   anx   level  dc 0
vcmx   cmx   level  dc 0
xs6    vdd 0 ipx inx cmx s4phi1 s4phi2 s3chop apx anx  centaz_sampler

vipy   ipy   level  dc 0
viny   iny   level  dc 0  ac 1
vapy   apy   level  dc 0
vany   any   level  dc 0
vcmy   cmy   level  dc 0
xs7    vdd 0 ipy iny cmy s4phi1 s4phi2 s3chop apy any  centaz_sampler

* ---- Storage gates, phi1e ------------------------------------------------------------------------
ibias  vdd   nbias  10u
xbias  nbias nbias 0 0  sky130_fd_pr__nfet_01v8  w=8  l=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
vcm    cm    0      1.0
vop    op    level  1m
von    on    level  1m
xp     vdd 0 cm cm nbias level phi1e dp dn op on  centaz_preamp

.control
dc vlevel 0.8 1.2 5m

let ron_ap1 = 1m / abs(i(vap1))
let ron_an1 = 1m / abs(i(van1))
let ron_ap2 = 1m / abs(i(vap2))
let ron_an2 = 1m / abs(i(van2))
let ron_ap3 = 1m / abs(i(vap3))
let ron_an3 = 1m / abs(i(van3))
let ron_op  = 1m / abs(i(vop))
let ron_on  = 1m / abs(i(von))

* Larger of two as (a + b + |a - b|) / 2
let phi1_max = vecmax(ron_ap1) + vecmax(ron_an1)
let phi2_max = vecmax(ron_ap2) + vecmax(ron_an2)
let crossed_max = vecmax(ron_ap3) + vecmax(ron_an3)
let phi1_max = (phi1_max + abs(vecmax(ron_ap1) - vecmax(ron_an1))) / 2
let phi2_max = (phi2_max + abs(vecmax(ron_ap2) - vecmax(ron_an2))) / 2
let crossed_max = (crossed_max + abs(vecmax(ron_ap3) - vecmax(ron_an3))) / 2
let phi2_max = (phi2_max + crossed_max + abs(phi2_max - crossed_max)) / 2
let sampler_ron_max_ohm = (phi1_max + phi2_max + abs(phi1_max - phi2_max)) / 2
let crossed_ron_max_ohm = crossed_max
let storage_ron_max_ohm = (vecmax(ron_op) + vecmax(ron_on) + abs(vecmax(ron_op) - vecmax(ron_on))) / 2

echo "sampler_ron_max_ohm = $&sampler_ron_max_ohm"
echo "crossed_ron_max_ohm = $&crossed_ron_max_ohm"
echo "storage_ron_max_ohm = $&storage_ron_max_ohm"

* isolation: an from inp and ap from inn with chop low, ap from inp and an from inn with chop high
* Each ac run opens its own plot, so the level and the running minimum are kept in variables. The
* real part at 1 Hz leaves out the coupling through device capacitances.
set isolation_min = 1e30
foreach level 0.8 0.825 0.85 0.875 0.9 0.925 0.95 0.975 1.0 1.025 1.05 1.075 1.1 1.125 1.15 1.175 1.2
  alter vlevel dc = $level
  ac lin 1 1 1
  let isolation = vector(4)
  let isolation[0] = 1 / abs(real(i(vanl)))
  let isolation[1] = 1 / abs(real(i(vapm)))
  let isolation[2] = 1 / abs(real(i(vapx)))
  let isolation[3] = 1 / abs(real(i(vany)))
  let smallest = vecmin(isolation)
  if smallest lt $isolation_min
    set isolation_min = $&smallest
  end
end
let isolation_min_gohm = $isolation_min / 1e9
echo "isolation_min_gohm = $&isolation_min_gohm"
.endc

.end
