=====================================
Centaz auto-zeroed comparator channel
=====================================

1 Description
=============

Centaz is a precision comparator channel in SKY130 for the limit detectors of an industrial
sensor chip. It runs from 1.7 to 1.9 V over -40 to 125 C at 5 MS/s. Its offset is removed by
output offset storage in two stages, the preamplifier's and the gain stage's, which leaves a
residual input offset of 0.188 mV or less (mean and 3 sigma, 30 samples) at every corner for a single
decision. A built-in test mode lets a production tester read back the channel's offset and
input-referred noise from counts of decisions.

The signal path is shown below. During auto-zero (phi1) both preamplifier inputs are tied to the
channel's common mode ``vcm``, and the preamplifier's amplified offset is stored on two 1.94 pF
MIM capacitors whose far plates sit at the gain stage's reference ``vref``. The gain stage's
amplified offset is stored on two 1.5 pF MIM capacitors whose far plates, the latch's inputs,
sit at ``vrefl``. phi1e opens the first storage at 140 ns and phi1 the second at 145 ns. In the
comparison phase (phi2) the inputs reach the preamplifier, the step passes both storages, and the
StrongARM latch, on an nfet_01v8 input pair whose common mode ``vrefl`` comes from a replica of
that pair in the bias, decides at the rising edge of ``clk``. A NAND SR latch, behind two
matched inverters on each side, holds the decision through the latch's reset.

