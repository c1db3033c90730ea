==============================
Centaz design review findings
==============================

1 Scope
=======

The plan of the channel was reviewed before design by reading and hand calculation, in three
parts: ordinary operation, limits and mode changes, and the budgets. A second reading of the plan
and the specification added two cases (R1 and R2). Each finding is kept below with its failing
case, its severity, the fix, and the test or run that covers it. Results name the run that made
them, and every figure so far is from the schematic.

2 Findings
==========

The findings of the first review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - pfet_01v8 diode loads put gp/gn at 0.15 to 0.35 V at ss, -40 C, 1.7 V, so the gain pair
       is in triode and an NMOS StrongARM never turns on in the clk window.
     - Serious
     - pfet_01v8_lvt diode loads (A2 near 3.5) and a StrongARM with a pfet_01v8_lvt input pair;
       offset budget redone with 10.89 mV*um.
     - ``make corners`` (operating run: gp/gn common mode and margins at the three corners) and
       the decide bench at ss_1v70_m40c. gp/gn sit at 0.62 V at ss_1v70_m40c.
   * - DR2
     - Transmission gates of standard devices have no conducting device near 0.85 to 1.05 V at
       ss, -40 C, 1.7 V, so auto-zero does not settle.
     - Serious
     - nfet_01v8_lvt with pfet_01v8_lvt in every switch, sized for 1 kohm or less over 0.8 to
       1.2 V.
     - The switches run (conductance sweep) at the three corners, and decide with same-sign
       history.
   * - DR3
     - The decide sequence only put each 3 mV input after 100 mV of the other sign, and each
       offset step restarted from an operating point with op/on at vref.
     - Serious
     - decide runs 24 decisions with both history orders at each vcm; the offset bench runs one
       transient a sample, starting with op/on about 100 mV off vref, and prints its settling
       error.
     - The decide and offset benches themselves.
   * - DR4
     - Switches near 10 kohm and a noisy 1 kohm source push noise_125c to about 270 uV.
     - Serious
     - Switches of 1 kohm or less, the chain band-limited near 50 MHz by the gain stage's load,
       noiseless bench source resistors, each term printed.
     - The noise bench at the three corners at 125 C, term by term.
   * - DR5
     - A reset-high StrongARM with a NAND latch gives out = outb = 1 during reset, so the test mode
       sampling at phi1 counts 1024 at every code.
     - Serious
     - PMOS-input StrongARM resetting low, inverters, NAND latch that holds during reset; decide
       reads out and outb at each phi1 edge and checks outb against out.
     - The decide bench. The transistor run with the test-mode logic attached comes with the
       test-mode logic.
   * - DR6
     - With the start-up device inactive the bias current stays near zero and settles at once,
       so settle_us = 0 passes a dead core.
     - Serious
     - The startup bench compares the current with the started core's operating point and prints
       no figure unless the current ends within 10% of it after crossing 50% of it.
     - The startup bench, and the planted fault ``startup_kick_gate`` (the kick device's gate
       wired to vss), which fails the startup row at tt_1v80_27c and ss_1v70_m40c in the faults
       check of the sign-off run.
   * - DR7
     - The test mode has no end of range, so the sweep wraps or records the start code twice.
     - Serious
     - Saturation, ``done`` with an out-of-range flag, a flag for a start code already at 50%, a
       code sized for +/-(1.5 mV + 4 sigma) at sigma/16.
     - The self-checking test-mode bench, which comes with the test-mode logic (pending).
   * - DR8
     - Under constant-gm bias the preamp load drop rises to 0.8 to 0.95 V at 125 C, which puts the
       pair in triode at vcm 1.2 V and 1.7 V.
     - Serious
     - Drop set at 125 C (0.5 V or less) with the pair in weak to moderate inversion (gm/Id of 14
       or more at 125 C); tail of W/L 80.
     - The operating run at vcm 0.8 and 1.2 V (``make corners``, ``make crossings``). At
       ff_1v90_125c the drop is 0.51 to 0.53 V with the loads written as the two drawn segments,
       gm/Id 15.6, and the pair keeps 637 mV above Vdsat at vcm 1.2 V.
   * - DR9
     - The model delay t0 + tau*ln(Vsw/(A*|v|)) is infinite at v = 0 and negative for large v.
     - Serious
     - Floor on abs(v), delay clamped at zero or more, previous out held past the clk window.
     - Model tests and self-check cases, which come with the model (pending).
   * - DR10
     - A one-cycle-a-step bisection at three vcm costs 115 to 145 s a sample, so CI would pass
       120 minutes on 2 cores.
     - Serious
     - The offset search steps the source between cycles of one transient; faults aimed at short
       rows.
     - The CPU time of each bench and of one whole sign-off run, recorded in the README.
   * - DR11
     - A 1 Tohm DC path cannot hold op/on against junction leakage at 125 C in the comparison-state
       noise run.
     - Serious
     - A noiseless 10 Mohm path to vref, with v(op) - vref and v(on) - vref printed and held
       within 1 mV.
     - The noise bench; its post script fails the run beyond 1 mV.
   * - DR12
     - The preamp tail has only 0.11 to 0.16 V at vcm 0.8 V, ss, -40 C.
     - Minor
     - Tail of W/L 80 or more.
     - The operating run. The tail keeps 119 mV above Vdsat at ss_1v70_m40c, vcm 0.8 V.
   * - DR13
     - The noise-recovery error is 6 to 9%, not 5%, because both crossings count and a coarse step
       quantises them.
     - Minor
     - LSB of sigma/16 and interpolation between the recorded counts.
     - The model bench, which comes with the model (pending).
   * - DR14
     - The latch term cannot come from .noise, since the StrongARM is in reset in both states, and
       the switch kT/C is already in the auto-zero integration.
     - Minor
     - The latch term is an integration-phase kT/C estimate, stated as such, and kT/C is not added
       twice.
     - The noise bench's term list (``latch_uv`` is the estimate).

