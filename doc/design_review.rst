Design review findings
======================

We track the failures found in the plan and what covers each of them in the project. R1 to R12 come from "Design
review of the architecture", section Findings, and the plan (ember-thresh architecture) was changed for each of
them. R13 was found by the first kit-deck run of INV_X1. C1 to C3 come from a second design review of the plan.
Their fixes are planned but not built, none of them has been simulated, and their severities are our own. S1 to S5
come from the same document, section "Review of the plan changes after the first cells". T1 to T8 come from our own
review of the plan changes for the state-holding models (role widths, sizing, statetable, arc measurement, stated
loads and widths that z3 leaves undecided), by an engineer who had no part in them. B1 to B6 come from a review of
the changes for BUF_X2, folding, the flow platform and the first routed block, by an engineer who had no part in
them and worked cases with OpenROAD's tapcell, the kit deck and OpenSTA. U1 to U5 and V1 to V5 come from "Design
review of the architecture", sections "Review of the second constraint model" and "Second look at the revised
section". W1 to W7 come from a review of the placement in slots, the pinned runner and the models of TAP and FILL1,
by an engineer who had no part in them and who ran CP-SAT on the first model and on a development build of the slot
model. W8 to W10 are our own measurements on the slot model. X1 to X5 come from a review of the routing of the
second model (Metal2 rows, the tree, the cut bound, the rail margin, the drawing solve and z3's part), by an
engineer who had no part in it and who ran CP-SAT on TH22_X1 and INV_X1, and X9 to X12 from a second review, of the
starts and the drawing stages, by another engineer who ran the solver driver on small cases. X6 to X8 are our own
measurements. Y1 to Y5 come from "Design review of the architecture", section "Review of the search by placement",
and Y6 to Y8 are our own measurements while building it. Y9 to Y13 come from a review of the search's code by an
engineer who had no part in it and who ran the loop on small cases, on about 850 random models and on INV_X1 and
TH22_X1. Z1 to Z5 come from "Design review of the architecture", section "Review of routing on candidate positions
and unproven widths", Z6 is the probe added to that section, and Z7 to Z9 are our own measurements of CI, of
``make starts`` and of the Liberty between its grid points. A finding marked open has no test or run yet, or a
restriction that stays. Its cover names the later part of the plan that will provide one, and that part is listed
in ``signoff/pending``.

Signoff runs with ``signoff run signoff/ember_thresh.toml``, in CI through ``make test``. The drc, abutment,
lvs, pex, lef, original and logic checks pass on INV_X1, BUF_X2, TH22_X1, TH22N_X1, TAP and FILL1, and liberty
and arcs on INV_X1, BUF_X2, TH22_X1 and TH22N_X1.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Cover
   * - R1
     - high
     - An NMOS window from y = 0.22 um left 0.08 um between the poly end caps of flipped rows (Gat.b 0.18). The
       gate contact on track 3 was 0.10 um from the NMOS (Cnt.e 0.14) and its pad 0.03 um (Gat.d 0.07).
     - NMOS window 0.27 to 1.04 um, PMOS window from 1.66 um, NWell and pSD edge at 1.35 um. Wider stacks are
       folded.
     - Template test layout on the kit's KLayout deck (``tests/cases/template_rows/``). Signoff drc and
       abutment. Gat.b and Cnt.e limit tests in ``tests/test_model_rules.py``.
   * - R2
     - high
     - Characterisation alone needed 32 min on 2 cores, for 77 min in all. The FIFO simulations and fault
       rebuilds were counted inside and outside signoff.
     - Budget set for 2 cores, FIFO simulations only as signoff benches, and fault builds that remake only what
       their patch touches.
     - ``.ci/run`` prints the time of each step and is run once on all cores and once under a 2-core limit.
       Characterisation runs inside the rebuild step, and ``make bench-char`` times it per cell and corner on
       all cores and on two. Steps not built yet are timed when they arrive.
   * - R3
     - high
     - A random delay on the output of a zero-delay UDP commits the gate at once. The token bench then passes
       a second Early Completion race that the circuit loses.
     - Random inertial delay on each gate's state, and a directed case of the second race at a spread of 2.2
       that must lose a token.
     - Open. The token bench (``fifo_tokens``) and its directed case at a spread of 2.2 will cover it.
   * - R4
     - high
     - With one TH33NR request tied high the FIFO stalls after the first token. Icarus ends with no event
       pending and prints nothing, which gives a void run instead of a failure.
     - Every token run stops at a fixed simulated time and prints how many of the 1000 tokens were not
       delivered in order.
     - Open. The fault ec_request_high, which must fail ``fifo_tokens``, will cover it.
   * - R5
     - medium
     - TH22N_X1 and TH33NR_X1 drove Ko from bare stacks. Into eight Ki pins at ss their delays differed
       widely, and the speedup would have measured gate sizing.
     - An inverter output stage on every gate. Both completion gates are sized at the Ko load with the same
       drive.
     - TH22N_X1 is sized at the Ko load (``doc/sizing.md``). Open for TH33NR_X1 and for the ``fifo_cycle``
       bench at tt and ss.
   * - R6
     - medium
     - ``tapcell -distance 36`` puts a tap every 72 um in the inner rows and none in the first 36 um of odd
       rows, which fails LU.b in the routed block.
     - ``tapcell -distance 18`` for a 36 um tap pitch in every row.
     - Open. Signoff routed DRC on the demo block will cover it.
   * - R7
     - medium
     - No INV_X1 was placed in the routed block, and signoff's routed check would fail on every run.
     - INV_X1 in the sampler. The sampler's cells are dont_touch.
     - Open. Signoff routed on ``ncl_demo`` with the sampler will cover it.
   * - R8
     - medium
     - From NULL, TH22N_X1 holds Y = 1. A DATA arc defined as a rising output had nothing to measure.
     - The output edge of each arc follows the gate function. The DATA arc of TH22N_X1 and TH33NR_X1 is a
       fall.
     - The characteriser takes each arc's output edge from the cell function (``char/function.py``), and
       ``tests/test_char.py`` shows that an inverted C-element's DATA arc is a falling output. Signoff liberty
       and arcs pass on TH22N_X1, whose DATA arc is measured as a fall. TH33NR_X1 is not built yet.
   * - R9
     - medium
     - Without the reset pull-up the output never crossed its threshold, and signoff voided the run. One row
       could not bound both reset polarities either.
     - One row per cell prints the output's distance from its reset rail 200 ps after RESET_B crosses 50 %
       (max 0.108 V).
     - Open. The reset rows and the fault th22r_no_reset, which must fail the TH22R_X1 row, will cover it.
   * - R10
     - medium
     - Without Gat.b the solver could abut two series gates into one longer gate. The kit deck does not flag
       that, and only LVS would fail.
     - The structural group ``struct.gate_separation`` keeps distinct gates at least one grid step apart.
     - The fault no_poly_spacing (``tests/faults/no_poly_spacing.patch``) drops Gat.b from the model writers
       and rebuilds TH22_X1, and ``signoff run`` must see drc fail. ``tests/test_solve.py`` places TH22_X1's
       series gates 5 nm apart without Gat.b and refuses them 0 nm apart.
   * - R11
     - medium
     - pSD ended at the cell edge 0.27 um from a PMOS window that reached 3.09 um (pSD.i 0.30). The same
       layout had an input pad below M1.d and a drain stub too close to the rail (M1.b).
     - PMOS window ends at 3.06 um, pSD ends exactly at the cell edge, and M1.d is a model constraint.
     - Template test layout, signoff drc and abutment, and the M1.b and M1.d limit tests. The routed check
       follows with the demo block.
   * - R12
     - medium
     - The TAP's pSD broke pSD.j and pSD.b at the VSS edge against flipped neighbours. Two TAPs diagonal
       across the VDD rail met in pSD corner to corner (pSD.a, pSD.b).
     - The pSD around the pSD tie keeps 0.16 um from the VSS edge and from both side edges. A full-width pSD
       band 0.31 um tall runs along the VDD edge above the nSD tie.
     - Template test layout and signoff abutment, which builds the diagonal pairs.
   * - R13
     - medium
     - pSD ends at the cell edge, and a TAP has no pSD beside the PMOS window. The first kit-deck run of
       INV_X1 flagged pSD.c with the PMOS active 0.105 um from the edge.
     - A pSD.c group in the model keeps PMOS active at least 0.18 um from the cell edge.
     - Signoff drc and abutment on INV_X1, TAP and FILL1.
   * - C1
     - high
     - No signoff row fails if the routed FIFO stalls or corrupts data. ``fifo_tokens`` simulates the netlist
       before routing, and the extracted ``fifo_cycle`` runs check no data.
     - The extracted runs check the value and order of every token, with a row per FIFO at tt and ss
       (tokens lost, duplicated or wrong, max 0).
     - Open. The rule is added to the plan for the demonstrator and kept as a row in ``signoff/pending``.
   * - C2
     - high
     - A fast source can withdraw DATA before the first Early Completion register latches it. The race
       limits assume a register gate upstream, but stage 1 has the source there.
     - A minimum time from a Ko1 edge to the next input change of the source, covering the slowest register
       against the fastest completion gate. A full FIFO is tested with the source at exactly that minimum.
     - Open, with a row in ``signoff/pending``.
   * - C3
     - medium
     - The last stage (TH22N_X1, then TH22_X1) has four gate delays per half cycle, as in the standard FIFO,
       so the speedup is about 1.0 instead of 1.33. TH22_X1, sized for four INV_X1 inputs, also drives eight
       Ki pins.
     - The last stage uses one TH33NR_X1 fed by both THcomp outputs and by the external request through
       INV_X1.
     - Open. The last-stage rule of the plan changes with the demonstrator, and a row in ``signoff/pending``
       holds it.
   * - S1
     - high
     - With gate lines on whole columns, dropping Gat.b leaves TH22_X1's series pair one column (0.31 um)
       apart, so the kit deck passes and the fault no_poly_spacing cannot fail.
     - No rule value lives in a grid: gate lines, pads and wire ends keep the 5 nm grid, track indices stand
       only for the template's Metal1 and Metal2 tracks, and every spacing is its own named group.
     - ``tests/test_solve.py`` places the series pair 5 nm apart without Gat.b and refuses 0 nm
       (struct.gate_separation). The fault no_poly_spacing in ``signoff run``: its TH22_X1 has two lines
       0.04 um apart.
   * - S2
     - high
     - The runner ended the build on any infeasible model, so a proof that a narrower width cannot route
       failed the build, and a limit reached was to count as a disagreement, which let an undecided proof
       pass.
     - ``run_solver.py --width W --proof`` reports "infeasible at W sites" as a result; a limit or an unknown
       result at any width fails; ``thresh widths`` calls only two finished solvers with different widths a
       disagreement.
     - ``tests/test_run_solver.py`` (proof at a narrower width, the same width without ``--proof``, limits
       under ``--proof``) and ``tests/test_solve.py`` (a limit at the bound and at 8 sites, widths tried by
       count), ``tests/test_widths.py``.
   * - S3
     - medium
     - With the environment outside INV_X4 on Ko of stage 1 and BUF_X2 on the data inputs, the measured
       loops run through the sampler and the sink: cycles of 8 and 10 gate delays, not 6 and 8.
     - The FIFOs' own ports are pins of ncl_demo with no cell between, the sampler hangs on them as loads,
       DONT_BUFFER_PORTS = 1.
     - Open. The demonstrator's RTL and flow will cover it; row ``plan:review:S3`` in ``signoff/pending``.
   * - S4
     - medium
     - The source-minimum row could not fail: the plan had no case below the minimum, and driven through
       the sampler a minimum of zero passed.
     - Drive the FIFO's own pins, and add a case at 0.9 of the minimum that must lose a token.
     - Open. The token bench will cover it; row ``plan:review:S4`` in ``signoff/pending``.
   * - S5
     - medium
     - A placement model that gives every shared diffusion the contacted pitch sets TH33_X1's bound about
       one site high; CP-SAT routes at it and calls it optimal, and z3 agrees because it reads the same
       writer.
     - The placement model is the full model with the routing groups dropped by name
       (``thresh_model::placement``), and one small cell is minimised without the bound.
     - ``tests/test_solve.py`` (the placement model's variables are the full model's and its constraints a
       subset; NAND2_X1 minimised without the bound reaches the same 4 sites with both solvers), the Rust
       test ``placement_drops_only_the_routing_groups``, and ``thresh widths``, which fails on a width below
       its bound.
   * - T1
     - high
     - Role widths put a 0.31 um hold device beside TH22_X1's 0.74 um set stack in one diffusion. Each device
       draws its own active, and Gat.d was a constraint only between split diffusions, so the narrow gate ran
       0.04 um from the wide active. A CP-SAT run of TH22_X1 with 0.32 um hold devices gave 11 sites, and the
       kit deck flagged Gat.d on it.
     - Role widths were dropped. Every device of a row takes the row's width, and the sizing study sweeps the
       two row widths.
     - Open for widened stacks beside narrow devices, row ``plan:model:width_steps``.
   * - T2
     - high
     - A rule that picks the least output stage reaching 10 % gives TH33NR_X1 a 0.31/0.55 um output (DATA
       741 ps, NULL 758 ps at the Ko load, ss), far too weak for its reset row (0.108 V from VDD 200 ps after
       RESET_B). The plan gives both completion gates the same drive.
     - No device of an X1 gate is narrower than INV_X1's. TH33NR_X1's drive must match TH22N_X1 and meet the
       reset row.
     - TH22N_X1 is sized under the X1 floor (``doc/sizing.md``). Open for TH33NR_X1, row
       ``plan:cells:TH33NR_X1``.
   * - T3
     - high
     - A nodeset on the output cannot pick the stored side of TH22N_X1, whose output lies outside the loop of Z
       and FB. At A = 1, B = 0 the operating point settled at the metastable point either way.
     - The leakage decks set the output and both loop nodes to the stored levels, and fail if the output ends
       elsewhere.
     - ``tests/test_char.py`` (the nodeset names the loop, a netlist without Z fails, a held state at the wrong
       rail fails). TH22N_X1's six leakage states in the build and signoff arcs.
   * - T4
     - medium
     - "An input always wins against the hold path" could not fail: the firing input turns the hold path off,
       and with hold devices four times the stacks every arc still ends at its rail.
     - With the keeper gated by a held node at the old level, a DC sweep of each firing input must flip Z below
       0.7 VDD (DATA) or above 0.3 VDD (NULL), at tt and ss.
     - ``make sizing-check`` in CI, ``tests/test_sizing.py`` at and past both bounds.
   * - T5
     - medium
     - Judged on a schematic, the 10 % balance of TH22_X1 was 1.146 with the kit's default diffusion against
       1.09 on the extracted cell.
     - Candidates are ranked on the schematic and the balance is judged on the extracted cell's Liberty at ss.
       Ties go to the first pair listed.
     - ``make sizing-check`` in CI, ``tests/test_sizing.py``.
   * - T6
     - medium
     - Letting a z3 limit pass reverses S2, and an undecided cell counted nowhere.
     - A z3 limit writes an undecided report. ``thresh widths`` then needs the cell's row
       ``plan:model:z3:CELL`` in ``signoff/pending`` and fails on a row whose cell z3 has decided. An undecided
       cell never counts as agreeing, and CP-SAT's limit still ends the build.
     - ``tests/test_widths.py`` (row present, row missing, stale row, garbled report, undecided CP-SAT),
       ``tests/test_solve.py``. Row ``plan:model:z3:TH22N_X1``.
   * - T7
     - low
     - An input edge that leaves the output still draws energy (TH22_X1, under 1 fJ at tt) that no table holds.
     - Switching energy stays on the output pin for each related pin.
     - Open, row ``plan:views:input_energy``.
   * - T8
     - low
     - The walk from the preset vector to an arc's start state was not defined, and a walk through 0000 would
       reset TH24COMP_X1 before its NULL arc.
     - The preset sets with the most inputs high and resets with the fewest, and the inputs then move away
       from it together, so no vector on the way crosses the stored level for a positive set function.
     - ``tests/test_char.py`` walks every arc of TH22, TH22N, TH23, TH24COMP and TH22R through all vectors
       between preset and start state.
   * - B1
     - medium
     - ``tapcell -distance 18`` on ncl_demo's core of five rows of 40 sites put TAPs in rows 0, 2 and 4 only, so
       rows 1 and 3 were tied only through a neighbouring row, 17.3 to 17.8 um away. At 38 sites two rows that
       share an NWell had no tie (24 LU.a markers on an INV_X1 array), and at 37 sites or fewer tapcell placed
       no TAP and reported it as information. The in-row pitch is not 36 um in every row.
     - TAP is also the endcap master, so every row starts and ends with a TAP and the distance fills between.
     - ``flow/tapcell.tcl``, written by ``thresh site`` (Rust test ``tapcell_takes_the_template_distance``).
       signoff routed on ncl_demo, 10 end TAPs and 3 inner ones, with the kit deck's LU.a and LU.b clean.
   * - B2
     - low
     - The SDC disabled u_c4/B, which lies on no loop (the loop through u_c4 is already cut at u_c3/B), and
       so left the sink's acknowledge untimed.
     - Only u_c1/B, u_c2/B and u_c3/B are disabled.
     - ``demo/ncl_demo.sdc``.
   * - B3
     - low
     - Folding refused a width that the fewest fingers do not split on the grid, though more fingers would
       (2.90 um of PMOS in four fingers of 0.725 um, 1.55 um of NMOS in five of 0.31 um).
     - The fewest fingers that split the width on the grid, and a finger too narrow for a contact refused.
     - Rust tests ``a_width_that_splits_unevenly_takes_more_fingers`` and
       ``fingers_too_narrow_for_a_contact_are_refused``.
   * - B4
     - medium
     - A series stack wider than its window folds device by device, so its inner node joins four terminals and
       needs contacts and a routed net. "A & B" at 1.48 um takes 2.55 um of diffusion against 2.15 um for two
       parallel chains that share their inner nodes without contact.
     - Fold a series chain as whole parallel chains with inner nodes of their own, and write the hand CDL the
       same way.
     - Open, row ``plan:model:folded_stacks``. No built cell has a folded stack.
   * - B5
     - low
     - The narrowest device of a row and net sets the contacts of every column of that net in the row, so a
       0.31 um NMOS on VSS would leave one contact in the VSS columns of 0.74 um devices.
     - Stated in ``doc/model.md``. BUF_X2 loses no contact by it.
     - ``doc/model.md``, section Fingers and width steps.
   * - B6
     - low
     - The gate-level run of ncl_demo draws one random delay a gate input and edge for each seed's whole run,
       delivered as an SDF interconnect delay. That is no random inertial delay on the gate's state, so it
       cannot stand in for the FIFO token bench (R3).
     - Stated with the bench. The token bench of the FIFOs keeps the plan's inertial state delay.
     - ``doc/demo.md``. Rows ``ember_thresh:spec:tokens_lost_std`` and ``ember_thresh:spec:tokens_lost_ec``.
   * - U1
     - high
     - A z3 limit did not fail the build. TH22N_X1, which z3 left undecided at rlimit 6e9, built green.
     - A limit or an unknown result fails the build for z3 as for CP-SAT, and the undecided report goes once the
       second model decides every cell.
     - ``solve/solve_cell.py`` has no undecided report, and ``thresh widths`` fails on a row
       ``plan:model:z3:CELL`` (``tests/test_solve_cell.py``, ``tests/test_widths.py``). z3 decides every built
       cell in the sense of X4.
   * - U2
     - high
     - OR-Tools sizes the interleave batch from the worker count, so a 2-core and an 8-core run searched
       differently, and a conflict limit bound each inner solve and not the run.
     - ``solve/run_solver.py`` pins ``WORKERS`` and ``INTERLEAVE_BATCH``, writes both into every CP-SAT report and
       limits CP-SAT by deterministic time alone.
     - ``tests/test_run_solver.py`` (a setting or report without either is refused). ``make bench-solve``
       solves TH22_X1 under ``taskset -c 0,1`` and on all cores and compares the solutions.
   * - U3
     - high
     - Parallel workers spent core time that the two-core budget does not have.
     - The models line is budgeted in core time, measured per solve (W2).
     - ``make bench-solve`` prints each solve's core time. Open while the line is over its budget, row
       ``plan:model:solve_time``.
   * - U4
     - high
     - A cut bound that counts tracks as free or taken for all nets alike can refuse a legal layout.
     - The cut bound judges each track and row per crossing net. The first model's routed INV_X1, TH22_X1 and
       TH22N_X1 load into the second model as fixed values.
     - ``tests/test_first_model.py`` on the fixtures in ``tests/cases/first_model/``, feasible at 3, 10 and 11
       sites in the model with the group ``cut``, under the first model's Metal2 margin of half M2.b.
   * - U5
     - medium
     - TAP and FILL1 had no model, and the width check counted only disagreements.
     - Every cell has a model. ``thresh widths`` counts agreement over the core cells named in
       ``cells/library.toml`` and lists every miss.
     - ``tests/test_widths.py`` (9 and 10 agreeing, with and without ``plan:model:widths``), ``crates/thresh-model``
       ``tie.rs``. Row ``plan:model:widths`` while fewer than 10 agree.
   * - V1
     - high
     - Metal2 spacing was written per track and per row only, so a segment end and a piece on the next row came
       0.175 um apart (M2.b 0.21).
     - M2.b in x and y between every two Metal2 shapes, via endcaps included, and no crossing between nets.
     - ``tests/test_model_rules.py`` cases ``M2.b-segment-end``, ``M2.b-rows``, ``M2.b-rail`` and ``crossing``.
   * - V2
     - medium
     - Counting every Metal2 row made the cut bound idle.
     - Where a pin's access track stands, the other nets cross on Metal1.
     - The group ``cut`` (``doc/model.md``, section Cut bound). ``make cut-check``.
   * - V3
     - high
     - TH22_X1 alone took about half of the models line, and a fault build could stop at a limit.
     - Widths are proven by satisfiability, the drawing solve has its own limit, and a fault build solves at the
       clean cell's proven width (``make fault-draw``).
     - ``solve/solve_cell.py`` (``--width``, ``--draw-dettime``). Signoff's faults check on no_poly_spacing. The
       line set from TH22R's cost is open, row ``plan:model:solve_time``.
   * - V4
     - medium
     - The cut-bound test could not see the Metal2 rows.
     - TH22_X1 and TH22N_X1 are also solved with the cut group dropped by name.
     - ``make cut-check`` in CI: the starts of TH22_X1 and TH22N_X1 searched without the group ``cut`` give the
       build's 8 and 10 sites, and both solutions, each with Metal2 rows, hold in the model with it (Z5). Both
       cells are built at their placement bound, so no narrower width is compared yet.
   * - V5
     - medium
     - Cell Metal2 came 0.175 um from the Metal2 pad that the power grid puts on a rail.
     - Cell Metal2 keeps M2.b from the grid's rail pad, read from the routed block.
     - ``flow/rail_pad.py`` on the routed block after ``make demo`` (``tests/test_rail_pad.py``), and
       ``rail_margin`` in ``template.toml`` (X6).
   * - W1
     - high
     - A net of two terminals that share diffusion has a Metal1 piece that may be absent, and nothing turned it
       on when the terminals took contacts. TH22_X1 at 12 sites with MN0's n1 terminal contacted solved with n1
       open (first model, 2 s).
     - A contact on such a net needs its piece.
     - ``tests/test_solve.py::test_a_contacted_inner_net_takes_its_piece`` (NAND2_X1, both values of the piece).
   * - W2
     - high
     - A deterministic limit times the worker count is not a bound on core time. At a limit of 4 on TH22_X1 at
       10 sites, one worker used 15 s of CPU and six workers 39 s.
     - The models line is counted in the CPU time that each solve measures, not in limits.
     - ``make bench-solve`` and the solver reports give core seconds per solve. Row ``plan:model:solve_time``.
   * - W3
     - medium
     - With six workers and a limit of 8, the drawing solve of TH22_X1 stopped FEASIBLE, short of the optimum.
     - We keep the rule that the drawing solve must end OPTIMAL, because a solve that stops at its limit may not
       repeat, and give it a limit with margin over its measured need (W8).
     - ``tests/test_run_solver.py`` and ``solve/solve_cell.py`` (a drawing solve that does not reach the optimum
       fails).
   * - W4
     - medium
     - Stopping at the first solution on six workers ended FEASIBLE on two cores and UNKNOWN on eight at one
       deterministic limit.
     - One worker (W8), so the search does not depend on the cores, and limits with margin over the measured
       need.
     - ``make bench-solve`` compares TH22_X1 under ``taskset -c 0,1`` and on all cores.
   * - W5
     - medium
     - While ``plan:model:widths`` stands, two widths on a built core cell would be one more miss and never fail.
     - Cells with two widths count against the two misses allowed whether or not the row stands.
     - ``tests/test_widths.py::test_built_cells_with_two_widths_fail_beside_the_row``.
   * - W6
     - low
     - Devices of two widths on a net of two terminals can only meet across an active break, 1.02 um, where a
       shared column with the width step would take 0.54 um.
     - A shared contact column on such a net, without a piece.
     - Open, row ``plan:model:width_steps``. No built cell has the case.
   * - W7
     - low
     - TAP and FILL1 were drawn at the template's and the library's widths whatever a model proves, and NW.a and
       pSD.a were missing from the template.
     - ``thresh draw`` refuses a TAP whose proven width differs from ``tap.sites`` and a fill cell narrower than
       its model. NW.a and pSD.a are in ``template.toml``.
     - ``crates/thresh/src/main.rs``, the library build.
   * - W8
     - medium
     - Interleaved search is slower on the slot model. The drawing solve of TH22_X1 at 10 sites reached its
       optimum in 15 s on one worker, 65 s on two and 110 s on four interleaved workers with a batch of 12
       (about 290 s of CPU), and 107 s on one worker with interleaving on.
     - ``WORKERS = 1`` with interleaving off. The batch size stays pinned and reported, and it takes effect
       again when the worker count is raised.
     - ``make bench-solve``. The measured runs are development runs and are not repeated in CI.
   * - W9
     - low
     - The plan compares widths over "the 12 core cells", and its table of cells has 13 rows.
     - The core cells are the table's cells without FILL1, whose one site NW.a and pSD.a alone set. The list is
       held once in ``cells/library.toml``.
     - ``tests/test_widths.py::test_core_list_is_the_plan_without_fill1``.
   * - W10
     - medium
     - z3 stops at its rlimit on the slot model's full TH22_X1 at 9 and 10 sites and TH22N_X1 at 10 sites,
       where it decided TH22_X1 on the first model. Its placement bounds are decided in seconds.
     - The undecided report stands for both cells until the routing of step 2.
     - Replaced by X4 and X7.
   * - X1
     - high
     - The drawing solve, taken as the best solution at its limit, spent its whole limit every time and left
       TH22_X1's 14 Metal2 pieces as they were (40 units, 122 core-seconds, only the wire length fell).
     - Two stages from the width proof's solution: the fewest Metal2 pieces, then the whole objective with
       that count held, each the best at its own limit (``DRAW_DETTIME``, ``LENGTH_DETTIME``). The report
       names the outcome and the count.
     - ``tests/test_solve_cell.py``, section The drawing solve. Two identical runs of TH22_X1's drawing solve
       gave identical values (development run). The line's cost is in ``plan:model:solve_time``.
   * - X2
     - medium
     - A pin could be reached through a Via1 on Metal1 track 1 or 7, whose Metal2 endcap comes 0.13 um from
       the grid's rail pad under a strap (M2.b 0.21).
     - Access only on the rows where the cell's own Via1 may stand (rows 2 to 6).
     - ``route.rs``, ``pin_access``. The routed block with straps (``make demo``).
   * - X3
     - medium
     - Terminals are leaves of the tree, so a Metal1 piece on track 1 or 7 joins nothing, and a column whose
       Metal1 touches two pieces of its net does not join them. Legal layouts are refused.
     - Stated in ``doc/model.md``. Every infeasible width is a proof within this model.
     - Open, row ``plan:model:terminal_nodes``.
   * - X4
     - medium
     - z3 never searches the routed model of a cell routed at its bound. At CP-SAT's width it checks CP-SAT's
       drawn solution, so the widths check compares CP-SAT's width with z3's bound and infeasible widths.
     - The z3 report says so in its proof, and the notes state it.
     - Open, row ``plan:model:z3_search``.
   * - X5
     - low
     - One net never has a row Via1 and a vertical's Via1 on the same row, even 2 um apart.
     - Kept as a restriction of the model, stated in ``doc/model.md``.
     - None.
   * - X6
     - high
     - A Metal4 strap over the rows meets each rail through a via stack whose Metal2 pad is 0.29 um tall and
       centred on the rail. TH22_X1's Metal2 from 0.275 um gave one M2.b marker in the routed block.
     - ``rail_margin = 355`` in ``template.toml``. Metal2 rows and the Via1 of verticals stand on rows 2 to 6.
     - ``flow/rail_pad.py`` and ``tests/test_model_rules.py`` case ``M2.b-rail``.
   * - X7
     - high
     - On the second model z3 found no solution of TH22_X1 at 8 sites in 10 minutes of its own search, with
       or without CP-SAT's values as its initial values.
     - z3 proves the bound and each width below CP-SAT's by its own search and checks CP-SAT's solution at
       CP-SAT's width (``--witness``).
     - ``tests/test_solve_cell.py``, section z3 checks CP-SAT's solution. Row ``plan:model:z3_search``.
   * - X8
     - medium
     - The tree with levels alone left CP-SAT 117 s to find TH22_X1's first routing at 8 sites, and 383 s
       without the group ``useful``; without tree, ``useful`` and ``cut`` it took 1.2 s.
     - A flow from the root states the tree in linear form (37 s), and every width's model holds only the
       Metal2 tracks of that width.
     - ``doc/model.md``, section Routing graph. Development runs, not repeated in CI.
   * - X9
     - high
     - The start that TH22N_X1 needs did not exist, and ``make starts`` runs only after a library build that
       TH22N_X1's search from scratch cannot finish within its limit.
     - TH22N_X1's start comes from a one-off search (seed 6, 230 units) and its drawing stages, recorded in
       ``doc/model.md``. ``NO_STARTS=1`` builds without starts.
     - ``cells/starts/TH22N_X1.json``. Row ``plan:model:solve_time``.
   * - X10
     - medium
     - A start of chosen values did not reproduce its layout: the held completion differed in 1108 values and
       had 16 Metal2 pieces instead of 13, so every ``make starts`` changed the drawn layout.
     - A start holds every variable (its non-zero values, the rest zero), and a start that holds is drawn as
       it is.
     - ``tests/test_solve_cell.py``, section A start from an earlier layout.
   * - X11
     - medium
     - The scaling table predated the drawing stages and the witness check, and the done-when item on all 11
       networks is not met.
     - The table is rerun with z3's widths labelled searched or checked.
     - ``doc/model.md``, section Scaling study. Row ``plan:model:solve_time``.
   * - X12
     - low
     - A start value beyond 64 bits crashed ``solve_cell``, an unused start left no record, and a failed held
       solve read like a proof.
     - Such values are refused, an unused start is logged, and the failure is logged as values that do not
       hold. The Makefile rule depends on the cell's own start only.
     - ``tests/test_solve_cell.py``.
   * - Y1
     - high
     - z3's own search on every landing cannot fit the models line: z3 found no routed TH22_X1 at 8 sites in 10
       minutes.
     - z3 has its own committed start, found by its own search by placement and held by the rebuild, with every
       value asserted.
     - ``cells/starts/CELL.z3.json`` for INV_X1, BUF_X2 and TH22_X1, ``solve/solve_cell.py --start`` for z3
       (``tests/test_solve_cell.py``). z3's search routed TH22_X1 at 8 sites on its second placement, after
       the first reached its limit twice (3227 s, on a loaded machine). Open for TH22N_X1, whose z3 search has
       not routed yet: there z3 checks CP-SAT's solution, and ``thresh widths`` accepts that only under the row
       ``plan:model:z3_search:TH22N_X1`` (``tests/test_widths.py``, section Z3 checking CP-SAT's solution).
   * - Y2
     - high
     - One routing solve at its limit left a width undecided.
     - A routing solve at its limit is retried once at four times the limit. Placements still undecided when the
       master runs dry are decided together by the whole model with every proven cut.
     - ``solve/search.py``. ``tests/test_search.py``: placements at the routing limit go to the whole model, and
       a whole model at its limit leaves the width undecided, for both solvers.
   * - Y3
     - high
     - z3's core came back empty from the runner's tactic solver, which would prove any width at its first
       refusal.
     - Routing solves run on solvers that track cores over assumptions, CP-SAT on one worker without an
       objective. An empty core counts only after a solve without assumptions confirms it.
     - ``tests/test_search.py``: a refused placement gives a core from both solvers, an empty core is confirmed
       without assumptions, and TH22_X1's routed placement at 8 sites survives the cuts of three refused
       neighbours with each solver.
   * - Y4
     - medium
     - The check that the model admits the first model's TH22R ran on a relaxed rail margin.
     - The first model's TH22R placement is held as assumptions on the build's own template and groups, with
       routing free, at its width and wider.
     - ``solve/admits.py`` and ``tests/test_first_model.py``. The first model's TH22R was solved again at
       16 sites, because at 15 its search reached the limit of that commit's runner. On the built model the
       placement reached the limit of 120 units at 16, 17 and 18 sites and of 600 units at 16, and a development
       run with six CP-SAT workers left it undecided at 16 after 1800 s. The tracks that contact columns and gate
       pads take under M1.b are now the groups ``M1.b.column`` and ``M1.b.pad``. With ``M1.b.column`` dropped the
       placement routes at 16 sites in 63 units. Dropping ``M1.b.pad``, V1.c1, cut, or pin_access with cut, leaves
       it at 120 units. The routing it needs runs other nets' Metal1 within M1.b of a contact column, which the kit
       forbids, so no modelling error is found. The refusal is not proven either. Open, row
       ``plan:review:Y4``. The search's own TH22R, routed at 12 sites in the scaling study, holds in the built
       model (``tests/test_first_model.py``).
   * - Y5
     - high
     - Proofs below a start reran the whole search on every landing.
     - Each proven width keeps a certificate (its cuts with their cores) committed with the start. The rebuild
       re-checks every core with one routing solve and solves the master with every cut once. A certificate
       that no longer holds fails the build and names ``make starts``.
     - ``tests/test_search.py``, sections Certificates and Starts and reports. No built cell has a width below
       its start yet.
   * - Y6
     - high
     - CP-SAT's core under presolve can name an assumption with the opposite sign or leave out a literal that the
       refusal needs. The case ``loop`` at 4 sites, refused under line 0 in slot 0 and no flip, came back as the
       single literal "line 0 not in slot 0", whose cut would remove the one placement that routes.
     - Each CP-SAT core, with the placement's own values, is solved once more under its literals alone. Where
       that is not refused, the whole placement is the cut.
     - ``Loop.confirmed`` in ``solve/search.py``. ``tests/test_search.py`` routes the case after its cuts with
       both solvers.
   * - Y7
     - medium
     - z3's optimiser took about a minute for each master solve of TH22_X1 at 8 sites.
     - z3's master finds the least estimate by bounds asserted under literals on an incremental solver, 2 to 7 s
       a master solve there.
     - ``Z3Model.solve`` in ``solve/search.py``. ``tests/test_search.py``: the lower estimate comes first, in
       both orders of the case.
   * - Y8
     - high
     - With TH22_X1's routed placement held at 8 sites, z3's arithmetic solvers reached an rlimit of 2e9 in
       every set-up tried.
     - z3's routing solves turn the integers into bits once (``lia2pb``, ``lia2card``) and decide them with its
       SAT-based solver. That routed the placement at 1.6e9 and refused one with a flip changed at 1e7.
     - ``Z3BitModel`` in ``solve/search.py`` and the z3 cases of ``tests/test_search.py``. Open as Y1 for
       TH22N_X1, whose first two placements reached the routing limit. On the model built on 24 December the
       TH22_X1 placement was undecided after 131 min of the bit-level solve, and neither leaving the tree's flow
       out, nor levels in order encoding, nor z3's arithmetic solver routed it or CP-SAT's TH22N_X1 placement
       within 4e9 (``doc/model.md``, section Search by placement).
   * - Y9
     - medium
     - z3 keeps its rlimit modulo 2^32 and reads a multiple of 2^32 as no limit. The defaults of 6e9 and a
       retried 8e9 ran at about 1.7e9 and 3.7e9, and a retried limit of exactly 2^32 was unlimited.
     - Every z3 limit must be at least 1 and below 2^32, the retried one included; the defaults are 4e9 for a
       whole-model solve and 1e9 for master and routing solves.
     - ``check_rlimit`` in ``solve/run_solver.py``. ``tests/test_search.py``: 2^32 - 1 taken, 2^32 and 0
       refused, a retry past the wrap refused before the search.
   * - Y10
     - medium
     - The master's width domain stops below the full model's at wide widths (INV_X1 at 7 sites), and a master
       with no solution and no cuts was taken as a proof.
     - A master that has no placement before any cut is confirmed by a solve of the whole model. A group of the
       placement model or the master is not dropped from the full models alone.
     - ``tests/test_search.py``: a master capped at 3 sites routes the case at 4 through the whole model, and a
       drop of Gat.b is refused.
   * - Y11
     - low
     - A loop limit lost its type on the way out of ``solve_cell``, so the bound and proofs were not reported.
     - ``by_placement`` passes the loop's undecided width on with its bound and proofs.
     - ``tests/test_search.py::test_an_undecided_width_keeps_its_bound``.
   * - Y12
     - low
     - A certificate core naming a literal that the model lacks crashed CP-SAT's re-check, and z3 took it as a
       new free variable.
     - The re-check refuses a core literal that is no placement literal of the model.
     - ``tests/test_search.py::test_a_core_of_an_unknown_literal_is_refused``, both solvers.
   * - Y13
     - low
     - An integer wider than 16 bits stops z3's bit-level form with a raw exception.
     - The exception becomes a solve error naming the model. The widest integer of the built models has 12 bits.
     - ``Z3BitModel`` in ``solve/search.py``.

   * - Z1
     - high
     - Re-checking every core on every landing overruns the models line. TH22R at 10 sites holds 70 cuts, about
       700 units of routing solves for one width.
     - A certificate records the SHA-256 digests of its width's full model and of the master and the solver's
       version. ``make starts`` routes every core again before it writes a start; the build compares digests and
       version and solves the master with every cut once. A certificate that names a whole-model solve has that
       solve run again, since the master with its cuts is not refused there.
     - ``held``, ``same_models`` and ``recheck`` in ``solve/search.py``, ``rechecked`` in
       ``solve/start_file.py``. ``tests/test_search.py``: one master solve and no routing, a changed full model or
       master and another solver version refused before any solve, garbled digests refused.
   * - Z2
     - high
     - th24comp_swap changes TH24COMP_X1's network, so its fault build lays the cell out again, and at 17 sites
       every placement tried reached its limit.
     - A fault that exchanges two nets holds the clean start with those nets exchanged, checked as a held
       solution of the patched model.
     - Open until TH24COMP_X1 is built, row ``plan:faults:th24comp_swap``.
   * - Z3
     - medium
     - A missing or broken start sent the build into the loop, whose counts run past CI's limit (TH22N_X1 from
       scratch took 689 s with CP-SAT).
     - The build runs no loop. A missing start, one that no longer holds, a stale certificate or a width that the
       start neither certifies nor lists unproven fails at once and names ``make starts``. Only ``make starts``
       and the scaling study search (``solve_cell --search``), and only they take ``NO_STARTS``. A width that
       ``make starts`` leaves undecided is listed unproven in the start, and ``thresh widths`` wants the row
       ``plan:model:unproven:CELL`` naming it.
     - ``held_widths`` and ``searched`` in ``solve/solve_cell.py``, ``thresh widths``.
       ``tests/test_solve_cell.py``: no start, a broken start, an unlisted width and garbled unproven entries
       fail; an unproven width is held and named; the widest-first order. ``tests/test_widths.py``: the
       unproven row in both solvers' reports, missing, not naming the width and standing alone.
   * - Z4
     - medium
     - A bench goal on the candidate form alone could be met by a form that decides nothing, and a span form
       without the full model's structural limits finds routings that the full model refuses.
     - The candidate form carries the structural limits from the same groups, and its bench counts accepted
       routings, refusals with a full-model core and placements at a limit apart.
     - Open, row ``plan:model:candidate_form``.
   * - Z5
     - medium
     - A cut check that holds the cell's own start passes by construction, since that start was found with the
       cut group in.
     - ``make starts`` searches TH22_X1 and TH22N_X1 with the group ``cut`` dropped and commits
       ``cells/starts/nocut/``. The cut check holds those starts in the model without the cut, compares their
       widths with the build's and fixes each solution into the model with the cut.
     - ``solve/cut_check.py``, ``make cut-check``, ``tests/test_cut_check.py``.
   * - Z6
     - high
     - The candidate form's first draft took the master's slot x. TH22N's first placement at 10 sites routes in
       13 units with its slot, flip and order literals held, and is refused in 0.02 units with the master's slot,
       line and pad x fixed too.
     - The candidate form keeps each slot's x as an integer under the placement's gap distances.
     - Open with the candidate form, row ``plan:model:candidate_form``.
   * - Z7
     - medium
     - The unit tests took 503 s on 8 cores in the CI run of the landed tree, over the 3 min line, because
       pytest ran them one at a time and z3's optimiser spent 136 s on NAND2_X1's full model.
     - pytest runs on every core (pytest-xdist), and z3's cross-check without the bound decides NAND2_X1's full
       model by satisfiability from one site up.
     - ``make unit`` prints the ten slowest tests, and ``.ci/step`` the step's time.
   * - Z8
     - medium
     - Searching widest first is slow where wider cells route worse. Searching the starts of the cut check widest
       first (24 December, one CP-SAT worker, ``search.LIMITS``), TH22N_X1 without the cut had not decided 14
       sites after 28 min, when we stopped it, and TH22_X1 took 17, 7 and 1 min to route 12, 11 and 10 sites and had not decided 9 after
       31 min, when we stopped it. From the bound up, TH22N_X1 routed 10 sites on its first placement in 61 s, and
       TH22_X1 routed 8 on its third in 17 min, its first two placements at the routing limit twice.
     - ``make starts FROM_BOUND=1`` searches from the placement bound up, as the scaling study does; the widest
       first stays the default for a cell without a start. Where the widest does not route, the search goes up
       from the bound and not wider.
     - ``tests/test_start_file.py`` and ``tests/test_solve_cell.py``: both orders and the case where the widest
       is left undecided. The starts in ``cells/starts/nocut/`` were searched from the bound.
   * - Z9
     - high
     - Between its points the 5 x 5 grid read up to 23 % short below 39 fF, INV_X1's stated-load delays 12 %.
     - Kit indices plus a 50 ps slew and 4 and 11 fF loads.
     - ``make interpolation``, ``tests/test_interpolation.py``.
