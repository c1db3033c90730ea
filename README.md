# Centaz

Centaz is an auto-zeroed precision comparator channel in SKY130 for the limit detectors of an
industrial sensor chip. It runs from 1.7 to 1.9 V over -40 to 125 C at 5 MS/s, and its main figure
is a residual input offset of at most 1.5 mV after auto-zero. The preamplifier's offset is removed
by output offset storage: during auto-zero both inputs are tied to the channel's own common mode
`vcm`, and the amplified offset is stored on two MIM capacitors whose far plates sit at the gain
stage's reference `vref`.

This is the first cut of the channel on transistors. Every block is a hand-written SPICE
subcircuit on the kit's devices, and every figure below comes from the schematic. The drawn core,
the real-number model, the test-mode logic and the datasheet are not built yet, and stand in
`signoff/pending` with the rows that need them.

## 1 Block diagram

The signal path is shown below. The clock and its phases come from the testbench.

```
        phi1  phi2                phi1e                                 clk
          |    |                    |                                    |
 inp ---------[TG]--+              [S]-- vref      gain stage       StrongARM       NAND SR
 vcm ---[TG]--------+-- ap -+-----+ |              nfet_01v8 pair,  pfet_lvt input, latch,
 vcm ---[TG]--------+-- an -| lvt |-dp--||--op-->  pfet_lvt diode -gp-> resets low -> holds in --> out, outb
 inn ---------[TG]--+       | pair|-dn--||--on-->  loads          -gn-> inverters     reset
                            +-----+      Cs  |
        sampler             preamp, res_high_po [S]-- vref
                            loads, MIM storage
                  bias: constant-gm beta multiplier with start-up --> nbias, vref
```

The cells and their ports are listed in the table below.

| Cell | Ports | Contents |
|---|---|---|
| centaz_sampler | vdd vss inp inn vcm phi1 phi2 ap an | four lvt transmission gates with local inverters |
| centaz_preamp | vdd vss ap an nbias vref phi1e dp dn op on | nfet_01v8_lvt pair, res_high_po loads, 1 pF cap_mim_m3_1 storage, lvt storage gates |
| centaz_gain | vdd vss op on nbias gp gn | nfet_01v8 pair, pfet_01v8_lvt diode loads, MIM band-limiting capacitors |
| centaz_latch | vdd vss gp gn clk out outb | PMOS-input StrongARM, output inverters, NAND SR latch, drivers |
| centaz_bias | vdd vss nbias vref | constant-gm beta multiplier, start-up, vref branch |
| centaz_channel | vdd vss inp inn vcm phi1 phi1e phi2 clk out outb | top level |

The phases of one 200 ns period are given in the table below. The testbenches drive them through
200 ohm with 1 ns edges, and the inputs and `vcm` through 1 kohm.

| Phase | High | Purpose |
|---|---|---|
| phi1 | 0 to 90 ns | auto-zero, ap and an tied to vcm |
| phi1e | 0 to 85 ns | storage switches closed |
| phi2 | 95 to 195 ns | comparison, inputs on ap and an |
| clk | 175 to 198 ns | latch evaluates, then resets low |

## 2 Results

The results of the sign-off run on 8 cores (`signoff run signoff/centaz.toml -j 8`) are listed in
the table below. All come from the schematic, with estimated wire loads and junction areas. The
offset rows hold mismatch samples with fixed seeds (30 samples a corner, 10 for the 3 mV
decisions).

| Row | Limit | Result | Where | Source |
|---|---|---|---|---|
| function_typical (wrong decisions in the 24-decision sequence) | 0 | 0 | tt_1v80_27c | schematic |
| function_corners | 0 | 0 | every corner | schematic |
| decision_3mv, mismatch samples included | 0 | 0 | every corner and sample | schematic |
| supply_current | 600 uA | 212.4 uA | tt_1v80_27c | schematic |
| residual_offset, mean and 3 sigma | 1.5 mV | -1.06 mV | ss_1v70_m40c (tt -0.97 mV, ff -0.93 mV) | schematic |
| cm_shift over vcm 0.8 to 1.2 V | 0.5 mV | 0.10 mV | tt_1v80_27c sample 3 | schematic |
| noise_125c, estimate from .noise and sampled kT/C | 250 uVrms | 103.0 uVrms | ff_1v90_125c at 125 C | schematic |
| startup, settling after vdd reaches 95% | 5 us | 0 us | every corner | schematic |
| residual_offset_stretch (stretch) | 0.5 mV | -1.06 mV, missed | ss_1v70_m40c | schematic |
| offset_before_az (reported), 3 sigma | 1.5 mV | 5.18 mV | tt_1v80_27c | schematic |
| model_noise_recovery, model_delay_agreement | 20% | not built | pending | none |
| testmode_bench, testmode_reset, testmode_route, testmode slack | | not built | pending | none |

