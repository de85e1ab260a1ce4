Sizing study of the VGA stage
=============================

The stage is built from two DC-coupled gain sub-stages. Sub-stage 1 is the gain
cell of *A Monolithic 900-MHz CMOS Wireless Transceiver* (Section 7.2.2) in
bipolar form: pair A amplifies, the cross-coupled pair B subtracts, and both
share the rppd loads R1. Pair A always carries half of sub-stage 1's tail, and
an sg13_hv_pmos control pair steers the other half between pairs A and B, so
the control ratio k runs from 1 at the maximum-gain end of ``vctl`` to a small
positive value at the minimum-gain end. Both halves and pair B's tail are
copies of one pmos reference through matched long-channel mirrors, so that k at
that end is set by a ratio of matched devices. Sub-stage 2 is one pair with
rppd loads R2 that drives the 1 pF load. The offset loop senses the outputs
through an rhigh and cap_cmim lowpass, amplifies the difference in an
sg13_hv_nmos error amplifier, and steers the thesis's injector (Fig. 7.7), an
npn13G2 pair whose collectors join the outputs of sub-stage 1.

This page compares that design (design 4) with the single-pair reference
(design 3) on the schematic, with the kit's models at the five corners of the
stage's specification, and ends with the chosen sizes. You rebuild every
figure with ``make study``, which runs ``blocks/vga_stage/study/study.py``
into ``build/study/results.json``, and ``make figures``, which writes the
tables of ``doc/sizing_figures.rst`` from that file. The figures quoted below
come from that run, made with ngspice 45 on one thread a run and fixed seeds 1
to 400. With 3 workers the study takes about 16 minutes and 47 CPU-minutes of
ngspice, and it prints the CPU time of each of its parts.

How the study runs
------------------

The decks under ``blocks/vga_stage/study/`` hold kit devices only, except for
the ideal tails of the split search. The tails are sg13_hv_nmos mirrors of a
10 µA reference, and the reference current is counted in the supply current.
The benches drive the inputs at the stage's own output common mode, add 40 fF
of wiring to each output of sub-stage 1 and 30 fF to each output, and load
each output with 1 pF. The two ends of ``vctl`` are 0.15 V (minimum gain) and
1.2 V (maximum gain), at least 0.1 V inside the rails at every corner.

The earlier attempts and the split search are parameters of the design 4 deck.
Its ``.param`` lines hold the sizes of design 4, and the study overrides them.
``bias`` = 1 restores the tails of sub-stage 1 as they were before the repair
described below, ``degeneration`` = 1 puts an rppd in each source of the
control pair, and the split search sets ``ideal_tails``, which swaps the tails
of pair A and of sub-stage 2 for ideal current sources. Each of them selects
devices through an ngspice ``.if``, because a parameter alone cannot remove a
device. The units that the layout places are parameters too: the number of
parallel units of R1, R2 and the error amplifier loads (``m``), the number of
units in each side of the lowpass chain, the injector units per side, the tail
units of the error amplifier and of sub-stage 2, the length of the mirrors of
sub-stage 1 and the well of the control pair. Their defaults draw design 4 as
the schematic does, and ``REPAIRED`` in ``study.py`` restores the design as it
was first repaired.

Note that ngspice draws mismatch for the instances of a branch not taken as
well, so an instance added in the middle of the deck changes the samples of
every device below it. The devices added after the first repair therefore sit
at the end of the deck, and the earlier designs keep their mismatch samples.
The study's run after this change gave every earlier attempt the same figures
as the run before it, at the corners, over mismatch and over the control law.
The same holds for the change of sub-stage 2's tail from 26 to 28 units, which
alters ``m`` of one instance and adds none. The run after it gave every earlier
attempt the figures of the run before it, and the last layout step at 26 units
those of design 4 before the change, at the corners, over mismatch, over the
control law and for the offset with the loop closed.

The other variants (loop opened, one side of pair A halved, sub-stage
1's tails doubled) are patches in ``blocks/vga_stage/study/patches/`` that the
study applies to a copy of the deck. The open loop moves an injector base to
another net, and the two faults change the design itself, as the faults of the
sign-off do. Each least tail is found by Brent's method (SciPy's ``brentq``) on
the least gain over the five corners, in a fixed number of steps, and the study
reports the least run that reaches 18 dB.