::

          phi1  phi2           phi1e                       phi1                       clk
            |    |               |                          |                          |
   inp ---------[TG]--+         [S]- vref                  [S]- vrefl       StrongARM, nfet_01v8
   vcm ---[TG]--------+- ap -+-----+ |      gain stage       |               pair, precharged high,
   vcm ---[TG]--------+- an -| lvt |-dp--||--op--> nfet pair, -gp0--||--gp --> buffered outputs --> out, outb
   inn ---------[TG]--+      | pair|-dn--||--on--> lvt pfet  -gn0--||--gn --> NAND SR latch
                             +-----+      Cs  |    diodes          Cs2  |
          sampler            preamp, res_high_po [S]- vref             [S]- vrefl
                    bias: constant-gm beta multiplier with start-up --> nbias, vref, vrefl

          test-mode logic: phi1, out --> code (to the tester's source), done, flags, registers

The blocks of the channel are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - Block
     - Circuit
     - View in the figures below
   * - Sampler
     - lvt transmission gates: straight and crossed input gates on phi2, each set gated by
       ``chop`` through its own NAND, and common-mode gates on phi1
     - extracted layout (capacitance)
   * - Preamplifier
     - nfet_01v8_lvt pair, res_high_po loads (gain about 7), 1.94 pF cap_mim_m3_1 storage, lvt
       storage switches
     - extracted layout (capacitance)
   * - Gain stage
     - nfet_01v8 pair W=40 L=2, pfet_01v8_lvt diode loads (gain about 3.6), 1.5 pF cap_mim_m3_1
       second storage, lvt storage switches to ``vrefl`` on phi1
     - extracted layout (capacitance)
   * - Latch
     - StrongARM on an nfet_01v8 pair (16 fingers of W=4 L=1 a side) precharged high, two matched
       inverters a side, NAND SR latch, output drivers
     - extracted layout (capacitance)
   * - Bias
     - Constant-gm beta multiplier with start-up, vref branch, ``vrefl`` from a Vgs multiplier on
       a replica of the latch pair
     - extracted layout (capacitance)
   * - Test-mode logic
     - Synthesisable SystemVerilog (``rtl/centaz_testmode.sv``), 135 flip-flops on sky130hd
     - RTL, and the stock flow's routed netlist for timing

2 Pins
======

The pins of the analog channel (``centaz_channel``) are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
   * - inp, inn
     - input
     - Differential input, common mode 0.8 to 1.2 V
   * - vcm
     - input
     - Common mode applied to both preamplifier inputs during auto-zero
   * - phi1
     - input
     - Auto-zero phase, samples ``vcm`` onto the preamplifier inputs
   * - phi1e
     - input
     - Early auto-zero phase, closes the storage switches
   * - phi2
     - input
     - Comparison phase, connects inp and inn
   * - clk
     - input
     - Latch clock, the latch decides on the rising edge
   * - chop
     - input
     - Chop state. Low connects inp to ap and inn to an during phi2, high connects them crossed
       (inp to an, inn to ap). It may move only while phi1 is high, and a decision made with
       ``chop`` high is inverted.
   * - out, outb
     - output
     - Decision (out high when inp - inn exceeds the offset) and its complement, held until
       the next decision, each rated for one standard-cell input

The pins of the test-mode logic (``centaz_testmode``) are listed in the table below. Every output
is defined while ``rst_n`` is low.

.. list-table::
   :header-rows: 1
   :widths: 16 12 10 62

   * - Pin
     - Direction
     - Width
     - Description
   * - phi1
     - input
     - 1
     - Clock, the channel's phi1 (200 ns). Rising edges sample ``out``.
   * - rst_n
     - input
     - 1
     - Asynchronous reset, active low
   * - start
     - input
     - 1
     - A rising ``start``, seen at an edge of phi1 while idle or finished, starts a search
   * - chop_mode
     - input
     - 1
     - Chop mode of the next search, sampled at its start and held until the next start
   * - out
     - input
     - 1
     - The channel's decision
   * - addr
     - input
     - 5
     - Register address for ``rdata``
   * - code
     - output
     - 12
     - Signed difference code for the tester's source, inp - inn = code x LSB
   * - busy, done
     - output
     - 1 each
     - Search running, search finished
   * - range_flag
     - output
     - 1
     - The code reached the top of its range before the crossing (offset beyond the range, or
       ``out`` stuck at 0)
   * - start_flag
     - output
     - 1
     - The first step was already at or past 50% (offset beyond the bottom of the range, or
       ``out`` stuck at 1)
   * - chop
     - output
     - 1
     - Drives the channel's ``chop``. It toggles at each rising edge of phi1 during a chop-mode
       search and is low otherwise, and reset clears it at once.
   * - dout
     - output
     - 1
     - Demodulated decision, ``out`` XOR the chop value under which it was made, registered at
       each rising edge of phi1 and held for the period
   * - rdata
     - output
     - 16
     - Register addressed by ``addr`` (section 9)

3 Phases
========

The phases of one 200 ns period are given in the table below. The figures of this datasheet
drive them through 200 ohm with 1 ns edges, and the inputs and ``vcm`` through 1 kohm.

.. list-table::
   :header-rows: 1
   :widths: 14 20 66

   * - Phase
     - High
     - Purpose
   * - phi1
     - 0 to 145 ns
     - Auto-zero, ap and an tied to vcm and gp and gn to vrefl; its fall opens the second
       storage
   * - phi1e
     - 0 to 140 ns
     - First storage's switches closed, opened before phi1 falls
   * - phi2
     - 150 to 195 ns
     - Comparison, inputs on ap and an, straight or crossed as ``chop`` selects
   * - clk
     - 175 to 198 ns
     - Latch evaluates, then resets high while the SR latch holds ``out``
   * - chop
     - moves only while phi1 is high
     - Selects the straight or crossed input gates for the next phi2

While the clock is stopped, phi1 and phi1e must rest high, so that both storages stay tied to
their references. After a start with every phase low, the first decisions can be wrong at 125 C.

``out`` settles about 2 to 3 ns after ``clk`` rises and holds until the next decision, so the
test-mode logic reads it at the next rising edge of phi1. A code that the logic sets at one edge
of phi1 is applied during that period's phi2, and its decision is read at the following edge.

4 Electrical characteristics
============================

The characteristics at the three corners of the specification are listed in the table below.
The corners are tt at 1.8 V and 27 C, ss at 1.7 V and -40 C with resistors and capacitors high,
and ff at 1.9 V and 125 C with them low. Each figure comes from one CI run of
``signoff/centaz.toml`` on the channel with the second storage, unless the run column says
otherwise, and the source is the five extracted cells: every cell of the channel as extracted
layout (capacitance only), with the capacitance that the assembly's straps add typed in at the
top level. Mismatch samples use the sign-off's fixed seeds.

.. list-table::
   :header-rows: 1
   :widths: 30 14 9 9 9 11 18

   * - Parameter
     - Condition
     - tt
     - ss
     - ff
     - Limit
     - Run, source
   * - Residual offset after auto-zero, \|mean\| + 3 sigma
     - 30 samples, worst vcm
     - 0.173 mV
     - 0.170 mV
     - 0.188 mV
     - 1.5 mV
     - CI, five extracted cells
   * - Offset before auto-zero, 3 sigma
     - 30 samples
     - 4.90 mV
     -
     -
     - reported
     - CI, five extracted cells
   * - Offset shift over vcm 0.8 to 1.2 V
     - worst of 30 samples
     - 0.072 mV
     - 0.103 mV
     - 0.078 mV
     - 0.5 mV
     - CI, five extracted cells
   * - Chopped offset, \|mean\| + 3 sigma of the two states' mean
     - 30 samples, vcm 1.0 V
     - 0.007 mV
     - 0.008 mV
     - 0.006 mV
     - 0.1 mV
     - CI, five extracted cells
   * - Input-referred noise at 125 C
     - estimate
     - 68.9 uV
     - 69.2 uV
     - 69.4 uV
     - 250 uVrms
     - CI, five extracted cells
   * - Input-referred noise at the corner's temperature
     - estimate
     - 57.8 uV
     - 51.5 uV
     - 69.4 uV
     -
     - model bench (CI), five extracted cells
   * - Wrong decisions at +/-3 mV, 5 MS/s, vcm 0.8 to 1.2 V
     - nominal and 10 samples
     - 0
     - 0
     - 0
     - 0
     - CI, five extracted cells
   * - Supply current
     - 5 MS/s
     - 222.1 uA
     - 159.4 uA
     - 330.3 uA
     - 600 uA at tt
     - CI, five extracted cells
   * - Energy a decision, supply current times vdd times 200 ns
     - 5 MS/s
     - 80 pJ
     - 54 pJ
     - 126 pJ
     -
     - CI, five extracted cells
   * - Delay, clk to out, at 1 mV overdrive
     - channel
     - 2.62 ns
     - 2.85 ns
     - 3.17 ns
     -
     - model bench (CI), five extracted cells
   * - Slowest delay in the 3 mV sequence
     - after 100 mV of either sign
     - 2.55 ns
     - 2.75 ns
     - 3.07 ns
     -
     - CI, five extracted cells
   * - Bias start-up, settling after vdd reaches 95%
     - 10 us and 1 ms ramps, 100 ns step
     - 0.048 us
     - 0.144 us
     - 0.054 us
     - 5 us
     - CI, extracted bias
   * - First correct decision after a 100 ns supply step
     - +/-3 mV in turn
     - 0.28 us
     - 0.68 us
     - 0.08 us
     - 5 us (own row)
     - CI, five extracted cells
   * - Test-mode noise recovery error
     - model, 1024 decisions a step
     - +3.5%
     - +3.1%
     - +3.7%
     - +/-20%
     - model bench (CI), model
   * - Chopped search, half difference minus the injected residual
     - model, +/-0.6 mV injected, worse of two
     - +0.006 mV
     - +0.006 mV
     - +0.003 mV
     - +/-0.06 mV
     - model bench (CI), model
   * - Chopped search, mean of the two states
     - model, +/-0.6 mV injected, worse of two
     - +0.003 mV
     - +0.001 mV
     - -0.002 mV
     - +/-0.02 mV
     - model bench (CI), model
   * - Model delay error at 1 mV
     - model against channel
     - -0.8%
     - +1.3%
     - -1.4%
     - +/-20%
     - model bench (CI), model against the five extracted cells

5 Offset
========

The preamplifier's own offset, 4.90 mV at 3 sigma before auto-zero, is stored on the first
storage's capacitors and the gain stage's on the second's, in every auto-zero phase. What remains
is the latch's offset divided by the gain to the latch input 1 ns before clk (15.8 to 17.5), the
charge that the two storages' switches inject as they open, and the part of the first storage's
release that reaches gp0 only after the second storage has opened. The budget of each term in
the channel's own samples is in the README's section 3. A single decision carries the whole
residual; chopping removes it only from an even count. The residual offset of every sample, at the common mode (0.8, 1.0 or 1.2 V) where it is
largest, is plotted below with its mean and 3 sigma band. The offset bench finds each sample's
trip point by a decision search that closes a bracket of 0.1 mV or less and takes its middle, and
0.01 mV or less at vcm 1.0 V.

.. image:: plots/residual_offset.png

A sigma from 30 samples carries about 13% of sampling error, so the population at ss_1v70_m40c
was also run with 100 samples (``make offset-population``, five extracted cells). The figures are
listed in the table below. The interval is a percentile bootstrap of 10,000 resamples with a
fixed seed, so it carries the error of the mean as well as that of sigma. Samples 1 to 30 of the
100 are CI's own 30, and the first row's interval is the same script on them
(``benches/offset_population.py --first 30``).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Run at ss_1v70_m40c
     - Mean, sigma
     - \|mean\| + 3 sigma
     - 90% interval
   * - CI, 30 samples
     - -0.006 mV, 0.055 mV
     - 0.170 mV
     - 0.161 to 0.182 mV
   * - ``make offset-population``, 100 samples
     - -0.014 mV, 0.059 mV
     - 0.191 mV
     - 0.179 to 0.204 mV

Auto-zero runs for 140 ns before the first storage opens and 145 ns before the second, so both
storage loops forget even a fully driven previous cycle. The trip point after a cycle at +300 mV
and after one at -300 mV, each found to 0.01 mV on nominal devices at vcm 1.0 V, is listed in the
table below (history bench, CI run, five extracted cells), with what gp0 - gn0 keeps of such a
cycle, less its settled value, 1 ns before phi1 opens the second storage. The repeat is the
largest difference between two searches under the same history.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Trip point after +300 mV
     - -0.0058 mV
     - +0.0054 mV
     - -0.0012 mV
     -
   * - Trip point after -300 mV
     - -0.0134 mV
     - -0.0222 mV
     - -0.0092 mV
     -
   * - History shift
     - 0.0076 mV
     - 0.028 mV
     - 0.0080 mV
     - 0.1 mV
   * - gp0 - gn0 kept after +300 / -300 mV
     - +0.019 / -0.022 mV
     - -0.074 / +0.075 mV
     - +0.008 / -0.007 mV
     -
   * - Repeat
     - 0.00002 mV
     - 0.0002 mV
     - 0.0064 mV
     - 0.02 mV

5.1 Chopped input
-----------------

With ``chop`` high the sampler connects inp to an and inn to ap, so everything from the
preamplifier onward sees the input with its sign reversed, and a decision made in that state is
inverted (``out`` XOR ``chop``). The channel's trip point then lies near minus the residual offset
in one state and near plus it in the other, and their mean holds only what lies ahead of the
crossing. The chop state may change only while phi1 is high, and each set of input gates takes
phi2 through its own NAND with ``chop`` or its complement, so the two sets never conduct together.
The chopping figures are listed in the table below (offset bench with 30 samples, and the chop
and switches benches on nominal devices, CI run), all on the extracted cells. The chopped decide
sequence runs every 3 mV input in both states, and its smallest gap is the demodulated gp - gn
1 ns before clk.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Chopped offset, \|mean\| + 3 sigma, vcm 1.0 V
     - 0.007 mV
     - 0.008 mV
     - 0.006 mV
     - 0.1 mV
   * - Half the difference of the two trip points, \|mean\| + 3 sigma
     - 0.100 mV
     - 0.112 mV
     - 0.112 mV
     -
   * - Wrong demodulated decisions, chopped decide sequence from each start
     - 0
     - 0
     - 0
     - 0
   * - Smallest gap at 3 mV, straight / crossed
     - 51.1 / 51.1 mV
     - 45.3 / 45.3 mV
     - 52.1 / 52.1 mV
     -
   * - Isolation of each input from the node it must not reach, phi2 high
     - 3.1e7 Gohm
     - 4.6e12 Gohm
     - 993 Gohm
     - 1 Gohm
   * - Input gate resistance, worst of both sets over 0.8 to 1.2 V
     - 329 ohm
     - 768 ohm
     - 247 ohm
     - 1 kohm

6 Noise
=======

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise
is an estimate. The noise bench runs ``.noise`` in the comparison state (to the latch input,
divided by the gain) and in the auto-zero state (integrated on the stored difference), and adds
the StrongARM's kT/C on its integration nodes (65.1 fF each on the extracted latch at tt),
divided by the gain ahead of the latch. The terms at 125 C are plotted below. The preamplifier
dominates in both states, and the switches' kT/C is already in the auto-zero state's integral.

.. image:: plots/noise_terms.png

The noise bench also prints the densities that the model's chopping mode takes, listed in the
table below at 125 C (CI run, five extracted cells). The gain stage's and latch's 1 kHz density
is read with op/on held at vref by the closed storage switches and referred to the input by the
in-band gain to gp - gn. The second storage now stands between the gain stage and the latch,
and the bench holds gp/gn to vrefl through 10 Mohm, which with Cs2 puts a corner near 8 kHz
ahead of the latch. The figure is therefore the latch's own density and what that corner passes
of the gain stage's, about a tenth of the 26 nV/rtHz read before the second storage. It is an
estimate from the bench, not a measure of the correlated double sampling that the second storage
does in the channel. The preamplifier's own 1 kHz density is removed by auto-zero and is given
for reference only. The white density is read at 10 MHz, above every flicker corner.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Density at the input, 125 C
     - tt
     - ss
     - ff
   * - Gain stage and latch at 1 kHz
     - 2.87 nV/rtHz
     - 3.14 nV/rtHz
     - 2.64 nV/rtHz
   * - Preamplifier at 1 kHz, removed by auto-zero
     - 63.3 nV/rtHz
     - 62.1 nV/rtHz
     - 65.2 nV/rtHz
   * - Whole chain at 10 MHz
     - 9.98 nV/rtHz
     - 10.9 nV/rtHz
     - 9.12 nV/rtHz

7 Supply current
================

The supply current is the mean over the decide bench's 5 MS/s sequence, the bias and the latch's
clock buffer included. It is listed with its spread over 10 mismatch samples, from the CI run on
the five extracted cells, in the table below. At 5 MS/s a decision costs the supply current times
vdd times 200 ns: 80 pJ at tt_1v80_27c, 54 pJ at ss_1v70_m40c and 126 pJ at ff_1v90_125c.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Corner
     - Nominal
     - 10 samples
   * - tt_1v80_27c
     - 222.1 uA
     - 202 to 228 uA
   * - ss_1v70_m40c
     - 159.4 uA
     - 141 to 164 uA
   * - ff_1v90_125c
     - 330.3 uA
     - 308 to 336 uA

8 Delay against overdrive
=========================

The delay from the rising edge of ``clk`` to ``out`` crossing half the supply is plotted below
against the overdrive at the channel's input. The dots are the latch bench (the latch driven by
the gain stage, at 1, 3, 10 and 100 mV at its input), placed at the channel's input by dividing
by the gain ahead of the latch. The lines are the model's delay, t0 + tau ln(vdd / (A v)), with
t0 and tau fitted through the 10 mV and 100 mV points, and the squares are the whole channel on
transistors at 1 mV. At the smallest inputs the latch is faster than the fitted line, most at
ss_1v70_m40c, because the fit serves the model's 1 mV check.

