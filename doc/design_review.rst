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
plan, R16 to R21 of the second review, which took the plan after it changed
to two gain sub-stages, R22 to R26 of the third review, which took the plan of
the stage layout, and R27, which an independent check of the signed-off
schematic found later. The third review gives no severity for R22 to R26; the
severity given to them here is the project's own: each is serious, because
its failing case breaks a row, the sign-off or a check of the clean design. A finding is marked built when its fix and the test or run that covers it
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
     - The ``vctl`` sweep of the sizing study at tt, which fails on a phase
       flip or a falling gain, and the ``dc`` and ``ac`` benches of
       ``signoff/vga_stage.toml`` at both ends of ``vctl`` at the five corners
       (min_gain/schematic at most -5.80 dB, on 2026-12-20).
     - built on the schematic
   * - R2
     - An nmos control pair cannot feed nmos mirror inputs.
     - Both sink current, so the 1:32 mirror inputs settle at 0 V and each
       tail carries 2.6 pA. Stacked on the mirror diodes, the pair needs
       1.48 V to 1.65 V of gate drive at the slow corner, above the 1.425 V
       supply.
     - serious
     - The control pair is sg13_hv_pmos, fed from a pmos copy of a 20 µA
       reference, and its two diodes of 3 units feed nmos tail mirrors of 18
       and 17 units. The
       ends of ``vctl`` (0.15 V and 1.2 V) and the ``iref`` pin stay at least
       0.1 V inside the rails.
     - The ``dc`` and ``ac`` benches of ``signoff/vga_stage.toml`` at both ends
       of ``vctl`` at the five corners, and design 4 of the sizing study, which
       prints both tail currents and k at the minimum-gain end (0.030 to
       0.033).
     - built on the schematic
   * - R3
     - xschem writes no ``.subckt`` line.
     - ``xschem -n -s -q -x`` with the kit's xschemrc writes
       ``**.subckt tiny c b e sub``, commented out, so signoff finds no
       ``.subckt vga_stage``. Without ``-o`` the netlist lands in
       ``simulations/``.
     - serious
     - Netlist with ``--tcl "set top_is_subckt 1"`` and
       ``-o build/netlist``, with ``lvs_netlist`` off.
     - ``tests/test_vga_stage.py`` holds the built netlist to ``.subckt
       vga_stage`` with the symbol's ports, and the stage's netlist rule in the
       ``Makefile`` stops when xschem writes no such line.
     - built
   * - R4
     - A bare guard ring cannot pass LVS.
     - A ``guard_ring`` around an empty box holds no device, because signoff
       treats ptap1 as a wire. LVS fails with "the schematic holds no device".
     - serious
     - Every swept pair is drawn inside a ``guard_ring``, and the ring variant
       ``guard_ring_hbt_pair_2d_u2_nx2_d1_w1p2_g1_p0p5`` is swept too.
     - ``signoff run signoff/primitives.toml`` (drc, lvs and pex of every
       swept cell, each inside a ring), and ``lewtile/checks/guard_ring.py``,
       which ``make checks`` runs on every swept cell. The ``[[fault]]``
       entries ring_deleted (signoff's lvs) and ring_deleted_check (the own
       check) catch a pair whose ring is deleted.
     - built
   * - R5
     - No extractor fallback inside one sign-off run.
     - klayout-pex writes a netlist with 40% of Magic's wiring capacitance, or
       crashes, and the run ends in SIGNOFF FAIL. A second run without
       ``extracted`` would turn a failure into a pass.
     - serious
     - The build chooses the extractor from klayout-pex's own exit status
       before signoff runs and passes it with ``-D``. A refusal by signoff
       stays a failure.
     - ``make pex`` (``blocks/vga_stage/extract.py``) chooses from
       klayout-pex's exit status alone and writes the choice and its reason to
       ``build/pex/extractor``; ``make test`` and ``make signoff`` pass the
       value once with ``-D extracted=...`` and never run again without it.
       ``tests/test_extract.py`` runs the choice with klayout-pex missing,
       with a klayout-pex that exits with status 1, that is ended by a signal,
       and that exits with 0 without the cell (the build stops). The case of a
       klayout-pex netlist with its capacitors scaled by 0.4 was run once,
       outside CI, on 2026-12-20 with ``signoff run --only drc,lvs,pex``: signoff
       refused it (330.2 fF, under half of Magic's 1,287 fF) and the run
       ended in SIGNOFF FAIL. It is not repeated in CI, because it would test
       a check that signoff makes.
     - built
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
     - The ``tran`` bench prints ``gain_delta_db`` as a magnitude, and the
       ``[[fault]]`` tran_attenuated (a transient input 3 dB low) fails
       gain_agreement/schematic. The ``model`` bench and its planted case come
       with the Verilog-A model.
     - built for ``tran``, ``model`` not yet built
   * - R8
     - The supply current budget does not add up.
     - A 0.93 mA tail with untrimmed loads gave 16.92 dB at res_low and
       297.5 MHz at slow. The plan's bound of 0.94 mA was an arithmetic slip,
       because its own inputs give 0.975 mA.
     - serious
     - The bound is 0.975 mA, and three designs are compared on the
       schematic.
     - ``tests/test_vga_stage_sizing.py`` holds the bound within 1%, and the
       study compares it with a single-pair deck (1.137 mA). The sizing study
       carries design 3 and design 4 through the five corners.
     - built
   * - R9
     - The planted emitter fault sits inside the correction range.
     - Halving one unit of four (``Nx`` 2 to 1) gives 3.45 mV at the input
       and about 30 mV raw at the output, which the loop corrects to about
       4 mV. At T = 8 the mean plus 3σ is 9.3 mV, so the fault escapes.
     - serious
     - The fault halves ``Nx`` in every unit of one side, giving 17.9 mV at
       the input and a correction near 165 mV, so the loop saturates.
     - The ``[[fault]]`` emitter_halved of ``signoff/vga_stage.toml``
       rebuilds the schematic and the layout, whose pair A then draws the
       halved side, and fails output_offset on the extracted layout (94.9 mV
       at 3σ of 40 samples on klayout-pex's netlist in its run of
       2026-12-20, 95.6 mV on Magic's), and the sizing study
       runs the same patch on its deck (mean +64.0 mV against a hand
       prediction of 67 mV with the loop saturated).
     - built
   * - R10
     - The offset budget is optimistic.
     - Error amplifier devices of 40 µm² give 1.57 mV (1σ), not 1.2 mV, and
       the raw output σ is 16 to 17 mV, not 15 mV. Four blocks of 40 seeds
       estimated σ from 12.9 to 18.4 mV.
     - serious
     - The design aims at a true 3σ of 8.3 mV, with T ≥ 10 at tt and T ≥ 7 at
       every corner, a correction range of 1.5 times the raw 3σ and error
       amplifier devices of at least 68 µm².
     - The offset budget of ``blocks/vga_stage/sizing.py`` (5.49 mV at 3 sigma)
       against 400 seeds of the study (6.26 mV), held within 20% by
       ``tests/test_study.py``.
     - built
   * - R11
     - The primitives' configuration has no binding row.
     - With only kind, kit and corners in the primitives' limits,
       ``signoff run signoff/primitives.toml`` ends with "no binding row is
       measured by a bench".
     - serious
     - The locked primitives specification holds four binding rows
       (pair_offset, mirror_error, cap_dnl and res_error).
     - ``signoff run signoff/primitives.toml``, whose four rows are measured by
       the ``pair_offset``, ``mirror_ratio``, ``res_ratio`` and ``cap_ratio``
       benches on extracted cells; the run ends in SIGNOFF PASS.
     - built
   * - R12
     - A Vce script that exits non-zero voids the whole run.
     - A ``post`` script that exits non-zero at 1.45 V makes signoff drop the
       gain, bandwidth and offset figures of that run instead of failing one
       ``vce_*`` row.
     - minor
     - The script prints ``vce_max_v`` and exits non-zero only when it cannot
       read the run.
     - ``lewtile/checks/vce.py``, the ``post`` step of every stage bench, and
       ``tests/test_vce.py`` (1.4001 V is printed with status 0, a missing or
       garbled run exits 1).
     - built
   * - R13
     - Reference netlists written from the placement agree with themselves.
     - A 1:4 ``mos_mirror`` that draws three output fingers writes m=3 into
       both the GDS and its reference netlist, and LVS passes.
     - minor
     - ``lewtile.netlist`` writes the ``hbt_pair`` reference netlist from the
       parameters alone and shares no code with the placement.
     - ``tests/test_netlist.py`` and ``tests/test_mos_mirror.py`` (device count of
       each group, 1:1, 1:4 and 1:32 among them) and the lvs of
       ``signoff run signoff/primitives.toml`` on the four swept mirrors.
     - built
   * - R14
     - The offset row runs only at the typical corner.
     - T ≥ 5 at every corner is checked nowhere, and T falls to about 0.7 of
       its typical value at the bcs corners if rhigh loads the error
       amplifier.
     - minor
     - The sizing study sweeps T over the five corners.
     - The sizing study sweeps T over the five corners (8.8 at res_low to 23.8
       at res_high, 15.1 at tt).
     - built
   * - R15
     - The tail mirrors cost area the plan left out.
     - 0.1 V of overdrive at L = 2 µm takes about 8,900 µm² of tail gate at
       the slow corner, which the 6,000 µm² estimate omitted.
     - minor
     - The overdrive is chosen against the area budget, and the area estimate
       is now about 12,000 µm².
     - The sizing study chose a 10 µA tail unit of w = 10 µm and l = 1 µm for
       the tails on the reference (38 units, 380 µm² of gate) and units of
       l = 2 µm for the tails of sub-stage 1 (41 units, 820 µm²), and the
       tail of sub-stage 2 keeps 0.177 V above its saturation voltage at the
       slow corner. The stage layout draws the tail bank in 1,087.8 µm² and
       the steering mirrors in 2,606.3 µm², each with its ring.
     - built
   * - R16
     - The plan's example split misses the bandwidth row at the slow corner.
     - R1 = 2 kohm at 0.22 mA and R2 = 400 ohm at 0.18 mA with a 4-unit
       sub-stage 2 gave 280 MHz at slow and 293 MHz at res_high.
     - serious
     - R2 of 300 ohm with a 2-unit sub-stage 2, now at 28 tail units
       (about 0.25 mA), and R1 of 2 kohm.
     - Design 4 of the sizing study at the five corners, with 40 fF of wiring
       on each output of sub-stage 1 (340 MHz at slow).
     - built
   * - R17
     - The offset range is referred through the wrong gain and the wrong
       injector formula.
     - A 21 µA injector left -16.3 to +15.5 mV at 3 sigma, which fails the
       row.
     - serious
     - Pair A of 4 units and an injector of 50 µA into R1, which moves the R1
       nodes by 95 mV at its least corner.
     - The study's 200 seeds with the loop opened (17.2 mV at the R1 nodes)
       and 400 with it closed (-6.31 to +6.21 mV), and the range check of
       ``blocks.vga_stage.sizing.misses`` with its tests.
     - built
   * - R18
     - The doubled-tail fault raises the gain, so the gain rows cannot catch
       it.
     - Doubling sub-stage 1's tail raises the gain by about 5.5 dB and keeps
       the supply current near 0.8 mA.
     - minor
     - None to the design. The study ran the patch, which now doubles MSA and
       MSB, at the five corners: the supply current stays at 0.795 to
       0.899 mA, and because k at the minimum-gain end does not change, the
       minimum gain rises to +0.50 dB at res_high with the sub-stage 2 tail
       of 28 units, outside the min_gain row (-0.15 dB, inside it, with 26
       units).
     - The faults' runs of ``signoff run signoff/vga_stage.toml`` on
       2026-12-20, on klayout-pex's extraction of the layout that follows the
       patched schematic: the ``[[fault]]`` tail_ratio_min_gain is caught, the
       minimum gain with MSA and MSB doubled being +0.51 dB at res_high; the
       ``[[fault]]`` tail_ratio_min_gain_mismatch is caught, 27 of its 120
       samples above 0 dB, the worst +2.27 dB at tt, sample 8. The
       ``[[fault]]`` tail_ratio_supply is not caught (0.795 to 0.899 mA) and
       stands on the pending list as a listed miss. The ``[[fault]]``
       tail_ratio_bank doubles ``m`` of every output on the ``iref`` gate
       (MT2, MTI, MTE and MCN), and with MCN the pmos reference that feeds the
       tails of sub-stage 1, so it fails supply_current: 1.075 to 1.273 mA
       (fast). The same day's run on Magic's extraction caught the same faults
       (+0.48 dB, +1.85 dB, 1.273 mA). On the schematic, before the layout,
       the minimum gain with the tail of sub-stage 2 at 26 units was
       -0.116 dB at res_high, inside the row.
     - built
   * - R19
     - The split probe never reads Vce.
     - The probe printed Vce in the ac plot after an op analysis and reported
       0.00 V.
     - minor
     - The study prints every collector-emitter voltage from the operating
       point and from a DC sweep of the input, and a run that does not print
       them fails.
     - ``lewtile/checks/vce.py`` reads every collector-emitter voltage of every
       raw file that a bench writes, and fails when a node or file is missing.
       ``tests/test_vce.py`` compares its figure on the stage's operating point
       with the hand calculation of outp minus the emitters of sub-stage 2.
     - built
   * - R20
     - Load modulation of R1 costs gain at balance.
     - About 20% less R1 at balance costs 1.9 dB at res_low.
     - minor
     - Design 4 uses the injector. Load modulation is kept only in design 3.
     - The design decks of the sizing study.
     - built
   * - R21
     - Two g\ :sub:`m` R products double the gain's temperature slope.
     - With a constant reference the gain at tt falls to 17.2 dB at 85 °C.
     - minor
     - The study runs design 4 at -40 °C and 85 °C with a constant and with a
       PTAT reference. With a constant one the gain falls from 25.3 to
       18.6 dB, and with a PTAT one it stays at 21.3 to 21.4 dB, so ``iref``
       is specified as PTAT.
     - The temperature runs of the sizing study. The datasheet will state the
       reference.
     - built in the study, datasheet not yet built
   * - R22
     - Half-width tail units change every tail current.
     - The plan drew each odd group of the tail bank as twice as many
       half-width units, with two fingers of 2.5 µm each. signoff's LVS passes
       it, because parallel devices are merged by W and the finger count is not
       compared, but the simulated tails fall by about 7%: 17.63 dB at
       res_low against 18.96 dB on the schematic, at 0.539 mA.
     - serious
     - A finger width is never changed. Every drawn finger has the schematic's
       w/ng, and an odd group sits at the centre of its array or is drawn as
       single fingers of the schematic's width on their own diffusion.
     - ``tests/test_mos_array.py::test_every_drawn_finger_keeps_the_width_of_its_unit``
       holds every drawn finger of every swept MOS array and mirror to its
       w/ng, and ``lewtile.checks.fingers`` holds every drawn finger of the
       stage layout to its schematic's w/ng and l (``make stage-checks`` and
       ``tests/test_vga_stage_layout.py``: 250 fingers drawn, 250 in the
       schematic, 24 dummies left out).
     - built
   * - R23
     - Load resistors drawn as chains of another length.
     - R1 (one rppd of w = 1 µm, l = 7.47 µm) and R2 (one of w = 2 µm,
       l = 2.045 µm) were swept as chains of 2 x 3.6 µm and 2 x 0.885 µm,
       which fail signoff's LVS, because it adds the lengths of series units
       and holds sizes within 1%. Chains of two units of half the length pass
       it but add a pair of contact ends: R2 becomes 335 ohm, the bandwidth at
       slow falls from 348 to 323 MHz and the minimum gain at slow rises from
       -2.44 to -1.34 dB.
     - serious
     - The layout draws exactly the devices of the schematic. The schematic
       draws R1 as two parallel rppd units of w = 0.5 µm, l = 8.05 µm, R2 as
       two of w = 1 µm, l = 2.045 µm, each error amplifier load as two
       parallel rhigh units of 18 µm and each side of the lowpass as four
       rhigh units of 45 µm in series, and ``res_array`` places parallel units
       and rhigh chains.
     - ``tests/test_vga_stage.py`` holds every device of the schematic to the
       study's deck, ``m`` included, and reads the loads as parallel units.
       The sizing study runs the schematic's devices at the five corners and
       over mismatch (attempt 12 below). The loads are swept as ``res_array``
       cells of ``signoff/primitives.toml``. The stage's rows are rerun on the
       changed schematic by ``signoff run signoff/vga_stage.toml``.
     - built; the stage layout draws the same units and passes signoff's LVS
       (``signoff run signoff/vga_stage.toml``, 2026-12-20)
   * - R24
     - The stage's faults cannot be built on a layout that follows the
       schematic.
     - ``hbt_pair`` took one even ``Nx`` for both sides, so the emitter fault
       (``Nx`` = 1 on one side of pair A) and the injector (units of
       ``Nx`` = 1) could not be drawn. The whole-bank tail fault drew the
       reference at half width, which R22 forbids, and the fault entries
       rebuild only the netlist, so a patched schematic would be compared with
       an unpatched GDS and a stale extraction.
     - serious
     - ``hbt_pair`` takes an ``Nx`` per side and any legal ``Nx`` from 1 to
       10. The whole-bank fault doubles ``m`` of every output on the ``iref``
       gate. Every fault entry of the stage rebuilds the netlist, the GDS and
       the chosen extraction, after deleting the old extraction.
     - ``tests/test_hbt_pair.py::test_sides_of_any_legal_nx_share_one_centroid``
       (``Nx`` 1 against 1, 1 against 8, 8 against 1, 3 against 5), and the
       injector of two units of ``Nx`` = 1 per side and a pair of ``Nx`` 1
       against 8 swept in ``signoff/primitives.toml``. Every fault entry of the
       stage builds with ``make stage``, which writes the netlist and the
       layout from the patched schematic and deletes the old extraction, and
       the emitter fault draws pair A with ``Nx`` = 1 on one side. ``make
       stage`` ends with ``make pex``, so a fault's build also rewrites the
       klayout-pex netlist that the fault's run reads through the same
       relative ``-D extracted`` path, and deletes it first, so that a failed
       extraction leaves nothing of the unpatched stage. In the run of
       2026-12-20 on klayout-pex's extraction the emitter fault failed
       output_offset (94.9 mV at 3 sigma), and both faults of the doubled
       tails and the whole-bank fault were caught (R18).
     - built
   * - R25
     - The guard ring check fails the clean stage.
     - The check requires the ring to reach a pin named ``sub`` and every MOS,
       rppd, rhigh and MIM device to lie in a ring. The stage has no ``sub``
       port, and the plan ringed only the bipolar core and the tail bank, so
       the check fails on the clean stage, and the tail bank's substrate ties
       keep ``vss`` on the substrate, so LVS does not see a deleted core ring.
     - serious
     - Every block of the stage sits in its own ring, and the check takes the
       name of the cell's substrate net (``sub`` for a primitive, ``vss`` for
       the stage).
     - ``tests/test_vga_stage_layout.py`` shows the check passing on the clean
       stage (``--substrate vss``) and failing with pair A's ring deleted, and
       the ``[[fault]]`` ring_deleted_stage deletes it in the layout script and
       is caught by ``make stage-checks`` (signoff's LVS passes that layout,
       because the other rings keep ``vss`` on the substrate).
     - built
   * - R26
     - The emitter budget is spent inside the device cells.
     - In the swept ``hbt_pair_1d_u4_nx2`` the Metal2 emitter bar between the
       end units is 34.4 squares (3.0 ohm), and its Metal4 strap joins through
       single via cuts of about 18 ohm each, so the path is about 2.9 ohm
       against a budget of 1.4 ohm, and the 3 ohm output budget is below the
       single Via1 and Via2 cuts of each collector (about 9 ohm).
     - serious
     - The wiring check puts its ports on the PCell pin shapes and budgets
       what the rows depend on: the difference between the A-side and B-side
       emitter paths from the tail feed (at most 0.5 ohm) and each load path
       from the ``vdd`` pin to the collector pins (at most 1% of the load).
       Collector and load straps use via arrays.
     - ``lewtile.checks.wire_resistance`` on the stage layout (``make
       stage-checks``, with its tests): the A-side and B-side emitter paths of
       all four pairs agree within 0.001 ohm. After the third attempt of the
       layout attempts below, the load path to ``x1p`` is 19.4 ohm against
       21.1 ohm; ``x1n`` (24.2 ohm), ``outp`` (18.8 ohm) and ``outn``
       (19.2 ohm, against 3.0 ohm) stand on the pending list. Because no
       extraction of signoff holds these ohms, ``blocks/vga_stage/wire_effect.py``
       adds them to the chosen extracted netlist and holds the gain and
       bandwidth rows at the five corners (``tests/test_wire_effect.py``
       compares its gain change with a hand calculation).
     - built; three load paths not met
   * - R27
     - The ends of the gain range do not survive mismatch and temperature.
     - Before the repair, pair A's fixed tail (MTA on the reference gate) and
       pair B's tail (MCN, MP0, MPT, the control pair, MDB and MSB) came from
       separate chains of single-unit mirrors. Over 40 mismatch samples at the
       slow corner the sizing study gives A - B of 13.15 ± 5.13 µA at the
       minimum-gain end, and the gain at ``vctl`` = 0.15 V above 0 dB in 11
       samples (worst +1.97 dB). The independent check also found +0.50 dB at
       slow and +1.21 dB at res_low at -40 °C with the PTAT reference, and
       the whole range crossed within about 0.3 V of ``vctl``.
     - serious
     - Every tail of sub-stage 1 comes from one 20 µA pmos reference through
       matched copies (MPF, MPT) and mirrors of 3 into 18 and 17 units, so k
       at the minimum-gain end is 0.030 to 0.033 at every corner.
       The control pair's reference is 2/7 of vdd from a divider of seven
       rhigh units. Three project rows hold the gain rows over mismatch and
       temperature.
     - The project rows min_gain_mismatch and max_gain_mismatch (40 samples at
       tt, slow and res_low, every sample) and min_gain_temperature (-40 °C
       and 85 °C at the same corners) of ``signoff/vga_stage.toml``. The sizing
       study's 200 seeds at tt, slow and res_low with the benches' drive: none
       of 600 fails to converge (the study fails if one does), the worst
       minimum gain is -1.33 dB (slow), the least maximum gain 18.86 dB
       (res_low), and A - B is 7.14 ± 1.85 µA at tt against 1.76 µA (1 sigma)
       from ``blocks.vga_stage.sizing``, held within 20% by
       ``tests/test_study.py``.
     - built on the schematic

