# Centaz

Centaz is an auto-zeroed precision comparator channel in SKY130 for the limit detectors of an
industrial sensor chip. It runs from 1.7 to 1.9 V over -40 to 125 C at 5 MS/s, and its main figure
is a residual input offset of at most 1.5 mV after auto-zero. The offset is removed by output
offset storage in two stages. During auto-zero both inputs are tied to the channel's own common
mode `vcm`, the preamplifier's amplified offset is stored on two MIM capacitors whose far plates
sit at the gain stage's reference `vref`, and the gain stage's amplified offset is stored on two
more whose far plates sit at the latch's input common mode `vrefl`. The latch is a StrongARM on
an nfet_01v8 input pair, whose common mode `vrefl` comes from a replica of that pair in the bias.

Every block is a hand-written SPICE subcircuit on the kit's devices, and every block is drawn by
a klayout.db script: the sampler, the preamplifier (with its storage capacitors and switches), the
gain stage, the latch and the bias, and the channel assembled from them with its LEF abstract.
Every channel testbench simulates the five cells' extracted netlists, with the capacitance that
the assembly's straps add typed in at the channel's top level, and the assembled channel is judged
alone on its own extracted netlist. A test mode in synthesisable SystemVerilog (`rtl/centaz_testmode.sv`) lets a
production tester read back the channel's offset and noise from counts of decisions, and a
real-number SystemVerilog model of the channel (`model/centaz_channel_model.sv`) runs that search
with parameters taken from block simulations at each corner. A `chop` input connects the inputs
to the preamplifier crossed, through a second set of input gates, so that the mean of the two
states' trip points holds only what lies ahead of the crossing. In chop mode the test-mode logic
drives `chop`, counts both chop states apart in one search and reads back their mean (the
chopped offset) and half their difference (the residual offset), and the model chops too and
carries the gain stage's and latch's flicker. The datasheet is `doc/datasheet.rst`.

## 1 Block diagram

The signal path is shown below. The clock and its phases come from the testbench.

```
        phi1  phi2           phi1e                         phi1                        clk
          |    |               |                            |                           |
 inp ---------[TG]--+         [S]- vref                    [S]- vrefl        StrongARM, nfet_01v8
 vcm ---[TG]--------+- ap -+-----+ |      gain stage         |                pair, precharged high,
 vcm ---[TG]--------+- an -| lvt |-dp--||--op--> nfet pair, -gp0--||--gp -->  buffered outputs  --> out, outb
 inn ---------[TG]--+      | pair|-dn--||--on--> lvt pfet  -gn0--||--gn -->  NAND SR latch
                           +-----+      Cs  |    diodes          Cs2  |
        sampler            preamp, res_high_po [S]- vref             [S]- vrefl
                  bias: constant-gm beta multiplier with start-up --> nbias, vref, vrefl
```

The cells and their ports are listed in the table below.

| Cell | Ports | Contents | View in the benches |
|---|---|---|---|
| centaz_sampler | vdd vss inp inn vcm phi1 phi2 chop ap an | straight and crossed lvt input gates on phi2 gated by `chop`, lvt common-mode gates on phi1, local inverters and NAND gates | extracted (C) |
| centaz_preamp | vdd vss ap an nbias vref phi1e dp dn op on | nfet_01v8_lvt pair, res_high_po loads, 1.94 pF cap_mim_m3_1 storage, lvt storage gates | extracted (C) |
| centaz_gain | vdd vss op on nbias vrefl phi1 gp gn | nfet_01v8 pair (W=40 L=2), pfet_01v8_lvt diode loads, 1.5 pF cap_mim_m3_1 second storage from gp0/gn0 to gp/gn, lvt storage gates to vrefl on phi1 | extracted (C) |
| centaz_latch | vdd vss gp gn clk out outb | nfet_01v8-input StrongARM (16 fingers W=4 L=1 a side), precharged high, two matched inverters a side, NAND SR latch, drivers | extracted (C) |
| centaz_bias | vdd vss nbias vref vrefl | constant-gm beta multiplier, start-up, vref branch, vrefl from a Vgs multiplier on a replica of the latch pair | extracted (C) |
| centaz_channel | vdd vss inp inn vcm phi1 phi1e phi2 clk chop out outb | top level: the five cells and the straps between them | five extracted cells and the straps' typed capacitance; extracted (C) as a whole in `signoff/centaz_channel.toml` |

The phases of one 200 ns period are given in the table below. The testbenches drive them through
200 ohm with 1 ns edges, and the inputs and `vcm` through 1 kohm.

