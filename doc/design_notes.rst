=====================
Centaz design notes
=====================

1 Purpose
=========

Each design failure met while building the channel is kept here with its cause and its fix.
Figures come from the schematic, at the corner and in the run named beside them. Runs named
"scratch" were made by hand during design and are not part of the project.

2 Bias and reference
====================

2.1 PMOS mirror headroom
------------------------

The first beta-multiplier core used a pfet_01v8 W=8 L=2 mirror. Its threshold near 1.05 V put
pbias at 0.47 V at 12.5 uA at tt, and at ss, -40 C it would have left the four-unit NMOS near
triode. The mirror and the vref source were moved to pfet_01v8_lvt, which puts pbias at 0.80 to
1.25 V over the corners (scratch operating-point runs of the bias alone).

2.2 Spread of vref over the corners
-----------------------------------

The first headroom device under the vref diode was an nfet_01v8 of W=1 to 1.5 at L=1. vref then
ran from 0.907 V at ss to 0.999 V at ff, almost the whole 0.9 to 1.0 V window, because a long
triode device's Vds follows the constant-gm overdrive, which grows by about 120 mV from ss to ff.
The device was shortened to W=0.6 L=0.3, and vref now holds 0.930 to 0.959 V over the three
corners while the gain tail keeps 87 to 99 mV above Vdsat.

2.3 Source impedance of vref
----------------------------

With a 10 uA branch vref showed 17 kohm, and with the two 1 pF storage capacitors attached the
time constant was 61 ns, too slow for the 85 ns auto-zero phase. The branch was raised to 15 uA,
inside the 40 uA budget, and 3.4 pF of NMOS gate capacitance was added. The impedance fell to about
11 kohm, but the time constant only fell to about 55 ns because of the larger capacitance, so only
about 80% of a common-mode step on vref settles within one auto-zero phase. The disturbance is
common mode, and the offset bench (which keeps cycling) shows no effect of it. A lower impedance
would need a vref buffer.

2.4 Start-up bench measures
---------------------------

The first startup deck used ``meas ... cross=last`` to find when the current last leaves the 2%
band. Where the current never leaves the band that measure fails, and a failed measure that the
deck uses again voids the run. The operating-point result was also lost once ``tran`` ran, because
ngspice moves to the new plot. The crossing times now come from vector arithmetic over masked time
vectors, and the started current is carried across ``tran`` as a string variable.

2.5 Parameter names in a scratch deck
-------------------------------------

A scratch deck with global parameters named wn, ln, wp and lp stopped with "Undefined parameter
[swx_nrds]" inside the kit's FET models, and ran once the parameters were renamed. The colliding
name was not isolated. Project decks define no global parameter besides vdd.

2.6 Model parameter error on the start-up pull-up
-------------------------------------------------

A decide run of one mismatch sample at ss_1v70_m40c, run by hand without the sign-off's start-up
file (so without ``ngbehavior=hsa``), stopped at once with "Fatal: Pclm is not positive" on the
start-up pull-up xms3, a pfet_01v8 of W=0.42 L=20. The kit's mismatch draw for that narrow, long
device gave a negative Pclm. The same sample under the sign-off's start-up file ran cleanly, as
has every sign-off run so far. The pull-up is now W=1 L=20 (1.2 uA), clear of that
edge, and ``make startup-samples`` runs the startup bench with five mismatch samples a corner.

2.7 Start-up reference copy under mismatch
------------------------------------------

The first run of the startup bench with five mismatch samples a corner failed 8 of 15 samples
with "final current off the started core by more than 10 percent", on every ramp. The bench
compared each ramped copy of the bias with a separate copy forced on, and under mismatch the two
copies draw different constant-gm currents, by more than the 10% band. Each copy is now judged
against its own operating point, taken with its supply held at vdd before the ramps start, and
all 15 samples start within 3.6 us (``make startup-samples``).

3 Gain stage
============

3.1 Output common mode
----------------------

The first loads, pfet_01v8_lvt W=8 L=5, needed 1.36 V of source-gate voltage at 38 uA and put
gp/gn at 0.44 V at tt. The loads became W=13 L=3.08 (W*L still 40 um2) and the pair W=20 L=1
(W*L 20 um2). This gives A2 of 3.35 to 3.67 with the common mode at 0.62 V or more at
ss_1v70_m40c (scratch run of bias and gain stage together).

4 Sampler and preamplifier
==========================

4.1 Switch resistance
---------------------

The first transmission gate (nfet_01v8_lvt 4/0.15 with pfet_01v8_lvt 8/0.35) reached 2.2 kohm near
0.95 V at ss, 1.7 V, -40 C, against 960 ohm at tt. At mid-rail both devices sit close to threshold
when the supply is low and the temperature cold, and the NMOS also has body effect. The gate was
widened to 8/0.15 with 24/0.35, which gives a worst case of 759 ohm at ss_1v70_m40c (switches
run). The storage switches use the same gate.

4.2 Preamplifier gain below target
----------------------------------

With a 7.2 kohm load the DC sweep gave a gain of 6.5 instead of the 6.8 that gm*RL predicts,
because the pair's output resistance sits in parallel with the load. The load was lengthened, and
7.7 kohm with the wider fingers gives 6.90 at tt_1v80_27c (preamp bench).

4.3 Load drop at 125 C
----------------------

With W=10 fingers and the bias holding gm at its 27 C value, Id*RL reached 0.505 V at 125 C,
1.7 V, where gm/Id falls to 15.8 and the drop is about A1 divided by gm/Id. The fingers were
widened to W=12, which raises gm/Id to 16.3 and cuts the 3-sigma offset to about 5 mV, and the load
was set to 7.7 kohm. With the bias block the drop is 0.48 to 0.49 V at 125 C, 1.7 V (scratch
operating-point runs).

4.4 Settling test from overdrive alone
--------------------------------------

A fully overdriven comparison phase (0.73 V at dp - dn) left only 65 nV on op - on after
auto-zero, because op/on float during phi2, keep their charge and return to vref by themselves
when dp/dn come back. So overdrive alone does not exercise the storage loop. A 0.95 V differential
error injected onto op/on during phi2 settled to 1.3 uV or less within 84.5 ns at every corner,
with a time constant near 7.6 ns from (RL + Ron)*Cs (scratch transients). The offset bench starts
with op/on set about 100 mV off vref for the same reason.

5 Latch
=======

5.1 Cross-coupled PMOS at low supply
------------------------------------

The first StrongARM used pfet_01v8 for the cross-coupled PMOS. At ss_1v70_m40c their threshold
sat close to what the reset-low nodes could reach in the clk window, and the regeneration was
slow. They became pfet_01v8_lvt, like the input pair.

5.2 Offset set by the cross-coupled pair
----------------------------------------

With the input pair's n-well tied to the tail, mid_p and mid_n were dragged up with the tail at
each decision, and the cross-coupled PMOS, which are small, set the latch offset instead of the
16 um2 input pair. The well was moved to vdd, the tail lengthened to L=0.5 to limit its current,
and the cross-coupled PMOS widened to W=8. A scratch sensitivity run of the latch alone then gave
an offset sigma near 4.2 mV at the gp/gn inputs, and ten mismatch samples gave 2.1 mV; at the input
of the channel that is divided by the preamp and gain stage gains.

5.3 Residual offset from the gain stage and latch
-------------------------------------------------

The first cut read 1.06 mV (mean and 3 sigma) at ss_1v70_m40c against the 0.75 mV that leaves
room for the layout. Three attempts were allowed. Each was a scratch run of the offset bench at
ss_1v70_m40c with 30 samples, on a copy of the cells, so that the same devices drew the same
mismatch in every run being compared.

Attempt 1 gave the gain stage's pair and loads and the latch's input pair and cross-coupled NMOS
four times their area, at the same W/L. The residual fell to 0.70 mV, less than the areas
promised. A decomposition with the gain stage and latch offsets referred to the input showed
why: the larger gain pair loads the storage capacitors, so the fraction k = Cs/(Cs + Cgain) of
the preamplifier's output that reaches the gain stage fell to 0.69, and every term behind the
preamplifier was divided by 4.5 instead of 6.

Attempt 2 kept attempt 1 and doubled Cs to 1.94 pF (31 x 31 um), which brought k back to about
0.8 and the gain to the storage nodes to 5.3. The vref replica was given the gain pair's new
length (W=15 L=2) so that vref keeps tracking the gain pair's gate voltage. The residual fell to
0.60 mV. This is the design now in ``spice/``. Its budget by block is in the README (``make
budget``). The 2 pF storage raises the auto-zero time constant, and the settling error of the
first cycle grew from 0.02 to 0.21 mV at ss_1v70_m40c (offset bench ``settle_mv``), still far
inside one cycle.

6 Benches
=========

6.1 Redirection in ngspice control expressions
----------------------------------------------

The first decide deck compared vectors with ``>``, which ngspice's control language reads as
output redirection: the comparison went into files named ``0`` and ``v(vdd)[now]``, and every
decision was counted wrong. The decks compare with ``gt``, ``lt``, ``ge`` and ``le`` only.

6.2 Negative numbers in compose
-------------------------------

