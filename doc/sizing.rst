Sizing study of the VGA stage
=============================

The stage is built from two DC-coupled gain sub-stages. Sub-stage 1 is the
gain cell of *A Monolithic 900-MHz CMOS Wireless Transceiver* (Section 7.2.2)
in bipolar form: pair A amplifies, the cross-coupled pair B subtracts, and both
share the rppd loads R1. Pair A always carries half of sub-stage 1's tail, and
an sg13_hv_pmos control pair steers the other half between pairs A and B, so
the control ratio k runs from 1 at the maximum-gain end of ``vctl`` to a small
positive value at the minimum-gain end. Sub-stage 2 is one pair with rppd loads
R2 that drives the 1 pF load. The offset loop senses the outputs through an
rhigh and cap_cmim lowpass, amplifies the difference in an sg13_hv_nmos error
amplifier, and steers the thesis's injector (Fig. 7.7), an npn13G2 pair whose
collectors join the outputs of sub-stage 1.

This page compares that design (design 4) with the single-pair reference
(design 3) on the schematic, with the kit's models at the five corners of the
stage's specification, and ends with the chosen sizes. You rebuild every
figure with ``make study``, which runs ``blocks/vga_stage/study/study.py``
into ``build/study/results.json``, and ``make figures``, which writes the
tables of ``doc/sizing_figures.rst`` from that file. The figures quoted below
come from that run, made with ngspice 45 on one thread a run and fixed seeds 1
to 400.

How the study runs
------------------

The decks under ``blocks/vga_stage/study/`` hold kit devices only, except for
the ideal tails of the split search. The tails are sg13_hv_nmos mirrors of a
10 µA reference, and the reference current is counted in the supply current.
The benches drive the inputs at the stage's own output common mode, add 40 fF
of wiring to each output of sub-stage 1 and 30 fF to each output, and load
each output with 1 pF. The two ends of ``vctl`` are 0.15 V (minimum gain) and
1.2 V (maximum gain), at least 0.1 V inside the rails at every corner.

The first cut and the split search are parameters of the design 4 deck. Its
``.param`` lines hold the sizes of design 4, and the study overrides them. The
split search sets ``ideal_tails``, which swaps the tails of pair A and of
sub-stage 2 for ideal current sources through an ngspice ``.if``, because a
parameter alone cannot remove a device. The other variants (loop opened, one
side of pair A halved, sub-stage 1's tails doubled) are patches in
``blocks/vga_stage/study/patches/`` that the study applies to a copy of the
deck. The open loop moves an injector base to another net, and the two faults
change the design itself, as the faults of the sign-off do. Each least tail is
found by Brent's method (SciPy's ``brentq``) on the least gain over the five
corners, in a fixed number of steps, and the study reports the least run that
reaches 18 dB.

``blocks/vga_stage/sizing.py`` computes the same figures from closed-form
expressions and the kit's model files (sheet resistances, the npn13G2 card, and
the mismatch constants of the npn13G2 area, the sg13_hv_nmos threshold, rppd
and rhigh). Its tests hold the thesis's three-stage current to 5.28 mA and the single-pair bound to
0.975 mA, and compare each kind of figure once with the study's simulation.
The last table of ``doc/sizing_figures.rst`` lists those comparisons.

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
     - meets every row measured on the schematic, at 0.572 to 0.602 mA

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
made the chosen design:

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
page quotes only the first cut and the chosen design.

Design 4 then meets every row that the study measures, with the margins in the
table "Worst figure of design 4 over the five corners". The tightest are the
maximum gain at res_low (0.94 dB), the peaking at res_high (0.28 dB) and the
minimum gain at the slow corner (2.4 dB). The ``vctl`` sweep at tt rises
monotonically from -4.6 dB to 21.1 dB, and the phase at 70 MHz stays within
1.5 degrees of the maximum-gain end.

The offset loop has a DC loop gain T of 14.7 at tt and 8.5 at its worst corner
(res_low), and a phase margin of 85 degrees or more. With the loop closed, 400
seeds at tt give 2.04 mV (1 sigma) and -6.23 to +6.00 mV at 3 sigma. With the
loop opened, 200 seeds give 21.5 mV (1 sigma) at the outputs and 16.8 mV at the
R1 nodes, so the 50 µA injector, which moves the R1 nodes by about 90 mV at
its least corner, covers 1.8 times the raw 3 sigma.

