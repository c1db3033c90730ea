Centaz chop isolation by device
* ==================================================================================================
* isolation_paths.sp  Device currents that set the chop isolation
* ==================================================================================================

* Device currents are read by instance name, which only the schematic keeps: run with --schematic.

.include ../spice/centaz_sampler.spice

.param vdd=1.8

* ---- Supplies and clocks -------------------------------------------------------------------------
* The four isolation cases of the switches bench, with the same drives through 200 ohm
vdd    vdd   0  {vdd}
vhigh  high  0  {vdd}
vlow   low   0  0
rph4a  high  s4phi2  200
rph4b  low   s4phi1  200
rch3   high  s3chop  200

* ---- Swept level ---------------------------------------------------------------------------------
vlevel level 0  1.0

* ---- Isolation, phi2 high in each chop state -----------------------------------------------------
* Every node sits on its own source at the level, and one input carries the test step (dc for the
* device currents, ac for the switches bench's own figure).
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

.control

* Each analysis opens its own plot, so everything kept from one analysis to the next (counters,
* minima, levels, the currents before the step) is kept in variables.

* cases: instance, driven source, far node's source, offset of its six devices in the lists below
set instances = ( xs4 xs5 xs6 xs7 )
set driven = ( vipl vinm vipx viny )
set far = ( vanl vapm vapx vany )
set offsets = ( 0 6 6 0 )
set cases = ( inp_to_an_chop_low inn_to_ap_chop_low inp_to_ap_chop_high inn_to_an_chop_high )

* The six devices on each far node, by the sampler's names: the straight pair, the crossed pair and
* the vcm pair on an (entries 1 to 6) and on ap (entries 7 to 12). Each has ap or an as its source.
set devices = ( xsn2n xsp2n xsx2p xpx2p xsn1n xsp1n xsn2p xsp2p xsx2n xpx2n xsn1p xsp1p )
set models = ( nfet_01v8_lvt pfet_01v8_lvt nfet_01v8_lvt pfet_01v8_lvt nfet_01v8_lvt pfet_01v8_lvt nfet_01v8_lvt pfet_01v8_lvt nfet_01v8_lvt pfet_01v8_lvt nfet_01v8_lvt pfet_01v8_lvt )

set isolation_min = 1e30
foreach number 1 2 3 4
  set instance = $instances[$number]
  set input = $driven[$number]
  set source = $far[$number]
  set offset = $offsets[$number]
  set label = $cases[$number]

  * ---- Worst level: the switches bench's figure, the real part at 1 Hz for 1 V on the input ------
  set worst_gohm = 1e30
  set worst_level = 0
  foreach level 0.8 0.825 0.85 0.875 0.9 0.925 0.95 0.975 1.0 1.025 1.05 1.075 1.1 1.125 1.15 1.175 1.2
    alter vlevel dc = $level
    ac lin 1 1 1
    let gohm = 1 / abs(real(i($source))) / 1e9
    if gohm lt $worst_gohm
      set worst_gohm = $&gohm
      set worst_level = $level
    end
  end
  if $worst_gohm lt $isolation_min
    set isolation_min = $worst_gohm
  end
  echo "isolation_gohm_$label = $worst_gohm"
  echo "worst_level_v_$label = $worst_level"

  * ---- Device currents at that level ----------------------------------------------------------
  * Each current is the change of [id] when the driven input steps 1 mV above the level, where
  * every device starts at Vds = 0. A central difference is no use here, because [id] of an off
  * PMOS keeps its sign when Vds reverses. The step's curvature adds about 2% to every current.
  alter vlevel dc = $worst_level
  alter $input dc = 0
  op
  let supply = v(vdd)
  set supply_v = $&supply
  set before = ( )
  foreach slot 1 2 3 4 5 6
    let index = $offset + $slot
    set device = $devices[$&index]
    set model = $models[$&index]
    let current = @m.{$instance}.{$device}.msky130_fd_pr__{$model}[id]
    set before = ( $before $&current )
  end
  let current = i($source)
  set before_far = $&current

  alter $input dc = 1e-3
  op
  let total_pa = (i($source) - $before_far) * 1e12
  echo "leakage_pa_$label = $&total_pa"
  set summed = 0
  foreach slot 1 2 3 4 5 6
    let index = $offset + $slot
    set device = $devices[$&index]
    set model = $models[$&index]
    let device_pa = (@m.{$instance}.{$device}.msky130_fd_pr__{$model}[id] - $before[$slot]) * 1e12
    let share = device_pa / total_pa * 100
    let summed = $summed + share
    set summed = $&summed
    echo "device_pa_{$label}_$device = $&device_pa"
    echo "share_pct_{$label}_$device = $&share"
  end
  echo "device_sum_pct_$label = $summed"
  alter $input dc = 0
end

echo "supply_v = $supply_v"
echo "isolation_min_gohm = $isolation_min"
.endc

.end