Design attempts
---------------

The sizing study (``doc/sizing.rst``) compares the designs on the schematic at
the five corners of the specification, with the figures that ``make study``
gives. Every attempt below is rebuilt by the study from parameters of its
design 4 deck, except where a row names exploration decks outside the study. The
first layout was drawn for attempt 12, and attempt 13 is design 4 as the
schematic draws it today.

.. list-table:: Designs compared
   :header-rows: 1
   :widths: 12 30 58

   * - attempt
     - design
     - result
   * - 1
     - design 3, one pair of 8 units per side, loads trimmed to 470 ohm,
       load modulation
     - At its least tail for 18 dB at every corner the supply current is
       1.008 to 1.068 mA, so the supply current row is missed. One pair with an
       ideal tail needs 1.137 mA for 18 dB, against the bound of 0.975 mA.
   * - 2
     - design 4, first cut (R2 of 300 ohm at 22 tail units, ``Nx`` = 2 injector
       units, the narrower pmos control pair and mirror)
     - 17.23 dB at res_low misses the max_gain row, and the pmos control tail
       has no margin at the slow corner.
   * - 3
     - design 4 before the repair of its bias (sub-stage 2 at 26 tail units,
       ``Nx`` = 1 injector units with a bridging capacitor, wider pmos control
       pair and mirror, R1 of l = 7.47 µm, pair A's fixed tail on the
       reference gate)
     - Meets every row that the study measures on the schematic at the five
       corners: at worst 18.94 dB, -2.44 dB, 348 MHz, 0.72 dB of peaking,
       1.34 MHz, 0.602 mA and 1.03 V of Vce. Over 40 mismatch samples at the
       slow corner the minimum gain is above 0 dB in 11 (worst +1.97 dB), and
       A - B at the minimum-gain end is 13.15 ± 5.13 µA (R27). Its control law
       reaches 122 dB/V at tt.
   * - 4
     - design 4 with the repaired bias, as first repaired (one 20 µA pmos
       reference, copies MPF and MPT, mirrors of l = 4 µm of 3 into 18 and 17
       units, the control reference from a divider of seven rhigh units, R1
       as one rppd of w = 1 µm, l = 7.95 µm, R2 of w = 2 µm, one 360 µm rhigh
       lowpass unit and a 23 µm cap_cmim, error amplifier loads of one 18 µm
       unit and a tail of one unit, one injector unit per side)
     - Meets every row that the study measures on the schematic: at worst
       19.35 dB, -5.84 dB, 341 MHz, 0.77 dB of peaking, 1.40 MHz, 0.635 mA,
       1.05 V of Vce and 6.28 mV of offset at 3 sigma. Over 200 mismatch
       samples at each of tt, slow and res_low, all converge, the worst
       minimum gain is -2.84 dB and the least maximum gain 18.50 dB, and k at
       the minimum-gain end is 0.031 to 0.033 with a spread of 0.0048
       (1 sigma). The control law spans 0.17 to 0.57 V with 108 to 174 dB/V
       over the corners and -40 to 85 °C. The study's parameters
       ``REPAIRED`` reproduce every figure.
   * - 5
     - attempt 4 with an rppd of 5 kohm or 15 kohm in each source of the
       control pair, to spread the control law
     - The largest slope falls to 83 to 90 dB/V (5 kohm) and 23 to 28 dB/V
       (15 kohm) at tt and slow, but at the slow corner's maximum-gain end the
       control tail MPT falls into triode (cs at 1.332 V and 1.388 V) and
       pair A's tail drops to 221.5 µA and 179.0 µA against 231.6 µA. At the
       minimum-gain end MCA keeps 1.41 µA and 5.29 µA, and the minimum gain
       at slow is +2.87 dB and +12.02 dB, so the min_gain row fails. Not
       kept.
   * - 6
     - attempt 4 with R1 as two parallel rppd units of w = 0.5 µm,
       l = 8.05 µm and R2 as two of w = 1 µm, l = 2.045 µm, the units that
       the layout places (R23)
     - R1 stays at 2.11 kohm and R2 moves from 299 to 298 ohm. Every row is
       met, at worst 19.31 dB at res_low and 0.76 dB of peaking at res_high.
   * - 7
     - attempt 6 with each side of the lowpass as a chain of eight rhigh units
       of 45 µm (360 µm), with the 23 µm cap_cmim
     - The chain's distributed capacitance adds phase in the offset loop. The
       peaking rises to 1.42 dB at res_high and 1.10 dB at slow, so the
       passband_peaking row fails. Not kept.
   * - 8
     - attempt 6 with four rhigh units of 45 µm per side and a 32.5 µm
       cap_cmim, which keeps the lowpass corner within 1% with half the
       resistance
     - 1.02 dB of peaking at res_high, so the passband_peaking row still
       fails.
   * - 9
     - attempt 8 with each error amplifier load as two rhigh units of 7 µm in
       series
     - 0.81 dB of peaking at res_high, but the loop gain falls to 12.6 at tt
       and 7.3 at res_low, close to its limit of 7. Bridging capacitors (CEA)
       of 5, 10 and 14 µm with loads of 7 µm or 9 µm gave 0.92 to 1.94 dB of
       peaking at res_high in exploration decks outside the study, which it
       does not rebuild. Neither was kept.
   * - 10
     - attempt 8 with each error amplifier load as two parallel rhigh units
       of 18 µm and the error amplifier's tail MTE of 2 units (20 µA)
     - 0.67 dB of peaking at res_high, with the loop gain at 13.8 at tt and
       8.0 at res_low.
   * - 11
     - attempt 10 with two injector units of ``Nx`` = 1 per side, because one
       unit per side cannot share a centroid
     - The peaking rises by 0.15 dB to 0.82 dB at res_high.
   * - 12
     - attempt 11 with the control pair's n-well on its source, as the pmos
       array ties it, and the mirrors of sub-stage 1 with l = 2 µm, so that
       the tail bank fits the floorplan in two rows instead of four, with
       sub-stage 2 at 26 tail units (the design of the first layout)
     - Meets every row that the study measures on the schematic: at worst
       19.22 dB, -5.96 dB, 341 MHz, 0.82 dB of peaking, 1.39 MHz, 0.646 mA,
       1.05 V of Vce and 6.28 mV of offset at 3 sigma. Over 200 mismatch
       samples at each of tt, slow and res_low, all converge, the worst
       minimum gain is -1.92 dB and the least maximum gain 18.26 dB, and k at
       the minimum-gain end is 0.030 to 0.033 with a spread of 0.0079
       (1 sigma, 0.0048 with the mirrors of l = 4 µm), so A - B is
       7.14 ± 1.85 µA at tt and the least k is 0.008. The control law spans
       0.17 to 0.58 V with 102 to 169 dB/V over the corners and -40 to
       85 °C. The study rebuilds it as its last layout step. On the
       schematic, signoff gave 19.25 dB of maximum gain at res_low and
       18.46 dB as the least max_gain_mismatch sample. On the extracted
       layout, the max_gain_mismatch row gave 17.92 dB at res_low, sample
       35, below its 18 dB.
   * - 13
     - attempt 12 with sub-stage 2's tail MT2 of 28 units (280 µA) instead of
       26, to recover the max_gain_mismatch row of the extracted layout
       (design 4 as the schematic draws it today)
     - Meets every row that the study measures on the schematic: at worst
       19.81 dB (res_low), -5.35 dB (res_high), 340 MHz (slow), 0.85 dB of
       peaking (res_high), 1.49 MHz (res_high), 0.666 mA (fast), 1.05 V of
       Vce and 6.31 mV of offset at 3 sigma, with a loop gain T of 8.8 at
       res_low. Over the same 200 mismatch samples at each of tt, slow and
       res_low, all converge, the worst minimum gain is -1.33 dB (slow) and
       the least maximum gain 18.86 dB (res_low, mean 19.82 dB, sigma
       0.41 dB), and k and A - B keep the figures of attempt 12. The control
       law keeps its span and slopes and lies about 0.6 dB higher.
       ``signoff sim signoff/vga_stage.toml ac dc --schematic`` gave on the
       schematic, at the worst corner of each row: max_gain 19.84 dB
       (res_low), min_gain -5.31 dB (res_high), bandwidth 391.4 MHz (slow),
       passband_peaking 0.80 dB (res_high), hp_corner 1.50 MHz (res_high),
       supply_current 0.666 mA (fast), min_gain_mismatch -2.14 dB (slow,
       sample 31), max_gain_mismatch 19.06 dB (res_low, sample 24, sigma
       0.41 dB) and min_gain_temperature -3.64 dB (slow, 85 °C). The
       sizing module's loop gain T at tt (21.6 against 15.1, a ratio of
       0.699) now falls just below its band of 0.7 to 1.45.

