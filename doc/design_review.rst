.. ----------------------------------------------------------------------
.. design_review.rst  Findings against the plan and their cover
.. ----------------------------------------------------------------------

Design review findings
======================

The plan was reviewed before any part was built. Each finding below keeps its failing case, its severity, the fix that is now part of the design and the test or run that covers it. A row whose cover is not built yet says so, and a ``brief:`` row of ``signoff/pending`` stands for it.

1 Findings of the first review
------------------------------

The table lists the nine findings R1 to R9.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix
     - cover
   * - R1
     - With fingers D 3, A 2, B 3, C 3, the even group A ends on one net at both sides, so the common Euler path of us_oa211oi_1 scores two breaks and a chooser that reads the PDN only ties the optimum.
     - blocks the mission
     - Even groups are loops, and the chooser tries F and F + 1 fingers for every input.
     - ``tests/test_ordering.py``: ``test_chooser_has_no_break_wherever_the_optimum_has_none`` takes every catalogue cell whose exhaustive optimum has no break (9 of 10, us_oa211oi_1 among them) and requires the chooser's first choice to have none in either network, counted again by the break DP on the real networks. The fault ``euler_ignores_pun`` (the chooser given the PDN nets for both networks) fails that test in ``signoff run``.
   * - R2
     - Bands that ignored the poly end cap, pSD.i and pSD.j put gates too near the ties and the implant edges, and a 0.25 um finger of D could not hold a contact.
     - blocks the central release
     - The bands come from the rule table and template (0.48 to 1.44 um nMOS, 2.06 to 3.30 um pMOS), a finger never goes below Cnt.a + 2 Cnt.c (0.30 um) and the schematic is written from the final sizes.
     - ``tests/test_tech.py`` (bands), ``tests/test_sizing.py`` (finger floor), and signoff drc and lvs on us_oa211oi_1. ``tests/test_rules.py`` probes Gat.c, Gat.d, pSD.i, pSD.j and Cnt.c, with every other rule of the table, at the table value, one grid step inside and one grid step outside, in one run of the kit's deck with its extra rules. The fault ``poly_space_short`` (Gat.b at 0.175 um) fails the Gat.b probe in ``signoff run``.
   * - R3
     - A break was drawn at 0.79 um, which leaves the second contact 0.11 um of Activ.
     - blocks the mission where a break is needed
     - The break pitch is Gat.a + 2 (Cnt.f + Cnt.a + Cnt.c) + Act.b (1.02 um) in both the planner and the drawing, and the drawing refuses a plan below it.
     - ``tests/test_tech.py`` and ``tests/test_plan.py`` check the arithmetic against the rule table. No built cell has a break yet, so the kit's DRC has not seen one (``brief:break_drc``).
   * - R4
     - Double-height us_nand4_4 needed Metal2 bridges that the LEF left uncovered.
     - blocks the mission
     - One set of straight poly columns through four bands (nMOS, pMOS, pMOS, nMOS), each network drawn in both halves at half width (section 2, case 1), the two halves of Y joined by a Metal2 strap under a Y label, and the LEF covering every metal and via layer drawn.
     - us_nand4_4 is built. signoff lef passes on it, and its LEF pin Y holds both Metal1 pin bars, the Metal2 strap and its two Via1s (``tests/test_double.py::test_output_strap_in_the_lef``). signoff drc, lvs and abutment pass on all four central cells, and ``tests/test_double_abutment.py`` runs the kit's deck on us_nand4_4 in all four orientations beside single-row cells on rows r and r + 1.
   * - R5
     - Tabulating every sensitising side state needs 608 runs, about 70 minutes for the central cells on 2 cores.
     - blocks the mission
     - Side states are screened at the table's two extreme points, and one table row is one run, holding seven copies for every sensitising state of the input.
     - ``usefulgatesynth/characterise.py`` makes 248 runs for the four central cells at both corners (224 table rows, 16 screening and 8 leakage runs). ``make check`` prints each stage's time, and ``doc/characterisation.md`` gives the measured time and the 2-core projection, which is over the stage's share (``brief:ci_budget``).
   * - R6
     - One 50 ps time step for 49 copies put cell_fall 4.8% low.
     - costs a release
     - The time step is a tenth of each row's input transition, at most 50 ps, with the integration options of signoff's own decks (section 8, H1).
     - ``tests/test_characterise.py::test_fastest_row_point_matches_a_single_copy_at_1_ps`` (within 1%) and ``test_slow_rows_at_1_ff_match_single_copies_at_1_ps`` (rows 0, 5 and 6 at ss, within 1%), and signoff arcs on every built cell at tt and ss.
   * - R7
     - A pin-access check on x offsets alone ignores the eight Metal1 track phases of a 3.78 um row.
     - blocks the mission
     - The QA deck sweeps 7 x offsets, 8 row phases and both flips.
     - ``layout/qa.rb`` reads the platform's ``make_tracks.tcl`` and sweeps 224 phases (7 x offsets, 8 row phases, four orientations), and ``make`` fails on a pin without a Metal2 access point in some phase. ``tests/test_qa.py`` checks it against a pin counted by hand, a pin one grid step too narrow, a garbled track file and a GDS without pins. Every pin of us_oa211oi_1, us_o22ai_1 and us_a211oi_1 has at least one Metal2 access point in every phase. The Metal1 share is 0.25 on every pin against the goal of 0.5 (``brief:metal1_access``).
   * - R8
     - One failed measure held back the Liberty of every cell and the block.
     - costs a release
     - Liberty is written for the cells that characterised, and the failed cell is listed as pending.
     - ``tests/test_characterise.py::test_broken_netlist_leaves_only_that_cell_out`` (a copy of a netlist with a model renamed leaves that cell out with its deck and log named, the other cell complete, and exit 1 until both its liberty and arcs rows are listed) and ``tests/test_liberty.py`` (a library written with one cell missing, in both orders).
   * - R9
     - A series order fixed before the gate order put C1 of us_o221ai_1 at the output, which forces a break.
     - degrades a figure
     - The chooser searches the order of the free members of every series group.
     - ``doc/ordering.md`` (``make ordering-report``) lists the chooser's series orders beside those of an optimal sequence. For us_o221ai_1 both put C1 in the middle of the pull-down stack, ``(A1|A2) C1 (B1|B2)``, with no break. ``tests/test_ordering.py`` requires the exhaustive search to find one break with C1 held at the output and none without, in both orders of the series group.