| Phase | High | Purpose |
|---|---|---|
| phi1 | 0 to 145 ns | auto-zero, ap and an tied to vcm, gp and gn tied to vrefl |
| phi1e | 0 to 140 ns | first storage's switches closed |
| phi2 | 150 to 195 ns | comparison, inputs on ap and an (crossed while `chop` is high) |
| clk | 175 to 198 ns | latch evaluates, then resets high while the SR latch holds out |
| chop | moves only while phi1 is high | low for straight inputs, high for crossed inputs |

While the clock is stopped, phi1 and phi1e must rest high, so that both storages stay tied to
their references. After a start with every phase low, the first decisions can be wrong at 125 C.

## 2 Results

The results of one CI run on a clean clone of 604084c (`.ci/run`, which runs `signoff run` on
`signoff/centaz.toml`, `signoff/centaz_channel.toml` and `signoff/centaz_core.toml` with 8 jobs)
are listed in the tables below. The channel rows of `signoff/centaz.toml` simulate the five
extracted cells (capacitance only) with the straps' capacitance from the assembly typed in at the
channel's top level (source "five extracted cells"). signoff prints them as "on the schematic"
because the benches' load on out, the kit's sky130_fd_sc_hd__inv_1, is a schematic; it names
none of the five cells. The offset rows hold mismatch samples with fixed seeds (30 samples a
corner, 10 for the 3 mV decisions, 3 for the chop-mode co-simulation).

| Row | Limit | Result | Where | Run | Source |
|---|---|---|---|---|---|
| function_typical (wrong decisions in the 24-decision sequence) | 0 | 0 | tt_1v80_27c | CI | five extracted cells |
| function_corners | 0 | 0 | every corner | CI | five extracted cells |
| decision_3mv, mismatch samples included | 0 | 0 | every corner and sample | CI | five extracted cells |
| supply_current | 600 uA | 222.1 uA | tt_1v80_27c | CI | five extracted cells |
| residual_offset, mean and 3 sigma | 1.5 mV | 0.188 mV | ff_1v90_125c (tt 0.173 mV, ss 0.170 mV) | CI | five extracted cells |
| cm_shift over vcm 0.8 to 1.2 V | 0.5 mV | 0.103 mV | ss_1v70_m40c sample 10 | CI | five extracted cells |
| noise_125c, estimate from .noise and sampled kT/C | 250 uVrms | 69.4 uVrms | ff_1v90_125c at 125 C (tt 68.9, ss 69.2) | CI | five extracted cells |
| startup, settling after vdd reaches 95% | 5 us | 0.144 us | ss_1v70_m40c (tt 0.048 us, ff 0.054 us) | CI | extracted bias |
| residual_offset_stretch (stretch) | 0.5 mV | 0.188 mV, met | ff_1v90_125c (tt 0.173 mV, ss 0.170 mV) | CI | five extracted cells |
| offset_before_az (reported), 3 sigma | 1.5 mV | 4.90 mV | tt_1v80_27c | CI | five extracted cells |
| model_noise_recovery, test-mode search on the model | +/-20% | +3.7% | ff_1v90_125c (tt +3.5%, ss +3.1%) | CI | model, parameters from the five extracted cells |
| model_delay_agreement at 1 mV | +/-20% | -1.4% | ff_1v90_125c (tt -0.8%, ss +1.3%) | CI | model against the five extracted cells |
| testmode_bench, failed checks | 0 | 0 | Icarus | CI | RTL and model |
| testmode_reset, unknown output bits | 0 | 0 | Icarus | CI | RTL |
| testmode_route, violations after detailed routing | 0 | 0 | sky130hd | CI | stock OpenROAD flow |
| testmode_slack_slow, 5% derate | 0 ns or more | 0.857 ns | ss, 100 C, 1.60 V Liberty | CI | routed netlist |
| testmode_slack_fast, 5% derate | 0 ns or more | 0.231 ns | ff, -40 C, 1.95 V Liberty | CI | routed netlist |
| testmode_cosim_offset (own row), offset read by the logic | +/-0.3 mV | 0 mV | every corner | CI | five extracted cells and RTL |
| testmode_cosim_flags (own row) | 0 | 0 | every corner | CI | five extracted cells and RTL |
| model_chop_residual (own row), half the difference of the two states' 50% points minus the injected +/-0.6 mV, worse of two searches | +/-0.06 mV | +0.006 mV | tt_1v80_27c (ss +0.006 mV, ff +0.003 mV) | CI | model, parameters from the five extracted cells |
| model_chop_mean (own row), mean of the two states' readings, worse of two searches | +/-0.02 mV | +0.003 mV | tt_1v80_27c (ss +0.001 mV, ff -0.002 mV) | CI | model, parameters from the five extracted cells |
| testmode_cosim_chop (own row), chopped mean read by the logic on transistors, 3 samples | +/-0.15 mV | -0.013 mV | ff_1v90_125c sample 3 | CI | five extracted cells and RTL |
| testmode_cosim_chop_states (own row), larger of \|s - u\| and \|x + u\| on a 25 uV code | 0.05 mV | 0.025 mV | ff_1v90_125c sample 3 | CI | five extracted cells and RTL |
| testmode_cosim_chop_flags (own row) | 0 | 0 | every corner and sample | CI | five extracted cells and RTL |
| history_shift (own row), trip after +300 mV minus trip after -300 mV, nominal, vcm 1.0 V | +/-0.1 mV | 0.028 mV | ss_1v70_m40c (tt 0.0076 mV, ff 0.0080 mV) | CI | five extracted cells |
| history_repeat (own row), spread of one search repeated under the same history | 0.02 mV | 0.0064 mV | ff_1v90_125c | CI | five extracted cells |
| chop_offset (own row), mean of the straight and crossed trips at vcm 1.0 V, mean and 3 sigma | +/-0.1 mV | 0.008 mV | ss_1v70_m40c (tt 0.007 mV, ff 0.006 mV) | CI | five extracted cells |
| chop_isolation (own row), each input to the node it must not reach, phi2 high | 1 Gohm or more | 993 Gohm | ff_1v90_125c | CI | extracted sampler |
| chop_function (own row), wrong demodulated decisions, chop toggling from each start | 0 | 0 | every corner | CI | five extracted cells |
| powerup_decision (own row), first correct decision after a 100 ns supply step | 5 us | 0.68 us | ss_1v70_m40c (tt 0.28 us, ff 0.08 us) | CI | five extracted cells |