The mismatch samples, the control law and the chain of three stages are run
with the drive of the stage's own benches (``blocks/vga_stage/bench/common.inc``
unchanged): the PTAT reference that follows the supply while ngspice steps its
sources, the input common mode that follows the output, and the start values.
``blocks/vga_stage/study/stage.spice`` gives design 4 the stage's name and
ports, with the study's wiring. The control law bench also ties every node to
ground through 1 Tohm (``.option rshunt``). Without it ngspice finds no
operating point at -40 °C for some ``vctl`` between 0.9 V and 1.1 V, because
pair B carries no current there and its emitters float.

``blocks/vga_stage/sizing.py`` computes the same figures from closed-form
expressions and the kit's model files (sheet resistances, the npn13G2 card, and
the mismatch constants of the npn13G2 area, of the sg13_hv_nmos and
sg13_hv_pmos threshold, mobility, width and length, of rppd and of rhigh). It
reads the study's deck with its ``.if`` branches and ``.param`` defaults, so a
device of a branch not taken is not counted. A resistor is read from the units
between its two nodes: instances of ``m`` > 1 or side by side are parallel
units, and units that join at a node no other device touches are in series.
Each unit adds its own heads, and its mismatch is drawn on its own, which a
test holds against 200 kit instances of ``m`` = 2. Its tests hold the thesis's
three-stage current to 5.28 mA and the single-pair bound to 0.975 mA, and
compare each kind of figure once with the study's simulation. The last table of
``doc/sizing_figures.rst`` lists those comparisons.

Designs compared
----------------

.. list-table::
   :header-rows: 1

   * - design
     - structure
     - offset correction
     - result
   * - 3
     - one pair, 8 units of ``Nx`` = 2 per side, loads trimmed to 470 ohm at
       every corner
     - load modulation by sg13_hv_pmos across the top segment of each load
     - misses the supply current row. Its least tail for 18 dB at every corner
       gives 1.008 to 1.068 mA of supply current.
   * - 4
     - two sub-stages, untrimmed loads
     - the thesis's injector, 50 µA
     - meets every row measured on the schematic, at 0.630 to 0.666 mA

Design 3 was carried as far as gain, bandwidth and supply current. Its trim
code is chosen at each corner from the load drop measured at two codes, as a
production tester would, and the trim switches are left out of the deck, which
favours design 3. The search settled at 51.0 units of 10 µA on each half of the
control, and the bandwidth then lies between 306 and 315 MHz. One pair of
4 units with an ideal tail and untrimmed 471 ohm loads needs 1.137 mA of tail
for 18 dB at every corner, against the gain-bandwidth bound of 0.975 mA.
A single pair therefore lands on the 1.0 mA row or beyond it, whatever its
offset correction.

Design 4
--------

The first cut took R2 of 300 ohm at 22 tail units and a 2 kohm R1, the split
that a first probe of two sub-stages had found with margin at every corner,
with an injector of ``Nx`` = 2 units whose bases hung on the bare error
amplifier outputs and a narrower pmos control pair and mirror. It gave
17.23 dB at res_low and left the pmos control tail at the edge of triode
(0.000 V of margin) at the slow corner. Its figures are in the table
"Design 4, first cut", and the study rebuilds it by setting the sizes of
``FIRST_CUT`` in ``study.py`` as parameters of the design 4 deck. Three changes
made the design that was signed off on the schematic first:

- Sub-stage 2's tail rose from 22 to 26 units (about 0.25 mA), which raises its
  gain and leaves the bandwidth alone, because R2 against 1.03 pF sets it.
- The injector units became ``Nx`` = 1, and a 7 µm cap_cmim now bridges the
  error amplifier outputs. The collector-base capacitance of the injector
  couples the outputs of sub-stage 1 into its own bases, which are
  high-impedance nodes, and that feedback cut the gain at 70 MHz and the
  bandwidth.