2 Cases of the second review
----------------------------

A second reading of the plan raised the four cases below. The two that concern characterisation were shown by the short runs of ``doc/cases_simulated.md`` on the extracted us_oa211oi_1 at the typical corner. The other two follow from geometry and from the LEF writer's output.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - case
     - failing case
     - state
     - rule taken into the design
     - cover
   * - 1
     - In the tall pMOS band of us_nand4_4, each pMOS finger is 4 x 1.12 / 7 = 0.64 um, but a drain contacted on both sides of the 0.44 um VDD rail needs Activ out to 0.22 + M1.b + Cnt.a + Cnt.c = 0.63 um from the rail centre on each side, about 1.26 um in all. A contact under the rail would short Y to VDD. us_nand6_1 is worse at 0.37 um.
     - fixed
     - A double-height cell draws its pMOS network twice at half width, one copy in each half beside the middle rail, lists both copies in the schematic and joins the two halves of Y with a Metal2 strap on the Metal2 pin layer under a Y label, which the LEF writes as part of pin Y and the QA deck counts. A network whose half width would fall under F x 0.30 um is drawn once, in one half. Well ties stay at the cell's ends.
     - Built in us_nand4_4 (7 and 8 pMOS fingers of 0.30 to 0.32 um in each half). ``tests/test_double.py`` checks the schematic's two copies on their own internal nets, the strap in the LEF and a GDS copy with one contact moved under a rail, which the QA deck fails. signoff lvs, drc and lef pass on the cell.
   * - 2
     - Internal power taken as supply energy less C V^2 on both output edges gives -432.8 fJ on the falling edge of us_oa211oi_1 with 300 fF, and a power tool then loses the load's power.
     - fixed
     - The load's C V^2 of the corner's supply is taken off the rising-output arc only. At 300 fF a falling arc's internal energy must lie within 0.05 C V^2 of zero and a rising arc's between -0.05 and 0.5 C V^2, and one cycle measured over its own window must equal rise plus fall internal energy plus C V^2 (443.35 fJ in the run of ``benches/case_falling_energy.sp``).
     - ``tests/test_characterise.py::test_internal_energy_at_300_ff`` checks both bounds and the cycle (a deck of its own) on us_o22ai_1 at 300 fF, and ``test_power_check_limits`` the bounds just inside and outside. The fault ``energy_on_falling_edge`` (the subtraction on the falling edge) fails that test in ``signoff run``. signoff arcs compares every pin's rise plus fall energy with its own simulation.
   * - 3
     - The LEF carried no antenna data, so a router could not protect the new cells' gates on a long net.
     - fixed
     - ``layout/write_lef.rb`` writes ANTENNAGATEAREA (OXIDE1) for every input, the gate area behind its poly, and ANTENNADIFFAREA for the output, the diffusion its contacts touch.
     - ``tests/test_lef.py`` compares both with a hand calculation, and every input of us_oa211oi_1 with its finger widths.
   * - 4
     - A table that keeps only the slowest side state makes hold analysis optimistic. On us_oa211oi_1, A rising gives 79.6 ps with (B, C) = (0, 1) and 63.3 ps with (1, 1), a spread of 1.26 (run of ``benches/case_side_states.sp``).
     - fixed
     - As in the kit's sg13g2_a21oi_1, each sensitising side state whose table differs by more than 5% gets a timing group of its own with an exact ``when`` and ``sdf_cond``, beside the default group of the slowest states, so that the least delay of every edge and table point reaches hold analysis.
     - The Liberty of both corners holds 20 such groups (``doc/characterisation.md``). ``tests/test_liberty.py::test_state_past_the_margin_gets_its_own_group`` takes states 4%, 5% and 6% faster at both points and edges, the faster state first and second, and ``test_real_oa211oi_gives_the_fast_side_state_of_a_its_own_group`` finds pin A with (B, C, D) = (1, 1, 0) in a group of its own, faster than the default group. signoff arcs simulates every group against its ``when``.