Planted faults
--------------

Halving ``Nx`` in every unit of the inn side of pair A gives an input offset of
18.3 mV (``nf`` V\ :sub:`T` ln 2). ``blocks.vga_stage.sizing`` predicts 157 mV at the
R1 nodes against a range of 99 mV, so the loop saturates, and 82 mV at the
outputs. 40 seeds give a mean of +59.4 mV, so the output offset row fails.

Doubling every tail mirror of sub-stage 1 raises the supply current to 0.766
to 0.838 mA, under the 1.0 mA row, so that row cannot catch this fault. The
maximum gain rises by about 5.3 dB, and because k at the minimum-gain end does
not change, the minimum gain rises with it and misses the 0 dB row at tt,
slow, res_low and res_high (+0.4 to +3.0 dB). The row that the fault fails is
therefore min_gain. At the slow corner the tail of sub-stage 2 is also pushed
out of saturation.

Temperature
-----------

With a constant reference, the gain at tt falls from 25.1 dB at -40 °C to
18.3 dB at 85 °C, as two g\ :sub:`m`\ R products do, and the minimum gain at
-40 °C is -0.01 dB. With a reference proportional to absolute temperature, the
maximum gain stays between 21.0 and 21.2 dB and the minimum gain at or below
-1.7 dB over the range, at 0.707 mA at 85 °C. The stage's ``iref`` is
therefore specified as PTAT, 10 µA at 27 °C.

Chosen design
-------------

Design 4 is chosen. Every unit below is an instance of its own in the deck, so
that the kit's mismatch model draws each one.

.. list-table:: Device sizes of design 4
   :header-rows: 1

   * - block
     - devices
   * - pair A
     - 4 + 4 npn13G2, ``Nx`` = 2
   * - pair B
     - 2 + 2 npn13G2, ``Nx`` = 2
   * - R1
     - rppd, w = 1 µm, l = 7.47 µm (1.99 kohm)
   * - sub-stage 2
     - 2 + 2 npn13G2, ``Nx`` = 2
   * - R2
     - rppd, w = 2 µm, l = 2.045 µm (299 ohm)
   * - injector
     - 1 + 1 npn13G2, ``Nx`` = 1, 5 tail units (50 µA)
   * - tail unit
     - sg13_hv_nmos, w = 10 µm, l = 1 µm, 2 fingers, 10 µA
   * - tails
     - sub-stage 2: 26 units, pair A fixed: 12, pair A steered: 12,
       pair B: 11, error amplifier: 1
   * - pmos copies
     - sg13_hv_pmos, w = 160 µm, l = 2 µm, 16 fingers (diode, control tail
       and reference of the control pair)
   * - control pair
     - sg13_hv_pmos, w = 80 µm, l = 1 µm, 8 fingers; its reference side at
       10 µA into rppd w = 0.5 µm, l = 72 µm
   * - control diodes
     - one tail unit each
   * - error amplifier
     - sg13_hv_nmos, w = 68 µm, l = 1 µm, 8 fingers (68 µm²), rhigh loads
       w = 0.5 µm, l = 18 µm, and cap_cmim of 7 x 7 µm across its outputs
   * - lowpass
     - rhigh w = 0.5 µm, l = 360 µm on each side and cap_cmim of 23 x 23 µm
       between them

Pair B is 11 units of the reference against pair A's 12 fixed units, so k stays
at 0.033 to 0.075 at the minimum-gain end and the phase never turns. With
exactly equal units, the mirror errors of the pmos copy would decide the sign of
k.

What the study leaves out
-------------------------

The wiring is an estimate (40 fF and 30 fF per node) until the layout is
extracted. The offset runs at tt only, as the specification's row does, and the
loop gain is swept over the five corners instead. The stretch rows (noise
figure and IIP3) and the agreement of .ac with a transient are measured by the
stage's benches in ``signoff/vga_stage.toml``, not by the study. The drawn area
waits for the layout.

Tables
------

.. include:: sizing_figures.rst