``compose group values 0.1 0.003 -0.1`` subtracts the third value from the second and gives a
shorter vector. Negative entries are written in parentheses.

6.3 Offset search at the default tolerance
------------------------------------------

At ngspice's default reltol of 1e-3 the trip point found for one mismatch sample wandered by
0.4 mV from one search to the next at a fixed vcm (-0.35, -0.3 and -0.78 mV in three searches
in a row at 1.0 V), and the first whole sign-off run failed cm_shift with 0.925 mV in 8 of 90
samples. The charge stored at each auto-zero is integrated only to that tolerance. At reltol=1e-4
the three searches agree within 0.05 mV, as they do at 1e-5, and every run now uses 1e-4.

6.4 Differential vectors in meas
--------------------------------

``meas tran ... find v(xdut.op,xdut.on)`` fails with "no such vector". The difference is formed
as a vector first and then measured.

6.5 Gmin stepping at every point of a DC sweep
----------------------------------------------

Under the kit's HSPICE compatibility mode (``ngbehavior=hsa``), which the sign-off sets for SKY130,
every point of the preamp bench's DC sweep started with dynamic gmin stepping, and a sweep of 1001
points at 0.1 mV took 12 s of CPU. The same deck without that mode took 0.4 s. The curve stays
smooth, so the sweep was cut to 201 points at 0.4 mV over +/-40 mV. A scratch rerun of one mismatch
sample at tt_1v80_27c gave the same offset (-2.106 mV) and a gain within 0.001 of the fine sweep,
in 3.0 s of CPU.

6.6 Variable names run into text in echo
----------------------------------------

The startup deck's first per-ramp figures were written as ``echo "settle_ramp$ramp""_us = ..."``
and printed ``settle_ramp1""_us``, which no figure reader takes. ngspice does not join two quoted
strings, and ``$ramp_us`` would name another variable. The variable now ends the name
(``settle_us_$ramp``).

7 Layout
========

7.1 Implant gaps between neighbours
-----------------------------------

The first builds of both cells gave KLayout nsdm.1 and psdm.1 errors (0.38 um) between devices
and their dummies, and between close logic devices of the latch. Each device drew its own
implant 0.125 um around its diffusion, which leaves a gap of 0.02 to 0.2 um where devices stand
0.27 to 0.47 um apart. One implant rectangle is now drawn over each row with its dummies.

7.2 Square via pads stretched the wrong way
-------------------------------------------

KLayout m3.2 and Magic met3.2 were reported at the latch's tail riser, where a via pad meant to
grow along y grew along x. ``padded`` in ``layout/devices.py`` compared the pad's width and height
before rounding them to the grid, so a square pad could read as wider than tall. Both are now
snapped to the grid first. The change moved eight met3 pads of the preamplifier, which still
passes DRC and LVS, and the latch's own via stacks, drawn to avoid the fault, gave way to the
shared ``via`` with the same merged geometry.

7.3 Latch-up distance and tap enclosure
---------------------------------------

Magic reported LU.3 in the latch because the lower pair row and the cross-coupled PMOS were more
than 15 um from an n-tap when the well was tapped only at the top rail. N-tap columns were added
down both sides of the well, and then moved 0.1 um inwards for diff/tap.10.

7.4 Wiring asymmetry in the latch
---------------------------------

The first extracted latch gave 1.09 mV of offset at gp/gn against 0.03 mV on the schematic.
Averaging every wiring capacitance with its mirror partner brought it back to -0.03 mV, so the
wiring was the whole cause. The tail risers crossed the lower row's mid_n track but not its mid_p
track (0.15 fF more on mid_n), and the latch crossing gave clkb 0.09 fF more to latch_p. The
risers now run past the last track and the crossing is a twisted pair, which brought the
extracted offset to 0.09 mV at tt_1v80_27c (latch bench on the extracted cell).

7.5 Head resistance of split loads
----------------------------------

The first preamplifier split each load into four series segments of l = 8 um for an A B B A B A
A B placement. LVS matched, because netgen adds series lengths, but the extracted channel showed
a preamplifier gain of 7.12 against 6.87. The res_high_po model adds about 221 ohm of head
resistance to every instance and lengthens each body by 0.247 um, so four segments came to about
8.3 kohm against 7.5 kohm. The loads are now two segments of l = 16 um placed A B B A, and the
schematic writes out the same two segments, which gives the 7.7 kohm that the gain was designed
for.

7.6 Model bins of narrow fingers
--------------------------------

With the pair drawn as fingers of 3 um and the tail as fingers of 4 um, the extracted gain fell
to 6.70. The schematic's 12 um and 8 um devices fall in other width bins of the kit's models, so
the drawn devices were simulated with other parameter sets. The pair, tail and switches are now
single fingers of the schematic's widths, and the phi1e inverter, drawn in two halves on the
axis, is written as two halves in the schematic. The latch's input pair is still one device a
side in the schematic and 16 fingers of 5.75 um in the layout. Its extracted delays are 0.3 to
0.4 ns longer at tt_1v80_27c (latch bench), with 42 fF of wiring on the tail and 25 fF on each of
mid_p and mid_n. How much of that comes from the model bins was not separated.

7.7 Latch offset of the drawn cell
----------------------------------

The latch schematic first wrote each side of the input pair as one device of W=92, and the latch
bench read an offset sigma of 2.12 mV at gp/gn on it against a figure of 1.14 mV quoted for the
drawn latch (tt_1v80_27c, 30 samples). The schematic now writes every drawn finger as its own
instance, 76 in all, with the drawn areas and perimeters, and LVS still matches. The latch bench
with 30 samples at tt_1v80_27c, the sign-off's seeds, then read the following (run folders under
``build/sim/``).

- One W=92 device a side (``latch_br2_single``, a copy of the old schematic): sigma 2.12 mV.
- Fingered schematic (``latch_br2_sch``, ``--schematic``): 1.99 mV.
- Extracted latch (``latch_br2_ext``): 1.51 mV. The figure of 1.14 mV did not reproduce, and
  1.51 mV is also what the extracted budget's own latch term implied.
- Fingered schematic with its lines in Magic's device order and no wiring capacitors
  (``latch_br2_sch_extorder``) against the extracted latch without its wiring capacitors
  (``latch_br2_ext_nocap``): the same offset in every sample, to 0.000 mV rms.
- Fingered schematic with its lines shuffled (``latch_br2_sch_perm7``): 1.90 mV, and its samples
  correlate with the first order's by only 0.33.
- Without the gain stage's mismatch, or with gp/gn driven through ideal buffers: 0.025 and
  0.063 mV rms change a sample, so the bench's source does not enter the latch's offset.

The two views are the same circuit. ngspice deals its mismatch draws to the devices in netlist
order, so one seed gives the two views different draws unless their device lines come in the
same order, and the two figures are two independent 30-sample estimates. Their ratio, 1.32, lies
inside the 1.46 that bounds the ratio of two 30-sample sigmas at 95%. Over the four orders run
(120 samples) the latch sigma is about 1.9 mV, so the extracted 1.51 mV sits at the low end, and
any edit of the latch layout, which reorders Magic's device list, deals a new sample that can move
the figure by about 13%. One W=92 device and sixteen fingers of 5.75 um give the same spread in
the kit's model (1.618 against 1.617 mV over 500 scratch pairs each). The extraction and mismatch
handling of the sign-off are not at fault.

The wiring capacitance of the drawn latch moves its offset by 0.20 mV rms a sample and lengthens
its 1 mV delay from 1.79 to 2.47 ns, so the fingered schematic without wiring now reads the delay
about 0.7 ns short. The sign-off judges the drawn cell.

8 Model, test mode and logic
============================

8.1 A circuit fault the noise row did not see
---------------------------------------------

The first circuit fault for the model typed the preamplifier's load segments as l=1.6 instead of
l=16, in the schematic and the layout script alike. Each segment's head resistance stays, so the
loads fell to about a fifth, not a tenth, and the preamplifier's gain fell from 7.1 to 1.26. The
noise at 125 C rose from 66 to 200 uV, still under the 250 uV limit (``signoff sim`` of the
noise bench on a patched copy at tt_1v80_27c and ff_1v90_125c). The fault kept types the bias
resistor as l=2.6 instead of l=26. On a patched copy the noise bench read 0.18 to 0.24 V at
125 C at the three corners, and noise_125c failed.

8.2 Start held high repeated the search
---------------------------------------

The first cut of the logic started a search whenever ``start`` was high in the idle or finished
state. The cosim bench found that a start held high clears the recorded codes one cycle after
``done``, so the results stay readable for one cycle. A search now starts on a rising
``start``, seen at an edge of phi1, and the testmode bench has a case that holds ``start`` high
through a whole search and two windows beyond it. The level-sensitive logic fails that case with
11 failed checks.

8.3 A logic fault that changed nothing
--------------------------------------

The first planted logic fault compared the running ``count`` with the 84% threshold in place of
``total``. The two differ only when the count before the last sample is exactly 861 and that
sample is 1, and the testmode bench printed no failure. A fault in the 50% search's own 84% test
was also silent, because no code just above 50% reaches 862 at 16 codes a sigma. The fault kept
compares every window's count with the 50% threshold in the 84% test, which both searches share,
and the testmode bench prints 16 failures.