.. image:: plots/delay_overdrive.png

The model's parameters from the block runs of the model bench (CI run, five extracted cells) are
listed in the table below. The model takes no gain stage offset, which the second storage holds,
and refers the latch's offset and its delay by the gain to gp - gn 1 ns before clk.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - tt
     - ss
     - ff
   * - A1k, input to op - on at decision time
     - 5.65
     - 5.40
     - 5.77
   * - A2 at clk, op - on step to gp - gn 1 ns before clk
     - 3.16
     - 3.02
     - 3.10
   * - A, input to gp - gn at decision time
     - 17.4
     - 15.8
     - 17.5
   * - t0
     - 1.635 ns
     - 1.923 ns
     - 1.647 ns
   * - tau
     - 0.207 ns
     - 0.207 ns
     - 0.315 ns
   * - Offset (nominal devices)
     - 4.3 uV
     - 4.8 uV
     - 4.0 uV
   * - Noise sigma
     - 57.8 uV
     - 51.5 uV
     - 69.4 uV
   * - Flicker density at 1 kHz, chop searches only
     - 2.76 nV/rtHz
     - 3.01 nV/rtHz
     - 2.64 nV/rtHz

9 Test mode
===========

9.1 Operation
-------------

The test-mode logic finds the input at which ``out`` is high in half of the decisions (the
offset) and the input at which it is high in 84.13% of them (one sigma above). Their distance is
the input-referred noise. At each code it counts ``out`` over a window of 1024 decisions. It
steps the code from the bottom of its range in coarse steps until a window reaches 512, goes back
to the last coarse code below 512, and steps finely from there through the 50% and the 84%
points. Every recorded step has a full window. For each crossing it keeps the code and the count
on both sides, so the tester can interpolate.

