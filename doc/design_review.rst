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
     - ``tests/test_ordering.py`` requires no break for us_oa211oi_1. The zero-break test over every catalogue cell and the fault ``euler_ignores_pun`` are not built yet (``brief:euler_ignores_pun``).
   * - R2
     - Bands that ignored the poly end cap, pSD.i and pSD.j put gates too near the ties and the implant edges, and a 0.25 um finger of D could not hold a contact.
     - blocks the central release
     - The bands come from the rule table and template (0.48 to 1.44 um nMOS, 2.06 to 3.30 um pMOS), a finger never goes below Cnt.a + 2 Cnt.c (0.30 um) and the schematic is written from the final sizes.
     - ``tests/test_tech.py`` (bands), ``tests/test_sizing.py`` (finger floor), and signoff drc and lvs on us_oa211oi_1. The rule probes for Gat.c, Gat.d, pSD.i, pSD.j and Cnt.c are not built yet (``brief:rule_probes``).
   * - R3
     - A break was drawn at 0.79 um, which leaves the second contact 0.11 um of Activ.
     - blocks the mission where a break is needed
     - The break pitch is Gat.a + 2 (Cnt.f + Cnt.a + Cnt.c) + Act.b (1.02 um) in both the planner and the drawing, and the drawing refuses a plan below it.
     - ``tests/test_tech.py`` and ``tests/test_plan.py`` check the arithmetic against the rule table. No built cell has a break yet, so the kit's DRC has not seen one (``brief:break_drc``).
   * - R4
     - Double-height us_nand4_4 needed Metal2 bridges that the LEF left uncovered.
     - blocks the mission
     - One set of straight poly columns over two nMOS bands and one tall pMOS band, with the LEF covering every metal and via layer drawn.
     - The LEF writer covers Metal1, Via1 and Metal2 and signoff lef passes on us_oa211oi_1. The double-height cell is not built yet (``brief:us_nand4_4``), and case 1 of section 2 shows that the tall pMOS band does not work as planned.
   * - R5
     - Tabulating every sensitising side state needs 608 runs, about 70 minutes for the central cells on 2 cores.
     - blocks the mission
     - Side states are screened at the table's two extreme points, and one table row is one run.
     - Not built yet (``brief:characteriser``, ``brief:ci_budget``).
   * - R6
     - One 50 ps time step for 49 copies put cell_fall 4.8% low.
     - costs a release
     - The time step is a tenth of each row's input transition.
     - Not built yet (``brief:characteriser``).
   * - R7
     - A pin-access check on x offsets alone ignores the eight Metal1 track phases of a 3.78 um row.
     - blocks the mission
     - The QA deck sweeps 7 x offsets, 8 row phases and both flips.
     - Not built yet (``brief:qa_deck``). Every pin of us_oa211oi_1 is 0.21 um high so that a Via1 fits on it.
   * - R8
     - One failed measure held back the Liberty of every cell and the block.
     - costs a release
     - Liberty is written for the cells that characterised, and the failed cell is listed as pending.
     - Not built yet (``brief:characteriser``).
   * - R9
     - A series order fixed before the gate order put C1 of us_o221ai_1 at the output, which forces a break.
     - degrades a figure
     - The chooser searches the order of the free members of every series group.
     - The chooser searches series orders now. The ordering report that shows us_o221ai_1 is not built yet (``brief:ordering_report``).
