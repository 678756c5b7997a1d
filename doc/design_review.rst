Design review
=============

The plan of leakmux went through one round of design review before any design work began. Three reviewers, who had only the requirements and the plan, each looked for one kind of failure across the whole design: ordinary operation, limits and mode changes, and the time budgets. Each worked concrete cases with the kit's cells, models and tools on this machine. The plan was changed for every finding, and no requirement was eased. The findings and their fixes are described in the document "Design review of the leakmux plan".

The table below is the project's own record of those findings. Each row names the test or the ``signoff`` check that covers it. A row whose test is not built yet says so, and the missing test is listed in signoff/pending until it is built. Figures for lm\_ cells in the findings were estimated from kit cells and stand-in netlists, and are measured again on the first build.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The router cannot complete lm_mux2_1. Only one channel track (y = 1.68) lies between the rows at kit widths, S and S_B form a cycle in the vertical constraint graph, and Metal1 branches that cross Metal1 trunks are shorts that a two-layer model misses.
     - high
     - As built (see the document "Layout generator"): the router works on all six legal tracks, with diffusion contacts on the outer two, and GatPoly straps at the gate-contact track are the crossing layer. Nets are ordered by a topological sort of the constraint graph and routed by negotiated congestion, so a net never shares a node. The placement may widen by slot pairs a bounded number of times, and cells hold no Metal2.
     - tests/test_route.py (the mux2 select crossing, a cross-coupled pair, an overfull channel that must fail). ``signoff`` drc and lvs on lm_mux2_1 and lm_einvn_1 in CI. The router case on the real mux4_1 net list, and drc and lvs of the other cells, are not built yet; on signoff/pending.
   * - 2
     - The tracks at y = 0.42 and 3.36 are 0.12 um from the 0.44 um rails, which breaks M1.b (0.18 um) and M1.e (0.22 um). Only six tracks are legal (y = 0.84 to 2.94), and gate contacts fit only between y = 1.58 and 1.92 (Cnt.e).
     - medium
     - Legal tracks and the gate-contact band are computed from the rule table, and no access point is placed on a rail track.
     - tests/test_rules.py (six legal tracks, the gate-contact band). tests/test_route.py (a trunk at y = 0.42 is refused).
   * - 3
     - The stock synthesis step of the flow stops on the shared outputs, because its final ``check -assert`` refuses two three-state drivers on out_p.
     - high
     - The block has its own Yosys script, and its netlist enters the flow through SYNTH_NETLIST_FILES. The script fails on any other net with more than one driver, and the lm\_ cells are dont_touch.
     - block/prbs7/synth.tcl fails on any other net with two drivers and on a driver of out_p or out_n that is no three-state lm_ output; tests/test_block.py runs it on the RTL and on four bad RTLs, and checks the synthesised and the routed netlist with src/leakmux/block.py, where a netlist with an ordinary cell on out_p fails. The block flow runs in CI (make block). Each output has one lm_einvn_1 until the X2 drivers exist, a listed miss on signoff/pending.
   * - 4
     - The output path (register, lm_mux4_1, polarity logic, lm_ebufn into 50 fF) takes 1.27 to 1.40 ns at ss, longer than the 1 ns clock, and the ss corner was not timed before the ngspice runs.
     - high
     - A retiming lm_saff_1 is placed before the output drivers. Each corner has a locked clock (1.0 ns at tt, 1.6 ns at ss), an OpenSTA bench times the routed block with parasitics, and lm_saff_1 has a budget of 0.3 ns for clock-to-Q plus setup at ss.
     - The block_timing bench (worst setup and hold slack not negative at tt and ss, on the routed netlist with OpenROAD's SPEF) and the prbs7 bench at both corners, both in the sign-off. The flip-flop's budget of 0.3 ns is missed (0.557 ns at ss in the built Liberty), a row on signoff/pending; the block still meets its clocks.
   * - 5
     - A floating disabled output picks the wrong worst state at 125 C. sg13g2_einvn_2 with TE_B = 1 and A = 0 draws 1.40 nA with Z held low and 0.32 nA with Z floating.
     - medium
     - Each disabled vector is measured with Z floating, held at VSS and held at VDD, and the largest counts. The kit neighbour is measured the same way, and Liberty keeps the floating convention.
     - tests/test_leakage.py (the worst-state pick on unequal inputs in both orders; on the extracted sg13g2_einvn_2 the disabled A = 0 state with Z held at VSS is the worst at ss, 1.40 nA, and the enabled A = 1 state at tt). The leakage bench at both corners.
   * - 6
     - Flip-flop states are undefined. An unforced operating point of the output latch settles near 0.6 V and draws 26 uA, a toggle flop starts at X in Icarus, and a current read 40 ns after a transient is 2 to 7 times the settled value.
     - medium
     - The pattern flop is cleared by load through an lm_mux2. Leakage states are set by a transient and then solved as an operating point with .nodeset, and the run fails unless Q and QN sit at the intended rails.
     - tests/test_leakage.py (an unforced operating point of lm_saff_1 is refused; one state at ss agrees with a 3 us transient within 5 %). tests/test_block_function.py (the 1010 phase after loads following odd and even clock counts, on the routed netlist).
   * - 7
     - A longer PMOS raises leakage at ss. At 125 C about 100 pA per um flows to the NWell at any length, so L = 0.18 um costs 17 % more at equal drive.
     - medium
     - The lever table covers both corners, output stages keep PMOS at 0.13 um, and the cells of the specification are planned without the einvn pair.
     - The leakage bench at both corners (doc/leakage.rst gives the figures).
   * - 8
     - Drive read from the kit's cell names is wrong. sg13g2_einvn_2 and sg13g2_ebufn_2 have the drive of sg13g2_inv_1 (2.89 against 2.76 ns/pF), and sg13g2_xor2_1 has half of it, so a kit figure halved for an X1 cell would set a target that cannot be met.
     - medium
     - Drive is defined as the measured load slope, each cell is tied to a kit inverter within 10 %, and the kit figure is scaled by the measured drive ratio from the locked neighbour table.
     - tests/test_drive.py on every built cell, with unequal values in both orders and just past 10 % each way. lm_saff_1 misses it (11.7 % strong at tt), a listed miss on signoff/pending.
   * - 9
     - Characterisation overruns its budget. The planned grid needs about 3,350 transients a corner, 33 minutes on 2 cores with one process per point.
     - high
     - Delay tables are 5 by 5 and constraint tables 3 by 3 with an 8-step bisection. One ngspice process runs a whole table with alterparam, at a 20 ps maximum step.
     - The run count and CPU time that the characteriser prints: 1,184 runs, 937 CPU-s and 472 s for both corners on two cores (doc/characterisation.rst). Delay tables are now 6 by 6 and each point has its own window (review of the characteriser, row 12).
   * - 10
     - The block ngspice runs overrun. A 474-transistor stand-in costs 4.2 CPU-s per simulated ns at a 5 ps step, so every seed over 137 clocks at two corners does not fit in 8 minutes.
     - high
     - tests/cases holds three seeds, each run in parallel at a 50 ps maximum step, which is compared once with a 5 ps run. Icarus covers all 127 seeds.
     - The CPU time that the prbs7 bench prints (three seeds: about 243 CPU-s at tt and 322 CPU-s at ss, pruned of decap devices and with KLU), and benches/prbs7/step_compare.py, whose 5 ps run on seed 0000001 gave the same bits as the 50 ps run at both corners (largest crossing shift 13.4 ps at tt, 9.5 ps at ss; doc/prbs7.rst).
   * - 11
     - Verilog delays taken from the tt tables fall below the range of the ss tables (sg13g2_mux2_1 A0 to X rise is 78 ps at tt, and the ss minimum is 121 ps), which the liberty check refuses.
     - medium
     - Each specify value is chosen inside the overlap of every corner's range by a chooser function with its own tests.
     - tests/test_views.py (unequal ranges in both orders, disjoint ranges fail) and the ``signoff`` liberty check at both corners.
   * - 12
     - The platform's make_tracks.tcl places Metal2 on a 0.42 um pitch, so pins and Metal2 drawn at x = 0.48 k miss the router's tracks in six of seven placements.
     - medium
     - The block has its own track script (Metal2 at x = 0.48 k, Metal1 at y = 0.42 k). Cells hold no Metal2, and each pin has a Via1 landing on two Metal2 tracks.
     - tests/test_generator.py (every pin bar holds two Via1 landings on Metal2 tracks). The block's own track script (block/prbs7/tracks.tcl); the block routes with zero violations, and the ``signoff`` routed check passes its DRC and LVS.
   * - 13
     - ngspice exits 0 when a measure fails. Three of four measures failed at the largest slew and load of sg13g2_mux2_1 in a 5 ns window.
     - medium
     - The characteriser reads every measure and fails on a missing or non-finite value, and the window is sized from the largest slew and load.
     - tests/test_char.py (a window too short for the largest slew and load fails, and so does one that ends before the output settles).

Cases from a second review
--------------------------

A second review read the plan and the specification and simulated nothing. Both
cases hold for the plan. The leakage bench of case 1 is built. The block of
case 2 is built with the cells that exist, and the part that needs the X2
drivers stands on signoff/pending.

.. list-table:: Cases from a second review
   :header-rows: 1
   :widths: 4 32 32 32

   * - #
     - Failing case
     - Proposed fix
     - Result
   * - 1
     - Leakage supplied through input pins is missing from the leakage ratio. A pass-gate core (the planned lm_xor2_1) leaks from an input pin through the pass gates into VSS, and no supply current shows it.
     - Standby leakage is defined as the total static power of all sources (supplies, inputs and held outputs) divided by VDD.
     - Built. The leakage bench counts the power of every source over VDD (src/leakmux/leakage.py, the document "Standby leakage"); on lm_xor2_1 at ss up to 208 pA of the 865 pA worst state flows through the input pins. tests/test_leakage.py checks each state of lm_xor2_1 against the sum of its devices simulated alone, pins included.
   * - 2
     - No block check covers the out_n data, strong = 1, or modes 1 and 3. The planned block checks could pass with the X2 driver of out_n fed inverted data.
     - Icarus runs all four modes with strong at 0 and at 1, compares out_p and out_n with the model, and checks the enable pin of all four drivers. The level of mode 3 is stated.
     - tests/test_block_function.py runs the routed netlist in all four modes with strong at 0 and 1 and compares out_p and out_n with the model. The X2 drivers and their enable pins do not exist yet, so that part stays on signoff/pending (library:check:block_function).

Review of the generator as built
--------------------------------

After the first two cells passed ``signoff``, the generator was read against the
plan, apart from the work that built it, and concrete cases were run: both cells
abutted with all 84 kit cells in every flip (KLayout DRC, no errors), their pins
routed by OpenROAD (no violations), the drive of lm_mux2_1 on its extracted
netlist (2.84 against 2.77 ns/pF of sg13g2_inv_1 at tt), and small schematics
built to break the generator. Each finding below came with its failing case.

.. list-table:: Findings on the generator
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Compaction let a diffusion slot with nothing to space fall left of the slot before it, and a wider device's diffusion was drawn from there, under its neighbours' gates. lm_mux2_1 with MN4 at 0.80 um built without error and failed LVS (MN0 and MN3 wider than drawn), Gat.c and Gat.f.
     - high
     - Slots keep their order in compaction, and each device's diffusion stops at its neighbours' gates.
     - tests/test_generator.py (tests/cases/generator/lm_widestep_1.cdl: every gate sits on exactly its own width; slot order).
   * - 2
     - A stick diagram may rewire a cell: its gate and diffusion nets replace the schematic's without a check, and only LVS sees it.
     - medium
     - None. The sticks are the layout's own source and the schematic is written apart from it, so that LVS compares two independent descriptions; the generator checks only that every device is placed once.
     - ``signoff`` lvs, and the fault mux2_select_swap, which LVS must catch.
   * - 3
     - A device width off the 5 nm grid (w = 0.7425 um) gave off-grid Activ, which DRC refused.
     - medium
     - Sizes off the grid are refused with the device named.
     - tests/test_generator.py (test_width_off_the_grid_is_refused).
   * - 4
     - A schematic without a ``*.PININFO`` line made its output an INPUT in the LEF.
     - medium
     - Every signal port must have a direction in ``*.PININFO``.
     - tests/test_generator.py (test_port_without_direction_is_refused).
   * - 5
     - Sizes written in metres (w = 4e-7) were read as micrometres and refused with a misleading message.
     - low
     - A size without a unit is read in metres, as SPICE reads it.
     - tests/test_generator.py (test_sizes_in_metres_read_as_um).
   * - 6
     - The LEF held rectangles with x0 greater than x1, a side effect of finding 1.
     - low
     - The LEF writer orders every rectangle's corners.
     - tests/test_generator.py (test_lef_rectangles_are_ordered).
   * - 7
     - Placing the pin bars opened the slots after a pin, which moved the output contact of lm_mux2_1 and about doubled the output drain area (output PMOS drain area 0.80 um2 against 0.38 um2 in sg13g2_inv_1 in the netlist from signoff extract at the time of the review, 0.74 um2 in the current build).
     - low
     - Fixed by the revised generator: pins sit on runs that the router reserves, so no slot is opened after a pin, and the output of lm_mux2_1 is one island end again.
     - The netlist that ``signoff extract`` writes for lm_mux2_1 in the run that built the current layout: output PMOS drain area 0.381 um2, NMOS 0.252 um2.
   * - 8
     - The built generator departs from the plan: it widens by slot pairs (the width is then rounded to sites), has no fingers option, routes over the rows, and the ``signoff`` pex check extracts no wire resistance, so the one-contact terminals are never measured for resistance.
     - low
     - The departures are written in the document "Layout generator".
     - Not covered by a measurement yet.

Review of the revised generator
-------------------------------

The Generator section of the plan was rewritten after the next cells were tried
on the first generator, and one reviewer worked concrete cases against the
revised plan before it was built (the document "Design review of the leakmux
plan", rows 14 to 18). The table below is the project's record of those
findings and of the test or run that covers each in the generator as built.

.. list-table:: Findings on the revised generator
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Rows at y = 0.52 + 0.34 k miss the gate-contact band, so the kit's output sizes (NMOS 0.74 um, PMOS 1.12 um) get no gate contact.
     - high
     - The rows are counted down from the top edge of the PMOS diffusion at the pitch M1.a + M1.b, which gives eight rows from 0.80 to 3.18 with 1.82 inside the band. The generator refuses a rule table that leaves no row in the band.
     - tests/test_rules.py (the rows and the band from the rule table). tests/test_generator.py (a gate contact at 1.82 on an NMOS 0.74 / PMOS 1.12 column, none at 1.48 or 2.16).
   * - 15
     - A split gate column at the kit's output sizes leaves 0.73 um of channel, less than two contact pads need, so the three-state output stacks would need twice the columns.
     - high
     - GatPoly straps run below the NMOS row and above the PMOS row, and a gate may be contacted in a neighbouring slot through a strap.
     - tests/test_route_cases.py (the einvn output stack at the kit's sizes, with two fingers each way, as a router case). ``signoff`` drc and lvs of lm_einvn_1.
   * - 16
     - A 0.21 um pin bar on a 0.34 um row pitch is 0.155 um from a wire on the next row.
     - medium
     - A pin run keeps both neighbouring rows free over its length and one slot beyond each end, and the grid check refuses any other net there.
     - tests/test_generator.py (every pin bar keeps M1.b from every other net's Metal1, and a bar 0.155 um from a wire is flagged). tests/test_route.py (a net beside a pin run fails the grid check). ``signoff`` drc of every cell.
   * - 17
     - A gate contact on a low row checked only against its own column lands 0.055 um from a wider neighbour's diffusion on shared diffusion.
     - medium
     - A gate contact is allowed only where it keeps Cnt.e, and its pad Gat.d, from the diffusion of every device within two slots, and compaction keeps Cnt.e and Gat.d from every Activ shape.
     - tests/test_generator.py (a 0.39 um NMOS beside a 0.74 um one on shared diffusion). ``signoff`` lvs of every cell.
   * - 18
     - The M1.c1 endcap does not fit a 0.34 um row pitch across the rows, so a router that treats rows and slots as free returns layouts that DRC refuses.
     - medium
     - Every Metal1 pad takes its endcaps along its row, where compaction spaces them; an offset diffusion contact keeps the next row free in its slot.
     - tests/test_generator.py (every Cont has M1.c1 on two opposite sides in the built cells). ``signoff`` drc of every cell.

Findings while building it
--------------------------

These faults were found in DRC runs of the first builds on the new grid and are
fixed in the generator as built.

.. list-table:: Findings while building the revised generator
   :header-rows: 1
   :widths: 4 40 30 26

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 1
     - A gate contact was placed on a row in a gate slot without a gate, where the island's diffusion runs through (Cnt.j, Gat.f and Act.c in lm_einvn_1).
     - GatPoly in a gate slot without a gate keeps Gat.d from the diffusion that runs through it.
     - ``signoff`` drc of lm_einvn_1, whose stick diagram has such slots.
   * - 2
     - A strap of normal width left a contact's pad-high neighbour and met a gate line 0.13 um away, a Gat.b notch (lm_mux2_1).
     - Compaction keeps Gat.b between two pieces of one net where both reach past the run that joins them.
     - tests/test_generator.py (no notch under Gat.b in any net's GatPoly of the built cells).
   * - 3
     - A pad and its own net's strap on the next level left a 0.125 um notch (lm_mux2_1).
     - Next to its own pad a net may turn only away from the pad's strap, and the two merge at the pad's width where the diffusion leaves room; the model and the grid check both hold this.
     - tests/test_generator.py (the notch test above). tests/test_route.py (grid check).
   * - 4
     - A Metal1 piece of one contact pad broke M1.d (0.09 um2).
     - A piece of one or two nodes is lengthened along its row to M1.d.
     - ``signoff`` drc of lm_mux2_1.

Review of the revised generator as built
----------------------------------------

Once both cells passed ``signoff`` on the revised generator, a reviewer who had
no part in it built small cells of its own (inverters, nand and nor gates, rail
ties, fingers, narrow devices beside wide ones, split columns) through the
generator and ``signoff``, and planted routings into the grid check. Each
finding came with its failing case; the cases are kept in tests/cases/generator.

.. list-table:: Findings on the revised generator as built
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An offset diffusion pad (0.26 um wide) under a riser to the next row, where the net then ran along that row, left a 0.13 um Metal1 notch that the grid check passed (a nand2 with a parallel PMOS pair, M1.b).
     - high
     - An offset pad takes its endcaps along the riser, moved at least M1.c1 off its row, so it is no wider than the riser. Where it cannot move that far, the net may not run along the row beside it, in the model and in the grid check.
     - tests/test_generator_review.py (lm_notch_1 has no Metal1 notch). tests/test_route.py (a run beside an offset pad fails the grid check).
   * - 2
     - The M1.d lengthening drew a Metal1 bar of half-length 0.2825 um, off the 5 nm grid (metal1_drw_Offgrid, and a LEF rounded away from the GDS).
     - high
     - The half-length is snapped up to the grid.
     - tests/test_generator_review.py (a lone Metal1 node is lengthened to M1.d on the grid; every drawn shape of the review cases is on the grid).
   * - 3
     - The grid check accepted a diffusion contact that no terminal of the net offers, and read pin spacing from a list that the router hands over rather than from the pin run.
     - medium
     - The check compares each contact with its net's terminals, each gate contact with the net's own nodes, and works the pin's neighbours out from the run.
     - tests/test_route.py (a contact not offered, a gate contact off the net's nodes).
   * - 4
     - An inverter at the kit's sizes did not build without a call: three slots cannot hold two pin runs, and the generator did not widen by itself.
     - medium
     - One slot pair of widening by default, and the failure message says how far it widened.
     - tests/test_generator_review.py (lm_inverter_1 builds without a call).
   * - 5
     - The router and generator tests did not run against the rebuilt code.
     - medium
     - Rewritten for the new grid.
     - tests/test_route.py, tests/test_generator.py, tests/test_route_cases.py.
   * - 6
     - The call's values were not checked: a count given as text crashed the build, and a negative widening gave "no placement".
     - low
     - Each key has a type and, for counts, a least value, and a wrong one is refused with the key named.
     - tests/test_generator_review.py (text, switch, negative and old-key cases).
   * - 7
     - A stick diagram that contradicts the schematic is drawn without complaint, and sticks that name a device drawn as fingers got "which the schematic lacks".
     - low
     - Not changed for the first: the sticks are the layout's own source and LVS compares them with the schematic, as the earlier review decided. The message for a fingered device now names its fingers.
     - ``signoff`` lvs, and the fault mux2_select_swap. tests/test_generator_review.py (the fingers message).

Review of the SAT router
------------------------

The exact search was rebuilt as a SAT search with connectivity by flow and
minimum cuts, and negotiation was removed from the generator. A reviewer who
had no part in the change read it against the plan and worked cases with
scripts of their own: random cells of two to six devices routed by the old
CP-SAT tree model and by the new search (243 placements gave the same answer,
and every routing the new search returned passed the grid check), the three
library cells built twice on two cores, and the descent's routings drawn one by
one. The pieces that held are the cut clauses, the flow through diffusions and
pins, the translation of the model into clauses and the determinism of the
build (byte-equal GDS and LEF).

While building lm_xor2_1 and the cases on the new search, three more faults
were found, one by the generator tests and two while the router cases were
tuned. They are recorded here as rows 4 to 6.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An inverter with NMOS 0.80 um and PMOS 1.12 um, whose two gate lines end on one GatPoly node, was reported as proved unroutable on its 5-slot placement, which the old model routes. The node was listed twice among the net's hubs, and the flow from the first to the second gave an empty clause.
     - high
     - A gate node is listed once among the hubs of its net.
     - tests/test_generator_review.py (lm_shared_gate_1 routes on its widened placement and builds).
   * - 2
     - The 30 CPU-s budget a cell is missed: lm_mux2_1 took 30.8 and 34.2 CPU-s and lm_einvn_1 47.1 and 49.0 CPU-s in two builds on two cores, because a conflict count bounds the search but not the drawing of each kept routing. Memory (under 150 MB) and the 2-minute library budget were met.
     - medium
     - Not met. The rows library:budget:lm_mux2_1 and library:budget:lm_einvn_1 stay in signoff/pending with the figures of the last build.
     - The CPU time that ``leakmux build`` prints for each cell.
   * - 3
     - The descent counts a slot boundary as pushed apart only where two nets, or two unjoined pieces of one net, meet side by side; compaction also spaces one net's risers, rail straps and offset pads beside a run. On lm_mux2_1 the descent's 13 routings drew between 5.28 and 7.20 um, the last two reached a count of 0 at 5.76 and 6.24 um, and the narrowest was kept only because it was among the last five.
     - low
     - The count stays a stand-in, but twelve routings are now drawn, the first and the last eleven of the descent, so that a narrower one found on the way is not dropped. doc/generator.rst names the limit.
     - The width that ``leakmux build`` prints; tests/test_generator.py compares each cell's LEF area with its kit neighbour (listed misses).
   * - 4
     - A lm_narrow_1 routing from the first SAT search used the output net's GatPoly as a crossing with three gate contacts on neighbouring rows of one slot; the pads, 0.30 um high on the 0.34 um pitch, left a 0.04 um notch between them, which the grid check passed.
     - high
     - No two gate contacts may sit on neighbouring rows of one slot, whatever their nets, in the model and in the grid check.
     - tests/test_generator.py (no notch in any net's GatPoly, lm_narrow_1 among the cells).
   * - 5
     - The same call routed differently from one run to the next: on the 15-slot placement of lm_ebufn_case the search took 33, 66 or 102 thousand conflicts for hash seeds 1 to 3, and two runs of lm_mux2x2_case drew 16 and 14 sites. The model took each edge's two ends from a frozenset in hash order, so the order of its implications followed the hash seed.
     - medium
     - The two ends are sorted.
     - tests/test_sat.py (the clauses are the same under hash seeds 1, 2 and 3; each fault was put back alone and the test failed).
   * - 6
     - The flow clauses were written in the order of a set of nodes, with the same effect as row 5.
     - medium
     - The nodes are taken in a fixed order.
     - tests/test_sat.py, as row 5.

Review of the characteriser
---------------------------

A helper with no part in the characteriser (leakmux.char) read its code against
the architecture and doc/characterisation.rst, and ran its own decks and the
characteriser on single cells at ss and at the largest slew and load. It did not
read the Verilog writer or the leakage bench, and ran few cases at tt. Rows 7 to
13 are its findings. Rows 14 to 18 were found while its tests were written, each
by a case that failed before the fix.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 7
     - The disable arc timed the pull, not the driver. A pull of (load + 10 fF) / 0.5 ns overpowers an output stage that is still on, so with TE_B held low the output still moved a tenth of the swing 52.7 to 69.7 ps after the pull came on at 23.4 to 300 fF, as long as the tabulated disable delays (52 to 55 ps).
     - high
     - The output is held by a source at the rail opposite its driven level, so the enabled driver pushes a steady current into it. The disable delay runs from the 50 % point of TE_B to that current falling to a tenth, and the transition is its fall from 80 % to 20 %. A driver that pushes under 1 uA fails the run.
     - doc/characterisation.rst; the disable tables of lm_einvn_1 rise with the TE_B slew (55 to 376 ps at ss).
   * - 8
     - Input capacitance was taken in the state with the least charge: lm_xor2_1's A gave 4.14 fF at ss, where a fall with B = 1 draws 11.45 fF; lm_einvn_1's A 5.58 against 7.58 fF enabled; lm_mux2_1's S and A0 18 % low.
     - high
     - Rise and fall capacitance are the largest over the pin's passive state and every side state of its arcs. The passive state still gives the pin's internal energy.
     - The sign-off's arcs check (charge over swing in ngspice over several states); tests/test_crosscheck.py (lm_einvn_1's Z with the driver off).
   * - 9
     - The low pulse width was searched for storing 1 only. At ss, storing 0 at the tabulated low width pushed clock-to-Q out by 20 to 47 %; the true limit for a 0 was 46 to 49 ps longer.
     - medium
     - Each pulse width is searched for storing 1 and for storing 0, and the larger counts.
     - The sign-off's arcs check at one grid point of each width table.
   * - 10
     - A ``when`` was written from the first state alone when the states of one sense share no level: lm_mux4_1's S0 would get ``!A0&!A1&!A2&A3&S1``, one of its eight states.
     - medium
     - Where the shared levels do not single out the states of a sense, each state gets an arc of its own.
     - tests/test_char.py (arcs of the built cells); lm_mux4_1 is not built yet.
   * - 11
     - The characterisation budget will not hold for eleven cells: the four built cells take 782 CPU-s for both corners, and lm_mux4_1 alone, with a table for each side state, would take about 660 CPU-s more, about 1,750 CPU-s in all against 1,200.
     - high
     - Not met yet for the whole library; the row library:budget:ci_characterise stays in signoff/pending. The four built cells are within the line.
     - The run count and CPU time that the characteriser prints for each cell and corner.
   * - 12
     - The index grids were too coarse between points: at ss, the Liberty was 5 to 12 % optimistic at 0.7 ns and 8 fF (lm_xor2_1 B to X: 324.5 against 369.9 ps), and the interpolated hold at 0.0966 ns was 6.8 % short.
     - medium
     - The delay tables are 6 by 6 (0.6408 ns and 7.8 fF added), and the constraint and width tables take 0.0186, 0.0966 and 0.6408 ns.
     - The sign-off's arcs check at grid points; the between-point error is not checked by any test yet.
   * - 13
     - Clock to Q was taken with the other output open: with QN as heavily loaded as Q, clock to Q falling at 0.3 pF was 10.9 % slower at ss.
     - low
     - Not changed. With 6.5 fF on the other output, the sign-off's arcs check refused the table (clock to Q falling slew at 1 fF, 31.2 ps against 28.7 ps in its own run, which leaves the other output open), so the Liberty keeps the sign-off's convention. doc/characterisation.rst tells the user that a loaded QN slows Q.
     - doc/characterisation.rst; the sign-off's arcs check.
   * - 14
     - The function parser bound & tighter than ^, where OpenSTA and Yosys read ``A^B&C`` as ``(A^B)&C``.
     - low
     - ^ binds tighter than &.
     - tests/test_char.py (test_expression_xor_binds_tighter_than_and).
   * - 15
     - A three_state entry for a pin that is no output was accepted, and the enable was dropped.
     - low
     - It is refused, naming the pin.
     - tests/test_char.py (test_three_state_for_a_non_output_fails).
   * - 16
     - A pulse cut to a triangle was not ordered against the point before it, so the PWL times could go back.
     - low
     - The cut pair is checked like a plain ramp.
     - tests/test_char.py (test_pwl_overlapping_pair_into_the_one_before_fails).
   * - 17
     - A window too short for the output to settle gave figures without an error: Z 6.5 % short of VDD at 0.3 pF and a negative energy.
     - medium
     - Each edge's window must end with the output within 2 % of its rail, or the run fails.
     - tests/test_char.py (test_window_ending_before_the_output_settles_fails, test_window_too_short_for_the_largest_load_fails).
   * - 18
     - The energy took out as leakage the settling current at the end of its window (82.5 nA against 0.1 nA at 0.3 pF), so an energy moved 5 % when the window grew; in the flip-flop the stretch after CLK fell drew 24 uA, and the rise plus fall energy at 0.3 pF came out at -274 fJ against 63 fJ.
     - medium
     - The leakage current is the supply's mean over a quiet stretch before the measured edges: the start of the run, or the end of the flip-flop's long preset pulse.
     - tests/test_char.py (test_energy_holds_when_the_window_grows); the sign-off's arcs check of the flip-flop's energy at 0.3 pF.

Review of the PRBS7 block
-------------------------

A helper with no part in the block read its RTL, scripts, flow configuration,
benches and tests against the architecture, and ran OpenSTA, Yosys, Icarus and
scripts of its own on the routed block. It ran no ngspice block run, no flow
run and no sign-off run, and did not check antennas, density or the cells'
Liberty beyond a comparison with stored waveforms.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The timing bench could not fail on a clock pulse width violation: with lm_saff_1's low-pulse table raised to 0.53 to 1.04 ns in the tt Liberty, it still printed the same setup and hold slacks, while OpenSTA reported all nine flip-flops violated (0.556 ns required, 0.497 ns actual).
     - medium
     - The bench fails on any pulse width, slew or capacitance violator that OpenSTA reports, and prints the least pulse width slack.
     - tests/test_block_timing.py (a low pulse of 0.6 ns against the 0.5 ns low phase fails; the real tables pass).
   * - 20
     - The hold slack comes from the SDC's earliest input arrival of 0.2 of the period: it reads 0.080, 0.120 and 0.160 ns at clocks of 1.0, 1.2 and 1.4 ns, and with no input delay it is -0.120 ns at tt and -0.206 ns at ss.
     - low
     - Not changed in the SDC. doc/prbs7.rst states the hold that the inputs need, which a flip-flop of the library on the same clock meets.
     - doc/prbs7.rst.
   * - 21
     - The prbs7 bench did not read out_n: a waveform with out_n stuck at 0.6 V, or equal to out_p, gave no mismatch.
     - low
     - out_n is compared with the complement of the model at the same samples.
     - tests/test_prbs7_bench.py (test_judge_reads_out_n).


Review of the flip-flop repair
------------------------------

lm_saff_1 was rebuilt with a latch on inner nodes and output inverters. Two
helpers, each with no part in the circuit under review, simulated its schematic
at tt and ss with the kit's models, the schematic bench, the pulse bench and
decks of their own: the first the symmetric latch on inner nodes, the second
the NAND latch that was built. Neither simulated the extracted layout. Row 22 is
the fault that the repair mends, and row 25 a fault of the tables' accuracy
found after it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - lm_saff_1 lost its new state in 35 of 36 cases at the Liberty's least high pulse with 0.3 pF on Q, QN or both, at tt and ss, because its output drivers conducted only while CLK was high.
     - high
     - The sense stage sets a NAND latch on inner nodes, and inverters drive Q and QN from it.
     - The saff_pulse bench (rows saff_pulse_stored, saff_pulse_delay, saff_pulse_transition); tests/test_pulse.py runs the old schematic, which loses the state, and the new one, which keeps it.
   * - 23
     - At the least high pulse found with Q alone within 10 % at 6.5 fF, the outputs ran up to 5.7 % (79 ps) late at 0.3 pF and up to 10 % late at 6.5 fF on the symmetric latch at ss, against tables held to 5 %.
     - medium
     - A high or low pulse passes only when both Q and QN are within 4 % of their delays after a long pulse.
     - tests/test_char.py (each output just inside and just past 4 %); the pulse bench's delay_error_pct against a 3 ns pulse at 0.3 pF.
   * - 24
     - With that rule at 6.5 fF alone, the NAND latch's Q fell 13 to 15 % late at 23.4 and 64.8 fF at ss (slew 0.0186 ns), because reset_bar precharges before q_latch has fallen and qn_latch stalls near 1.0 V.
     - medium
     - A high pulse is judged on four instances in one run, with 6.5 fF on both outputs, 23.4 fF and 64.8 fF on them in both orders, and 64.8 fF on both.
     - The pulse bench runs every load of the delay index on both outputs (largest delay difference 4.1 % at tt and 4.0 % at ss on the built cell).
   * - 25
     - Tables missed re-simulation: the largest step followed the window, so lm_mux2_1's S to X transition at 2.5074 ns and 1 fF was 2.1 ps over a 2 ps run; lm_saff_1 after a stopped clock was 12.5 % over its tables.
     - low
     - The largest step follows the output edge and the input ramp. Two PMOS on CLK precharge lm_saff_1's inner nodes.
     - char_step row (0.07 ps); tests/test_char.py (a whole table against quarter steps); saff_history row.

Review of the precharged sense stage
------------------------------------

The precharge of left and right, in a first form with MP5 and MP6 tied to VDD
and a 1.70 um foot, was reviewed before it was drawn by a helper with no part in
it, on the schematic at tt and ss with the schematic bench, the project's
characteriser and history bench, and decks of its own (the block's clock, D
toggled while CLK is held, a 10 us stop with CLK high, slow CLK falls, kickback
onto D). It found one fault, row 26. Its second point, that the proposed
circuit had no layout yet, is answered by the build. The built form, which
mends row 26, was not reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - With MP5 and MP6 tied to VDD and a 1.70 um foot, the state CLK = 1, D = 0, Q = 0 leaked 412 pA at tt on the schematic, 1.06 times the 389 pA of the extracted sg13g2_dfrbp_1 in that state.
     - low
     - MP5 and MP6 take their sources from set_bar and reset_bar, so only one has the supply across it while CLK is high, and the foot stays 1.20 um.
     - The schematic bench's standby table prints each state beside dfrbp_1's (382 against 405 pA at tt); no check fails on one state, and the leakage bench judges the worst state.
