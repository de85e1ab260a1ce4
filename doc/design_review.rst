Design review
=============

The plan covers the Lewtile library and its first block. The library holds kit
access, placement, reference netlists, the project's own layout checks and the
primitives. The block is one stage of the three-stage 70 MHz IF VGA of
*A Monolithic 900-MHz CMOS Wireless Transceiver* (Section 7.2.2), rebuilt
around npn13G2 emitter-coupled pairs with rppd loads, a current-ratio gain
control, sg13_hv_nmos tails and a continuous-time offset loop.

Before any design work, the requirements and the plan went to three readers who
had no part in the plan. Concrete cases were worked through it at the worst
corner, with small ngspice decks on the kit's models where a number was needed,
and only faults that a failing case could show were kept. The plan was then
fixed. The table keeps the findings R1 to R15 of the design review of the first
plan. A finding is marked built when its fix and the test or run that covers it
exist today, and not yet built when they wait for the part named.

.. list-table:: Findings
   :header-rows: 1
   :widths: 4 12 26 7 22 22 7

   * - id
     - finding
     - failing case
     - severity
     - fix
     - test or run that covers it
     - status
   * - R1
     - Full control travel reverses the gain.
     - Steered fully to pair B (k = -1) at tt, the stage gives +17.4 dB with
       the phase inverted against a limit of 0 dB. The gain stays at or below
       0 dB only for k from -0.15 to +0.11, about 17 mV of ``vctl``.
     - serious
     - Pair A always receives half of the tail current and the control steers
       the other half, so k runs from 1 to 0.
     - The ``dc`` and ``ac`` benches of ``signoff/vga_stage.toml`` at both
       ends of ``vctl`` at every corner, and the ``vctl`` sweep of the sizing
       study, which fails on a phase flip or a non-monotonic gain.
     - not yet built
   * - R2
     - An nmos control pair cannot feed nmos mirror inputs.
     - Both sink current, so the 1:32 mirror inputs settle at 0 V and each
       tail carries 2.6 pA. Stacked on the mirror diodes, the pair needs
       1.48 V to 1.65 V of gate drive at the slow corner, above the 1.425 V
       supply.
     - serious
     - The control pair is sg13_hv_pmos, fed from a pmos copy of the
       reference at a 1:64 mirror ratio. The ends of ``vctl`` and the ``iref``
       pin stay at least 0.1 V inside the rails.
     - The ``dc`` and ``ac`` benches of ``signoff/vga_stage.toml`` at both
       ends of ``vctl`` at every corner.
     - not yet built
   * - R3
     - xschem writes no ``.subckt`` line.
     - ``xschem -n -s -q -x`` with the kit's xschemrc writes
       ``**.subckt tiny c b e sub``, commented out, so signoff finds no
       ``.subckt vga_stage``. Without ``-o`` the netlist lands in
       ``simulations/``.
     - serious
     - Netlist with ``--tcl "set top_is_subckt 1"`` and
       ``-o build/netlist``, with ``lvs_netlist`` off.
     - A pytest that the built stage netlist holds ``.subckt vga_stage`` with
       the symbol's ports.
     - not yet built
   * - R4
     - A bare guard ring cannot pass LVS.
     - A ``guard_ring`` around an empty box holds no device, because signoff
       treats ptap1 as a wire. LVS fails with "the schematic holds no device".
     - serious
     - Every swept pair is drawn inside a ``guard_ring``, and the ring variant
       ``guard_ring_w1p2_hbt_pair_2d_u2_nx2`` is swept too.
     - ``signoff run signoff/primitives.toml`` (drc, lvs and pex of the five
       swept cells). Ring closure will be judged by the guard ring check of
       ``lewtile/checks``.
     - built, ring check not yet built
   * - R5
     - No extractor fallback inside one sign-off run.
     - klayout-pex writes a netlist with 40% of Magic's wiring capacitance, or
       crashes, and the run ends in SIGNOFF FAIL. A second run without
       ``extracted`` would turn a failure into a pass.
     - serious
     - The build chooses the extractor from klayout-pex's own exit status
       before signoff runs and passes it with ``-D``. A refusal by signoff
       stays a failure.
     - The stage's extraction step, a test copy with klayout-pex removed from
       ``PATH``, and a klayout-pex netlist with its capacitors scaled by 0.4,
       which must leave signoff failing.
     - not yet built
   * - R6
     - Out-of-range PCell parameters draw broken devices.
     - The SG13_dev PCells draw npn13G2 with ``Nx`` = 0.5 without an emitter
       window, ``Nx`` = 1.5 as 1 and ``Nx`` = 11 beyond the model's 10, and
       nmosHV with w = 0.255u without contacts, all without an error.
     - serious
     - ``lewtile.kit`` checks every device parameter against the range and
       grid of the kit's technology file and rejects a size instead of
       snapping it. ``hbt_pair`` accepts only an even ``Nx`` per unit.
     - ``tests/test_kit.py`` (``Nx`` 0, 0.5, 1.5 and 11, nmosHV w = 0.255u,
       l below the minimum, the kit name ``nokit``).
     - built
   * - R7
     - Signed dB differences pass the agreement rows.
     - A transient gain of 15.0 dB against 18.0 dB from .ac prints as -3.0 dB,
       which meets "at most 0.2 dB".
     - serious
     - ``gain_delta_db`` and ``gain_error_db`` are printed as magnitudes.
     - The ``tran`` and ``model`` benches, and two planted cases. A transient
       input attenuated by 3 dB must fail ``spec:gain_agreement``, and a model
       offset by 2 dB must fail ``spec:model_agreement``.
     - not yet built
   * - R8
     - The supply current budget does not add up.
     - A 0.93 mA tail with untrimmed loads gave 16.92 dB at res_low and
       297.5 MHz at slow. The plan's bound of 0.94 mA was an arithmetic slip,
       because its own inputs give 0.975 mA.
     - serious
     - The bound is 0.975 mA, and three designs are compared on the
       schematic.
     - ``lewtile/sizing.py`` with a test that holds the bound within 1%, and
       the sizing study of the three designs at all five corners.
     - not yet built
   * - R9
     - The planted emitter fault sits inside the correction range.
     - Halving one unit of four (``Nx`` 2 to 1) gives 3.45 mV at the input
       and about 30 mV raw at the output, which the loop corrects to about
       4 mV. At T = 8 the mean plus 3σ is 9.3 mV, so the fault escapes.
     - serious
     - The fault halves ``Nx`` in every unit of one side, giving 17.9 mV at
       the input and a correction near 165 mV, so the loop saturates.
     - The ``[[fault]]`` that halves ``Nx`` in every unit of one side of
       pair A, which must fail ``spec:output_offset``.
     - not yet built
   * - R10
     - The offset budget is optimistic.
     - Error amplifier devices of 40 µm² give 1.57 mV (1σ), not 1.2 mV, and
       the raw output σ is 16 to 17 mV, not 15 mV. Four blocks of 40 seeds
       estimated σ from 12.9 to 18.4 mV.
     - serious
     - The design aims at a true 3σ of 8.3 mV, with T ≥ 7 at tt, a correction
       range of 1.5 times the raw 3σ and error amplifier devices of at least
       68 µm².
     - The offset budget of ``lewtile/sizing.py``, compared with a 400-seed
       Monte Carlo within 20%.
     - not yet built
   * - R11
     - The primitives' configuration has no binding row.
     - With only kind, kit and corners in the primitives' limits,
       ``signoff run signoff/primitives.toml`` ends with "no binding row is
       measured by a bench".
     - serious
     - The locked primitives specification holds four binding rows
       (pair_offset, mirror_error, cap_dnl and res_error).
     - ``signoff run signoff/primitives.toml``, whose pair_offset row is
       measured by the ``pair_offset`` bench. mirror_error, cap_dnl and
       res_error stand on the pending list until their primitives exist.
     - built, three rows pending
   * - R12
     - A Vce script that exits non-zero voids the whole run.
     - A ``post`` script that exits non-zero at 1.45 V makes signoff drop the
       gain, bandwidth and offset figures of that run instead of failing one
       ``vce_*`` row.
     - minor
     - The script prints ``vce_max_v`` and exits non-zero only when it cannot
       read the run.
     - The Vce ``post`` script of the stage benches and its tests.
     - not yet built
   * - R13
     - Reference netlists written from the placement agree with themselves.
     - A 1:4 ``mos_mirror`` that draws three output fingers writes m=3 into
       both the GDS and its reference netlist, and LVS passes.
     - minor
     - ``lewtile.netlist`` writes the ``hbt_pair`` reference netlist from the
       parameters alone and shares no code with the placement.
     - ``tests/test_netlist.py`` (device count of each group) and the lvs of
       ``signoff run signoff/primitives.toml``. The ``mos_mirror`` case will
       be carried by that primitive and its LVS.
     - built for ``hbt_pair``, ``mos_mirror`` not yet built
   * - R14
     - The offset row runs only at the typical corner.
     - T ≥ 5 at every corner is checked nowhere, and T falls to about 0.7 of
       its typical value at the bcs corners if rhigh loads the error
       amplifier.
     - minor
     - The sizing study sweeps T over the five corners.
     - The sizing study (T over the five corners).
     - not yet built
   * - R15
     - The tail mirrors cost area the plan left out.
     - 0.1 V of overdrive at L = 2 µm takes about 8,900 µm² of tail gate at
       the slow corner, which the 6,000 µm² estimate omitted.
     - minor
     - The overdrive is chosen against the area budget, and the area estimate
       is now about 12,000 µm².
     - The sizing study (the tail overdrive against the area budget).
     - not yet built

Design attempts
---------------

The sizing study compares three designs of the stage on the schematic at all
five corners, and it will record each of them below as an attempt, with the
figures it reaches. The layout is drawn for the best of the three. If the best
design misses the supply current row, the row stays unmet and these three
attempts are its record.

No design has been simulated yet, so no attempt is recorded.

.. list-table:: Designs compared
   :header-rows: 1
   :widths: 10 20 40 30

   * - design
     - loads
     - offset correction
     - attempt
   * - 1
     - untrimmed
     - the thesis's injector
     - not yet simulated
   * - 2
     - trimmed
     - the thesis's injector
     - not yet simulated
   * - 3
     - trimmed
     - load modulation, which draws no supply current
     - not yet simulated