8.4 Testmode bench details
--------------------------

Icarus's ``$isunknown`` reports every concatenation as unknown, even a known one, so the bench
tests for X with a reduction XOR. Clocking all ten model instances in every period cost 70 s of
CPU. Only the selected model is now clocked, and the bench takes about 13 s. Register reads wait
1 ns after ``addr`` is set, because a read in the same time step returns the old value.

8.5 d_cosim
-----------

Without a timescale in the design, Icarus under d_cosim runs but passes no events, and the code
stays at 0. The wrapper carries its own. The first node of a d_cosim vector is its most
significant bit. The sign-off links the compiled ``.vvp`` into each run folder, so the logic must
not be rebuilt while cosim runs are starting. The first ``stop when`` of a transient prints
"doAnalyses: Too many iterations without convergence", which reports the pause and not a
convergence failure.

8.6 Flow
--------

The flow reads the clock period off the SDC with ``sed`` and hands it to abc in picoseconds, so
a period written as a Tcl variable reached abc as literal text. The SDC now gives the period as
a number, and the configuration sets ``ABC_CLOCK_PERIOD_IN_PS``. The slack script first counted
every driver without parasitics, which named the clock tree's dummy loads and one unused
half-adder output, and its net lookups through the timer printed warnings that voided the
figure. It now counts only nets with loads, found through the database. Hold at the fast Liberty
corner binds both slack figures, so the flow repairs hold to 0.1 ns past zero.

8.7 Bench slips
---------------

The first case with ``start`` held high waited for ``done`` straight after raising ``start``,
saw the previous search's ``done`` and judged its registers. The case now waits one cycle of
phi1 and checks ``busy`` before it waits for ``done``. The first curve script looked for the
noise runs in folders named ``CORNER_temp_125``, while ``signoff sim`` names them
``CORNER_temp_125.0``, and it stopped with a missing file, as it should.

9 Auto-zero memory and chopping
===============================

9.1 Auto-zero that remembered the previous input
------------------------------------------------

On the first phases (phi1 0 to 90 ns, phi1e 0 to 85 ns, phi2 95 to 196 ns, clk 175 to 198 ns)
the storage loop had 85 ns to forget a fully driven comparison. The history bench, which finds
the trip point at vcm 1.0 V after a cycle at +300 mV and again after one at -300 mV, read a
history shift of 0.530 mV at ss_1v70_m40c (+0.267 and -0.263 mV, repeat spread 0.000014 mV) and
0.208 mV at tt_1v80_27c (+0.105 and -0.103 mV), on nominal devices with the extracted core
(``signoff sim signoff/centaz.toml history``, run folders ``build/sim/hist_old_ss`` and
``build/sim/hist_old_tt``). The storage loop's time constant, (RL + Ron)*Cs, grew to about 15 ns
when Cs was doubled to 1.94 pF (5.3), and is longer cold, so 85 ns leaves a few millivolts of a
fully driven swing of about 1 V on the plates, which is the size of the shift at op - on.

The phases were re-timed so that auto-zero runs 0 to 145 ns, the storage switches open at
140 ns, the comparison runs 150 to 195 ns and clk keeps 175 to 198 ns. The same bench then read
0.0068 mV at tt_1v80_27c, 0.039 mV at ss_1v70_m40c and 0.010 mV at ff_1v90_125c, each with a repeat
spread of 0.00023 mV or less (run folder ``build/sim/hist_new``). The offset bench's settling
error of the first cycle fell from 0.21 to 0.015 to 0.027 mV at ss_1v70_m40c (30 samples, run
folder ``build/sim/off_new``). The alternative, a faster output pole at the same k, was not
needed.

9.2 Gain stage settling within the shorter comparison
-----------------------------------------------------

The comparison now lasts 25 ns before clk instead of 80 ns. The gain stage's output, loaded by
its band-limiting capacitors and the latch's 16-finger input pair, settles with a time constant
near 8 to 9 ns rather than the 3 ns of the plan, so gp - gn 1 ns before clk is about 93% settled. The
model bench reads the gain from the input to gp - gn at that instant as 19.7 at tt_1v80_27c, against
A1k*A2 = 5.69 * 3.69 = 21.0 settled and 21.1 on the old phases (model bench, datasheet runs,
extracted core). Every block figure that the model takes (A1k, the latch gain and t0) is read at
the same instant, so the model and the transistors stay consistent. The decision delay is
unchanged (2.05 ns at tt_1v80_27c, decide bench, run folder ``build/sim/dec_new``), since the
latch regenerates from the gap present at clk.

9.3 Chop gating
---------------

The crossed input gates take phi2 through a NAND with chop, and the straight gates through a NAND
with its complement, so only one set can follow a phi2 edge while chop holds. Both sets keep the
sizes of the straight gates (nfet_01v8_lvt 8/0.15 with pfet_01v8_lvt 24/0.35). Chop moves only
while phi1 is high, when neither set conducts.

9.4 Attempts at the stretch residual
------------------------------------

After the re-timing the residual offset read 0.544 mV at ss_1v70_m40c (30 samples, run folder
``build/sim/off_chop``) against the stretch row's 0.5 mV. Three attempts were run on copies of the
project, each at ss_1v70_m40c with 30 samples and the sign-off's fixed seeds, and each with the
history bench, because a longer load lengthens the storage pole.

Attempt 1 drew each load segment 18 um long instead of 16 um (RL and A1 up by about 12%, cell 2 um
taller). The longer segments first reached the vdd rail, and LVS reported vdd shorted to dp and
dn, until the cell was drawn 2 um taller. The residual fell to 0.515 mV, and the history shift rose from 0.039 to 0.072 mV at
ss_1v70_m40c (run folder ``build/stretch/a1/build/sim/a1_ss``).

Attempt 2 kept attempt 1 and halved the gain stage's band-limiting capacitors (6.7 x 6.7 um), so
that gp - gn settles further before clk. The residual read 0.486 mV at ss_1v70_m40c and 0.456 mV
or less at tt_1v80_27c and ff_1v90_125c, which meets the stretch row (run folders
``a2_ss`` and ``a2_ttff`` under ``build/stretch/a2/build/sim``). The history shift, however, read
0.129 mV at the ff_1v70_125c_rchi crossing, where the design kept reads 0.071 mV, so the longer
loads take the memory of auto-zero past its 0.1 mV limit inside the specification's ranges (run
folder ``build/stretch/a2/build/sim/a2_hist``). The attempt was not kept.

Attempt 3 halved the band-limiting capacitors alone. The residual read 0.540 mV at ss_1v70_m40c,
no gain worth the doubled noise bandwidth (run folder ``build/stretch/a3/build/sim/a3_ss``).

The design keeps the 16 um segments and the 9.5 x 9.5 um capacitors, and the stretch row stays
listed in ``signoff/pending`` with its figure. A longer load would need a longer auto-zero or a
smaller storage capacitor with the same k, which the plan's phases and the gain stage's input do
not leave room for.

9.5 Bench slips
---------------

- The first sign-off of the history bench left ``history_repeat`` unmeasured, because a repeat
  spread of 0.00006 mV looked to the command like a figure without its unit's prefix. The bench
  now lists ``history_shift_mv`` and ``repeat_mv`` in ``as_printed``, and the offset bench lists
  ``chop_offset_mv``.
- The offset bench's transient first ended at 6,001 ns, enough for three searches but not for
  four of up to 12 probes each with the two gain cycles. It was found on reading the deck before
  a search ran out, and now ends at 12,001 ns.
- The first crossings target ran the history bench with the channel's 10 mismatch samples,
  which the history figure does not use. It was stopped, and the history and chop benches now run
  on nominal devices in a line of their own.
- A ``--schematic`` run reads the schematic as each sample starts, so a latch run that overlapped
  an edit of the latch netlist mixed two netlists. It was deleted and run again from a copy.

10 The drawn channel
====================

The sampler, gain stage and bias were drawn side by side, each on a branch of its own with its
cell's DRC, LVS and own row at tt_1v80_27c; the preamplifier was compacted and the channel
assembled after the three were merged. The notes below are the failures met on the way.

10.1 Start-up current from the supply source
--------------------------------------------

The startup bench first took each ramped copy's current from its own supply source, as review
finding NR5 proposed, against the same copy held on at vdd. At ss_1v70_m40c the 1 ms ramp then
read 8.7 us of settling, because the supply current holds the start-up pull-up's current and the
mirror's output conductance, which follow vdd until it stops, and not only the core's. Each copy
now drives a unit nfet_01v8 (W=8, L=1) outside the cell from its nbias, with the drain held at
0.9 V by a source of its own (``vpfast``, ``vpslow``, ``vpstep``), and the bench reads that
source's current against the copy's forced-on operating point. This reads the core's current
through a probe that extraction does not rename; it is not the supply source that the finding
named. The figures became 0.149 us at ss_1v70_m40c, 0.070 us at tt_1v80_27c and 0.037 us at
ff_1v90_125c on the schematic bias (``signoff sim signoff/centaz.toml startup``), and the
start-up fault still held the core off at tt and ss.