The logic's parameters are listed in the table below. The short-window values are those of the
two transistor runs in section 9.5, unchopped and chopped.

.. list-table::
   :header-rows: 1
   :widths: 20 12 14 14 40

   * - Parameter
     - Default
     - Short window
     - Chop window
     - Meaning
   * - CODE_BITS
     - 12
     - 12
     - 12
     - Width of the signed code, -2048 to 2047
   * - WINDOW
     - 1024
     - 4
     - 4
     - Decisions counted at each code, half a state in chop mode
   * - START_CODE
     - -2048
     - -10
     - -12
     - First code of a search
   * - COARSE_STEP
     - 16
     - 1
     - 3
     - Step before a 50% point is found
   * - FINE_STEP
     - 1
     - 1
     - 1
     - Step from the last coarse code below 50%

The tester's source sets the LSB. At an LSB of sigma/16 the range of +/-2048 codes covers
+/-(1.5 mV + 4 sigma) for any sigma from 12 uV up, and the 50% and 84% points are each found to
about 4 to 5% of sigma from their counts' binomial spread.

9.2 Chop mode
-------------

With ``chop_mode`` high at the start of a search, the logic drives the channel's ``chop`` and
counts the two chop states apart. ``chop`` toggles at each rising edge of phi1 during the search,
so it moves only while phi1 is high, and the straight state (``chop`` low) and the crossed state
(``chop`` high) alternate from one decision to the next. Every window of 1024 decisions gives
each state 512 and begins in the straight state. The decision read at an edge was made under the
chop value before that edge's toggle, and the logic counts it demodulated (``out`` XOR that
value), so the counts of both states rise with the code. The straight state trips near minus the
residual offset and the crossed state near plus it, and both carry whatever offset lies ahead of
the input gates.