The characteristics at the three corners, the test mode's registers and procedure, and the
curves are in the datasheet, `doc/datasheet.rst`.

The planted faults of the channel configuration are listed in the table below. Each is a patch
in `tests/faults/` that the sign-off applies to a copy of the project, and each was caught in the
same CI run. The three circuit faults make the same slip in the drawn cell's layout script and in
its schematic, so that LVS still matches and the row must catch it on the extracted cell; the
copy is rebuilt with `make layout`.

| Fault | Slip | Caught by |
|---|---|---|
| startup_kick_gate | the start-up kick's gate wired to vss, layout and schematic | startup: no settled current at tt_1v80_27c and ss_1v70_m40c |
| bias_resistor_length | the bias resistor drawn and typed 2.6 um long instead of 26 um, which moves the noise that the model takes | noise_125c: 0.17 to 0.21 V |
| testmode_sigma_count | the 84% test compares each state's count with the 50% threshold | testmode_bench: 46 failed checks |
| testmode_chop_after_toggle | each chopped decision demodulated with the chop value after its edge's toggle | testmode_bench: 11296 failed checks |
| testmode_never_chops | `chop` held low while the logic still counts two chop states | testmode_cosim_chop_states: 0.175 mV at ff_1v90_125c sample 3, 6 of 9 samples past 0.05 mV |
| chop_crossed_gate | one crossed input gate's NMOS on the ungated phi2, layout and schematic | chop_isolation: 2.3e-7 Gohm at ff_1v90_125c |

The rows of the assembled channel alone (`signoff/centaz_channel.toml`, same CI run) are listed
in the table below. They simulate the channel's own extracted netlist, where the coupling between
straps is present, on nominal devices. The channel passes the kit's KLayout deck and Magic's full
rules with no error, matches `spice/centaz_channel.spice` in LVS, and its LEF passes the LEF
check. The planted fault `channel_gp_strap`, the gp strap left out of the assembly, fails LVS as
it must.

| Row | Limit | Result | Where | Source |
|---|---|---|---|---|
| channel_decide, wrong decisions in the decide sequence | 0 | 0 | every corner | extracted channel |
| channel_offset, nominal offset at vcm 1.0 V, trip found to 0.01 mV | +/-0.1 mV | -0.0094 mV | ff_1v90_125c (-0.0031 to -0.0094 mV over the corners) | extracted channel |
| channel_chop_offset, mean of the straight and crossed trips at vcm 1.0 V | +/-0.05 mV | 0.0016 mV | every corner | extracted channel |

The rows of the drawn cells alone (`signoff/centaz_core.toml`, same CI run) are listed in the
table below. All five cells pass the kit's KLayout deck and Magic's full rules with no error, and
match their schematics in LVS. The planted fault `storage_via3_missing` fails LVS as it must. The
planted fault `second_storage_width`, the second storage's capacitors drawn and typed 1.5 um wide
instead of 15 um in the gain stage's layout script and schematic alike, is caught by
latch_gain_at_clk at 1.45 to 1.63.

