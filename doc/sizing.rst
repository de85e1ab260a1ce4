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
to 400. With 5 workers the study takes about 5 minutes and 22 CPU-minutes of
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
device. The other variants (loop opened, one side of pair A halved, sub-stage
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
device of a branch not taken is not counted. Its tests hold the thesis's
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
     - meets every row measured on the schematic, at 0.602 to 0.635 mA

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

Design 4 as repaired meets every row that the study measures, with the margins
in the table "Worst figure of design 4 over the five corners". The tightest
are the peaking at res_high (0.24 dB), the maximum gain at res_low (1.35 dB)
and the high-pass corner at res_high (0.60 MHz). The ``vctl`` sweep at tt
rises monotonically from -7.45 dB to 21.54 dB, and the phase at 70 MHz stays
within 1.7 degrees of the maximum-gain end.

The offset loop has a DC loop gain T of 15.6 at tt and 9.0 at its worst corner
(res_low), and a phase margin of 84 degrees or more. With the loop closed, 400
seeds at tt give 2.08 mV (1 sigma) and -6.28 to +6.23 mV at 3 sigma. With the
loop opened, 200 seeds give 22.4 mV (1 sigma) at the outputs and 17.6 mV at the
R1 nodes, so the 50 µA injector, which moves the R1 nodes by 95 mV at its
least corner, covers 1.8 times the raw 3 sigma.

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
Both diodes (MDA and MDB) are 3 long-channel units of w = 10 µm and l = 4 µm,
and they mirror into 18 units for pair A and 17 for pair B. At the
minimum-gain end pair A then carries 6 times 20 µA and pair B 17/3 times 20 µA,
so A - B is nominally one seventeenth of pair B's tail at every corner, and
only the mismatch of matched devices moves it. The reference of the control
pair is a divider of seven rhigh units, 2/7 of vdd, in place of a pmos copy
into an rppd, and R1 is 7.95 µm long (2.11 kohm) instead of 7.47 µm.

.. list-table:: k at the minimum-gain end
   :header-rows: 1

   * - corner
     - k
     - A - B (µA)
     - sigma of k, sizing module
     - sigma of k, 200 samples
   * - tt
     - 0.031
     - 7.26
     - 0.0046
     - 0.0048
   * - slow
     - 0.033
     - 7.40
     - 0.0045
     - 0.0048
   * - fast
     - 0.031
     - 7.28
     - 0.0046
     - not run
   * - res_low
     - 0.033
     - 7.40
     - 0.0045
     - 0.0048
   * - res_high
     - 0.031
     - 7.28
     - 0.0046
     - not run

The sizing module computes the spread of A - B from the kit's mismatch
constants (``control_spread``). Each device of the two chains moves its
current by g\ :sub:`m`/I\ :sub:`D` times its threshold draw plus its current
factor draw, with g\ :sub:`m`/I\ :sub:`D` taken from the study's operating
point at the minimum-gain end. A device that both chains share (MR, MCN and
MP0) moves A - B by A - B alone. The module gives 1.07 µA at tt against
1.15 µA from 200 samples. The diodes MDA and MDB carry 57% of the variance, the copies MPF
and MPT 28%, the tails MSA and MSB 11% and the shared devices 4%. The slow and
res_low corners share the process and the supply, so their samples draw the
same tails.

The study runs 200 mismatch seeds at tt, slow and res_low with the drive of the
stage's benches, and counts a seed whose operating point or analysis fails as a
failure of its corner. All 600 samples converged, and the study fails when one
does not. Over those samples the worst minimum gain is -2.84 dB (slow), the
least k is 0.017 (tt), and the least maximum gain is 18.50 dB (res_low, mean
19.38 dB, sigma 0.41 dB). The table "Mismatch samples with the drive of the
stage's benches" gives every corner.

The repair costs 0.030 to 0.033 mA of supply current against the design before
it (0.602 to 0.635 mA against 0.572 to 0.602 mA), because the pmos reference
and its two copies carry 20 µA each in place of three copies at 10 µA, and the
divider draws the rest. It also costs 1,440 µm² of MOS gate in the bias
(3,270 µm² against 1,830 µm², the error amplifier left out).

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
     - 0.223 to 0.267 V
     - 0.489 to 0.530 V
     - 166 to 174 dB/V
     - 0.32 to 0.37 V
     - at most 0.01 dB
   * - 27 °C
     - 0.188 to 0.222 V
     - 0.513 to 0.552 V
     - 129 to 135 dB/V
     - 0.31 to 0.35 V
     - at most 0.05 dB
   * - 85 °C
     - 0.173 to 0.194 V
     - 0.535 to 0.573 V
     - 108 to 113 dB/V
     - 0.28 to 0.32 V
     - at most 0.13 dB

The span, which holds all but 2 dB of a gain range of about 29 dB, is 0.26 to
0.38 V wide at every corner and temperature, and the middle of the control
range (0.675 V) already lies at full gain. The steepest point lies at 1.9 to
7.1 dB of gain. The law narrows and steepens as the temperature falls. The law
of the design before the repair was as steep (122 dB/V at tt and 112 dB/V at
slow, over 0.18 to 0.50 V), because neither design spreads the steering of its
control pair.

An rppd in each source of the control pair spreads the law, and the study runs
it as ``degeneration`` = 1 at tt and slow. With 5 kohm the largest slope falls
to 90 dB/V at tt and 83 dB/V at slow, and with 15 kohm to 28 and 23 dB/V. The
resistors take headroom from the control tail MPT. At the slow corner's
maximum-gain end its drain (cs) rises to 1.332 V and 1.388 V, MPT falls into
triode (0.048 V and 0.103 V below its saturation voltage), and pair A's tail
drops to 221.5 µA and 179.0 µA against 231.6 µA. At the minimum-gain end the
control pair no longer switches fully: MCA keeps 1.41 µA and 5.29 µA, k rises
to 0.103 and 0.307, and the minimum gain rises to +2.87 dB and +12.02 dB at
slow. The degenerated pair was therefore not kept. The figures are in the
tables "Control pair with and without source resistors" and "Control law with
the control pair of 5 kohm in each source" and of 15 kohm.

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
     - 64.74 dB
     - -22.18 dB
     - 1.85 MHz
     - 1.50 dB at 7.3 MHz
     - 267 MHz
   * - slow
     - 67.23 dB
     - -18.10 dB
     - 1.59 MHz
     - 1.77 dB at 5.9 MHz
     - 237 MHz
   * - fast
     - 61.59 dB
     - -26.51 dB
     - 2.12 MHz
     - 1.11 dB at 9.4 MHz
     - 303 MHz
   * - res_low
     - 58.15 dB
     - -27.20 dB
     - 1.50 MHz
     - 0.99 dB at 7.4 MHz
     - 285 MHz
   * - res_high
     - 70.78 dB
     - -17.32 dB
     - 2.25 MHz
     - 2.06 dB at 7.5 MHz
     - 252 MHz

The stages' high-pass corners and their low-frequency peaking add. The chain's
corner lies 1.6 to 1.8 times above one stage's, and its peaking of 0.99 to
2.06 dB lies at 5.9 to 9.4 MHz, just above that corner, against 0.38 to
0.77 dB for one stage. The bandwidth falls to 237 MHz at slow, below the
300 MHz of a single stage's row, so the plan of the next release must budget
the chain's bandwidth, corner and peaking.

Planted faults
--------------

Halving ``Nx`` in every unit of the inn side of pair A gives an input offset of
18.3 mV (``nf`` V\ :sub:`T` ln 2). ``blocks.vga_stage.sizing`` predicts 166 mV
at the R1 nodes against a range of 106 mV, so the loop saturates, and 63 mV at
the outputs, where sub-stage 2 can swing by no more than its tail times R2
(78 mV). 40 seeds give a mean of +60.1 mV, so the output offset row fails.

Doubling every tail mirror of sub-stage 1 (MSA and MSB) raises the supply
current to 0.772 to 0.869 mA, under the 1.0 mA row, so that row cannot catch
this fault. The maximum gain rises by 3.3 to 5.5 dB, and because k at the
minimum-gain end does not change, the minimum gain rises with it, to -2.67 to
+0.04 dB. It misses the 0 dB row at res_high only, by 0.04 dB. At the slow
corner the tail of sub-stage 2 is also pushed out of saturation.

Temperature
-----------

With a constant reference, the gain at tt falls from 25.54 dB at -40 °C to
18.74 dB at 85 °C, as two g\ :sub:`m`\ R products do, and the minimum gain at
-40 °C is -3.31 dB. With a reference proportional to absolute temperature, the
maximum gain stays between 21.51 and 21.54 dB and the minimum gain at or below
-6.72 dB over the range, at 0.744 mA at 85 °C. The stage's ``iref`` is
therefore specified as PTAT, 10 µA at 27 °C.

Chosen design
-------------

Design 4 with the repaired bias is chosen. Every unit below is an instance of
its own in the deck, so that the kit's mismatch model draws each one.

.. list-table:: Device sizes of design 4
   :header-rows: 1

   * - block
     - devices
   * - pair A
     - 4 + 4 npn13G2, ``Nx`` = 2
   * - pair B
     - 2 + 2 npn13G2, ``Nx`` = 2
   * - R1
     - rppd, w = 1 µm, l = 7.95 µm (2.11 kohm)
   * - sub-stage 2
     - 2 + 2 npn13G2, ``Nx`` = 2
   * - R2
     - rppd, w = 2 µm, l = 2.045 µm (299 ohm)
   * - injector
     - 1 + 1 npn13G2, ``Nx`` = 1, 5 tail units (50 µA)
   * - tail unit
     - sg13_hv_nmos, w = 10 µm, l = 1 µm, 2 fingers, 10 µA
   * - tails on the reference
     - sub-stage 2: 26 units, injector: 5, error amplifier: 1, pmos
       reference (MCN): 2
   * - pmos copies
     - sg13_hv_pmos, w = 160 µm, l = 2 µm, 16 fingers, 20 µA each (MP0 diode,
       MPF into pair A's diode, MPT as the control tail)
   * - control pair
     - sg13_hv_pmos, w = 160 µm, l = 1 µm, 16 fingers; its reference side on
       2/7 of vdd from seven rhigh units of w = 0.5 µm, l = 18 µm
   * - tails of sub-stage 1
     - sg13_hv_nmos units of w = 10 µm, l = 4 µm, 2 fingers: diodes MDA and
       MDB of 3 units, pair A (MSA) 18 units, pair B (MSB) 17 units
   * - error amplifier
     - sg13_hv_nmos, w = 68 µm, l = 1 µm, 8 fingers (68 µm²), rhigh loads
       w = 0.5 µm, l = 18 µm, and cap_cmim of 7 x 7 µm across its outputs
   * - lowpass
     - rhigh w = 0.5 µm, l = 360 µm on each side and cap_cmim of 23 x 23 µm
       between them

Pair B is 17 units against pair A's 18 on the same diodes, so k stays at 0.031
to 0.033 at the minimum-gain end, 6.4 times its spread above 0 at tt and 6.8
times at slow and res_low, and the least of 600 samples is 0.017, so the phase
never turns. With exactly equal units, the mismatch of the copies would decide
the sign of k.

What the study leaves out
-------------------------

The wiring is an estimate (40 fF and 30 fF per node) until the layout is
extracted. The offset runs at tt only, as the specification's row does, and the
loop gain is swept over the five corners instead. The mismatch samples run at
tt, slow and res_low, where the gain range first failed, and the degenerated
control pair at tt and slow only. The stretch rows (noise figure and IIP3) and
the agreement of .ac with a transient are measured by the stage's benches in
``signoff/vga_stage.toml``, not by the study. The drawn area waits for the
layout.

Tables
------

.. include:: sizing_figures.rst