Each state keeps its own records, updated in every counted window whatever the step. The search
takes coarse steps until a window finds either state at 50% or more, returns to the last coarse
code at which both were below 50%, and steps finely from there. Coarse steps resume only when
one state has both points recorded and the other is still below 50%, and the search returns to
fine steps from the last code below as before. Both states may cross on one code, as nominal
transistors do. The search ends when both 84% points are recorded. At a residual of 0.6 mV of
either sign it takes 186,000 to 200,000 cycles on the model at tt_1v80_27c (``make chop-curve``),
against 147,000 to 170,000 for an unchopped search. Each state counts half of every window, so
its points carry about 1.4 times the binomial spread of an unchopped search.

The chopped offset is the mean of the two states' readings, the residual offset half their
difference, and each state's noise its own distance from 50% to 84%. The test-mode offset reading
on the model at tt_1v80_27c is plotted below against an injected residual, unchopped and chopped
(``make chop-curve``, with the parameters of the CI run's model bench at that corner, the
model's white noise and its 2.8 nV/rtHz flicker, one search a point). The unchopped reading
follows the residual from -0.595 to +0.606 mV, and the chopped mean stays between -0.0004 and
+0.0035 mV.

.. image:: plots/chop_offset_reading.png

In chop mode a user reads ``dout``, the decision demodulated with the chop value it was made
under, averaged over an even number of decisions. A user who chops in normal operation drives
``chop`` from its own logic under the same rule and demodulates each decision the same way. The
average no longer holds the residual offset, but a single decision still carries it with its
sign.

9.3 Registers
-------------

The registers read through ``addr`` and ``rdata`` are listed in the table below. Codes are sign
extended to 16 bits. An unchopped search keeps its records in the straight state's registers and
leaves the crossed state's at 0. A state's thresholds are 512 and 862 of 1024 decisions
unchopped, and 256 and 431 of 512 in chop mode.

.. list-table::
   :header-rows: 1
   :widths: 10 30 60

   * - addr
     - Register
     - Contents
   * - 0
     - status
     - bit 4 chop mode of the present or last search, bit 3 start_flag, bit 2 range_flag, bit 1
       done, bit 0 busy
   * - 1
     - code
     - Present code
   * - 2, 3
     - below_50 code, count
     - Straight state: last code counted below 50%, and its count
   * - 4, 5
     - above_50 code, count
     - Straight state: first fine code at 50% or more, and its count
   * - 6, 7
     - below_84 code, count
     - Straight state: last code counted below 84%, and its count
   * - 8, 9
     - above_84 code, count
     - Straight state: first code at 84% or more, and its count
   * - 10 to 17
     - the same four pairs
     - Crossed state, in the order of addresses 2 to 9
   * - 18 to 31
     - unused
     - Read 0

9.4 Procedure
-------------

A search is run and read as follows.

1. Set the source's LSB (sigma/16 of the expected noise). Hold ``rst_n`` low for a cycle of phi1
   and release it. Assert it while phi1 is high, because reset clears ``chop`` at once, and a
   ``chop`` that falls during phi2 makes both input sets conduct together for a fraction of a
   nanosecond.
2. Set ``chop_mode`` (low for an unchopped search), raise ``start`` and wait for ``done``. A
   search from the bottom of the range takes about 150,000 cycles (30 ms) unchopped and about
   200,000 (40 ms) chopped.
3. Read the status. A raised ``range_flag`` or ``start_flag`` means that the offset lies outside
   the range or that ``out`` is stuck, and the registers do not bracket a crossing.
4. Read registers 2 to 9 (and 10 to 17 in chop mode) and interpolate each crossing,
   x50 = c_lo + (T50 - n_lo) / (n_hi - n_lo) x (c_hi - c_lo), and x84 likewise at T84, with T50
   and T84 at 512 and 861.5 of 1024 unchopped and 256 and 430.8 of 512 in chop mode.
5. The offset is -x50 x LSB (``out`` is high when inp - inn exceeds minus the offset), and the
   noise sigma is (x84 - x50) x LSB. In chop mode, with s and x the straight and crossed states'
   offsets, the chopped offset is (s + x) / 2 and the residual offset (s - x) / 2.

The counts of a search on the model at tt_1v80_27c (model bench, CI run) are plotted
below against the applied difference.

.. image:: plots/testmode_counts.png

9.5 Verification
----------------

The runs of the test mode, every one a part of the sign-off, are listed in the table below with
the results of one CI run on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Run
     - What it does
     - Result
   * - model bench, three corners (model)
     - The search in Icarus on the model, with the noise, offset, gain and delay that the
       block runs give at that corner, at an LSB of sigma/16, and two chopped searches with
       +0.6 and -0.6 mV of residual injected
     - noise recovered within +3.1% to +3.7%; chopped half difference within 0.006 mV of the
       injected residual and chopped mean within 0.003 mV of 0 (section 4)
   * - testmode bench (RTL and model)
     - Self-checking bench around the model and the RTL: six offset and sigma cases from 50 to
       250 uV, an offset on a code with zero noise, the offset beyond each end of the range,
       ``out`` stuck at 0 and at 1, reset in the 84% search, and ``start`` held high; in chop
       mode, residuals of +/-0.6 mV, +/-sigma/4, +/-sigma and 0 at a sigma of 50 uV, two
       noiseless cases that cross both states on one code, and reset while phi1 is high in a
       chopped search; ``chop`` and ``dout`` checked at every period, and all 32 addresses
       read after every search
     - 0 failures
   * - reset test (RTL)
     - Every output bit and all 32 addresses under reset, in Icarus
     - 0 unknown bits
   * - cosim bench, three corners (extracted channel and RTL)
     - The whole channel on transistors with the logic in Icarus through d_cosim, a window of 4
       decisions, steps of 0.1 mV from -1 mV, against an applied offset of 1.0 mV
     - trip at code 10, offset read 0 mV, no flag, at every corner
   * - cosim_chop bench, three corners, 3 mismatch samples each (extracted channel and RTL)
     - Each sample searched unchopped and then in chop mode in one transient, with the chop-mode
       window of 4 decisions (2 a state), a code of 25 uV, coarse steps of 75 uV and fine steps
       of 25 uV from -0.3 mV, ``chop`` driven by the logic through a 0 to vdd bridge and 200 ohm
     - unchopped trips u of -0.0875 to -0.0125 mV; the straight state reads u and the crossed
       state -u in 8 of the 9 samples and -u less one code in the ninth (ff_1v90_125c sample
       3), chopped mean 0 to -0.0125 mV, no flag
   * - flow bench (routed netlist)
     - The logic through the stock OpenROAD flow on sky130hd, timed at the slow (ss, 100 C,
       1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate
     - no route violation, worst slack 0.857 ns (slow) and 0.231 ns (fast), hold binding

The cosim runs judge the code where the count trips, ``done`` and the flags, never the noise,
because ngspice's devices are silent in a transient. The unchopped run's reading is the upper
edge of a 0.1 mV bracket around the channel's own nominal offset. The chop run's 25 uV code is a
quarter of the residual's sigma, so the two states' readings resolve each sample's residual and a
logic that never chops is seen in every sample. The chopped mean of 0 to one code shows that the
logic demodulates and averages both states. It does not resolve the chopped offset itself, which
the offset bench finds to 0.01 mV (section 5.1).

10 Layout
=========

Every block of the channel is drawn by ``layout/centaz_core.py`` (``make layout``) with
klayout.db, one script a cell on the primitives of ``layout/devices.py``, and passes the kit's
DRC (KLayout deck and Magic) and LVS in ``signoff/centaz_core.toml``. ``layout/channel.py``
assembles the five cells into ``centaz_channel``, which passes DRC, LVS and the LEF check in
``signoff/centaz_channel.toml``; Magic writes its LEF abstract (``build/lef/centaz_channel.lef``)
from the GDS. The cells are listed in the table below, with the areas that LVS reports in the CI
run (extracted layout) and the logic's from the flow bench in the same CI run (routed layout).

.. list-table::
   :header-rows: 1
   :widths: 20 26 54

   * - Cell
     - Size
     - Matching
   * - centaz_sampler
     - 27.6 x 29.8 um (822 um2)
     - Straight, crossed and common-mode gates as mirrored columns onto ap (left) and an
       (right), with the phase logic on the axis; each gated phase track spans its columns on
       both sides alike; ap/an risers on the outer strips, away from the logic; a vss met2
       shield under the phase band
   * - centaz_preamp
     - 63.0 x 63.95 um (4029 um2)
     - ABBA pair with dummies, loads as two 16 um segments a side placed A B B A with dummy
       strips, in one column on the axis between the two 22 x 43.7 um storage capacitors,
       which are mirrored with op/on on the met4 top plates and only dp/dn beneath; storage
       switches and phi1e wires mirrored about the axis
   * - centaz_gain
     - 64.0 x 69.7 um (4461 um2)
     - Pair as a common-centroid ABBA row with dummies and diode loads interdigitated, in one
       column on the axis between the two 15 x 50 um second-storage capacitors, which are
       mirrored with gp/gn on the met4 top plates and only gp0/gn0 beneath; storage switches,
       the phi1 inverter and the phi1 wires mirrored about the axis
   * - centaz_latch
     - 26.6 x 37.4 um (995 um2)
     - nfet_01v8 pair in two common-centroid rows of 16 fingers (A B B A B A A B over
       B A A B A B B A) with a dummy at each row end and a vss line beside each row; halves and
       their buffers mirrored about clk on the axis; each latch node crosses the axis once
   * - centaz_bias
     - 67.8 x 41.0 um (2780 um2)
     - Core units in a common-centroid row D B B A B B D (A the diode unit, B the four units of
       the 1:4 pair, D dummies), PMOS mirror units with dummies, the gm-setting resistor as one
       strip between two dummy strips, the nbias MIM over the vref gate capacitors, and the vrefl
       replica's twelve fingers with its 14 matched ratio strips in a column of their own
   * - centaz_channel
     - 150.8 x 211.0 um (31,819 um2)
     - The signal path on one axis, bottom up: sampler, preamplifier, gain stage, latch (mirrored
       so that its inputs face the gain stage). ap/an, op/on and gp/gn run as mirrored straps
       of equal length; the bias stands right of the gain stage. phi1 rises outside the supply
       trunks, crosses op and on alike in the gap above the preamplifier, and climbs to the gain
       stage behind a vss shield, so that every pair sees it alike
   * - centaz_testmode
     - 18,002 um2 die, 9,004 um2 of cells
     - Placed and routed by the stock flow (not part of the drawn channel)

The assembled channel's pins are listed in the table below, in the cell's own coordinates (um),
whose lower left corner is at (-44, 0). Every pin is labelled on metal at the cell's edge.

.. list-table::
   :header-rows: 1
   :widths: 18 12 14 56

   * - Pin
     - Layer
     - Edge
     - Position
   * - inp, vcm, inn
     - met2
     - bottom
     - x = -4.0, 0.0 and +4.0, 0.3 um wide
   * - phi1, phi2, chop
     - met2
     - left
     - y = 3.25, 3.85 and 4.45, 0.3 um wide
   * - phi1e
     - met1
     - left
     - y = 81.6, 0.29 um wide
   * - vss, vdd
     - met3
     - bottom and top
     - trunks 3 um wide over the full height, vss at x = -41.5 to -38.5, vdd at x = -37.5 to
       -34.5, sized for the peak supply current of 0.97 mA that the channel drew at ff_1v90_125c
       before the second storage (the decide bench on the extracted channel, with the largest
       vdd current printed); that peak was not measured again on the redrawn latch, which draws
       about 0.85 mA for 0.2 ns as it turns on (schematic, tt_1v80_27c). Every cell's met1
       rails reach the trunks through via arrays
   * - out, outb
     - met3
     - top
     - x = +8.62 and -8.62, 0.4 um wide
   * - clk
     - met4
     - top
     - x = -0.735, 0.4 um wide

The straps between the cells add capacitance that the cells alone do not hold. ``make
strap-caps`` reads it from the assembled channel's extracted netlist against the five cells'
and prints it as capacitors, which stand at the top level of ``spice/centaz_channel.spice`` so
that every row of ``signoff/centaz.toml`` sees it: 0.13 and 0.06 fF on ap and an (with 0.055 fF
of an to nbias), 0.65 and 0.78 fF in all on op and on (0.124 fF of each to phi1), 0.17 and
0.11 fF on gp and gn, 6.4 fF on nbias and 1.8 fF on vref (extracted layout, ``make strap-caps``
on the re-assembled channel).

The cells and the assembled channel are shown below.

.. image:: plots/centaz_sampler_layout.png

.. image:: plots/centaz_preamp_layout.png

.. image:: plots/centaz_gain_layout.png

.. image:: plots/centaz_latch_layout.png

.. image:: plots/centaz_bias_layout.png

.. image:: plots/centaz_channel_layout.png