10.2 Preamplifier compaction
----------------------------

The first drawn preamplifier was 69.0 x 106.5 um (7,349 um2) for 1,922 um2 of storage capacitors,
with a resistor band that was mostly empty. It was redrawn with the tail, pair and loads in one
column on the axis between the two capacitors, drawn 22 x 43.7 um each (the same 961 um2), and
the storage switches fingered (NMOS 2 x 4 um, PMOS 4 x 6 um) in one band above them. The cell is
63.0 x 63.95 um (4,029 um2) and passed DRC and LVS on its first build. Its extracted gain reads
7.13, 6.68 and 7.44 at tt_1v80_27c, ss_1v70_m40c and ff_1v90_125c, with the gain stage still on the
schematic (preamp bench,
``signoff/centaz_core.toml``).

10.3 Sampler
------------

- The first draw took ap and an up over the inner strips of the gate columns, beside the phase
  logic's risers, which differ left and right: ap saw 0.754 fF to phi2s and an 0.252 fF.
  The output risers now stand on the outer strips, which brought the two to 0.208 and 0.202 fF
  (``signoff extract signoff/centaz_core.toml centaz_sampler``).
- The phase inputs first ran under the left NMOS drains, so chop saw 0.051 fF to ap. A vss met2
  shield at y = 5.0 um between the phase band and the drains took it to 0.007 fF.
- The switch resistance peaks near 0.92 V, between the three levels that the first bench read,
  so the sampler bench sweeps 0.8 to 1.2 V in 10 mV steps.
- A residual 0.015 fF between phi2sb and phi2xb remains where the logic's risers differ. The gate
  columns have no end dummies.

10.4 Gain stage
---------------

- The two band-limiting capacitors first had bottom plates of their own 0.84 um apart, which
  Magic flagged (capm.2b). They now share one vss bottom plate.
- The gp/gn met3 risers first passed within 1.2 um of the capacitors' capm, which Magic flagged
  although KLayout's deck allows 0.14 um. They now keep the distance and reach the top edge on
  short met4 legs.
- Per-device implants left gaps under the 0.38 um rule, as in 7.1; one implant a row.
- The extracted cell is not perfectly mirrored: op sees 4.04 fF to vss and on 3.62 fF, and the
  tail 3.65 fF to op and 3.98 fF to on (``signoff extract signoff/centaz_core.toml centaz_gain``).
  gp and gn see 6.3 fF between them, alike. The channel's nominal offset is 0.003 mV with this
  cell, so it was left. The tail has no end dummies.

10.5 Bias
---------

- The start-up kick and sense devices stand 0.3 um apart, where implants of their own would leave
  a gap under the 0.38 um rule; one nsdm covers both.
- The 20 um long pull-up is drawn in a scratch cell, turned and flattened into the bias, because
  ``mos`` draws gates upright only.
- The notes of the bias's branch were lost when its work stopped, so no other failure of that
  draw is recorded. The cell as merged passed DRC and LVS, and the bias bench read 10.24, 7.38
  and 15.01 uA for a tail unit at tt_1v80_27c, ss_1v70_m40c and ff_1v90_125c (``signoff sim
  signoff/centaz_core.toml bias``).

10.6 Faults that a drawn cell no longer saw
-------------------------------------------

The faults ``startup_kick_gate``, ``bias_resistor_length`` and ``chop_crossed_gate`` each patched
a schematic. Once the bias and sampler have layout keys, the channel benches simulate the
extracted netlist, which a schematic patch does not reach: the patch would only break LVS, and the
rows that the faults aim at would pass. Each patch now makes the same slip in the layout script and
in the schematic, so that the two still match, and the fault entry builds the copy with ``make
layout``. In a copy with each patch, LVS matched and: the kick gate on vss left the core off (no
settling on the step and fast ramps at tt_1v80_27c); the 2.6 um resistor, whose strip head the
patch carries up to the degen bus on met3, gave 0.18 V of input noise at ff_1v90_125c; and the
crossed gate on phi2 gave 2.5e-7 Gohm of chop isolation at tt_1v80_27c.

The layout fault ``storage_via3_missing`` no longer applied after the preamplifier was redrawn,
and a run of ``signoff/centaz_core.toml`` reported the faults check as an error (one hunk of two
rejected). The patch was written afresh against the compacted cell. In a copy with it the
preamplifier still passes DRC, and LVS finds the on capacitor's top plate on a net of its own.

10.7 Strap capacitance in the channel netlist
---------------------------------------------

- The channel's estimated wire loads sat inside its subcircuit. LVS refuses an ideal element
  anywhere in a cell's hierarchy, so they could not stay there once the channel is a drawn cell.
- The capacitance that the assembly adds (``make strap-caps``) stands at the top level on the
  nets of the bench's instance ``xdut``. The first version counted it twice in the channel's own
  configuration: the command puts the extracted subcircuit in place of the schematic's but keeps
  the file's top-level lines, and the run's deck held all eleven capacitors. Each value is now
  scaled by a parameter ``straps`` that ``signoff/centaz.toml`` sets to 1 and
  ``signoff/centaz_channel.toml`` to 0, and the channel's offset figures read the same with and
  without the lines (0.003125 and 0.0015625 mV at tt_1v80_27c).
- Nets that no label names are called after a point on them, so the cells alone and the channel
  give them different names. The first version of ``layout/strap_caps.py`` read 0.097 and
  0.086 fF between an and two of the preamplifier's unnamed nets as assembly coupling; it now
  moves each cell's names to where the assembly places the cell.
- op and on each gain 0.718 fF, but op's goes mostly to vdd (0.621 fF) and on's mostly to vss
  (0.612 fF). Both are signal grounds, and the two totals agree.

11 Chopping in the test mode and the model
==========================================

The test-mode logic, the model with its bench, and the review's transistor runs were built side
by side, the logic first so that the model bench and the co-simulation could take its interface.
The notes below are the failures met on the way and the runs that the review asked for.

11.1 Search order in chop mode
------------------------------

- The first form of the rule "coarse steps once one state is done and the other is below 50%"
  held at every window, so the fine steps after a coarse window that met the second state's 50%
  point would have turned coarse again at once, and an unchopped search, whose crossed state
  counts as done from the start, would never have stepped finely. Coarse steps now resume only
  at the window in which a state records its 84% point while the other is still below 50%.
- A coarse window that meets a 50% point records nothing, so a state's last code below 50% is
  always the code before its first fine window, and its two 50% codes are adjacent even when the
  other state crossed first.
- The unchopped search is the same logic with one state: every case of the self-checking bench
  read exactly the figures and cycle counts of the logic before chop mode.
- The register map first came as a case statement on an array of records, which Icarus reads
  with a "constant selects" warning for every register. It is now a packed array of registers
  assigned outside any process.

11.2 Benches of the logic
-------------------------

- Reading all 32 addresses one nanosecond apart pushed the reads past clk and moved the reset
  case's reset onto a rising edge of phi1 at 200 ns. The reads are now half a nanosecond apart,
  so they end 16 ns after the fall of phi1 as before.
- ``within`` is a SystemVerilog keyword, so the first self-checking bench did not compile with a
  helper of that name.
- The chop-mode reset case first chose its edge by counting windows and met ``chop`` low. It now
  waits for an edge after which ``chop`` is high, then asserts ``rst_n`` 10 ns into phi1 and
  checks that ``chop`` falls within 1 ns.
- The chop-mode reset case waited without a bound for an edge after which ``chop`` is high.
  Under the planted fault ``testmode_chop_after_toggle`` every chopped search ends on start_flag
  after one window, so the wait never ended, the bench ran into its own cycle limit and printed
  no figure, and the first CI run failed the faults check (no row went from pass to fail). The
  wait now ends after four edges with a failure, and the bench prints failures = 11296 under that
  fault. The monitors of ``chop`` and ``dout`` print only their first miss in each case and count
  the rest, so such a run no longer prints a line for every period.
- The self-checking bench takes about 90 s of CPU, against 20 s before chop mode. In a chopped
  search ``out`` and ``chop`` change at every period, so Icarus evaluates the logic about three
  times as often per cycle as in an unchopped search, where ``out`` holds for most of a window.

11.3 Load on chop
-----------------

The flow first took the default 10 fF on every output. The ``chop_load`` bench integrates the
current drawn by the channel's chop input through a full swing with phi2 high, on the five
extracted cells and the typed straps, and reads 20.9, 20.1 and 21.8 fF at tt_1v80_27c,
ss_1v70_m40c and ff_1v90_125c (``signoff sim signoff/centaz.toml chop_load``). The SDC loads
``chop`` with 22 fF and requires it 55 ns before the next edge of phi1, so that it settles while
phi1 is high. The routed logic keeps 0.857 ns of slack at the slow corner and 0.231 ns at the
fast one (flow bench, CI run).

11.4 Model
----------

- The first drawn-spectrum check of the model's flicker term took about 8 s in Icarus, more than
  the rest of the model test together, because each of the 240,000 steps recomputed the six
  sections' exponentials and square roots for a step that never changes. The model keeps the
  step factors while the step repeats, and the check takes about 5 s.