3 Review of the changes
-----------------------

The design changes above (the double-height pMOS, the energy rule, the side-state groups and the cell interior of the planner) were reviewed against the plan and the issue alone, with concrete cases. The findings and what became of them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - cover
   * - 1
     - A 0.21 um pin bar only takes a Via1 with its endcaps at the sides, which leaves a 0.38 um window for via centres against the 0.42 um Metal2 pitch, so some placement phase has no Metal2 access to any pin of us_oa211oi_1.
     - blocks a release
     - Pin bars are V1.a + 2 V1.c1 (0.29 um) high, so the window is 0.46 um on a contacted pitch.
     - ``tests/test_plan.py::test_every_pin_bar_takes_a_via_in_every_x_phase``, signoff drc and lvs. The QA deck's phase sweep is not built yet (``brief:qa_deck``).
   * - 2
     - Extra contacts placed before routing would fill gap 4 of us_oa211oi_1 with VDD on three tracks and leave p1 and p2 no way past.
     - costs a release
     - Already handled. Extra contacts are added after routing, only on nodes that are free or hold the same net.
     - ``tests/test_plan.py`` (router checks of node ownership) and signoff lvs.
   * - 3
     - One group per arc with the fastest state cannot hold both edges. In us_o22ai_1 (A1, A2 low) the fastest state for Y falling is B1 = B2 = 1 and for Y rising B1 = 1, B2 = 0, so one ``when`` makes the rise 7 to 9% slow in a schematic-level ngspice run made for the review and not kept.
     - degrades a figure
     - One timing group per sensitising state, as the kit writes (section 2, case 4).
     - The tests of section 2, case 4. In us_o22ai_1 every state of A1 and A2 has a group of its own, because each is over 5% faster than the slowest on one edge.
   * - 4
     - The cycle test of case 2 is an identity and passes with the subtraction on the wrong edge or split evenly.
     - degrades a figure
     - Per-edge bounds on the internal energy and a cycle measured over its own window (section 2, case 2).
     - The tests of section 2, case 2.
   * - 5
     - Halving the pMOS of us_nand6_1 gives 0.187 um fingers, floored to 0.30 um, 61% over its sized width, and us_nor4_4's nMOS copies fare the same.
     - degrades a figure
     - A network whose half width would fall under F x 0.30 um is drawn once, in one half (section 2, case 1).
     - ``tests/test_sizing.py`` (one grid step under, at and over the floor) and the schematic cases of ``tests/test_schematic.py``.
   * - 6
     - Laid out as two mirrored single-height halves, a double-height cell would get the full-width well tie under the middle rail, where straight gates cross it, and the LEF writer reads pins from Metal1 only.
     - costs a release
     - Well ties stay at the cell's ends, the Y strap is drawn on the Metal2 pin layer and the LEF writer reads Metal2 pins (section 2, case 1).
     - us_nand4_4 is drawn with NWell ties only at its ends under the middle rail, 0.41 um long for Act.d. signoff drc and lef pass on it, and ``tests/test_double.py`` checks the end-tie length one grid step short.

4 Review of the input and refusal changes
-----------------------------------------