The cases of the second reading are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Every row sits in one configuration of kind models, which judges schematics. A drawn core
       with 5 fF more coupling from phi1e to op than to on moves the offset by about 0.7 mV at
       the input, which no schematic bench sees.
     - Serious
     - A kind analog configuration for the drawn core, with DRC and LVS, whose extracted netlist
       the offset and decide benches then use.
     - Not built yet: the drawn core stands in signoff/pending.
   * - R2
     - An offset taken where gp - gn is zero leaves out the latch offset, which is half of the
       budgeted error variance.
     - Serious
     - The offset bench finds the trip point from latch decisions, bracketed to 0.1 mV or less at
       each vcm. It does not use gp - gn at all.
     - The offset bench (``residual_mv``, ``cm_shift_mv``).

3 Review of the first cut
=========================

The first cut on transistors was read against the specification and the plan before the core was
drawn. Its findings, each with the run that now covers it, are listed in the table below. Figures
are from the schematic unless the run names the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FC1
     - The startup bench ramped vdd over 10 us and 1 ms only. The core starts while vdd is still
       rising, so the time from vdd at 95% read 0 us at every corner and a slow start-up could
       not fail the row.
     - Serious
     - A third copy of the bias with vdd stepped in 100 ns. Settling is still measured from vdd
       at 95%, and each copy is judged against its own started operating point.
     - The startup bench at every corner (0.07 to 0.15 us, the step included) and the planted
       fault ``startup_kick_gate``.
   * - FC2
     - The residual offset left too little of the 1.5 mV for the layout (1.06 mV at
       ss_1v70_m40c).
     - Serious
     - An offset budget by block (``make budget``), then four times the area in the gain stage
       and the latch's pair and cross-coupled NMOS, and Cs doubled to 1.94 pF to keep the
       storage fraction k near 0.8.
     - The offset bench at the three corners with 30 samples (0.53 to 0.60 mV on the schematic,
       0.49 to 0.57 mV on the extracted core) and at the five crossings with 10 samples (0.44 to
       0.54 mV on the schematic, 0.56 to 0.68 mV on the extracted core), ``make budget`` and
       ``make crossings``.
   * - FC3
     - The storage nodes op/on were on the MIM bottom plates, open to coupling from every wire
       beneath them.
     - Serious
     - ``xcsp op dp`` and ``xcsn on dn``: op/on on the top plates, dp/dn beneath, nothing else
       drawn under the capacitors.
     - LVS of the drawn preamplifier in ``signoff/centaz_core.toml``, and the offset bench on
       its extracted netlist.
   * - FC4
     - The start-up pull-up, a pfet_01v8 of W=0.42 L=20, sits at the model's edge and drew a
       negative Pclm in a mismatch sample.
     - Minor
     - W=1 L=20 (1.2 uA).
     - ``make startup-samples``: five mismatch samples at each corner, all started.
   * - FC5
     - The preamp bench loaded the preamplifier with a stand-in pair on an ideal source.
     - Minor
     - ``centaz_gain`` itself is the load.
     - The preamp bench.
   * - FC6
     - The latch's kT/C term used a typed 20 fF.
     - Minor
     - The noise bench measures the integration node's capacitance (mid_p) from the latch's own
       netlist by its admittance at 10 GHz, on the extracted latch once drawn.
     - The noise bench (``latch_cint_ff`` at tt_1v80_27c: 35.5 fF on the schematic, 45.6 fF on
       the extracted latch).
   * - FC7
     - A larger gain pair for FC2 could lose its 50 mV of headroom at the crossings.
     - Minor
     - The gain pair at L=2 with the vref replica at the same length and current density.
     - The operating run at the three corners and five crossings: every margin is 79 mV or more
       (gain stage tail at sf_1v70_m40c).