- Once the search bench took the channel's phases, ``model_noise_recovery`` at tt_1v80_27c moved
  from 3.617% to 3.751% with no change to the model. Reset is released at 300 ns, which now falls
  while phi1 is high, so the search starts one period earlier and meets another stretch of the
  seeded noise. The model decides at clk, which did not move.
- signoff voids every figure of a command bench that exits non-zero or prints an error line, so
  a failing chop search would have withheld the locked noise and delay figures. The model bench
  prints those first, reports a failed chop search on stderr without an error prefix and exits 0,
  and the chop rows then fail on their missing figures.
- The bench's unchopped search carries no flicker, because ``model_noise_recovery`` compares the
  recovered sigma with the white sigma. Both chop searches carry the flicker that the noise run
  of the same corner prints.

11.5 Offset population at ss_1v70_m40c
--------------------------------------

The residual offset was run with 100 mismatch samples at ss_1v70_m40c on the five extracted
cells (``make offset-population``, 6 min 33 s of wall time and 18 min 54 s of CPU with 3 jobs).
\|mean\| + 3 sigma reads 0.517 mV (mean 0.013 mV, sigma 0.168 mV), and a percentile bootstrap of
10,000 resamples with a fixed seed gives a 90% interval of 0.465 to 0.572 mV. Samples 1 to 30 of
the run reproduce CI's 0.587 mV exactly, so they are CI's own draws. The interval straddles the
stretch row's 0.5 mV, so the population neither meets nor misses it with confidence, and CI keeps
its 30 samples.

11.6 Chop isolation path
------------------------

The isolation at fs_1v70_125c is set by the off pfet_01v8_lvt of the input set that is off, the
crossed set with chop low and the straight set with chop high. The worst level is 1.2 V, where
that device's gate stands only 0.5 V above its channel. A schematic run of
``benches/isolation_paths.sp`` (``make isolation-paths``) reads 1.29 Gohm in all four cases. The
PMOS carries 99.9% of the 0.79 pA that a 1 mV step drives into the far node, and the NMOS of the
same gate carries 2e-11 pA. The extracted sampler reads 1.256 Gohm in the switches bench. Its
three 8 um fingers give the same figure when typed into the schematic, so the difference comes
from the finger width and not from wiring. Even with the whole 0.4 V of the common-mode range
across it, the path draws 0.3 nA, which moves the input by 0.3 uV at a 1 kohm source.

11.7 chop dropped inside phi2
-----------------------------

A run of ``benches/chop_drop.sp`` on the five extracted cells drops ``chop`` 10 ns into phi2
while the crossed set conducts (``make chop-drop``). Both sets then conduct together for 0.13 ns
at ss_1v70_m40c and 0.23 ns at ff_1v90_125c, and the largest product of the NMOS gate drives
reaches 1.80 and 3.31 V2, against 0.018 and 0.021 V2 in the cycle before with ``chop`` steady.
The crossed NAND releases phi2xb only once ``chop`` falls below the NMOS threshold, and its output
inverter pulls phi2x down through a 1 um NMOS, while the straight set's inverter pulls phi2s up
through a 3 um PMOS and wins the race. The common mode of ap/an jumps by 35 to 55 mV, and a +3 mV
input is still decided correctly, but gp - gn at clk is about half of a straight cycle's. The
logic moves ``chop`` only at a rising edge of phi1 except under reset, so the reset procedure
asserts ``rst_n`` while phi1 is high, and the self-checking bench resets a chopped search that
way. The gating was left as it is; a gating that breaks before it makes would need its own
change of the sampler.

11.8 Chop mode on transistors
-----------------------------

- The first chop wrapper sent 33 outputs to the bench (chop, the code, the read-back word, both
  flags, done and busy). Icarus under d_cosim then hung before the first time point, while the
  same deck ran with 32 or 31 outputs. The wrapper leaves range_flag and start_flag off its
  output vector, and the bench takes both from the status register, which it reads anyway for
  the chop-mode bit.
- The bench prints an analog figure in every sample beside the codes, so that a sample that did
  not take its mismatch would show. It first read op - on at the end of auto-zero, but the closed
  storage switches hold both plates at vref and the figure was below 0.2 uV. It now reads dp - dn
  at the same instant, the preamplifier offset that auto-zero stores: 4.8 to 27.6 mV over the
  samples.
- Each trip point is the midpoint of the two codes where the counts step from none to all, so
  the readings are odd multiples of 0.05 mV. A logic that never chops reads x = u, and 2|u| is
  then either 0.1 mV, which passes, or 0.3 mV or more, which fails. It is therefore caught when a
  sample's trip lies beyond 0.1 mV rather than 0.075 mV. With the fixed seeds, samples 1 and 3
  catch it at tt and ss and sample 1 at ff (``testmode_never_chops``, 0.5, 0.1 and 0.3 mV at
  tt_1v80_27c).
- One transient holds both searches of a sample: 12.8 to 14.4 us for 60 to 68 cycles, 60 to 73 s
  of CPU a sample at the three corners (``signoff sim signoff/centaz.toml cosim_chop --samples
  3``, five extracted cells). A trip below -0.9 mV raises start_flag and fails the flags row.

11.9 Bench slips of the transistor runs
---------------------------------------

- The first isolation deck took a central difference of ``[id]`` over +/-1 mV. The off PMOS's
  ``[id]`` keeps its sign when Vds reverses, so the two readings cancelled and the devices
  appeared to carry 1.3% of the leakage. Each current is now the change from Vds = 0 to a single
  1 mV step, and the devices add up to 99.9%.
- The same deck first took the total from the branch currents of a DC sweep. At the low levels
  the difference came out exactly zero and the run stopped on a division by zero. Each level now
  uses an ac run, as in the switches bench.
- ngspice read ``$instance.$device`` as a variable called ``instance.``, so the device names are
  written with braces.
- Vectors made by ``let`` or ``compose`` drop out of view after every new analysis, and loop
  counters with them, so everything kept between analyses is held in variables.
- A scratch copy of a run deck cut off at ``.control`` lost the trailing ``.param vdd=`` line
  that the sign-off adds, and ran at the deck's own 1.8 V. Both new decks print ``supply_v``
  (1.7 and 1.9 V at ss and ff).
- The first ``chop_load`` deck divided by ``{vdd}`` inside ``.control``, where it is read as the
  node voltage vector, and printed a vector. It now divides by the supply found by a measure.

12 Second offset storage
========================

12.1 Gain stage storage
-----------------------

The gain stage's outputs became the internal nodes gp0/gn0, each coupled to the latch input
(gp/gn) through a cap_mim_m3_1 with gp/gn on the top plate. gp/gn are tied to ``vrefl`` through
the preamplifier's low-threshold gates while phi1 is high. The pair, loads and eight tail units
are unchanged, and the band-limiting capacitors were removed.

With 2 pF of storage (16 x 62 um) the auto-zero time constant at gp0 read 20.8 ns at
ss_1v70_m40c and 23.1 ns at ff_1v70_125c_rchi (gain bench, schematic, ``vrefl`` from a bench
source while the bias had none). The pole is the diode load's 1/gm, about 7.9 kohm at
ff_1v70_125c_rchi, times the storage capacitor plus about 0.7 pF on gp0 itself, mostly the
diodes' gates. A tail of ten units brought it to 18.3 and 20.0 ns and eleven units to 17.4 and
18.8 ns, but at ss_1v70_125c ten units cut the pair's Vds - Vdsat from 142 to 68 mV, and raising
vref's replica with the tail would take some 15 mV more. The storage was reduced to 1.5 pF (15 x 50 um) instead, and the tail was kept. On the
schematic with the bias's own ``vrefl`` the time constant is 17.0 ns at ss_1v70_m40c and 18.7 ns at
ff_1v70_125c_rchi, and on the extracted cell 17.8 and 19.6 ns. Extraction adds about 66 fF of
fringe between each pair of plates and 35 fF from gp0/gn0 to the rails.

The crossings configuration includes ``signoff/centaz.toml``, which has no gain bench, so the
crossing runs of the gain bench were made from a scratch configuration with the same corners.

The release of the second storage was checked in a scratch transient with phi1 falling at
145 ns and 0.2 pF on each of gp and gn in place of the latch, on the extracted cell. gp and gn
step up by 4.1 mV together at tt_1v80_27c (2.7 mV at ss_1v70_m40c), and gp - gn steps by
65 uV (1 sigma, 10 samples; 58 uV at ss_1v70_m40c), about 3 uV at the channel's input.

The figures of the gain bench are listed in the table below. Each figure is given on the
schematic and then on the extracted cell, with the other cells on their schematics.

=================== ============= ============= =========== ========