Repeated inputs, reserved names, size limits, staged writes and the editable install changed the plan. One reviewer who had only the plan, the changes and the issue worked concrete cases through them and found the fourteen faults below. Where a fault is left open, the cover column says so.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - cover
   * - F1
     - The pad track holds one Metal1 track, and no zero-break order of the carry gate ``!(A&B | C&(A|B))`` keeps both pads of A and both pads of B side by side, so joining the pads on Metal1 congests the track.
     - blocks a release
     - Neighbouring columns of one input share one strap and one pad. The chooser ranks orders by split inputs right after breaks. When no candidate routes on Metal1, the planner joins the runs of a split input with one straight Metal2 wire on the pad track between Via1s on its pads.
     - ``tests/test_plan.py::test_carry_gate_takes_metal2_joins_after_metal1_fails`` and the Metal2 rule tests beside it, ``tests/test_drawing.py`` (Metal2 and Via1 checks), and ``make cases``, which runs signoff drc, lvs, lef and logic on x_lit_1 and x_carry_1 in ``tests/signoff/repeated_inputs.toml``. The Metal2 wire of A in x_carry_1 covers the pin bar of B, so B has no Metal2 access point there (``brief:metal2_join_access``).
   * - F2
     - A late input that appears twice, such as A of the carry gate, cannot stand nearest the output in every series group.
     - degrades a figure
     - Such a late input is refused with exit status 2.
     - ``tests/test_cli.py`` (case ``late_input_repeated``) and ``tests/test_catalog.py`` (case ``late input that appears twice``).
   * - F3
     - With the pin on one pad, the other pads and their join would be OBS that touches the pin.
     - costs a release
     - The LEF writer takes every metal shape connected to a labelled pin shape into the PIN, and a Metal2-joined input is labelled on every pad.
     - ``tests/test_lef.py::test_split_input_pin_holds_its_via1_and_metal2`` and ``test_no_obstruction_touches_a_pin``.
   * - F4
     - With one strap a run, the antenna gate area of a repeated input counted one run only.
     - degrades a figure
     - The gate area is taken behind every contact under the PIN's metal.
     - ``tests/test_lef.py::test_repeated_input_gate_area_counts_every_leaf``.
   * - F5
     - Refusing every double-height request before the search would stop the double-height cells for good.
     - blocks the mission if read literally
     - Only building is refused, before the search, while double-height cells are not drawn. They stay in the catalogue.
     - ``tests/test_cli.py::test_double_height_is_refused_before_the_search`` and ``test_committed_double_height_cells_still_load``.
   * - F6
     - With at most 6 leaves, neither the input limit nor the 720 series-order limit could ever fire, because the product of the factorials is at most 6!.
     - degrades a figure
     - The leaf limit is 7, so each of the three limits has a case just past it.
     - ``tests/test_cli.py::test_size_just_past_each_limit_fails`` (8 leaves, 7 inputs, 1440 series orders) and ``test_size_just_inside_each_limit_passes``.
   * - F7
     - The leaf limit of 6 refused the sum gate of the mirror adder (7 leaves, 144 series orders).
     - degrades a figure
     - Same fix as F6.
     - ``tests/test_cli.py::test_size_just_inside_each_limit_passes``.
   * - F8
     - Reserving N and P followed by digits refuses the carry-lookahead names P1 and G1 of ``!(G1 | P1&G0)``.
     - degrades a figure
     - Not changed. The issue asks for N1 to be refused, so internal nets keep the names n1 and p1. Renaming them would free these input names.
     - Open (``brief:internal_net_names``).
   * - F9
     - Cell names without a grammar let a path, a case twin (x_t_1 and X_T_1) or a device subcircuit name such as ``sg13_lv_nmos`` through.
     - costs a release
     - A cell name is lower-case letters, digits and underscores starting with a letter, and the ``.subckt`` names of the kit's ngspice models are reserved.
     - ``tests/test_names.py`` and ``tests/test_cli.py`` (cases ``kit_device_cell_name``, ``cell_name_with_a_path``).
   * - F10
     - "Equal to the catalogue entry" was undefined for an equivalent expression written another way.
     - costs a release
     - The expression text must match up to white space, with the same inputs, drive, rows and late input. An equivalent expression written another way is refused.
     - ``tests/test_cli.py`` (cases ``catalogue_name_*``) and ``tests/test_catalog.py::test_same_cell_ignores_white_space_only``.
   * - F11
     - The moves into place are not atomic as a set. A destination that is a folder stopped the moves half way.
     - costs a release
     - Every destination is checked before the first move. A process killed between two moves can still leave a mixed set.
     - ``tests/test_cli.py::test_failure_after_drawing_leaves_build_unchanged``. The kill case is open (``brief:staged_moves``).
   * - F12
     - Two processes building one cell at once can mix their views.
     - costs a release
     - Not changed. A lock would need a per-cell file in the output folder.
     - Open (``brief:concurrent_builds``).
   * - F13
     - A destination on another file system than the scratch folder makes the move fail part way.
     - degrades a figure
     - Not changed. The scratch folder lies inside the output folder, so only a view folder linked elsewhere is exposed.
     - Open (``brief:staged_moves``).
   * - F14
     - The editable install points the shared interpreter at the clone that ran ``make`` last.
     - costs a release
     - Not changed. The tests run the package through ``PYTHONPATH`` of their own tree, and a user who wants isolation passes ``PYTHON=`` of a virtual environment to ``make``.
     - Open (``brief:shared_install``).