Layout attempts
---------------

Rows of the project's own layout checks that stand on the pending list after
three attempts, with the figures of ``make stage-checks`` (Magic's extraction
through ``signoff extract``, and ``lewtile.checks.wire_resistance``).

.. list-table:: Attempts on the stage layout
   :header-rows: 1
   :widths: 16 28 56

   * - row
     - attempt
     - result
   * - load paths (R26)
     - 1. Via arrays of up to eight cuts on the collector drops of the pairs
          and on the heads of the load resistors.
       2. 3 × 3 via arrays on every via of the four load paths.
       3. Heads of every parallel ``res_array`` group dropped through arrays
          on a Metal1 tail beyond the PCell's head; the load tracks joined
          straight to the pairs' collector tracks by Metal3 bars or Metal4
          jumpers beside the routed trunks; ``vdd`` on a 2 µm trunk with
          3 × 3 arrays.
     - 1. 60 to 53 ohm to ``x1p`` on the layout of that day (56.2 ohm on the
          first whole layout, whose routes keep 1 µm from the signal nets).
       2. 47 ohm to ``x1p``, but ``x1n``'s wiring capacitance rose from 46
          to 59 fF; not kept.
       3. Kept: ``x1p`` 56.2 to 19.4 ohm (met), ``x1n`` 69.7 to 24.2 ohm,
          ``outp`` 46.7 to 18.8 ohm and ``outn`` 50.1 to 19.2 ohm, for 1.7 to
          2.6 fF more on each net. ``x1n``'s worst pin is an end unit of the
          injector, whose drop holds four cuts; a tap at the far end of its
          track gave 22.2 ohm for 1.8 fF more and was left out. R2's budget of
          3.0 ohm is out of reach at these device sizes: the 8-cut drop of a
          pair C collector is 2.25 ohm and R2's heads with their arrays
          1.9 ohm, before any wire. With the ohms of the first layout the
          own check ``wire_effect.py`` on Magic's netlist gave 298.6 MHz at
          slow and 1.11 dB of peaking at res_high, both rows failing; with
          those of attempt 3, 311.1 MHz and 1.02 dB on Magic's netlist, and
          319.2 MHz and 0.968 dB on klayout-pex's, which the build signs off.
   * - wiring capacitance of ``x1p`` and ``x1n`` (budget 40 fF)
     - 1. The first whole layout, with the near and far tracks of the one-row
          pairs 0.3 µm apart and the common spacing between nets.
       2. The far tracks 1.5 µm out over the units' rings, the halves of each
          signal 1.5 µm apart and 1 µm kept from the signal nets on Metal4
          and Metal5.
       3. Attempt 2 with the links and head arrays of the load paths above.
     - 1. ``x1p`` and ``x1n`` coupled by 43 fF; 275 MHz at slow after
          extraction, failing the bandwidth row.
       2. 44.1 and 47.5 fF; every row of the specification met after
          extraction.
       3. 45.7 and 49.8 fF (41.4 and 43.1 fF in klayout-pex's extraction).
          The tracks inside the pairs hold 29.2 to 31.1 fF of the 40 fF before
          any route, so the budget leaves about 10 fF for the routes between
          five blocks; it is out of reach without another pair primitive. The
          rows that the budget stands for (bandwidth and peaking) are met
          after extraction.
   * - balance of ``x1p``/``x1n`` and ``outp``/``outn`` (2%)
     - 1. Near and far tracks of each terminal 0.3 µm apart.
       2. The far tracks 1.5 µm out over the rings.
       3. A crossover of the tracks at the middle of each one-row pair.
     - 1. The 2-D pairs balanced within 2% (``make balance``); the one-row
          pairs' far tracks 4 to 9% over the near ones.
       2. 7.9% and 9.6% in the stage (44.1/47.5 fF, 17.0/18.7 fF); 9.0% and
          12.4% after the load-path links of the third resistance attempt.
       3. The swept cells passed LVS, but in the stage's extraction one base
          was left open, and the crossover was taken out. No row of the
          specification depends on the balance of the wiring capacitance
          alone; the offset row, which a mismatch of the loads would move, is
          met after extraction and over 200 new seeds.