Corner              gain          cm_v (V)      cm_gp_v (V) az_tau_ns
=================== ============= ============= =========== ===============
tt_1v80_27c         3.69 / 3.68   0.741 / 0.741 0.900       14.7 / 15.5
ss_1v70_m40c        3.50 / 3.50   0.608 / 0.608 0.995       17.0 / 17.8
ff_1v90_125c        3.65 / 3.65   0.841 / 0.841 0.784       12.4 / 13.1
ff_1v70_125c_rchi   3.67 / 3.66   0.760 / 0.761 0.751       18.7 / 19.6
ss_1v70_m40c_rclo   3.59 / 3.59   0.539 / 0.539 1.013       11.7 / 12.4
ss_1v70_125c        3.49 / 3.48   0.590 / 0.589 0.819       15.4 / 16.1
sf_1v70_m40c        3.56 / 3.56   0.538 / 0.537 0.933       14.3 / 15.1
fs_1v70_125c        3.67 / 3.66   0.742 / 0.742 0.839       15.6 / 16.4
=================== ============= ============= =========== ===============

12.2 Bias: vrefl
----------------

vrefl is made by a Vgs multiplier on a replica of the latch pair. Twelve nfet_01v8 fingers of the
pair's W = 4, L = 1 (xmn5) and a ratio arm of 14 matched res_high_po strips (w = 0.35, l = 25, six
above the replica's gate and eight below) share 5.1 uA at tt from one 4 um unit of the pbias
mirror (xmp4), and vrefl is 1.75 times the replica's Vgs. The arm takes about two thirds of the
current cold, which keeps the replica near weak inversion. vrefl has 3.4 pF of gate capacitance of
its own (two fingers of W = 28, L = 7.2). The bias bench reads the overdrive on a probe outside the
cell: half the latch pair (16 fingers of W = 4, L = 1, drain at vdd, gate at vrefl) over half of
its clocked tail (two fingers of W = 2, L = 0.15, gate at vdd), which are the latch's draft sizes.

The figures of the bias bench on the drawn cell (``signoff sim signoff/centaz_core.toml bias``) are
listed below. The schematic gives the same values to four digits now that the mirror is typed in
its drawn units. The crossings were run from a scratch configuration (see below).

=====================  ==========  =============  ===========
Corner                 vrefl (V)   overdrive (V)  unit (uA)
=====================  ==========  =============  ===========
tt_1v80_27c            0.895       0.200          10.24
ss_1v70_m40c           0.973       0.184          7.38
ff_1v90_125c           0.791       0.218          15.01
ff_1v70_125c_rchi      0.755       0.193          10.57
ss_1v70_m40c_rclo      0.996       0.195          10.30
ss_1v70_125c           0.821       0.205          12.07
sf_1v70_m40c           0.914       0.184          8.51
fs_1v70_125c           0.847       0.214          12.42
=====================  ==========  =============  ===========

With 30 mismatch samples the overdrive's sigma is 3.4 mV at tt_1v80_27c, 5.3 mV at ss_1v70_m40c
and 2.7 mV at ff_1v90_125c, and its lowest sample is 0.171 V at ss_1v70_m40c. On the drawn cell
vrefl settles to 2% in 0.58, 1.12 and 0.32 us after vdd reaches 95% at tt_1v80_27c, ss_1v70_m40c
and ff_1v90_125c (startup bench, worst of the three ramps, where settle_us reads 0.048, 0.144 and
0.054 us). The cell grew from 34.6 x 41 um to 67.8 x 41 um, all of it to the left, and passes the
kit's KLayout deck and Magic's full rules with no error and matches its schematic in LVS.

- A constant-gm diode holds its gm, not its overdrive. The first cut was the replica that the
  plan described, a diode of W = 2, L = 1 at a fixed 10 uA share above a tail replica. Its vrefl
  stayed at 0.81 to 0.84 V over the three corners while the pair's threshold falls from 0.67 V at
  ss_1v70_m40c to 0.49 V at ff_1v90_125c, so vrefl less the threshold would have run from 0.14
  to 0.35 V. In a scratch run, diodes of W = 4, L = 1 at fixed shares of the core's current read
  Vgs - Vth 2.4 to 3.2 times higher at ff_1v90_125c than at ss_1v70_m40c over 5 to 20 uA, because
  the core fixes gm and the overdrive then scales with 1/mobility. The fix stacks a part of Vgs on
  the replica, which falls with the threshold while the replica's own overdrive rises. A scratch
  sweep of mirror current, arm resistance, ratio and replica width gave the smallest spread over
  the eight corners (22 to 25 mV) for a wide replica at low current with a ratio near 0.75.
- No tail replica in the cell. At the start of evaluation the latch's source sits where the pair's
  current meets the tail's, 30 to 60 mV over the corners with the draft tail, and it follows the
  pair's overdrive. A tail replica fed from the constant-gm mirror would drop that current times
  its on-resistance, and both grow from cold to hot. The ratio was chosen with the latch's tail in
  the bench's probe, which reads the overdrive from the probe's own source. If the latch's tail or
  pair changes, the probe in ``benches/bias.sp`` must follow it and the window must be read again.
- Schematic and drawn cell disagreed by 10 mV. At ss_1v70_m40c the schematic read 0.194 V of
  overdrive and the drawn cell 0.184 V. The mirror was typed as W = 8 and W = 12 devices but is
  drawn in 4 um units, which fall in another model bin, and the replica carries only about a third
  of its branch's current cold, so a small error in the mirror's ratio moves vrefl. The mirror is
  now typed in its drawn units (xmp1a to xmp3c), and the two views agree.
- vrefl under the second storage's load. In a scratch deck two 2.5 pF capacitors were tied to
  vrefl through low-threshold gates while phi1 was high, and their far plates were stepped by
  50 mV of common mode at 175 ns and back 30 ns later in each period. vrefl dipped by 22 mV (tt),
  9 mV (ss) and 26 mV (ff) when phi1 rose and was within 0.9 mV of its quiet value when phi1
  fell. The error is common mode and the same in every period.
- The crossings configuration has no bias bench. ``crossings/centaz_crossings.toml`` includes
  ``signoff/centaz.toml``, which does not list the bias bench, so ``signoff sim`` refused it. The
  five crossings were run from a scratch configuration under ``build/`` that includes
  ``signoff/centaz_core.toml`` and repeats the five corners. It is not committed.
- A copied worktree shares its index. A scratch copy of the worktree made with ``cp -r`` kept the
  worktree's ``.git`` file, and a scratch commit in the copy landed on the branch. It held only the
  intended schematic change and was reworded. Scratch copies are made with ``git clone``.
- Faults. With ``startup_kick_gate`` the startup bench on the drawn cell printed no settle_us at
  tt_1v80_27c or ss_1v70_m40c: on the 1 ms ramp the current never crossed half of the started
  core's, and the other ramps left the 2% band only after about 800 and 1000 us. With
  ``bias_resistor_length`` a tail unit carried 140 uA at tt_1v80_27c and 165 uA at ff_1v90_125c,
  and a run of the noise bench at ff_1v90_125c on the schematics, in a scratch clone where the
  channel's bias instance was given its fifth port, read 0.26 V of input-referred noise. Both
  patches apply to the branch, draw, and leave the patched cell matching its schematic in LVS.

12.3 Latch on an nfet_01v8 pair
-------------------------------

The StrongARM now senses on an nfet_01v8 pair of 16 fingers of W = 4, L = 1 a side, drawn in two
common-centroid rows (A B B A B A A B over B A A B A B B A) with a dummy at each row end. A tail of
four fingers of W = 2, L = 0.15 is switched by a local two-stage clock buffer (``clkd``), four
pfet_01v8 resets precharge the mid and latch nodes high while ``clk`` is low, and the latch nodes
are held by cross-coupled nfet_01v8 and pfet_01v8_lvt. ``latch_p``, on the gp side, falls first
when gp > gn. Each latch node drives two inverters in series into the NAND SR latch, which holds
while both its inputs are high, so ``out`` keeps its value through reset and is high when
gp > gn. The ports are unchanged. The device groups are listed in the table below.

=====================  ===============================================  ========================================
Group                  Size                                             Reason
=====================  ===============================================  ========================================
input pair             nfet_01v8, 16 x W = 4, L = 1 a side              64 um2 a side for the offset target
tail                   nfet_01v8, 4 x W = 2, L = 0.15                   a switch, the bias's probe holds half
cross-coupled NMOS     nfet_01v8, 4 x W = 5.75, L = 0.7 a side          16 um2 a side, decides sooner than L = 1
cross-coupled PMOS     pfet_01v8_lvt, 2 x W = 2, L = 1 a side           balanced level above the buffer threshold
resets                 pfet_01v8, W = 1, L = 0.15, four                 within 0.1 V of vdd 3 ns after clk falls
first inverter         nfet_01v8_lvt 0.84/0.5, pfet_01v8 0.84/1         threshold 0.52 to 0.63 V
second inverter        nfet_01v8 and pfet_01v8, 0.42/0.15               minimum load on the first
clock buffer           0.5/1 in two halves, then 2 x 1/2 on the axis    local edge for the tail and resets
=====================  ===============================================  ========================================