5 Findings of the rule-table tests
---------------------------------

The rule probes and the test that moves Gat.b in a copy of the table found the faults below while the proof of the gate order and the delay model was built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - cover
   * - T1
     - The drawing checked each poly strap against the gates of other inputs, but not the 0.30 um poly pads. In us_oa211oi_1 the pad of C lies 0.295 um from the strap of B, so a table with Gat.b between 0.30 and 0.38 um gave a cell that breaks its own table, and a strap moved to within Gat.b of that pad was drawn.
     - costs a release
     - ``layout/draw_cell.rb`` checks the whole drawn GatPoly, space and notch, against Gat.b and refuses the cell.
     - ``tests/test_rule_follow.py::test_wide_gat_b_is_kept_or_refused`` and ``tests/test_drawing.py::test_strap_within_the_poly_space_of_another_gate_is_refused``.
   * - T2
     - A negative, zero or off-grid rule value (Gat.b at -0.005, 0 or 0.183 um) was taken, and the build exited 0.
     - costs a release
     - A rule value must be a finite length on the grid, and a width or space rule (``.a``, ``.b``) must be above zero.
     - ``tests/test_tech.py::test_garbled_rule_value_is_refused`` and ``tests/test_rule_follow.py::test_garbled_gat_b_is_refused``.
   * - T3
     - No order of a catalogue cell has an uncontacted gap, and the nearest poly shapes of us_oa211oi_1 are 0.295 um apart, so its drawn poly is the same with Gat.b at 0.18 and 0.185 um.
     - degrades a figure
     - None needed in the product. The uncontacted pitch, the one drawn dimension that Gat.b sets, is shown on an order written by hand.
     - ``tests/test_rule_follow.py::test_uncontacted_pitch_follows_gat_b_in_the_gds``.
   * - T4
     - The kit's ``run_drc.py`` exits 1 both when it finds violations and when it cannot read the layout, and with more than one part (``--mp``) a deck that crashes is only logged.
     - blocks the mission for any check built on it
     - The probe runner uses one part, accepts status 1 only with the kit's violations verdict, requires the completion line of both the main and the maximal deck, and raises on a traceback or a marker that falls in no slot.
     - ``tests/test_rules.py`` (transcript, report and unreadable-layout cases).
   * - T5
     - The plan expected LU.a to need the maximal deck run on its own with ``$latchUpRules`` set. ``run_drc.py`` runs the maximal deck with its extra rules, and that deck sets ``$latchUpRules`` when it is not given.
     - degrades a figure
     - The one deck run of the probes covers LU.a, a probe 20.005 um from its NWell tie is flagged and one at 20.0 um is clean.
     - ``tests/test_rules.py`` (LU.a cases). A copy of the table with LU.a one step long or short fails the LU.a probe (run by hand, not committed).

6 Findings of the single-row central cells
------------------------------------------

Building us_o22ai_1 and us_a211oi_1, the QA deck and the removal of typed kit values found the faults below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - cover
   * - Q1
     - The pad track was rounded down from the middle of the gap between the bands, so its check against the pMOS band could never fire alone, and deleting it left every test passing.
     - degrades a figure
     - The pad track takes the grid point nearest the middle that clears both bands by Cnt.a / 2 + Cnt.e, and one refusal names the gap it needs.
     - ``tests/test_plan.py::test_pad_track_clears_both_bands_exactly_at_the_limit`` (well edge at the template value and one grid step either way) and ``test_pad_track_one_grid_step_short_is_refused``.
   * - Q2
     - The gap between the bands is NW.c + NW.d whatever the template says, so no template change alone can squeeze the pad track.
     - degrades a figure
     - None in the product. The tests raise Cnt.e until the pad reach is half the gap and then move the template's well edge, or take NW.c or NW.d one grid step short.
     - The two tests of Q1.
   * - Q3
     - In x_carry_1 the Metal2 join of A runs along the pin track over the pin bar of B, and the QA deck finds no Metal2 access point for B in any of the 224 phases.
     - costs a release
     - Open. The join must leave a Via1 landing clear of other pins, or B's pin must reach past the wire.
     - ``tests/test_qa.py::test_carry_pin_has_metal2_access_in_every_phase[B]``, a listed miss (``brief:metal2_join_access``).
   * - Q4
     - A pin bar of 0.29 um takes a full Metal1 track crossing in 4 of the 16 row phases and flips, a share of 0.25 against the goal of 0.5. A bar of 0.34 um reaches 0.5 in a hand test.
     - degrades a figure
     - Open (``brief:metal1_access``).
     - The Metal1 share in ``build/qa/CELL.json`` and the datasheets.
   * - Q5
     - The double-height sizing still used the tall pMOS band of the first plan.
     - costs a release
     - Each network of a double-height cell is sized in two halves with the ordinary bands, and a network whose half width falls under F x 0.30 um is drawn once. us_nand4_4 holds both networks twice, us_nand6_1 its pMOS once and us_nor4_4 its nMOS once.
     - ``tests/test_sizing.py`` (double-height cases) and ``tests/test_ordering.py``. us_nand4_4 is drawn (section 7), and us_nand6_1 and us_nor4_4 were built outside the library by the review of section 7 with clean DRC and LVS.