The decide bench also prints the slowest decision delay, from clk rising to out crossing (1.26 ns at
tt_1v80_27c, 1.73 ns at ss_1v70_m40c, 1.10 ns at ff_1v90_125c) and the mean supply current at each
corner (151 uA at ss_1v70_m40c, 315 uA at ff_1v90_125c).

The own runs (`make corners`) are not rows. Their results at the three corners, from one run of
`make corners` on the schematic at vcm 0.8 V unless stated, are listed in the table below.

| Figure | tt_1v80_27c | ss_1v70_m40c | ff_1v90_125c |
|---|---|---|---|
| vref | 0.930 V | 0.933 V | 0.959 V |
| gp/gn common mode | 0.755 V | 0.616 V | 0.865 V |
| preamp load drop, vcm 0.8 / 1.2 V | 0.36 / 0.38 V | 0.28 / 0.30 V | 0.49 / 0.51 V |
| preamp pair gm/Id | 20.1 | 24.1 | 15.6 |
| preamp tail, Vds - Vdsat | 133 mV | 119 mV | 132 mV |
| gain stage tail, Vds - Vdsat | 91 mV | 99 mV | 87 mV |
| switch resistance, worst over 0.8 to 1.2 V | 328 ohm | 759 ohm | 248 ohm |

## 3 Use

A fresh clone needs two commands. The first runs the main job, the decide testbench of the whole
channel at the typical corner, and the second passes the tests of the project's own measurement
code.

```
make decide
make test
```

`make BENCH CORNER=ss_1v70_m40c SAMPLES=10` runs any testbench at another corner or with mismatch
samples, `make corners` runs the operating-point and switch runs at the three corners, and
`make signoff` runs the whole sign-off. Runs go to `build/`.

## 4 Tools

The project needs the tools listed in the table below. They are found on PATH, and the kit under
`$PDK_ROOT`.

| Tool | Use |
|---|---|
| signoff | the project's sign-off: runs every testbench at every corner and judges each row |
| ngspice 45 | every simulation |
| sky130A PDK (sky130_fd_pr, sky130_fd_sc_hd) | devices and the standard-cell load on out |
| Python 3 with pytest | the noise post script and the tests |
| GNU make | the targets above |

Only SIGNOFF PASS on the last line of `signoff run` is signed off. The channel now ends with
SIGNOFF OPEN, because the rows in `signoff/pending` are not met yet.

## 5 Run time

The CPU time of one run of each testbench, one ngspice thread, measured with `signoff sim` and
`-j 1` so that the command's own start-up is included, is listed in the table below. The offset
and preamp figures are half of a run of two samples.

| Testbench | Corner | CPU of one run | Runs in a sign-off |
|---|---|---|---|
| decide | tt_1v80_27c | 6.5 s | 33 |
| offset | tt_1v80_27c, one mismatch sample | 4.8 s | 90 |
| preamp | tt_1v80_27c, one mismatch sample | 3.7 s | 30 |
| noise | ff_1v90_125c at 125 C | 2.1 s | 3 |
| startup | ss_1v70_m40c | 3.5 s | 3, and 3 with the planted fault |
| operating, switches (own runs) | tt_1v80_27c | 1.5 s each | none |

The whole `signoff run signoff/centaz.toml -j 8` took 1 min 36 s of wall time and 11 min 51 s of
CPU time (user and system) on 8 cores, the planted fault included. On the 2 cores of CI the same
CPU time gives about 6 minutes, well inside the 100-minute budget.

## 6 Files

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a cell |
| `benches/` | ngspice testbenches, and the noise post script |
| `signoff/` | sign-off configuration, the locked limits, and the open items |
| `tests/` | tests of the noise post script, and the planted faults |
| `doc/design_review.rst` | review findings with their fixes and the runs that cover them |
| `doc/design_notes.rst` | design failures met on the way, with cause and fix |
| `.ci/run` | continuous integration |