4 Review of the model and test mode
===================================

The plan for the drawn core, the model, the test-mode logic and the datasheet was read against
the specification once more before that work began. Its findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - NI1
     - A band-limiting capacitor of the gain stage typed ten times too large slows the gain
       stage, but the channel still settles in its window, so the delay at 1 mV moves by less
       than 2% and no row fails. A model fault that the model cannot see catches nothing.
     - Serious
     - The circuit fault changes a parameter that the model takes from the block runs and
       fails a short row. The preamplifier's loads at a tenth of their length were tried first
       and brought the noise at 125 C only to 200 uV, under the limit. The fault kept is the
       bias resistor at a tenth of its length, which moves the model's noise to about 0.2 V.
     - The fault ``bias_resistor_length`` in ``signoff/centaz.toml`` (fails noise_125c), run
       with ``signoff sim`` on a patched copy before it was entered.
   * - NI2
     - A co-simulated search on transistors costs 33 to 39 CPU-minutes a corner at 300 or more
       code steps.
     - Serious
     - Start code, step sizes and count window are parameters of the logic. The transistor
       run counts 4 decisions a step in steps of 0.1 mV, from about 20 steps below the trip,
       and judges the trip code, ``done`` and the flags, never the noise.
     - The cosim bench at the three corners, about a minute of CPU each (README, run time).
   * - NI3
     - A layout fault runs in a copy of the project, so a patch to the layout script changes
       nothing unless the entry rebuilds the layout. A slip that keeps the wiring connected
       passes DRC and LVS.
     - Moderate
     - A connectivity slip, one storage capacitor's top-plate via3 left out, with
       ``build = "make layout"`` and ``fails = "lvs"``. The layout script writes by relative
       paths.
     - The fault ``storage_via3_missing`` in ``signoff/centaz_core.toml``.
   * - NI4
     - Icarus's ``$dist_normal(seed, 0, 1)`` returns an integer, so a model noise of
       sigma * N(0,1) takes a few values and the recovered sigma is wrong.
     - Moderate
     - The model draws in millionths, ``$dist_normal(seed, 0, 1000000) / 1.0e6``.
     - ``tests/test_model.py``: over 100,000 draws P(N > 0.5) and P(\|N\| < 0.1) lie within
       0.5% and 0.3% of 30.9% and 8.0%, and an integer draw of the same count is rejected.

5 Review of the built specification
===================================

