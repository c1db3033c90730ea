Centaz sampler and storage switch resistance
* ==================================================================================================
* switches.sp  On-resistance of the sampler and storage gates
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
rph1e  high  phi1e   200

* ---- Swept level ---------------------------------------------------------------------------------
vlevel level 0  1.0

* ---- Common-mode gates, phi1 ---------------------------------------------------------------------
vap1   ap1   level  1m
van1   an1   level  1m
xs1    vdd 0 level level level s1phi1 s1phi2 low ap1 an1  centaz_sampler

* ---- Input gates, phi2 ---------------------------------------------------------------------------
vap2   ap2   level  1m
van2   an2   level  1m
xs2    vdd 0 level level level s2phi1 s2phi2 low ap2 an2  centaz_sampler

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
let ron_op  = 1m / abs(i(vop))
let ron_on  = 1m / abs(i(von))

* Larger of two as (a + b + |a - b|) / 2
let phi1_max = vecmax(ron_ap1) + vecmax(ron_an1)
let phi2_max = vecmax(ron_ap2) + vecmax(ron_an2)
let phi1_max = (phi1_max + abs(vecmax(ron_ap1) - vecmax(ron_an1))) / 2
let phi2_max = (phi2_max + abs(vecmax(ron_ap2) - vecmax(ron_an2))) / 2
let sampler_ron_max_ohm = (phi1_max + phi2_max + abs(phi1_max - phi2_max)) / 2
let storage_ron_max_ohm = (vecmax(ron_op) + vecmax(ron_on) + abs(vecmax(ron_op) - vecmax(ron_on))) / 2

echo "sampler_ron_max_ohm = $&sampler_ron_max_ohm"
echo "storage_ron_max_ohm = $&storage_ron_max_ohm"
.endc

.end