The latch bench (``benches/latch.sp``) drives the latch from the gain stage and bias with their
new ports, phi1 and ``clk`` through 200 ohm with 1 ns edges. A level of op - on held through the
whole period is taken up by the second storage, so the search input is a step applied from 150 ns
until ``clk`` ends, by two B sources that multiply the step source by a phase source, through
1 kohm. ``gain`` is gp - gn 1 ns before ``clk`` per volt of that step, from steps of +2 and
-2 mV. ``known_answer_mv`` is the move of gp - gn 1 ns before ``clk`` under a 10 mV level held
through phi1, and when it reaches 0.5 mV the bench prints a failure line and no figure. The trip
searches close on 10 uV at gp - gn. ``hysteresis_mv`` is the trip found with a period at +50 mV at
gp - gn before each probe less the trip found after -50 mV. ``share`` is gp - gn 0.6 ns after
``clk`` crosses half the supply against 1 ns before it, from the 10 mV delay periods of both
signs. ``supply_ua`` is the latch's own mean current over the last two periods. The bench no
longer prints ``gain_offset_mv``: the gain stage's offset is stored by the second storage and
does not reach gp/gn, and no DC gain crosses Cs2.

The nominal figures are listed in the table below, on the schematic (sch) and on the drawn
latch, gain stage and bias extracted (ext).

================  ========  ========  ========  ========  ========  ========
Figure            tt sch    ss sch    ff sch    tt ext    ss ext    ff ext
================  ========  ========  ========  ========  ========  ========
gain              3.23      3.09      3.17      3.16      3.02      3.10
known_answer_mv   0.009     0.019     0.006     0.016     0.022     0.009
offset_mv         -0.004    -0.003    0.001     -0.075    -0.075    -0.069
hysteresis_mv     -0.002    0.004     -0.000    -0.004    -0.000    -0.001
delay_1mv_ns      2.52      2.97      3.00      3.27      3.87      3.87
delay_3mv_ns      2.27      2.56      2.76      3.00      3.43      3.60
delay_10mv_ns     2.01      2.16      2.51      2.72      3.00      3.31
delay_100mv_ns    1.60      1.74      1.92      2.24      2.52      2.58
share             0.61      0.61      0.63      0.66      0.68      0.68
supply_ua         4.7       4.8       6.4       5.5       5.5       7.2
================  ========  ========  ========  ========  ========  ========

With 30 mismatch samples on the schematic the offset at gp/gn is listed in the table below
(ss_1v70_m40c and ff_1v90_125c from ``signoff/centaz.toml``, fs_1v70_125c from
``crossings/centaz_crossings.toml``).

================  =========  ==========  ===========  ================  ================
Corner            mean       3 sigma     hysteresis   delay at 1 mV     known answer
================  =========  ==========  ===========  ================  ================
ss_1v70_m40c      0.025 mV   2.197 mV    0.006 mV     2.94 to 3.10 ns   0.029 mV
ff_1v90_125c      0.003 mV   2.188 mV    0.006 mV     2.94 to 3.23 ns   0.008 mV
fs_1v70_125c      0.015 mV   2.225 mV    0.004 mV     3.33 to 3.53 ns   0.018 mV
================  =========  ==========  ===========  ================  ================

The hysteresis and known-answer columns give the largest magnitude over the samples.

The sensitivity run (``make latch-sensitivity``, ``benches/latch_sensitivity.sp`` on the
schematic) moves each group's threshold by 1 mV in magnitude on one side and reads the trip at
gp/gn. Each group's 3 sigma share follows from its shift, its mismatch coefficient and its area a
side; for nfet_01v8 the kit scales the mismatch by the size factor in its delvto (1.10 for a pair
finger, 1.11 for a cross-coupled finger). The shifts (mV per mV) and shares are listed in the table
below; the tail is common to both sides and has a shift but no share.

======================  ===============  ===============  ===============  ===============
Group                   tt_1v80_27c      ss_1v70_m40c     ff_1v90_125c     fs_1v70_125c
======================  ===============  ===============  ===============  ===============
input pair              1.014 / 1.98     1.018 / 1.99     1.026 / 2.01     1.033 / 2.02
cross-coupled NMOS      0.107 / 0.42     0.125 / 0.49     0.079 / 0.31     0.104 / 0.41
cross-coupled PMOS      0.000 / 0.00     -0.002 / 0.04    -0.020 / 0.46    -0.013 / 0.31
mid resets              0.001 / 0.04     -0.000 / 0.02    0.003 / 0.18     0.003 / 0.18
latch resets            -0.001 / 0.04    -0.001 / 0.06    -0.001 / 0.04    -0.001 / 0.04
first inverter NMOS     -0.000 / 0.01    -0.000 / 0.01    -0.000 / 0.00    -0.000 / 0.01
first inverter PMOS     -0.001 / 0.02    0.002 / 0.04     -0.002 / 0.05    -0.002 / 0.04
second inverter         0.000 / 0.00     0.000 / 0.00     0.000 / 0.00     0.000 / 0.00
tail                    0.000            -0.000           0.000            0.000
total of the shares     2.03             2.05             2.09             2.09
======================  ===============  ===============  ===============  ===============

The 30-sample 3 sigma runs 5 to 7% above the shares' total, within the 13% that 30 samples allow.
The pair alone takes 1.98 to 2.02 mV, not 1.78, because of the kit's size factor and the pair's
own shift of 1.01 to 1.03, so about 0.3 mV is left under 2.3 mV for every other group.

The drawn cell is 26.6 x 37.2 um. The vss rail runs along the gp/gn edge, the vdd rail between
the core and the logic and a second vss rail (``vss_logic`` in the returned rails) along the far
edge; two met2 straps join the vss rails. gp and gn enter on met3 at x = -8.1 and +8.1, in line with
the gain stage's pins, and ``out`` (right), ``outb`` (left) and ``clk`` (met4, x = -0.735) leave
at the far edge. The cell passes the kit's KLayout deck and Magic's full rules with no error and
matches its schematic in LVS.

- Both SR latch inputs low. The first cut had pfet_01v8 cross-coupled PMOS of W = 2, L = 0.5 and a
  minimum first inverter. With both sides balanced the latch nodes rested at 0.56 to 0.70 V over
  the corners, below that inverter's threshold of 0.65 to 0.94 V, so on small inputs both buffers
  fired, the SR latch saw both inputs low and ``out`` dropped for about 1 ns in a period whose
  decision did not change (seen at 1 mV and at every input down to 1 uV at tt_1v80_27c). The fix
  raised the balanced level with pfet_01v8_lvt at L = 1 (0.66 to 0.74 V) and lowered the first
  inverter's threshold with a low-threshold NMOS and a long PMOS (0.52 to 0.63 V). A scan of
  repeated decisions from 10 mV down to 1 uV then showed no glitch at tt_1v80_27c, ss_1v70_m40c,
  ff_1v90_125c, sf_1v70_m40c, fs_1v70_125c, ss_1v70_125c and ff_1v70_125c_rchi, with gp/gn driven
  directly. Shorter or
  standard-threshold cross-coupled PMOS that lift the level further carry their mismatch into the
  trip: pfet_01v8 at L = 0.15 scaled it by 0.10 at the gate at tt_1v80_27c. The final widths were
  scanned again at ss_1v70_125c, where the margin is smallest (85 mV).
- Offset of the drawn cell. The first drawn cell read -0.161 mV at tt_1v80_27c. mid_n had
  0.24 fF more to vss than mid_p, because the top row's mid_n track and the bottom row's mid_p
  track face different neighbours outside the rows, and the crossing of the latch nodes near the
  axis gave them 0.09 fF different coupling to ``clkd``; a schematic run put 3.7 mV of trip at the
  gate per fF from ``latch_p`` to ``clkd``, against 1.1 to 1.2 mV per fF to vss. A vss line on
  met2 now runs along the outer edge of each row, each latch node crosses the axis once on met2,
  and the resets' clock line runs on met1. The mid loads agree within 0.03 fF, the ``clkd``
  couplings within 0.025 fF, and the offset reads -0.075 mV.
- Delay on the drawn cell. At 1 mV the extracted latch takes 3.27 ns at tt_1v80_27c and 3.87 ns
  at ss_1v70_m40c and ff_1v90_125c, against 2.5 and 3.4 ns for the former latch. Of 1 mV read
  before ``clk`` the pair sees 0.61 to 0.68 once its turn-on charge has been shared with Cs2, the pair's
  gate falls by about 0.14 V at turn-on (so it decides at about 0.06 V less overdrive than the
  bias's probe reads), and the first inverter waits for the latch node to fall below its low
  threshold. Extraction adds 24 fF to each mid node and 15 fF to each latch node. A larger second
  clock stage gained nothing. Cross-coupled PMOS at L = 0.7 or L = 0.5 took 5 to 17% off the delay
  in a scratch deck that drives gp/gn directly, but at fs_1v70_125c they scaled their mismatch by
  0.017 and 0.032 at the gate, which would lift the shares' total to about 2.2 and 2.5 mV before
  the margin by which the sampled 3 sigma has run above it, so L = 1 was kept.
- Bench slips. A VCVS whose gain was changed by ``alter`` between periods of a resumed transient
  kept its first gain, so the gated step is made by B sources. A changed ``delvto`` likewise takes
  effect only when an analysis starts, so each case of the sensitivity run is a transient of its
  own, with what carries over held in variables. In that deck a vector named ``step`` was read as
  the step source's node after the new analysis and turned the probe into a waveform (``alter:
  too many args``); the node is now named ``amplitude`` in both decks.