With every row printing a figure, the channel was read as netlists and as waveforms on the
extracted core at the three corners, with large inputs ahead of small ones. Its findings are
listed in the table below. Figures are from the extracted preamplifier and latch with the
sampler, gain stage and bias on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - BR1
     - Auto-zero stored part of the previous input. After a cycle at +/-300 mV the storage loop
       had 85 ns to settle, about four time constants at ss_1v70_m40c, so the trip point moved
       by 0.530 mV with the previous input at ss_1v70_m40c and 0.208 mV at tt_1v80_27c (history
       bench on the first phases, design notes 9.1).
     - Serious
     - Phases re-timed: auto-zero 0 to 145 ns, storage switches open at 140 ns, comparison 150
       to 195 ns, clk unchanged. Every bench instant is derived from the phase sources.
     - The own rows ``history_shift`` (0.1 mV or less at every corner) and ``history_repeat``
       (0.02 mV or less). The history bench read 0.0068, 0.039 and 0.010 mV at tt_1v80_27c,
       ss_1v70_m40c and ff_1v90_125c (run folder ``build/sim/hist_new``).
   * - BR2
     - The latch schematic (one W=92 device a side) and the drawn latch (16 fingers a side)
       disagreed on the latch's offset spread, 2.12 against 1.14 mV.
     - Moderate
     - The schematic writes every drawn finger as its own instance (76 devices), so it is the
       layout's netlist, and LVS still matches. Runs with the same seeds showed the two views to
       be the same circuit: in the extracted latch's device order, without wiring capacitors,
       the schematic gives the extracted offset in every sample. ngspice deals mismatch draws in
       netlist order, so the two figures were independent samples, and the 1.14 mV figure did
       not reproduce (design notes 7.7).
     - The latch bench with 30 samples at tt_1v80_27c on both views: 1.99 mV on the fingered
       schematic and 1.51 mV on the extracted latch, a ratio of 1.32 inside the 1.46 that
       bounds two 30-sample sigmas at 95% (run folders ``build/sim/latch_br2_sch`` and
       ``build/sim/latch_br2_ext``), and the redone ``make budget``.
   * - BR3
     - The sampler, gain stage and bias are not drawn, so every channel figure is partly
       schematic, and the channel has no assembly or LEF.
     - Moderate
     - Draw the three blocks, compact the preamplifier, assemble the channel and write its LEF.
     - ``signoff/centaz_core.toml``: the five cells pass DRC and LVS, with the own rows
       ``sampler_ron``, ``gain_stage_gain`` and ``bias_unit_current`` on the extracted cells.
       ``signoff/centaz.toml`` gives every drawn cell a layout key, so every channel row runs on
       five extracted cells. ``signoff/centaz_channel.toml``: the assembled channel passes DRC,
       LVS and the LEF check of the abstract that Magic writes in ``make layout``. All three in
       the CI run on a clean clone (README section 10).
   * - BR4
     - A chopping mode with a second, crossed set of phi2 gates shorts inp to inn if chop moves
       while phi2 is high or the two sets overlap at an edge.
     - Plan
     - Chop moves only while phi1 is high. The sampler gates phi2 with chop and with its
       complement through two NAND gates of its own, so only one set can follow a phi2 edge.
     - The own rows ``chop_isolation`` (switches bench) and ``chop_function`` (chop bench) at
       every corner, and the fault ``chop_crossed_gate``.
   * - BR5
     - The model-moving fault wrecks the bias point rather than moving one parameter. The reset
       test reads the outputs only. The noise bench's op/on drift at 125 C is 0.85 mV against its
       1 mV bound.
     - Minor
     - The fault meets the specification and stays. The reset test is extended when the
       chopping logic adds state. The drift is watched as more blocks are drawn.
     - The fault ``bias_resistor_length``. The drift is 0.849 to 0.853 mV at 125 C at the three
       corners (noise bench, run folder ``build/sim/noise_new``). The reset test's extension
       comes with the chopping logic and is not yet covered.

6 Review of the next two issues
===============================

