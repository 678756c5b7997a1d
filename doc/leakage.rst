Standby leakage
===============

Standby leakage is the static power that a cell draws from every source, divided
by VDD. The sources are the two supplies, the drivers that hold each input at a
rail, and, for a disabled three-state output on a shared net, the driver that
holds that net. A cell whose inputs feed only gates draws little through its
pins, but a pass-gate core (as in lm_xor2_1) can leak from one input through
its pass gates into VSS, which no supply current shows. Counting every source
keeps such a cell from looking better than it is.

The figure that is compared with the kit is the worst state over every input
vector, and for lm_saff_1 over every combination of CLK, D and stored state. A
disabled output is measured floating, held at VSS and held at VDD, and the
largest counts. The mean over the states, each state at its largest case, is
reported beside the worst. The kit neighbour of signoff/kit_neighbours.toml is
measured the same way on the netlist that ``signoff extract`` writes for it, and
its figure is scaled by the drive ratio:

    ratio = L_cell / (L_kit * D_cell / D_kit)

D is the drive, the inverse of the rise-delay slope over load between the two
largest loads at the second input slew, of the slowest arc
(``leakmux.liberty.load_slope``). D_cell comes
from the built Liberty of the corner (build/lib) and D_kit from the kit's
Liberty of the same corner. Where two kit cells are named, the one with the
lower scaled figure counts, so the cell meets the stricter neighbour.

The leakage bench
-----------------

The bench is ``src/leakmux/leakage.py``. ``signoff`` runs it at each corner as
the command bench ``leakage`` of signoff/leakmux.toml:

======  ======  =====  =======  ==================================
corner  VDD     temp   models   Liberty for D_cell
======  ======  =====  =======  ==================================
tt      1.20 V  25 C   mos_tt   build/lib/leakmux_tt_1p20V_25C.lib
ss      1.08 V  125 C  mos_ss   build/lib/leakmux_ss_1p08V_125C.lib
======  ======  =====  =======  ==================================

To see every figure of one corner, run::

    signoff sim signoff/leakmux.toml leakage --corner tt

You can also run the bench from a shell in the project root, which puts its runs
in build/leakage/<corner>::

    PYTHONPATH=src build/venv/bin/python -m leakmux.leakage --corner ss

``--cells`` measures only some cells, ``--liberty`` takes the drives of the
cells from another Liberty file, and ``--jobs`` sets how many ngspice processes
run at once (by default, one a core). The bench measures every cell of
``[library] cells`` and each one's kit neighbours, on build/extracted/<cell>.spice.
When ``signoff`` runs it, the cell that ``signoff`` extracts for the bench
(``SIGNOFF_NETLIST``) must equal the one in build/extracted, so a stale
extraction fails the run.

Each cell is one ngspice deck that holds one instance per state, each with its
own VDD and VSS sources and its own source on every input, so the currents of
each state are read apart. A disabled state has three instances, with Z open,
held at VSS and held at VDD. The bench solves the operating point and prints
every source's current, and the power of each source (its voltage times the
current it delivers) is summed. The deck sets ``abstol`` to 1 fA, because the
default of 1 pA is a few per cent of the smaller state currents. Every driven
output must sit within 10 % of a rail, or the run fails.

A flip-flop state is set in two runs. A transient first clocks the stored value
in (D at that value, CLK rising at 1 ns and, for a state with CLK low, falling at
2 ns) and then moves D to the state's level at 3 ns, and every node voltage at
5 ns is read back. These become ``.nodeset`` values for an operating point with
CLK and D at the state's levels, which gives the leakage. The run fails unless
Q and QN are within 10 % of the rails and equal the stored value. sg13g2_dfrbp_1
is set the same way with RESET_B held at VDD. An operating point without the
node sets is not a state. On the extracted lm_saff_1 with CLK and D low at ss it
leaves q_latch at 0.48 V, between the rails, and both Q and QN at 1.04 V, and
draws 12.6 uA.

Every ngspice run has its own folder under ``$SIGNOFF_DIR`` and one thread, and
the runs are spread over the cores. The bench prints a table of every state of
every cell, with the current from VDD and the rest through the pins, then a
summary, then these figures, which the locked specification bounds:

======================  ===================================================
figure                  meaning
======================  ===================================================
<cell>_ratio            the ratio above, for every cell of [library] cells
cells_below_kit         the count of cells whose ratio is below 1.0
======================  ===================================================

Its last line gives the number of ngspice runs and their CPU time. The bench
exits non-zero when a run, a measure, a state check, a netlist, a Liberty or the
neighbour table fails, and names the cell and state. A missing built Liberty
fails after the state tables are printed.

Tests
-----

tests/test_leakage.py covers the bench:

* The worst-state pick is tested on unequal states in both orders, with a
  disabled state whose held-low case is the largest. On the extracted
  sg13g2_einvn_2, the worst state at ss must be A = 0, TE_B = 1 with Z held at
  VSS (1401.8 pA), and at tt the enabled state A = 1 (216.7 pA).
* An operating point of lm_saff_1 without node sets must be refused. The state
  CLK = 0, D = 1, stored 0 at ss (1519.4 pA) is compared with a 3 us transient
  of the same state, whose power is averaged over its last 0.5 us (1536.1 pA).
  That transient uses Gear integration, because the trapezoidal rule rings by
  hundreds of nanoamperes on microsecond steps.
* Every state of lm_xor2_1 at tt is compared with the sum of its devices, each
  simulated alone with every terminal held at its net's logic level. The two
  agree within 0.01 pA, including up to 61 pA that flows through the input
  pins.
* Each ``leakage_power`` state of the built Liberty is compared with the bench's
  own figure of that state, at tt and ss, with a disabled output left floating
  as Liberty's convention has it. Every state must have exactly one group, and
  each figure must be within 10 % of the bench's. Hand-written Liberty text in
  tests/cases/leakage shows that a value doubled or halved, a ``when`` with one
  input inverted, a held-output figure in place of the floating one and a
  ``when`` over the floating Z all fail. The inverted input is caught by the
  coverage rule even for lm_saff_1, whose two stored values leak the same. The
  kit's own Liberty of sg13g2_xor2_1 passes the same comparison (within 2 %).
* Missing or garbled input fails with a message that names it: a missing
  netlist, netlist ports that differ from the pin table, a cell or neighbour
  without a pin table, a garbled neighbour table, a Liberty without the cell, a
  missing built Liberty and a missing or non-finite measure.

Results
-------

The figures below were printed by ``PYTHONPATH=src build/venv/bin/python -m
leakmux.leakage --corner tt`` and ``--corner ss``, the command of the leakage
bench, on the work tree on top of 8e24b81, with the
extracted netlists and the Liberty (build/lib) that ``make library`` and ``make
liberty`` built from it. Leakage is in pA and the slope, the inverse of the drive, in
ns/pF (between the two largest loads at the second input slew).

==========  ======  ==============  =======  ======  =====  ===============  =============  =======  ======  =====  =====
cell        corner  worst state     worst    mean    slope  kit neighbour    worst state    worst    mean    slope  ratio
==========  ======  ==============  =======  ======  =====  ===============  =============  =======  ======  =====  =====
lm_mux2_1   tt      A0 A1 S 1 0 1   123.4    106.4   2.755  sg13g2_mux2_1    0 1 1          210.4    187.1   2.767  0.584
lm_mux2_1   ss      A0 A1 S 1 0 1   687.2    575.7   4.315  sg13g2_mux2_1    0 1 1          1368.8   966.6   4.334  0.500
lm_einvn_1  tt      A TE_B 1 0      161.6    125.8   2.868  sg13g2_einvn_2   1 0            216.7    145.3   2.889  0.740
lm_einvn_1  ss      A TE_B 1 0      1218.4   778.4   4.514  sg13g2_einvn_2   0 1, Z at VSS  1401.8   843.8   4.530  0.866
lm_xor2_1   tt      A B 1 1         131.6    112.5   2.751  sg13g2_xor2_1    1 1            152.2    139.1   5.788  0.411
lm_xor2_1   ss      A B 1 1         864.9    729.6   4.313  sg13g2_xor2_1    1 1            1143.6   788.0   9.067  0.360
lm_saff_1   tt      CLK D Q 1 1 0   389.1    324.6   2.754  sg13g2_dfrbp_1   0 0 1          493.6    454.7   2.776  0.782
lm_saff_1   ss      CLK D Q 1 1 0   1781.1   1556.4  4.315  sg13g2_dfrbp_1   0 0 1          2904.8   2576.5  4.335  0.610
==========  ======  ==============  =======  ======  =====  ===============  =============  =======  ======  =====  =====

The drive of lm_saff_1 is within 0.8 % of sg13g2_dfrbp_1's at both corners, so
the scaling barely moves its kit figure, and its plain worst-state ratio is 0.79
at tt and 0.61 at ss. lm_saff_1 also leaks less than sg13g2_dfrbp_1 in each of
the eight states taken one by one. The closest is CLK high with D and Q low,
369 pA against 389 pA at tt.

The states of sg13g2_dfrbp_1 are CLK, D and the stored Q, with RESET_B at VDD.
Each of the four cells is below its neighbour at both corners (cells_below_kit =
4 at tt and at ss). lm_xor2_1 has the lowest ratio because sg13g2_xor2_1 has half
the drive of sg13g2_inv_1, and lm_einvn_1 the highest, because the enabled state
with A = 1 is set by the off output PMOS that the drive fixes. A corner took 10
ngspice runs and 14 CPU-s.