| Row | Limit | Result | Where | Source |
|---|---|---|---|---|
| sampler_ron, worst switch resistance of both input sets over 0.8 to 1.2 V | 1000 ohm or less | 767 ohm | ss_1v70_m40c (tt 329, ff 247) | extracted sampler |
| preamp_gain, DC sweep loaded by the gain stage | 6.0 or more | 6.69 | ss_1v70_m40c (tt 7.13, ff 7.46) | extracted preamplifier and gain stage |
| gain_stage_gain, DC sweep to gp0/gn0 | 3.0 or more | 3.50 | ss_1v70_m40c (tt 3.68, ff 3.65) | extracted gain stage |
| latch_offset at gp/gn, read 1 ns before clk, nominal devices | +/-2 mV | -0.075 mV | tt_1v80_27c (ss -0.075, ff -0.070) | extracted latch and gain stage |
| latch_gain_at_clk, gp - gn 1 ns before clk per volt of an op - on step at 150 ns | 2.1 or more | 3.02 | ss_1v70_m40c (tt 3.16, ff 3.10) | extracted gain stage and latch |
| bias_unit_current, a tail unit mirrored from the bias after a supply ramp | 6 to 20 uA | 7.38 uA | ss_1v70_m40c (tt 10.24, ff 15.01) | extracted bias |
| vrefl_window, overdrive that vrefl gives half the latch pair over half its tail | 0.15 to 0.25 V | 0.218 V | ff_1v90_125c (tt 0.200, ss 0.184) | extracted bias |

The decide bench also prints the slowest decision delay, from clk rising to out crossing, in the
same CI run on the five extracted cells: 2.55 ns at tt_1v80_27c, 2.75 ns at ss_1v70_m40c and
3.07 ns at ff_1v90_125c. The mean supply current is 159 uA at ss_1v70_m40c and 330 uA at
ff_1v90_125c (same run), and 222 uA at tt_1v80_27c is within the 300 uA that the second storage
was allowed. A decision costs 80 pJ at tt_1v80_27c.

## 3 Offset budget

The residual offset is split by block in the offset bench's own mismatch samples, so that every
term and the rest belong to the same draw. After its searches each sample runs two cycles at
+/-5 mV, which give the gain from the input to op - on (A1k) and to gp - gn, both read 1 ns
before clk, and one cycle at the trip that it found at vcm 1.0 V. In that cycle gp - gn 1 ns
before clk is the latch's own trip level, op - on less that level referred back through the gain
stage is what the gain stage adds, and the step of op - on while phi1e opens is the storage
switches' injection. Each is referred to the input by the gains of the same sample, and the rest
is the trip less the three terms, a figure of each sample. `make budget` runs the offset bench
with 30 samples at tt_1v80_27c and ss_1v70_m40c and prints |mean| + 3 sigma of each term, of the
rest and of the trip through `benches/budget.py`.

The budget of the five extracted cells with the straps' capacitance, before the second offset
storage, from one run of `make budget` on the channel of this README's section 2 (5 min 31 s of
wall time with 3 jobs), is listed in the table below. All figures are in mV except the gains.

| Corner | Samples | A1k at clk | Gain to gp - gn at clk | Latch | Gain stage | Injection | Rest | Trip at vcm 1.0 V |
|---|---|---|---|---|---|---|---|---|
| tt_1v80_27c | 30 | 5.63 | 19.16 | 0.308 | 0.404 | 0.069 | 0.043 | 0.471 |
| ss_1v70_m40c | 30 | 5.38 | 16.95 | 0.345 | 0.453 | 0.067 | 0.040 | 0.524 |