The drafts of the chopped input and of the drawn channel were read against the specification,
the plan and the design before filing. The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - NR1
     - A bracket closed at 0.1 mV knows each trip point to +/-0.05 mV, so a difference of two
       carries +/-0.1 mV of rounding and a chopped mean reads 0 or +/-0.05 mV whatever the
       design does.
     - Serious
     - The history bench finds each trip point from gp - gn read 1 ns before clk at two inputs,
       confirmed by a decision on each side, or by a bracket closed at 10 uV. The offset bench
       closes both searches at vcm 1.0 V to 0.01 mV. Crossed-state decisions are demodulated
       and their trip kept as found. The history bench first read 0.530 mV at ss_1v70_m40c on
       the first phases as its known answer.
     - ``history_repeat`` (0.02 mV or less) and the offset bench's ``chop_offset_mv`` with
       ``chop_half_difference_mv`` beside it.
   * - NR2
     - A chopped decide that toggles every cycle meets each input size in one state only, and
       a crossed gate on the ungated phi2 keeps the sign through a divider, so no decision goes
       wrong.
     - Serious
     - The chop bench runs the decide sequence twice, chop starting low and then high, and prints
       the demodulated gp - gn of the 3 mV inputs in each state. The switches bench prints the
       resistance from each input to the node it must not reach.
     - ``chop_isolation``, ``chop_function`` and the fault ``chop_crossed_gate``, which the
       faults check of the CI run catches at 2.3e-7 Gohm (ff_1v90_125c, extracted sampler).
   * - NR3
     - Coupling between straps of the assembled channel reaches no offset figure.
     - Serious
     - A configuration of the assembled channel with rows on its extracted netlist, and the
       extracted couplings typed into the channel netlist.
     - ``signoff/centaz_channel.toml`` with the copied lock: the own rows ``channel_decide``
       (0 wrong), ``channel_offset`` (0.0031 mV) and ``channel_chop_offset`` (0.0016 mV) on the
       assembled channel's extracted netlist at the three corners, nominal devices (``signoff
       sim signoff/centaz_channel.toml decide offset`` at each corner, and the CI run). The
       straps' capacitance against the cells alone, from ``make strap-caps``, is typed at the
       end of ``spice/centaz_channel.spice``, so the 30-sample rows of ``signoff/centaz.toml``
       count it (design notes 10.7).
   * - NR4
     - The 10 Mohm hold's high-pass corner near 6.6 kHz makes a 1 kHz density from the
       comparison state measure the bench, and counts the preamplifier's flicker that
       auto-zero removes.
     - Serious
     - The gain stage's and latch's 1 kHz density from a .noise with op/on held at vref by the
       closed storage switches, referred by the in-band A1k*A2. The preamplifier's own density
       is printed apart as removed by auto-zero, and the white part at 10 MHz.
     - The noise bench's ``flicker_1k_nv``, ``preamp_removed_1k_nv`` and ``white_10m_nv``, with
       ``tests/test_noise_terms.py``.
   * - NR5
     - Benches read at typed instants that do not move with the phases, and the startup bench
       reads the bias current by a device name that extraction renumbers.
     - Minor
     - The offset, chop and model benches derive every instant from the phase sources. The
       startup bench takes each copy's current from its own supply source before the bias is
       drawn.
     - The benches themselves at the new phases. The startup bench reads each copy's current
       from the source of a unit probe outside the cell rather than from the supply source, whose
       current followed vdd along the 1 ms ramp (design notes 10.1); the startup row and the
       fault ``startup_kick_gate`` run on the drawn bias in the CI run. The operating run,
       which reads devices by name, stays a schematic-only own run.

7 Review of the chopped input
=============================

The chopped channel was read as waveforms on the extracted core, and the held-out runs were
repeated, before the test mode took chopping. The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR1
     - A sigma from 30 samples carries about 13% of sampling error, and any edit of a drawn cell
       deals a new draw, so a 30-sample 3 sigma decides the stretch row by chance.
     - Moderate
     - ``make offset-population``: the offset bench with 100 samples at ss_1v70_m40c, and
       \|mean\| + 3 sigma with a 90% bootstrap interval that carries the errors of both the
       mean and sigma. CI keeps 30 samples.
     - That run, once on the five extracted cells: 0.517 mV, 90% interval 0.465 to 0.572 mV,
       beside CI's 0.587 mV from the same first 30 samples (datasheet section 5, design notes
       11.5).
   * - CR2
     - The model's search bench still held phi1 for 90 ns, so it no longer matched the channel
       it stands for.
     - Minor
     - The channel's phases (phi1 0 to 145 ns, clk 175 to 198 ns), each edge named once in
       ``benches/model/search_tb.sv``.
     - The model bench: ``model_noise_recovery`` +3.8%, -6.8% and +4.2% at tt, ss and ff
       (design notes 11.4).
   * - CR3
     - A chopped search that sweeps finely from one state's 50% point to the other's 84% point
       takes 300 to 400 windows at a residual of 0.6 mV, past the bench's limit.
     - Serious
     - Coarse steps again once one state has both points and the other is still below 50%, then
       fine steps from the last code below.
     - The model bench's printed cycle counts at +/-0.6 mV: 188,416 to 197,632 at the three
       corners. The self-checking bench's +/-0.6 mV cases: 194,561 and 210,945.
   * - CR4
     - The chop isolation falls to 1.29 Gohm at fs_1v70_125c with its path unnamed, and a
       co-simulation on nominal devices reads both states on one code.
     - Minor
     - One device-current run names the path. The chop co-simulation runs 3 mismatch samples
       at every corner.
     - ``make isolation-paths`` (schematic): the off pfet_01v8_lvt of the input set that is off
       carries 99.9% of the leakage at 1.2 V (design notes 11.6). ``testmode_cosim_chop`` and
       ``testmode_cosim_chop_states``.