7 Findings of the double-height cells
-------------------------------------

us_nand4_4 is drawn as the lower-half single-row plan mirrored about the middle VDD rail, with the NWell ties at the cell's ends, substrate ties under the outer rails over the full width and a vertical Metal2 strap on Y. One reviewer who had only the plan, the change and the issue worked concrete cases through it, and the tests written with it found the rest. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - cover
   * - D1
     - A contact of us_nand4_4 moved to (8.16, 3.78) um, under the middle VDD rail, passed the QA deck when the deck was given the single-row template, whose full-width well tie covers it. The deck never compared the cell's height with the template's site, and the Makefile chose the template by searching the plan's text.
     - costs a release
     - The QA deck refuses a GDS whose boundary height differs from the template's site and a plan whose rows differ from the template's, and the Makefile reads the rows from the parsed plan.
     - ``tests/test_double.py::test_qa_refuses_a_template_of_the_other_height`` (us_nand4_4 with the single-row template, us_o22ai_1 with the double one) and ``test_qa_refuses_a_plan_without_rows``.
   * - D2
     - The change under review carried no tests, views, design-review entries or pending changes.
     - blocks the mission
     - They land with it: ``tests/test_double.py``, ``tests/test_double_abutment.py``, the committed views of us_nand4_4, ``lef/us_sites.lef`` and this section.
     - signoff rebuilt and lock.
   * - D3
     - The choice of one or two copies is made at the least finger count, before the gate order may add a finger. us_nand4_4 holds its pMOS twice at 7 fingers (2.24 um against 7 x 0.30 um), and the order gives A and D 8 fingers, each floored to 0.30 um, so those halves grow to 2.40 um, 7% over their sized width. In general the added finger can grow a half-width network by up to 1/F.
     - minor
     - The rule is taken on the least finger count F that both halves need, as the sizing step computes it. The growth stays in the schematic and the datasheet.
     - ``tests/test_double.py::test_copies_follow_the_least_finger_count_before_the_order_adds_one``.
   * - D4
     - For a network drawn once (us_nor4_4's nMOS), the QA deck skipped the upper band without checking that it is empty, and the datasheet spoke of breaks in each band.
     - minor
     - The deck fails a band that holds Activ where the plan draws its network once, and the datasheet names one band.
     - ``tests/test_double.py::test_qa_fails_activ_in_the_band_of_a_network_drawn_once``.
   * - D5
     - The QA deck swept a double-height cell over 4 row phases of 7.56 um, which leaves out half the Metal1 track phases if a block's even rows start an odd multiple of 0.06 um off the track origin.
     - minor
     - A double-height cell is swept over the 8 row phases of a single row, 224 phases in all.
     - ``tests/test_double.py::test_double_cell_is_swept_over_every_row_phase_of_a_single_row``.
   * - D6
     - The platform's power grid drops a Via1-to-TopVia1 stack with a 2.2 um Metal2 pad on the middle VDD rail under every TopMetal1 stripe (pitch 75.6 um). A Y strap within 1.41 um of a stripe's centre, about 3.7% of instances, shorts Y to VDD unless the flow repairs the supply vias.
     - blocks the block release
     - The block flow removes supply vias that touch an instance pin and places one double-height instance under a stripe (plan 7.3).
     - Open until the routed block is built (``brief:pdn_strap``).
   * - D7
     - A candidate order wider than twice LU.a ended the whole planning with an error, so narrower candidates later in the list were never tried.
     - minor
     - The width refusal is raised as a join error of that candidate, and the planner goes on to the next.
     - ``tests/test_double.py`` does not plant a cell that wide. The refusal is read in ``usefulgatesynth/plan.py``.
   * - D8
     - The QA deck took any tie strip span other than ``ends`` as full width, crashed with status 1 on a strip or rail without its edges, and passed a template with no rails.
     - costs a release
     - The deck refuses, with status 2, a span that is neither ``full`` nor ``ends``, a rail or strip without its lengths and an empty list, and the drawing refuses an unknown span.
     - ``tests/test_double.py::test_garbled_double_template_refused`` (four cases).
   * - D9
     - The kit's deck does not flag a single-row cell pulled up to 0.14 um into the double-height cell beside it, because rails, ties and wells merge. It flags the pull from 0.145 um, where the rail contacts of the two cells come 0.175 um apart (Cnt.b).
     - minor
     - None in the cells. Overlap is the placer's to prevent.
     - ``tests/test_double_abutment.py::test_pulled_neighbour_is_flagged`` (5 nm and 145 nm).

R12 (LU.a and LU.b) is met as follows. The kit's main deck checks LU.b, and LU.a is checked only by the maximal deck, which ``run_drc.py`` runs with ``$latchUpRules`` set. The LU.a probe of ``tests/test_rules.py`` runs that way, and ``tests/test_double_abutment.py`` requires both decks to finish clean on us_nand4_4 in all four orientations among single-row cells. us_nand4_4 is 16.32 um wide, so no pMOS lies more than 8.16 um from an end tie, and a double-height candidate wider than twice LU.a (40 um) is refused. The substrate ties of a double-height cell run the full width under both outer rails, as in the single-row cells, so LU.b holds as it does there.

8 Findings of the characteriser
-------------------------------

The characteriser was written to a design that one reviewer, who had only the plan, the design and the issue, worked through with real decks on the extracted cells. The tests and the first sign-off run of the Liberty found the rest. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - cover
   * - H1
     - With ngspice's default options and a step of a tenth of the input transition, us_o22ai_1 pin A1 at ss and 1 fF gave fall_transition 214.0 ps against 182.8 ps of one copy at a 1 ps step on row 5, and cell_fall 6.1% low on row 6. Rows 3 to 6 had 5, 5, 12 and 23 of 84 entries outside 5%.
     - blocks the mission
     - Every deck carries the integration options of signoff's own decks (``klu method=gear reltol=1e-3 chgtol=1e-16``) with trtol 0.15, and the step is a tenth of the input transition, at most 50 ps. Rows 0, 5 and 6 then lie within 0.5% of the 1 ps reference.
     - ``tests/test_characterise.py::test_slow_rows_at_1_ff_match_single_copies_at_1_ps`` and ``test_edge_deck_carries_signoffs_options``.
   * - H2
     - The review projected about 63 CPU-minutes for the four cells, against a share of 9 minutes on 2 cores.
     - blocks a release
     - Open. The characterisation is over its share, and its measured time stands in ``doc/characterisation.md`` and in ``brief:ci_budget``.
     - The stage times that ``make check`` prints.
   * - H3
     - The default group took the transition of the slowest-delay state. On us_o22ai_1 A1 at ss, point (0, 0), the slowest rise (B1 B2 = 11, 82.3 ps) has a 63.7 ps transition, while B1 B2 = 01 rises in 77.8 ps with 80.3 ps, so setup analysis would see a slew 21% short.
     - costs a release
     - The default group holds the greatest delay and, apart, the greatest transition over the states at every point, and the result names the state of each.
     - ``tests/test_characterise.py::test_default_transition_is_the_greatest_over_the_states`` (both orders) and ``tests/test_liberty.py`` (a default transition that is not the greatest is refused).
   * - H4
     - A cell left out of the Liberty also fails signoff's arcs check, which a liberty row alone does not cover, and a row left behind once the cell characterises fails signoff too.
     - costs a release
     - A failed cell gets a liberty row and an arcs row, the exit status is 0 only when both are listed, and a cell row under which nothing fails is warned about.
     - ``tests/test_characterise.py::test_broken_netlist_leaves_only_that_cell_out``, ``test_failed_cell_gets_a_row_for_each_check`` and ``test_stale_rows_name_only_rows_without_a_failure``.
   * - H5
     - The supply current at the end of an energy window rings (+61.1 and -33.5 nW on successive points against 0.45 nW at DC on us_o22ai_1 at ss), so leakage read there moved a 1.21 fJ falling energy by 23%.
     - minor
     - The leakage taken off a window is the DC leakage of the input state held through it.
     - ``tests/test_characterise.py::test_held_leakage_is_that_of_the_state_after_the_edge``.
   * - H6
     - The window of the screening runs had no rule of its own.
     - minor
     - A screening run whose output has not settled runs again with twice the window, at most three times, and then fails the cell.
     - ``tests/test_characterise.py::test_short_screening_window_is_doubled_then_refused``.
   * - H7
     - Wall times written into the result file made the files of a 1-worker and a 2-worker run differ.
     - minor
     - Times go to ``time.json`` beside each ``result.json``.
     - ``tests/test_characterise.py::test_result_does_not_depend_on_the_worker_count`` compares the files byte for byte.
   * - H8
     - The pin capacitance, integrated over the input ramp alone, lost the Miller charge (4.18 fF instead of 5.45 fF for A1 at 300 fF).
     - minor
     - The input charge is integrated over the whole edge window.
     - ``tests/test_characterise.py::test_pin_capacitance_does_not_depend_on_the_load`` and ``test_pin_capacitance_against_the_gate_area``.
   * - H9
     - The falling internal energy of one state grows by 2.9 to 4.1% each time its window is doubled, because the supply current decays slowly (as about 1/t) towards its DC leakage: 11.7 nA at 10.7 ns and 6.7 nA at 21 ns at ss.
     - minor
     - Open. The energies of a row hold the charge of that row's window, which is the same for every load of the row.
     - ``tests/test_characterise.py::test_falling_energy_does_not_depend_on_the_window``, a listed miss.
   * - H10
     - The first Liberty counted the supply alone in leakage, while signoff's check takes every source. With all inputs high, us_oa211oi_1 at tt gave 49.95 pW against 200.2 pW in signoff's run, the rest being the inputs' gate leakage.
     - minor
     - The leakage deck sums the power of every source of a copy.
     - ``tests/test_characterise.py::test_leakage_counts_the_power_of_every_source`` and signoff arcs.

R13 (a conditional specify path for every ``when`` group) is met as follows. The Verilog model of each cell holds one ``if (SDF_COND) (PIN => Y)`` path for every group with a ``when``, with the group's own delays at 18.6 ps and 23.4 fF, and the default as ``ifnone``. The view writer checks every model against its Liberty before writing it. ``tests/test_verilog.py::test_committed_conditional_paths_are_the_sdf_conds_of_the_liberty`` compares the committed models with the committed Liberty, and ``test_changed_copy_of_a_committed_model_fails_the_check`` requires a copy with one path removed, one delay changed or one condition altered to fail.

R10 (the budget with the side-state groups) is met as follows. Every sensitising state of an input is tabulated in the runs of its rows, seven copies a state, so the groups of the faster states (section 2, case 4) need no more runs. ``doc/characterisation.md`` counts the tabulated states and the screening runs and draws the 2-core projection from the measured times.

9 Findings of the side-state groups
-----------------------------------

The timing groups of the faster side states and their conditional specify paths were reviewed against the plan and the issue alone, on the committed results and Liberty. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - cover
   * - S1
     - Groups were chosen at the two screened corners only, though side states differ most inside the table. us_a211oi_1 at tt, B1 with (A1, A2, C1) = (1, 0, 0), is 14% faster than the slowest at the screened points and 38% faster at (2.507 ns, 1 fF), so a state 4% faster at both corners could be about 10% faster inside and get no group.
     - costs a release
     - A state gets a group when it is more than 5% faster than the slowest at either screened point or at any of the 49 tabulated points, which every state has, so no run is added.
     - ``tests/test_liberty.py`` (a state 3% faster at the corners and 8% faster at (6, 0) gets a group, one 4% faster everywhere gets none, in both orders).
   * - S2
     - tt and ss could choose different groups, while the Verilog was written and checked against tt alone. A state 5.41% faster at tt and 4.5% at ss gave a tt group without an ss one, and a group at ss alone would give an ss SDF a ``COND`` with no Verilog path.
     - costs a release
     - The groups of a cell are the union over its corners, both libraries carry the same, and the model is checked against every corner's ``sdf_cond`` set.
     - ``tests/test_liberty.py`` (4% at tt and 6% at ss gives the group in both libraries and the model, and an ss copy with one extra group fails the check).
   * - S3
     - Icarus Verilog drops the ``COND`` entries of an SDF, so an annotated simulation of us_o22ai_1 B1 with (A1, A2, B2) = (1, 1, 0) gave 84.0 ps, the plain IOPATH, against the group's 62.0 ps.
     - minor
     - None in the views. OpenSTA writes and reads the ``COND`` entries, and an SDF simulation sees the conditional delays only in a reader that honours them (``doc/characterisation.md``).
     - None.
   * - S4
     - signoff's arcs check compares a default group with the slowest state only where the pin has no ``when`` group, so a default under a group would pass.
     - minor
     - The view writer checks that every default table is at least every group's at every point.
     - ``tests/test_liberty.py`` (the committed libraries pass, a copy with one default entry lowered fails).
   * - S5
     - The budget counted the four central cells only. The ten catalogue cells have 152 tabulated states against 34, which scales the 104 CPU-minutes to about 460, some 230 minutes on 2 cores.
     - minor
     - The projection is redrawn in ``doc/characterisation.md`` and ``brief:ci_budget``. The characteriser's speed is the next work.
     - The stage times that ``make check`` prints.
   * - S6
     - Yosys 0.69 refuses the ``if`` and ``ifnone`` paths of the models, as it refuses the kit's own models. No step of the project reads the cell models with Yosys.
     - minor
     - None. signoff's logic check reads the models and passes.
     - signoff logic.