12.4 Budget in the offset run's own samples
-------------------------------------------

The earlier budget took the gain stage's and latch's sigmas from the latch bench's own draw and
the rest as the root of the difference of squares between the channel's spread and the terms'.
Each 30-sample sigma is known to about 13%, so that rest (0.26 mV at tt_1v80_27c, 0.30 mV at
ss_1v70_m40c) could have been anything from about 0 to 0.3 mV. The offset bench now runs one
cycle at the trip that it found at vcm 1.0 V and reads, 1 ns before clk, the latch's own trip
level at gp - gn and op - on, with the plates' steps as each storage opens. Each is referred to
the input by the gains of the same sample's +/-5 mV cycles. On the channel before the second
storage the rest came out at 0.043 mV (tt_1v80_27c) and 0.040 mV (ss_1v70_m40c), so the gain
stage's and the latch's offsets made nearly the whole residual, and the old rest was sampling
error. The table is in the README's section 3.

With the second storage the gain stage's part is what op - on adds beyond the level that the
second storage held when it opened, less the latch's trip level and the second storage's own
step referred back through the gain stage.

On the redesigned channel the rest came out at 0.114 mV (tt_1v80_27c) and 0.109 mV
(ss_1v70_m40c), near the latch's term and above the trip itself. In the same run (30 samples at
each corner, the ss samples being the first 30 of ``make offset-population``) the rest follows
the first injection term with a correlation of -0.995 and a slope of -1.56, and the two together
come to 0.044 and 0.041 mV. The first storage's release step is counted twice: the injection
term reads the whole step of op - on while phi1e opens, and the part of it that reaches gp0 only
after phi1 has opened the second storage is read again as the gain stage's. The terms were left
as the bench defines them, and the README gives the two together.

12.5 Assembly from the leaves' outlines
---------------------------------------

Each leaf's draw function returns its edges, rails and pins, and ``layout/channel.py`` places the
cells and draws every strap from them. Before any cell changed, the assembled channel came out
polygon for polygon and label for label the same as the one with typed positions. The redrawn
latch names its logic rail ``vss_logic``, and the assembly first sent every rail not named
``vss`` to the vdd trunk, which shorted the supplies in LVS. Each rail now goes to the trunk of
the net that starts its name.

The first phi1 route ran up on met4 right of the gain stage, 6 um from the gn storage plate,
and inside the supply trunks beside the preamplifier's op storage plate. The assembled channel's
extraction gave gn 0.93 fF to phi1 against 0.24 fF for gp, and op 0.23 fF against 0.12 fF for on.
phi1 falls as the second storage opens, so the unmatched 0.69 fF would have left a step of a few
tenths of a millivolt on gn alone in every cycle. The riser now runs outside the trunks, the lane
beside the gain stage is on met3 with a met4 vss shield between it and the cell, and every pair
sees phi1 alike (ap/an 0.137 fF, op/on 0.124 fF, gp/gn 0.244 fF, assembled extraction).

Two met3 spacing errors came with the new lanes (KLayout m3.2 and Magic met3.2): the via that
takes vrefl up from the bias stood 0.28 um from the vref lane, and the via that ties the shield to
the vss rail stood 0.1 um from the nbias lane. The lanes right of the gain stage were spread and
the bias moved out to 7 um from it, and the channel's DRC is clean.

12.6 Benches of the second storage
----------------------------------

- Noise. The auto-zero state integrates both storages' held voltages in one .noise, each weighted
  by the inverse of its gain from the input, which the comparison state measures first and sets
  with ``alter`` on two controlled sources, so that what the two storages have in common is kept.
  The comparison state holds gp/gn to vrefl through a noiseless 10 Mohm and prints their drift,
  and the post script fails a latch capacitance outside 20 to 500 fF.
- Power-up. The startup bench ramps the bias alone over 1 ms, far too long for a channel copy in
  the same deck, so the first correct decision after vdd reaches 95% is the deck
  ``benches/powerup.sp`` with its own row: a 100 ns supply step and 16 cycles at +/-3 mV.
- Model delay deck. Its operating point left both storages' plates floating, and the first
  auto-zero pulled vrefl away. At ff_1v90_125c the first timed 1 mV decision then took 9.0 ns and
  the next ones 3.35, 2.60, 2.44 and 2.47 ns, so model_delay_agreement read -47%. phi1 and phi1e
  now start high, and the deck reads -0.9% there.
- Chop and decide benches at the crossings. ``make crossings`` found one wrong demodulated
  decision at ff_1v70_125c_rchi, ss_1v70_125c and fs_1v70_125c, always the third decision, and
  slowest decision delays of 15.6, 18.9 and 402 ns there with no wrong decision. Both decks start
  from the same operating point with floating plates as the model's delay deck, which the hot
  crossings take about three cycles to recover from. Both now start in the auto-zero state; the
  chop bench reads 0 wrong at all five crossings and the decide bench 3.43 to 3.71 ns at the hot
  ones.
- Operating run. It held phi1 low, which left gp/gn floating behind the second storage, and at
  ff_1v90_125c leakage took them to 0.23 V. phi1 is now held high with the inputs at vcm, and
  gp/gn read vrefl.
- Latch bench time. The redrawn latch bench first took 165 s of CPU a corner at a 0.05 ns bound on
  the time step. A 1 ns bound moved no figure by more than 1%, and the two history searches now
  start beside the trip without history, which brought it to about 21 s.
- History bench. The drawn latch trips about 0.16 mV from zero at gp - gn, twice the line fit's
  confirming step referred there, so every search fell back to a bracket and the bench ran 82
  cycles. The line is now aimed at the trip level that each search finds, and it runs 52.
- Preamplifier bench. A sweep of 41 points read the 201-point offset within 0.1 uV and the gain
  within 0.02% at a third of the CPU.

12.7 Chop co-simulation on the smaller residual
-----------------------------------------------

The first whole run of ``signoff/centaz.toml`` on the redesigned channel did not catch the
planted fault ``testmode_never_chops``: no sample went from pass to fail in
``testmode_cosim_chop_states``. The co-simulation read trips on a 0.1 mV code, and a logic that
never chops reads the crossed state at the unchopped trip, so the row sees twice the sample's
residual. With residuals of about +/-0.06 mV no sample left the 0.15 mV band. The code is now
25 uV from -0.3 mV in coarse steps of 75 uV, and the row holds two steps, 0.05 mV. In three
samples at each corner the correct logic reads 0 in every sample and the never-chopping logic
0.075 to 0.175 mV, and the searches take 64 to 72 cycles, about what the 0.1 mV code took
before.

12.8 Planted fault in the second storage
----------------------------------------

The first candidate took the gain stage's phi1 from the channel's phi2 line, in the assembly and
the schematic alike, so that the second storage closes during comparison. The power-up bench at
tt_1v80_27c read 16 of 16 decisions right: with the switches closed, Cs2 and the switches'
resistance pass the gain stage's still-slewing output as a derivative, which carries the input's
sign at clk. It was withdrawn before it was entered as a fault. The second candidate typed and
drew Cs2 5 um long instead of 50 um, and it broke the bottom plate's straps, so LVS and not a row
would have caught it. The fault kept, ``second_storage_width``, draws and types Cs2 1.5 um wide
instead of 15 um. The patched cell passes DRC and LVS, and the latch bench's gain at clk falls
from 3.23 to 1.71 at tt_1v80_27c (schematic), below the new core row ``latch_gain_at_clk``'s 2.1.

12.9 Run time
-------------

The redesigned channel is about 30% heavier to simulate. Single runs at tt_1v80_27c with
``signoff sim`` and ``-j 1``, nominal devices, on the channel before and after the change, read
25.7 and 33.7 s of CPU for the decide bench, 20.2 and 26.5 s for the offset bench, 47.3 and
66.0 s for the chop bench, 117.6 and 152.4 s for the cosim bench, and 65 and 87 s a sample for
the chop co-simulation. The channel has about a third more devices: the latch's separate fingers
and dummies, the bias's replica column with its ratio strips and gate capacitors, and the second
storage's switches, and ngspice's time goes mostly to device evaluation (55 of 85 s in one run of
the latch bench). Four benches were made cheaper without moving a figure: the latch bench's time
step bound (165 to 21 s a corner), the history bench's line aimed at the latch's own trip level
(97 to 59 s), the preamplifier bench's 41-point sweep (about 12 to 3 s a run), and the chop
co-simulation's start code, which kept its searches at 64 to 76 cycles on the finer code.

The whole CI run still took 122 CPU-minutes on a clean clone of 604084c (137 in a first run
beside other runs on the same machine), against the 72 of the channel before the change. The largest shares are the
offset bench (90 runs), the chop co-simulation with the rerun of its nine samples under the
planted fault ``testmode_never_chops``, and the decide bench (33 runs). On 2 cores that is
about 70 minutes of wall time, within CI's 120, but the issue's ceiling of the previous CPU time
is not met, and nothing here was cut to meet it: every row keeps its samples and every fault its
check. The README's section 10 gives the CI run's times.