8 Review of the chopping issue
==============================

The draft of the chopping issue (test-mode logic, model and co-simulation) was read against the
specification, the plan and the present logic, model and benches before filing. The findings are
listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - NC1
     - The model's chop rows would have judged a residual of microvolts, which a model that adds
       the residual ahead of the chop also passes.
     - Serious
     - Two chop searches at each corner with +0.6 and -0.6 mV of residual injected on top of
       the block runs' offset.
     - ``model_chop_residual`` (worst -0.012 mV, ff_1v90_125c) and ``model_chop_mean`` (worst
       +0.003 mV, ff_1v90_125c), both the model's figures.
   * - NC2
     - With the two states' crossings 2.6 codes apart, the second state already counts about
       80% when the first state's 84% window closes, and a search that steps from a code below
       the second state's 50% point finds none.
     - Serious
     - Each state's records updated in every counted window, fine steps from the last coarse
       code where both were below 50%, coarse steps only while one state is done and the other
       below 50%, and both allowed to cross on one code.
     - The self-checking bench's chopped cases at +/-sigma/4, +/-sigma and 0 with noise, and the
       two noiseless ones (0 and a third of a step) in which both states cross on one code: 0
       failures.
   * - NC3
     - ``out`` XOR ``chop`` taken directly is inverted from the phi1 edge to the next decision,
       most of the period.
     - Serious
     - A registered ``dout``, ``out`` XOR the chop value before the toggle, held for the period.
     - The self-checking bench's ``dout`` monitor at every period, the reset checks, and the
       fault ``testmode_chop_after_toggle``.
   * - NC4
     - A 2048-cycle window overruns the model bench's 400,000 cycles and the self-checking
       bench's watchdog, and a failed chop search would withhold the locked model rows.
     - Serious
     - 1024-cycle windows (512 a state) with tolerances from the half-window spreads, limits in
       windows, and a failed chop search that leaves the noise and delay figures standing.
     - The model bench's printed cycle counts, and the unit test of a failed chop search in
       ``tests/test_model.py``.
   * - NC5
     - With ``chop`` stuck low both states read the sample's own trip, which passes a 0.15 mV
       mean in about two samples of three, and a mode change mid-search mixes windows.
     - Moderate
     - Each sample searched unchopped and chopped in one deck, both states judged against its
       own trip, and the mode sampled at the start and held.
     - ``testmode_cosim_chop_states`` (0 mV in all nine samples), and the planted fault
       ``testmode_never_chops``, which it catches at 0.5 mV (tt_1v80_27c sample 1, CI run). The
       self-checking bench turns ``chop_mode`` over right after every start.
   * - NC6
     - One periodogram bin lies within 20% of its mean with a probability of 0.29, so a flicker
       check at two single frequencies fails a correct model by chance.
     - Moderate
     - The density of the sections' sum computed from their parameters within 20% from 10 Hz to
       10 kHz, and a drawn record averaged over 120 segments at 1 kHz and 10 kHz.
     - The model test in ``tests/test_model.py``.
   * - NC7
     - A reset inside phi2 moves ``chop`` while an input set conducts, a case never run.
     - Moderate
     - The datasheet's procedure asserts ``rst_n`` while phi1 is high, and one run drops
       ``chop`` 10 ns into phi2.
     - ``make chop-drop``: both sets conduct together for 0.13 ns (ss_1v70_m40c) and 0.23 ns
       (ff_1v90_125c), products 1.80 and 3.31 V2, no wrong decision (design notes 11.7). The
       self-checking bench's reset of a chopped search while phi1 is high.
   * - NC8
     - Two states of eight results with status and code make 18 registers, past a 4-bit
       address.
     - Moderate
     - A 5-bit ``addr``, every address read by both benches, unused addresses reading 0.
     - ``testmode_reset`` and ``testmode_bench``, each over all 32 addresses.
   * - NC9
     - New ports would go unconstrained through the flow.
     - Minor
     - ``chop_mode``, ``chop`` and ``dout`` named in the SDC, with a 22 fF load on ``chop`` from
       the ``chop_load`` bench.
     - ``testmode_route``, ``testmode_slack_slow`` and ``testmode_slack_fast``.
   * - NC10
     - A chi-square interval on sigma alone leaves out the mean's error.
     - Minor
     - A bootstrap over the samples.
     - ``make offset-population`` and ``tests/test_offset_population.py``.
   * - NC11
     - The co-simulation's ``to_bench`` bridge stops at 1 V, too low for the chop gate input.
     - Minor
     - A bridge of its own for ``chop``, 0 to vdd with 1 ns edges, then 200 ohm.
     - The chop co-simulation bench.