The budget of the channel with the second storage and the nfet_01v8 latch, in the same samples
(the same seeds, dealt to the new cells' devices), on the five extracted cells with the straps'
capacitance, is listed in the table below. The tt_1v80_27c
samples are one run of the offset bench with 30 samples (6 min 4 s of wall time with 2 jobs),
and the ss_1v70_m40c samples are the first 30 of the 100 of `make offset-population` (section
5 of the datasheet), read by `benches/budget.py`. The second injection is the step of gp - gn
while phi1 opens the second storage.

| Corner | Samples | A1k at clk | Gain to gp - gn at clk | Latch | Gain stage | Injection | Second injection | Rest | Trip at vcm 1.0 V |
|---|---|---|---|---|---|---|---|---|---|
| tt_1v80_27c | 30 | 5.58 | 16.93 | 0.121 | 0.054 | 0.070 | 0.068 | 0.114 | 0.099 |
| ss_1v70_m40c | 30 | 5.31 | 15.19 | 0.135 | 0.077 | 0.068 | 0.051 | 0.109 | 0.113 |

The gain stage's term fell from 0.453 to 0.077 mV at ss_1v70_m40c and the latch's from 0.345 to
0.135 mV. The rest is the first storage's release step counted twice: the injection term reads
the whole step, and the part of it that reaches gp0 only after the second storage has opened
appears again in the gain stage's term. Over the 30 samples the rest follows the injection term
with a correlation of -0.995 (slope -1.56 at both corners), and the two together come to
0.044 mV at tt_1v80_27c and 0.041 mV at ss_1v70_m40c.

Before the change the rest was 0.04 mV, so the gain stage's and the latch's offsets made nearly
the whole residual.
The earlier budget took each term's sigma from the latch bench's own draw and the rest as the root
of the difference of squares between spreads, and read a rest of 0.26 to 0.30 mV. That rest was
the sampling error of two separate 30-sample draws, not a physical source. The gain stage's term
is larger here than in the earlier budget (0.453 against 0.311 mV at ss_1v70_m40c) because it is
referred by the gain that the chain has delivered 1 ns before clk (16.95 at ss_1v70_m40c), not by
the settled A1k times A2 (18.8).

The first cut read 1.06 mV at ss_1v70_m40c. The gain stage and latch terms were cut by four times
the area in the gain stage's pair and loads and in the latch's input pair and cross-coupled NMOS,
and the storage capacitors were doubled to 1.94 pF so that the larger gain pair does not take
the storage fraction k below 0.8 (design notes 5.3).

## 4 Crossings

`make crossings` runs the switches, preamp, latch and startup benches once and the operating run
(schematic) at the five crossings of the specification's ranges in `crossings/centaz_crossings.toml`,
then the decide and offset benches with 10 samples, the history, chop and power-up benches on
nominal devices, and the gain and bias benches from `crossings/centaz_runs.toml`. The crossings
are: ff at 1.7 V and 125 C with resistors and capacitors high (ff_1v70_125c_rchi), ss at 1.7 V
and -40 C with them low (ss_1v70_m40c_rclo), ss at 1.7 V and 125 C, sf at 1.7 V and -40 C, and
fs at 1.7 V and 125 C. The results of one run of `make crossings` on the channel with the second
storage (34 min 23 s of wall time and 65 CPU-minutes with 3 jobs beside other runs) are listed in
the table below. Its chop step missed `chop_function` at three crossings and stopped the target
before the gain and bias benches. The chop and decide benches then started with every phase low,
a start that gave wrong first decisions at the hot crossings (design notes 12.6), so both now
start in the auto-zero state, and their two rows come from a second run of each at the
crossings, which the table marks. Every figure but the operating run's simulates the five
extracted cells with the straps' typed capacitance; the operating run reads devices by name and
stays on the schematic.

| Figure | ff_1v70_125c_rchi | ss_1v70_m40c_rclo | ss_1v70_125c | sf_1v70_m40c | fs_1v70_125c |
|---|---|---|---|---|---|
| residual offset, mean and 3 sigma of 10 samples | 0.202 mV | 0.187 mV | 0.191 mV | 0.186 mV | 0.171 mV |
| chopped offset, mean and 3 sigma of 10 samples | 0.012 mV | 0.005 mV | 0.012 mV | 0.007 mV | 0.011 mV |
| history shift, nominal | 0.078 mV | 0.0003 mV | 0.018 mV | 0.005 mV | 0.023 mV |
| gp0 - gn0 after +/-300 mV, less its settled value, 1 ns before phi1 falls | +/-0.16 mV | +/-0.004 mV | +/-0.009 mV | +/-0.005 mV | +/-0.027 mV |
| wrong decisions, nominal and 10 samples | 0 | 0 | 0 | 0 | 0 |
| wrong chopped decisions (second run) | 0 | 0 | 0 | 0 | 0 |
| supply current (decide; hot crossings from the second run) | 233 uA | 221 uA | 263 uA | 182 uA | 272 uA |
| slowest decision delay (hot crossings from the second run) | 3.55 ns | 2.66 ns | 3.71 ns | 2.45 ns | 3.43 ns |
| first correct decision after a supply step | 0.08 us | 0.48 us | 0.28 us | 0.68 us | 0.28 us |
| preamplifier gain | 7.35 | 6.70 | 7.10 | 6.77 | 7.31 |
| latch delay at 1 mV at gp/gn | 4.49 ns | 3.78 ns | 4.67 ns | 3.57 ns | 4.24 ns |
| latch offset at gp/gn, nominal | -0.062 mV | -0.083 mV | -0.068 mV | -0.075 mV | -0.068 mV |
| latch hysteresis at gp/gn | 0.0008 mV | 0.0021 mV | -0.0007 mV | -0.0030 mV | -0.0011 mV |
| auto-zero pole at gp0 | 19.5 ns | 12.4 ns | 16.1 ns | 15.0 ns | 16.3 ns |
| vrefl | 0.755 V | 0.996 V | 0.821 V | 0.914 V | 0.847 V |
| latch pair overdrive from vrefl | 0.193 V | 0.195 V | 0.205 V | 0.184 V | 0.214 V |
| startup settling | 0.067 us | 0.140 us | 0.135 us | 0.105 us | 0.132 us |
| worst input gate resistance, both sets | 314 ohm | 768 ohm | 475 ohm | 560 ohm | 363 ohm |
| chop isolation | 4.27 Gohm | 4.6e12 Gohm | 498 Gohm | 3.4e13 Gohm | 1.26 Gohm |
| smallest Vds - Vdsat (operating run, schematic) | 87 mV, gain tail | 96 mV, preamp tail | 109 mV, preamp tail | 79 mV, gain tail | 98 mV, preamp tail |
| vref (schematic) | 0.877 V | 0.973 V | 0.991 V | 0.857 V | 1.003 V |

The residual at the crossings, 0.171 to 0.202 mV with 10 samples, stays within the stretch
row's 0.5 mV. The history shift is largest at ff_1v70_125c_rchi (0.078 mV of its 0.1 mV), where
the high resistors and capacitors lengthen both storage poles. There gp0 - gn0 keeps 0.16 mV of a
300 mV cycle when the second storage opens, which is about 0.008 mV at the input behind the gain
to gp0, within the second storage's 0.03 mV share. The latch decides in 4.2 to 4.7 ns at 1 mV on
the hot crossings, well inside the 23 ns that clk is high.

## 5 Own runs

The own runs (`make corners`) are not rows. Their results at the three corners, from one run of
`make corners` at vcm 0.8 V unless stated, are listed in the table below. The operating run reads
devices by name and runs on the schematic; the switch resistance is from the switches bench on
the extracted sampler and preamplifier.

| Figure | tt_1v80_27c | ss_1v70_m40c | ff_1v90_125c |
|---|---|---|---|
| vref | 0.923 V | 0.929 V | 0.949 V |
| vrefl, the latch's input common mode (gp/gn held by the second storage) | 0.895 V | 0.973 V | 0.791 V |
| latch pair overdrive from vrefl, half the input stage as a probe | 200 mV | 184 mV | 218 mV |
| gp0/gn0 common mode | 0.741 V | 0.608 V | 0.840 V |
| vrefl mirror, abs(Vds) - abs(Vdsat) | 625 mV | 535 mV | 695 mV |
| preamp load drop, vcm 0.8 / 1.2 V | 0.38 / 0.39 V | 0.29 / 0.31 V | 0.51 / 0.53 V |
| preamp pair gm/Id | 20.1 | 24.1 | 15.6 |
| preamp tail, Vds - Vdsat | 133 mV | 118 mV | 131 mV |
| gain stage pair, Vds - Vdsat | 411 mV | 338 mV | 403 mV |
| gain stage tail, Vds - Vdsat | 106 mV | 113 mV | 102 mV |
| switch resistance, worst over 0.8 to 1.2 V | 329 ohm | 768 ohm | 247 ohm |

`make startup-samples` runs the startup bench with 5 mismatch samples at each corner, on the
extracted bias with its vrefl branch (1 min 0 s of wall time with 4 jobs). Every sample started.
On the 10 us and 1 ms ramps every copy's current is within 2% of its operating point by the time
vdd reaches 95%, so the settling is 0 there. On the 100 ns step the samples settle within
0.081 us at tt_1v80_27c, 0.157 us at ss_1v70_m40c and 0.067 us at ff_1v90_125c, and vrefl comes
within 2% of its final level within 0.65, 1.41 and 0.33 us.

## 6 Latch timing

The latch bench drives the latch from the gain stage through the second storage, steps its input
at 150 ns, and prints its delay from clk to `out` at four levels of gp - gn 1 ns before clk. The
results on the extracted cells, from the CI run of `signoff/centaz_core.toml`, are listed in the
table below.

| Input at gp - gn | tt_1v80_27c | ss_1v70_m40c | ff_1v90_125c |
|---|---|---|---|
| 1 mV | 3.23 ns | 3.83 ns | 3.77 ns |
| 3 mV | 2.98 ns | 3.41 ns | 3.57 ns |
| 10 mV | 2.71 ns | 2.99 ns | 3.30 ns |
| 100 mV | 2.23 ns | 2.51 ns | 2.58 ns |

The nfet_01v8 latch is slower than the former pfet_01v8_lvt latch (2.48 and 3.40 ns at 1 mV at
tt_1v80_27c and ss_1v70_m40c). Behind Cs2 the pair's turn-on charge pulls gp/gn down by about
0.14 V, so it decides at less overdrive than vrefl sets, and the first buffer waits for a latch
node to fall below its low threshold (design notes 12.3). The decision still settles within
4.7 ns at every corner and crossing, and `out` is read at the next edge of phi1.

## 7 Layout

`layout/centaz_core.py` draws the five cells with klayout.db into `build/gds/`, one GDS a cell,
on the primitives of `layout/devices.py`, and assembles them into `centaz_channel`
(`layout/channel.py`); `make layout` also has Magic write the channel's LEF abstract
(`layout/lef.tcl`, `build/lef/centaz_channel.lef`). `make strap-caps` prints the capacitance
that the assembly's straps add to the cells (`layout/strap_caps.py`), which is typed at the end
of `spice/centaz_channel.spice`. `make plots` writes the views in `doc/plots/`. The cells are
listed in the table below, with the areas that LVS reports in the CI run.

| Cell | Size | Area | Matching |
|---|---|---|---|
| centaz_sampler | 27.6 x 29.8 um | 822 um2 | gate columns mirrored onto ap and an, phase logic on the axis, gated phase tracks spanning both sides alike, ap/an risers on the outer strips, a vss shield under the phase band |
| centaz_preamp | 63.0 x 63.95 um | 4,029 um2 | ABBA pair with dummies and A B B A loads in one column between the mirrored 22 x 43.7 um storage capacitors, op/on on the met4 top plates with only dp/dn beneath; storage switches and phi1e wires mirrored |
| centaz_gain | 64.0 x 69.7 um | 4,461 um2 | ABBA pair with dummies and interdigitated diode loads in one column between the mirrored 15 x 50 um second-storage capacitors, gp/gn on the met4 top plates with only gp0/gn0 beneath them; storage switches, the phi1 inverter and the phi1 wires mirrored about the axis |
| centaz_latch | 26.6 x 37.4 um | 995 um2 | nfet_01v8 pair in two rows of 16 fingers of W=4 L=1 with a dummy at each end of each row, common-centroid; halves and their buffers mirrored about clk on the axis |
| centaz_bias | 67.8 x 41.0 um | 2,780 um2 | core units and mirror units common-centroid with dummies, the resistor as one strip between dummy strips, the vrefl replica and its matched ratio strips in a column of their own on the left |
| centaz_channel | 150.8 x 211.0 um | 31,819 um2 | the signal path on one axis, ap/an, op/on and gp/gn as mirrored straps of equal length, supply trunks of 3 um met3 on the left, the bias right of the gain stage; phi1 reaches the gain stage across the gap above the preamplifier, crossing op and on alike, with a vss shield between its lane and the gain stage |

The channel's pins and their positions are in the datasheet's layout section.

## 8 Use

A fresh clone needs two commands. The first runs the main job, the decide testbench of the whole
channel at the typical corner, and the second passes the tests of the project's own measurement
code.

```
make layout decide
make test
```

`make BENCH CORNER=ss_1v70_m40c SAMPLES=10` runs any testbench at another corner or with mismatch
samples, and `make cosim_chop CORNER=...` the chop-mode co-simulation with its 3 samples.
`make corners`, `make crossings`, `make budget` and `make startup-samples` run the tables above,
`make offset-population`, `make isolation-paths`, `make chop-drop` and `make chop-curve` the own
runs of the chopping review and the datasheet's chopping curve, `make latch-sensitivity` the
latch's sensitivity to each device group's threshold, and `make signoff` runs the whole sign-off
of the channel. Runs go to `build/`. The channel benches need the drawn core, so `make layout`
comes first, and the cosim bench needs the logic compiled for Icarus (`make rtl`). `make
datasheet-runs` makes the runs behind the datasheet, and `make plots` draws its curves and the
layout views into `doc/plots/`, with matplotlib installed in the project's own virtual
environment. The present curves were drawn from the folders of the CI run behind section 2,
linked under `build/sim` where `make datasheet-runs` would write them.

## 9 Tools

The project needs the tools listed in the table below. They are found on PATH, and the kit under
`$PDK_ROOT`.

| Tool | Use |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction and the LEF check of the drawn cells and the assembled channel, every testbench at every corner, each row judged |
| ngspice 45 | every simulation |
| Magic, Netgen, KLayout | extraction, LVS and DRC, run by signoff; Magic also writes the channel's LEF in `make layout` |
| Python with the klayout module (`$PYTHON_EXE`) | the layout script and its plots |
| sky130A PDK (sky130_fd_pr, sky130_fd_sc_hd) | devices and the standard-cell load on out |
| Icarus Verilog 13 (iverilog, vvp) | the model, the test-mode benches, and the logic under d_cosim |
| Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`) | the flow bench on sky130hd |
| Python 3 with pytest | the noise post script, the budget script, the model bench and the tests |
| matplotlib, in `build/venv` | the datasheet's curves (`make plots`) |
| GNU make | the targets above |

Only SIGNOFF PASS on the last line of `signoff run` is signed off. All three configurations end
with SIGNOFF PASS. The stretch rows gate nothing. residual_offset_stretch is met at every corner,
and offset_before_az, the one that is missed, is listed in `signoff/pending` under a key of the
project's own.

## 10 Run time

The CPU time of one run of each testbench at tt_1v80_27c on nominal devices, one ngspice thread,
measured with `signoff sim` and `-j 1` on the five extracted cells so that the command's own
start-up and the extraction are included, is listed in the table below with the number of runs
that a sign-off makes. The channel's benches were timed on the channel with the second storage;
the testmode, startup, switches and flow times are from earlier records and were not measured
again. The decide and offset times were taken before their decks gained the start in the
auto-zero state and the offset bench its budget cycle, which add about one cycle each.

| Testbench | CPU of one run | Runs in a sign-off |
|---|---|---|
| offset | 26.5 s | 90 |
| cosim_chop (a mismatch sample searched unchopped and chopped under d_cosim, 25 uV code) | about 120 s a sample | 9, and 9 with the planted never-chops fault |
| decide | 33.7 s | 33 |
| cosim (channel on transistors with the logic under d_cosim) | 152 s | 3 |
| model (command: gains, latch and noise runs, the searches in Icarus, the channel at 1 mV) | 70.4 s | 3 |
| chop | 66.0 s | 3 |
| history | 59 s | 3 |
| powerup | 30.8 s | 3 |
| latch (core configuration and the model bench) | 21.6 s | 3, 3 with the planted second-storage fault, and 3 inside the model bench |
| preamp (41-point sweep) | about 3 s | 30, and 3 on the drawn core |
| testmode (command: self-checking bench and reset test in Icarus) | 90 s | 1, and 2 with the planted logic faults |
| flow (command: the stock flow and two timing runs) | 4 min 43 s | 1 |

By these figures the five longest benches of `signoff/centaz.toml` are the offset bench (about
40 CPU-minutes), the chop co-simulation with the fault's rerun (about 36), the decide bench
(about 19), the cosim bench (about 8) and the testmode command (about 5). The two drawn-cell
configurations take under 3 CPU-minutes each, most of it the latch bench in
`signoff/centaz_core.toml` (six runs).

The times of one CI run on a clean clone of 604084c with 8 cores and an empty HOME are listed in
the table below (CPU is user and system). The run shared the machine with the end of an earlier
CI run and a short model run for its first minutes.

| Step | Wall | CPU |
|---|---|---|
| `signoff run signoff/centaz.toml`, the six planted faults included | 28 min 10 s | 116 min 45 s |
| `signoff run signoff/centaz_channel.toml`, the planted assembly fault included | 36 s | 2 min 41 s |
| `signoff run signoff/centaz_core.toml`, the planted layout and second-storage faults included | 45 s | 2 min 27 s |
| whole `.ci/run` (layout and LEF build, logic build, the three configurations and the tests) | 29 min 53 s | 122 min 15 s |

A later run of `/usr/bin/time -v bash .ci/run` on a clean clone of e9bad48 (alone on the
machine, empty HOME) passed all three configurations and the tests in 27 min 19 s of wall time
and 114 min 22 s of CPU (user 6,782 s, system 80 s).

The whole run's CPU time is about 1.6 to 1.7 times the 72 CPU-minutes of the channel before the second
storage. Each channel bench is about 30% heavier to simulate (a third more devices, design notes
12.9), and the chop co-simulation, now on the 25 uV code that the check of the never-chops
fault needs on the smaller residual, went from 60 to 73 s a sample to about 120 s. On 2 cores the
run would take about an hour, within CI's 120 minutes, but it is over the CPU time of the channel
before the change, which this change was asked to keep.

## 11 Files

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a cell, the channel with its straps' capacitance, and the two files that set how much of it a configuration counts |
| `rtl/` | the test-mode logic |
| `model/` | the real-number model of the channel |
| `flow/` | the flow's configuration, constraints and run script |
| `benches/` | ngspice testbenches, the noise post script, the budget script, the model bench and the test-mode benches |
| `layout/` | one layout script a cell, the assembly of the channel, the device primitives, the LEF script, the strap capacitance script and the plot script |
| `signoff/` | sign-off configurations, the locked limits, and the open items |
| `crossings/` | configurations of the crossings and of the own runs (`make crossings`, `make isolation-paths`, `make chop-drop`, `make latch-sensitivity`), not run by CI |
| `tests/` | tests of the noise post script, the budget script, the offset population script, the model and the model bench, and the planted faults |
| `doc/design_review.rst` | review findings with their fixes and the runs that cover them |
| `doc/design_notes.rst` | design failures met on the way, with cause and fix |
| `doc/datasheet.rst` | the datasheet |
| `doc/curves.py` | the datasheet's curves from the runs of `make datasheet-runs` |
| `doc/plots/` | the datasheet's curves and views of the drawn cells |
| `.ci/run` | continuous integration |