- The control pair doubled in width and the pmos mirror units became
  160 µm wide, which lifted the control tail 0.067 V out of triode at the slow
  corner.

The exploratory runs that separated the three effects were not kept, so this
page quotes only the first cut and the design that followed it. The study
rebuilds that design with ``BEFORE_REPAIR`` (the table "Design 4 before the
repair of its bias"). It met every row at the five corners, but not over
mismatch, and its bias was repaired as the next section describes.

Design 4, with its bias repaired, drawn as the units that the layout places
and with sub-stage 2 at 28 tail units (see "Devices of the layout" below),
meets every row that the study measures, with the margins in the table "Worst
figure of design 4 over the five corners". The tightest are the peaking at
res_high (0.15 dB) and the high-pass corner at res_high (0.51 MHz). The
maximum gain at res_low has 1.81 dB of margin, and 0.86 dB over 200 mismatch
samples. The ``vctl`` sweep at tt rises monotonically from -6.91 dB to
21.99 dB, and the phase at 70 MHz stays within 1.6 degrees of the maximum-gain
end.

The offset loop has a DC loop gain T of 15.1 at tt and 8.8 at its worst corner
(res_low), and a phase margin of 87 degrees or more. With the loop closed, 400
seeds at tt give 2.09 mV (1 sigma) and -6.31 to +6.21 mV at 3 sigma. With the
loop opened, 200 seeds give 23.3 mV (1 sigma) at the outputs and 17.2 mV at the
R1 nodes, so the 50 µA injector, which moves the R1 nodes by 95 mV at its
least corner, covers 1.8 times the raw 3 sigma.

The sizing module misses two of its comparisons with the simulation. Its
high-pass corner at tt is 1.94 MHz against the simulated 1.15 MHz, and the
ratio of 0.592 lies below the band of 0.6 to 1.7. Its loop gain T at tt is
21.6 against 15.1, and the ratio of 0.699 lies just below the band of 0.7 to
1.45 (0.702 with sub-stage 2 at 26 units). The module takes the error
amplifier pair in weak inversion, and at 10 µA per side it overstates the
amplifier's gain (7.16 against 5.76 in the loop deck). It also puts the gain
of sub-stage 2 in the loop at 1.53 against 1.41. ``tests/test_study.py``
lists the high-pass corner as a known miss and fails on the loop gain T, and
both bands are kept.

Bias of sub-stage 1 over mismatch
---------------------------------

At the minimum-gain end the gain is proportional to the difference of pair A's
and pair B's tails (A - B). Before the repair the two tails came from separate
chains of single-unit devices: pair A's fixed half from a tail on the
reference gate (MTA), and pair B's from the reference through MCN, MP0, MPT,
the control pair and the diode MDB into MSB. A - B was 12.77 µA at the slow
corner, and over 40 mismatch samples there it is 13.15 ± 5.13 µA (1 sigma).
The gain at 70 MHz is above 0 dB in 11 of those samples (worst +1.97 dB), and
the least k is 0.0011, so the gain was close to turning its phase.

The repaired bias derives every tail of sub-stage 1 from one 20 µA pmos
reference (MCN of 2 units into MP0). MPF copies it into the diode of pair A's
fixed half, and MPT into the tail of the control pair, whose current goes to
pair A's diode at the maximum-gain end and to pair B's at the minimum-gain end.
Both diodes (MDA and MDB) are 3 units of w = 10 µm, and they mirror into 18
units for pair A and 17 for pair B. The repair drew these mirrors with l = 4
µm, and the layout draws them with l = 2 µm (see "Devices of the layout"
below). At the minimum-gain end pair A then carries 6 times 20 µA and pair B
17/3 times 20 µA, so A - B is nominally one seventeenth of pair B's tail at
every corner, and only the mismatch of matched devices moves it. The reference
of the control pair is a divider of seven rhigh units, 2/7 of vdd, in place of
a pmos copy into an rppd, and R1 is 2.11 kohm instead of 2.0 kohm.

.. list-table:: k at the minimum-gain end
   :header-rows: 1

   * - corner
     - k
     - A - B (µA)
     - sigma of k, sizing module
     - sigma of k, 200 samples
   * - tt
     - 0.031
     - 7.34
     - 0.0076
     - 0.0079
   * - slow
     - 0.033
     - 7.52
     - 0.0075
     - 0.0078
   * - fast
     - 0.030
     - 7.33
     - 0.0076
     - not run
   * - res_low
     - 0.033
     - 7.52
     - 0.0075
     - 0.0078
   * - res_high
     - 0.030
     - 7.33
     - 0.0076
     - not run

The sizing module computes the spread of A - B from the kit's mismatch
constants (``control_spread``). Each device of the two chains moves its
current by g\ :sub:`m`/I\ :sub:`D` times its threshold draw plus its current
factor draw, with g\ :sub:`m`/I\ :sub:`D` taken from the study's operating
point at the minimum-gain end. A device that both chains share (MR, MCN and
MP0) moves A - B by A - B alone. The module gives 1.76 µA at tt against
1.85 µA from 200 samples. The diodes MDA and MDB carry 74% of the variance,
the tails MSA and MSB 14%, the copies MPF and MPT 10% and the shared devices
2%. The slow and res_low corners share the process and the supply, so their
samples draw the same tails.

The study runs 200 mismatch seeds at tt, slow and res_low with the drive of the
stage's benches, and counts a seed whose operating point or analysis fails as a
failure of its corner. All 600 samples converged, and the study fails when one
does not. Over those samples the worst minimum gain is -1.33 dB (slow), the
least k is 0.008 (tt), and the least maximum gain is 18.86 dB (res_low, mean
19.82 dB, sigma 0.41 dB). The study runs the same 200 seeds on the last layout
step, with sub-stage 2 at 26 units, and on the design as first repaired, with
mirrors of l = 4 µm. They give -1.92 dB, 0.008 and 18.26 dB, and -2.84 dB,
0.017 and 18.50 dB. The table "Mismatch samples with the drive of the stage's
benches" gives every corner.

The repair cost 0.030 to 0.033 mA of supply current against the design before
it (0.602 to 0.635 mA against 0.572 to 0.602 mA), because the pmos reference
and its two copies carry 20 µA each in place of three copies at 10 µA, and the
divider draws the rest. It also cost 1,440 µm² of MOS gate in the bias
(3,270 µm² against 1,830 µm², the error amplifier left out), of which the
mirrors of l = 2 µm give back 820 µm² (2,480 µm² today, with the second unit
of the error amplifier's tail and two more units of sub-stage 2's tail).

Devices of the layout
---------------------

The layout places exactly the devices of the schematic, because signoff's LVS
merges parallel units by width and series units by length, and every extra
pair of contact ends adds resistance. The schematic therefore draws the units
that the primitives place, and the study's deck draws the same. The study runs
each step from the design as first repaired at the five corners, each step
added to the one before, and the table "From the repaired design to the
devices of the layout" gives the worst corner of each row.

.. list-table:: Steps to the devices of the layout
   :header-rows: 1

   * - step
     - change
     - effect in the study
   * - loads
     - R1 as two parallel rppd units of w = 0.5 µm, l = 8.05 µm, R2 as two of
       w = 1 µm, l = 2.045 µm
     - R1 stays at 2.11 kohm and R2 moves from 299 to 298 ohm. The maximum
       gain at res_low falls by 0.04 dB to 19.31 dB.
   * - lowpass of 8 units
     - each side of the lowpass as 8 rhigh units of 45 µm in series (360 µm)
     - The chain's distributed capacitance adds phase in the offset loop, and
       the peaking rises from 0.76 to 1.42 dB at res_high and from 0.66 to
       1.10 dB at slow, above the 1 dB row. Not kept.
   * - lowpass of 4 units
     - 4 units of 45 µm per side, and the cap_cmim widened from 23 µm to
       32.5 µm
     - Half the resistance against twice the capacitance keeps the lowpass
       corner within 1%, and the peaking falls to 1.02 dB at res_high, still
       above the row.
   * - error amplifier loads
     - each load as two parallel rhigh units of 18 µm, and the error
       amplifier's tail MTE of 2 units (20 µA)
     - The amplifier's output pole moves up and the peaking falls to 0.67 dB
       at res_high. The loop gain falls from 15.5 to 13.8 at tt and from 8.9
       to 8.0 at res_low.
   * - injector
     - two injector units of ``Nx`` = 1 per side, because one unit per side
       cannot share a centroid
     - The peaking rises by 0.15 dB to 0.82 dB at res_high.
   * - control pair and mirrors
     - the control pair's n-well on its source (cs), as the pmos array ties
       it, and the mirrors of sub-stage 1 with l = 2 µm, in two rows of the
       tail bank instead of four, so that the bank fits the floorplan
     - The maximum gain moves by at most 0.04 dB and the minimum gain rises by
       up to 0.12 dB. Over 200 samples at tt the spread of A - B grows from
       1.15 to 1.85 µA and the least k falls from 0.017 to 0.008 (see "Bias of
       sub-stage 1 over mismatch"). The first layout was drawn for this step.
   * - sub-stage 2 tail
     - sub-stage 2's tail MT2 of 28 units (280 µA) instead of 26, because
       signoff's run on the extracted first layout gave 17.92 dB in the
       max_gain_mismatch row at res_low (sample 35)
     - The maximum gain rises by 0.59 to 0.62 dB, to 19.81 dB at res_low, and
       the least of 200 samples there from 18.26 to 18.86 dB. The peaking at
       res_high rises from 0.82 to 0.85 dB, the high-pass corner from 1.39 to
       1.49 MHz, the minimum gain from -5.96 to -5.35 dB and the supply
       current at fast from 0.646 to 0.666 mA. The bandwidth falls by 1 to
       2 MHz. This is design 4.

Each error amplifier load was also tried as two units of 7 µm in series on the
4-unit lowpass. That gives 0.81 dB of peaking at res_high, but the loop gain
falls to 12.6 at tt and 7.3 at res_low, close to its limit of 7, so it was not
kept. The study rebuilds every step from ``LAYOUT_STEPS`` in ``study.py``,
and design 4 adds ``TAIL2_STEP`` to the last of them.

Control law
-----------

The study sweeps the gain at 70 MHz against ``vctl`` with the PTAT reference
at the five corners and at -40, 27 and 85 °C, on 15 mV steps up to 0.75 V and
75 mV steps above. The span runs from 1 dB above the gain at 0.15 V to 1 dB
below the gain at 1.2 V. The table below gives the range of each figure over
the five corners, and the tables "Control law of design 4 with the PTAT
reference" give every corner. These figures are the input for the AGC loop of
the next release, which sees the slope as loop gain.

.. list-table:: Control law of design 4 over the five corners
   :header-rows: 1

   * - temperature
     - span starts at
     - span ends at
     - largest slope
     - steepest at
     - gain at 0.675 V, below the maximum gain
   * - -40 °C
     - 0.219 to 0.260 V
     - 0.490 to 0.532 V
     - 163 to 169 dB/V
     - 0.32 to 0.37 V
     - at most 0.01 dB
   * - 27 °C
     - 0.185 to 0.214 V
     - 0.515 to 0.555 V
     - 125 to 129 dB/V
     - 0.31 to 0.34 V
     - at most 0.06 dB
   * - 85 °C
     - 0.173 to 0.189 V
     - 0.538 to 0.578 V
     - 102 to 106 dB/V
     - 0.28 to 0.32 V
     - at most 0.16 dB

The span, which holds all but 2 dB of a gain range of about 29 dB, is 0.27 to
0.39 V wide at every corner and temperature, and the middle of the control
range (0.675 V) already lies at full gain. The steepest point lies at 2.4 to
6.9 dB of gain. With sub-stage 2 at 26 units every figure of the table is the
same, and the gain at every point lies about 0.6 dB lower. The law narrows and
steepens as the temperature falls. As first repaired, with the control pair's
n-well on vdd, the largest slope was
108 to 174 dB/V, and the law of the design before the repair was as steep
(122 dB/V at tt and 112 dB/V at slow, over 0.18 to 0.50 V), because no design
spreads the steering of its control pair.

An rppd in each source of the control pair spreads the law, and the study runs
it as ``degeneration`` = 1 on the design as first repaired at tt and slow. With
5 kohm the largest slope falls to 90 dB/V at tt and 83 dB/V at slow, and with
15 kohm to 28 and 23 dB/V. The resistors take headroom from the control tail
MPT. At the slow corner's maximum-gain end its drain (cs) rises to 1.332 V and
1.388 V, MPT falls into triode (0.048 V and 0.103 V below its saturation
voltage), and pair A's tail drops to 221.5 µA and 179.0 µA against 231.6 µA
without them. At the minimum-gain end the control pair no longer switches
fully: MCA keeps 1.41 µA and 5.29 µA, k rises to 0.103 and 0.307, and the
minimum gain rises to +2.87 dB and +12.02 dB at slow. The degenerated pair was
therefore not kept. The figures are in the tables "Control pair with and
without source resistors" and "Control law with the control pair of 5 kohm in
each source" and of 15 kohm.

Three stages in a chain
-----------------------

The chain deck places three design 4 stages one after another, each input on
the outputs of the stage before, with every reference PTAT and every stage at
the same ``vctl``. The first stage's input follows the common mode of the
chain's outputs, which lies within 0.1 mV of each stage's own at tt, because
the stages are equal and DC-coupled. The 1 pF load sits on the outputs of the last stage only, and
the first two stages drive the next stage's input and their 30 fF of wiring.
This is input for the next release, not a gate.

.. list-table:: Three stages in a chain
   :header-rows: 1

   * - corner
     - max gain
     - min gain
     - high-pass corner
     - peaking
     - bandwidth
   * - tt
     - 66.12 dB
     - -20.57 dB
     - 1.95 MHz
     - 1.63 dB at 9.5 MHz
     - 258 MHz
   * - slow
     - 68.41 dB
     - -16.54 dB
     - 1.70 MHz
     - 2.03 dB at 7.7 MHz
     - 233 MHz
   * - fast
     - 63.23 dB
     - -24.79 dB
     - 2.25 MHz
     - 1.12 dB at 12.7 MHz
     - 285 MHz
   * - res_low
     - 59.52 dB
     - -25.43 dB
     - 1.57 MHz
     - 1.08 dB at 9.9 MHz
     - 273 MHz
   * - res_high
     - 72.18 dB
     - -15.83 dB
     - 2.41 MHz
     - 2.31 dB at 9.8 MHz
     - 246 MHz

The stages' high-pass corners and their low-frequency peaking add. The chain's
corner lies 1.6 to 1.8 times above one stage's, and its peaking of 1.08 to
2.31 dB lies at 7.7 to 12.7 MHz, above that corner, against 0.41 to 0.85 dB
for one stage. The bandwidth falls to 233 MHz at slow, below the 300 MHz of a
single stage's row, so the plan of the next release must budget the chain's
bandwidth, corner and peaking.

Planted faults
--------------

Halving ``Nx`` in every unit of the inn side of pair A gives an input offset of
18.3 mV (``nf`` V\ :sub:`T` ln 2). ``blocks.vga_stage.sizing`` predicts 166 mV
at the R1 nodes against a range of 106 mV, so the loop saturates, and 67 mV at
the outputs, where sub-stage 2 can swing by no more than its tail times R2
(83 mV). 40 seeds give a mean of +64.0 mV, so the output offset row fails.

Doubling every tail mirror of sub-stage 1 (MSA and MSB) raises the supply
current to 0.795 to 0.899 mA, under the 1.0 mA row, so that row cannot catch
this fault. The maximum gain rises by 3.3 to 5.5 dB, and because k at the
minimum-gain end does not change, the minimum gain rises with it, to between
-2.11 and +0.50 dB. The min_gain row catches the fault at res_high only, where
the study gives +0.50 dB. With sub-stage 2 at 26 units it gave -0.15 dB there,
inside the row, and the design as first repaired gave +0.04 dB. At the slow
corner the tail of sub-stage 2 is also pushed out of saturation.

Temperature
-----------

With a constant reference, the gain at tt falls from 25.92 dB at -40 °C to
19.25 dB at 85 °C, as two g\ :sub:`m`\ R products do, and the minimum gain at
-40 °C is -3.01 dB. With a reference proportional to absolute temperature, the
maximum gain stays between 21.94 and 22.03 dB and the minimum gain at or below
-5.50 dB over the range, at 0.779 mA at 85 °C. The stage's ``iref`` is
therefore specified as PTAT, 10 µA at 27 °C.

Chosen design
-------------

Design 4 with the repaired bias, drawn as the units that the layout places and
with sub-stage 2 at 28 tail units, is chosen. Every npn13G2 unit below is an
instance of its own in the deck, so that the kit's mismatch model draws each
one, and the kit draws an instance of ``m`` units (the MOS groups and the
parallel resistors) with the spread of ``m`` units.

.. list-table:: Device sizes of design 4
   :header-rows: 1

   * - block
     - devices
   * - pair A
     - 4 + 4 npn13G2, ``Nx`` = 2
   * - pair B
     - 2 + 2 npn13G2, ``Nx`` = 2
   * - R1
     - two parallel rppd units (``m`` = 2), w = 0.5 µm, l = 8.05 µm
       (2.11 kohm)
   * - sub-stage 2
     - 2 + 2 npn13G2, ``Nx`` = 2
   * - R2
     - two parallel rppd units (``m`` = 2), w = 1 µm, l = 2.045 µm (298 ohm)
   * - injector
     - 2 + 2 npn13G2, ``Nx`` = 1, 5 tail units (50 µA)
   * - tail unit
     - sg13_hv_nmos, w = 10 µm, l = 1 µm, 2 fingers, 10 µA
   * - tails on the reference
     - sub-stage 2: 28 units, injector: 5, error amplifier: 2, pmos
       reference (MCN): 2
   * - pmos copies
     - sg13_hv_pmos, w = 160 µm, l = 2 µm, 16 fingers, 20 µA each (MP0 diode,
       MPF into pair A's diode, MPT as the control tail)
   * - control pair
     - sg13_hv_pmos, w = 160 µm, l = 1 µm, 16 fingers, n-well on the common
       source (cs), its reference side on 2/7 of vdd from seven rhigh units of
       w = 0.5 µm, l = 18 µm
   * - tails of sub-stage 1
     - sg13_hv_nmos units of w = 10 µm, l = 2 µm, 2 fingers: diodes MDA and
       MDB of 3 units, pair A (MSA) 18 units, pair B (MSB) 17 units
   * - error amplifier
     - sg13_hv_nmos, w = 68 µm, l = 1 µm, 8 fingers (68 µm²), each load two
       parallel rhigh units (``m`` = 2) of w = 0.5 µm, l = 18 µm, and
       cap_cmim of 7 x 7 µm across its outputs
   * - lowpass
     - four rhigh units of w = 0.5 µm, l = 45 µm in series on each side, and
       cap_cmim of 32.5 x 32.5 µm between them

Pair B is 17 units against pair A's 18 on the same diodes, so k stays at 0.030
to 0.033 at the minimum-gain end, 4.0 times its spread above 0 at tt and 4.3
times at slow and res_low, and the least of 600 samples is 0.008, so the phase
never turns. With exactly equal units, the mismatch of the copies would decide
the sign of k. With mirrors of l = 4 µm, as first repaired, k was 6.4 times its
spread above 0 at tt.

What the study leaves out
-------------------------

The wiring is an estimate (40 fF and 30 fF per node) until the layout is
extracted. The offset runs at tt only, as the specification's row does, and the
loop gain is swept over the five corners instead. The mismatch samples run at
tt, slow and res_low, where the gain range first failed, and the degenerated
control pair at tt and slow only. The steps to the devices of the layout are
run at the five corners. Of them, the design as first repaired and the last
step, with sub-stage 2 at 26 units, are also run over mismatch and over the
control law, and the last step for the offset with the loop closed. The
stretch rows (noise figure and IIP3) and the agreement of .ac with a transient
are measured by the stage's benches in ``signoff/vga_stage.toml``, not by the
study. The drawn area waits for the layout.

Tables
------

.. include:: sizing_figures.rst