9 Review of the drawn channel
=============================

With all five cells drawn, the channel assembled and chopping in the logic and the model, the
drawn channel was reviewed against the specification and the plan. The findings are listed in
the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - The budget's rest was the root of the difference of squares between spreads of separate
       30-sample draws, so it could have been anything from about 0 to 0.3 mV.
     - Serious
     - The offset bench reads each term in its own samples, at the trip that each sample's
       search finds, and the rest is a figure of each sample.
     - ``make budget`` before the change: rest 0.043 mV (tt_1v80_27c) and 0.040 mV
       (ss_1v70_m40c), so the old rest was sampling error. After the change the rest is the
       first storage's step counted twice (design notes 12.4). ``tests/test_budget.py``.
   * - SR2
     - The single-decision residual missed the stretch row (0.587 mV at ss_1v70_m40c) and the
       route by area was spent.
     - Serious
     - The gain stage's output stored too, and the latch on an nfet_01v8 pair at a common mode
       from a replica.
     - ``residual_offset_stretch`` met at every corner (0.173, 0.170 and 0.188 mV at tt_1v80_27c, ss_1v70_m40c and ff_1v90_125c with 30
       samples, CI run; 0.171 to 0.202 mV at the five crossings with 10), and 0.191 mV over 100
       samples at ss_1v70_m40c (90% interval 0.179 to 0.204 mV, ``make offset-population``).
   * - SR3
     - The assembly typed its leaves' rail heights, edges and pin positions.
     - Moderate
     - Each leaf's draw function returns its edges, rails and pins, and the assembly places and
       straps from them.
     - The channel drawn polygon for polygon as before the change, then re-assembled from the
       three redrawn cells with no typed position; the channel's LVS (CI run).
   * - SR4
     - A strap capacitor typed on ``xdut.<net>`` is left on a floating node in a deck whose
       instance has another name; the fault ``testmode_never_chops`` takes a third of the faults
       check.
     - Minor
     - Every channel deck names its instance ``xdut``; the fault stays.
     - Not covered by a test of its own: every channel deck was read for its instance name
       (all ``xdut``). The fault's time is in the README's run-time table.
   * - SR5
     - A reset that drops ``chop`` inside phi2 lets both input sets conduct for 0.13 to 0.23 ns.
     - Minor
     - The gating stays until the sampler is redrawn for another reason; the procedure keeps
       reset inside phi1.
     - ``make chop-drop`` (design notes 11.7); the sampler was not redrawn.

10 Review of the second storage
===============================

Two reviewers read the plan's second storage and the draft issue, one after the other, against
the specification, the plan and the present cells, benches and notes. The findings are listed in
the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - NS1
     - The budget referred each term by settled gains, and gain bought by a weaker gain-stage
       load is lost to settling within the comparison window.
     - Serious
     - Every term referred by the gain read 1 ns before clk in the same run; the lever moved from
       A2 to the latch's own mismatch.
     - The same-sample budget before and after (README section 3); the model bench prints
       ``latch_gain`` beside A1k and A2.
   * - NS2
     - With Cs2 and the diodes' gates on gp0 the auto-zero pole could reach 29 to 35 ns, and
       1 to 2% of a saturated cycle would be stored.
     - Serious
     - Load and current kept, Cs2 1.5 pF, the pole held at 20 ns or less.
     - Gain bench ``az_tau_ns``: 17.8 ns at ss_1v70_m40c and 19.6 ns at ff_1v70_125c_rchi
       (extracted gain stage, design notes 12.1). History bench: gp0 - gn0 less its settled
       value 1 ns before phi1 falls (+/-0.022 mV at tt_1v80_27c, +/-0.075 mV at ss_1v70_m40c and +/-0.008 mV at
       ff_1v90_125c in the CI run, +/-0.16 mV at ff_1v70_125c_rchi in ``make crossings``, about
       0.008 mV at the input, where ``history_shift`` reads 0.078 mV); the quiet cycle's known answer under 0.1 mV.
   * - NS3
     - No route to an A2 of 6 at 1.7 V with diode loads.
     - Serious
     - Gain stage unchanged but for its band-limiting capacitors; the latch's pair moved to
       nfet_01v8.
     - Operating run at the three corners and the five crossings (margins in the README).
   * - NS4
     - Benches that hold a level through phi1 lose it to the second storage.
     - Serious
     - Inputs held only between phi1's fall and clk; the latch bench's gain from a step at
       150 ns read at clk - 1 ns, with a known-answer line; the model takes ``latch_gain``.
     - Latch bench ``known_answer_mv`` (0.009 to 0.022 mV nominal on the extracted cells, 0.029 mV or less over 30 samples on
       the schematic); model bench at the three corners
       (``model_noise_recovery`` and ``model_delay_agreement`` met, CI run).
   * - NS5
     - The latch's offset is more than its pair's, and a fixed vrefl gives 0.6 V of overdrive
       hot.
     - Serious
     - vrefl from a replica of the latch pair; cross-coupled nfet_01v8 of 16 um2 a side; each
       device group's share listed.
     - Bias bench ``overdrive_v`` and the own row ``vrefl_window``: 0.184 to 0.218 V at the three
       corners and five crossings (drawn bias). Latch bench with 30 samples on the schematic, 3 sigma at gp/gn: 2.197 mV (ss_1v70_m40c),
       2.188 mV (ff_1v90_125c), 2.225 mV (fs_1v70_125c).. ``make latch-sensitivity``: the pair 1.98 to 2.02 mV, the cross-coupled NMOS 0.31
       to 0.49 mV, every other group 0.46 mV or less, 2.03 to 2.09 mV in all (design notes 12.3).
   * - NS6
     - A NAND input on a StrongARM output gives the latch a memory of its last decision.
     - Serious
     - Two matched minimum inverters on each output before the NAND SR latch.
     - Latch bench ``hysteresis_mv`` (0.006 mV or less in every 30-sample run, 0.004 mV or less nominal on the extracted
       cells and 0.003 mV or less at the five crossings); ``history_shift`` (CI run and the crossings);
       ``testmode_cosim_chop_states``.
   * - NS7
     - The change breaks benches, rows and fault patches beyond the three cells.
     - Serious
     - Every deck that places the bias or the gain stage takes the new ports; the noise bench
       fails a latch capacitance outside 20 to 500 fF; the three patches rewritten.
     - Each changed deck at tt_1v80_27c, and the CI run with the faults check:
       ``startup_kick_gate``, ``bias_resistor_length`` and ``channel_gp_strap`` caught.
   * - NS8
     - The comparison-state noise deck leaves gp/gn floating at 125 C.
     - Minor
     - gp/gn held to vrefl through a noiseless 10 Mohm, their drift printed and held within
       1 mV.
     - Noise bench and ``tests/test_noise_terms.py``.
   * - NS9
     - The share of the chain's gain that the decision sees depends on gp0's diode gates; the
       latch cannot decide until vrefl is up; a raised gain-stage tail needs vref's replica
       raised.
     - Minor
     - The share read from the latch bench; the first correct decision after a supply step;
       the tail was not raised.
     - Latch bench ``share`` (0.66 to 0.68 on the extracted cells, 0.61 to 0.76 at the crossings); own row ``powerup_decision`` (0.08 to 0.68 us at the three corners and the five crossings); startup bench
       ``vrefl_settle_us`` (0.58, 1.12 and 0.32 us at tt, ss and ff, drawn bias).
   * - NS10
     - Seen at the hot crossings (design notes 12.6): after a start with every phase low, the
       first decisions are wrong.
     - Serious
     - phi1 and phi1e rest high while the clock is stopped (datasheet section 3).
     - No row covers it.
