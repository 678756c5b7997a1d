Layout generator
================

The generator draws every leakmux cell from two sources: the hand-written
schematic ``cells/<cell>.cdl`` and the generator call ``cells/<cell>.py``. It
writes ``build/gds/<cell>.gds`` and ``build/lef/<cell>.lef``. Every dimension
comes from ``tech/sg13g2_rules.toml``, which ``tools/make_rules.py`` writes from
the kit's KLayout rule values and from the template of ``sg13g2_inv_1`` and
``sg13g2_mux2_1``. Run it with::

    leakmux build [CELL ...]

Each cell is built in a process of its own, two at a time by default
(``--jobs``), and the build prints each cell's width, CPU time and peak memory.
The same sources give byte-equal GDS and LEF.

Template and grid
-----------------

Cells are 3.78 um high on the 0.48 um CoreSite, with the kit's rails, taps,
NWell and pSD, so they abut the kit's cells in either flip.

Inside a cell, Metal1 runs on eight rows at the pitch M1.a + M1.b (0.34 um),
counted down from the top edge of the PMOS diffusion. The block's 0.42 um
tracks do not bind inside a cell.

===========================  ==========================================
item                         position
===========================  ==========================================
NMOS diffusion               from y = 0.59 up, at most to 1.44 (NW.d)
PMOS diffusion               from y = 3.18 down, at most to 2.06 (NW.c)
Metal1 rows                  y = 0.80, 1.14, 1.48, 1.82, 2.16, 2.50, 2.84, 3.18
gate-contact band            y = 1.58 to 1.92 (Cnt.e from both rows); row 1.82
GatPoly strap below NMOS     y = 0.455 (Gat.d from the NMOS diffusion)
GatPoly strap above PMOS     y = 3.315 (Gat.d from the PMOS diffusion)
===========================  ==========================================

The columns alternate between diffusion slots and gate slots. Their x positions
are found after routing, by compaction.

Devices
-------

Every device has l = 0.13 um. A device of several fingers is written in the
schematic with its total width and ``ng``, as the kit writes it, or given a
finger count in the call (``"fingers": {"MN5": 2}``). The fingers share
diffusion, source and drain swapped from one finger to the next, and LVS merges
them again. Each finger must be at least 0.30 um wide, and no NMOS may pass NW.d
nor PMOS NW.c.

A diffusion terminal may be contacted at any row inside its diffusion. Where a
narrow device holds no row (a PMOS under 0.49 um), the contact sits as near the
row as the diffusion allows and a short Metal1 riser joins it to the row; that
riser keeps the next row free in its slot.

Placement
---------

Each row is an Euler trail of its diffusion graph, so that series devices share
diffusion. Gates of one net in the two rows share a column where the trails
allow it. The other gates either share columns too, as split columns of two
GatPoly lines cut in the channel, or each take a column of their own. The
placer tries both.

The row orders are paired in the order of a lower bound on the columns they
need. At most ``builds`` placements are built (400 by default), and the
``placements`` best of them (8 by default) are kept, ranked by channel density
and then by width. No list of all pairs is held.

A stick diagram in the call fixes the order instead, one string a row::

    "N": "sb MN0:S VSS MN3:A1 n1 MN4:S mid MN2:sb n0 MN1:A0 VSS MN5:mid X"

The tokens alternate between a diffusion net and ``DEVICE:GATE`` (a finger is
``DEVICE.k``), and ``|`` separates islands. With ``"split": False`` the
unpaired gates of the sticks take columns of their own. The layout follows the
sticks, the sizes come from the schematic, and LVS compares the two.

Routing
-------

The router works in GatPoly and Metal1 only. Its grid has a Metal1 node at
every slot and row and a GatPoly node wherever GatPoly fits: in a gate slot at
any level, in a diffusion slot only where a strap keeps Gat.d from the
diffusion, and on the two strap levels outside the rows. A gate's line is fixed
from the strap level to the first row that passes its diffusion by Gat.c. A
gate contact may sit wherever its Cont keeps Cnt.e, and its pad Gat.d, from
every diffusion within reach (the device of the slot and of the slots on either
side), so a gate can also be contacted in a neighbouring slot through a strap.
Gates tied to a rail are routed to it like any other terminal.

The grid also holds what the drawn shapes need. A contact pad is 0.30 um of
GatPoly, so another net's GatPoly may not use the next level in that slot, and
the net's own GatPoly there must join the pad. Two pads on neighbouring rows of
one slot would leave a 0.04 um notch between them, so only one may sit there. A pin takes a run of three
nodes on one row, and its 0.21 um bar keeps the neighbouring rows free over the
run and one slot beyond each end. Each Metal1 pad takes its M1.c1 endcaps along
its row. A Metal1 piece of one or two nodes is lengthened along its row to M1.d.

The search is exact. The routing model (one Boolean a node and an edge of each
net, the pad, pin and spacing rules as clauses) is built with OR-Tools' model
builder and handed to a SAT solver (CaDiCaL through python-sat) as clauses.
Connectivity is added in two ways: each net sends one unit of flow from its
first terminal to every other one, on edges that it uses, and whenever the
solver returns an assignment in which a net still falls into pieces, a minimum
cut around each piece becomes a new clause. The solver either finds a routing
in which every net is one piece, or proves that none exists on this placement,
or runs out of its conflict budget. Budgets are counts, never seconds:
``probe`` thousand conflicts for each placement (50 by default) and, where no
placement routes, ``work`` thousand (500) for each undecided one in turn. An
undecided search is a failure that names the cell and the nets, never a pass.

The first routing found is rarely the narrowest. The solver then looks, within
``polish`` thousand more conflicts (50), for routings with fewer slot
boundaries where Metal1 of two pieces meets side by side, because each such
boundary pushes the slots apart in compaction. The first routing and the last
few after it are drawn, and the narrowest drawing is kept. Placements and their
widened copies (``widen`` slot pairs added in the middle) are tried narrowest
first, and the first that routes is drawn.

A SAT routing may keep branches that lead to no terminal, so dead ends are
trimmed from each routing before it is drawn.

Every routing passes a grid check (one net a node, every terminal joined,
every edge a grid edge, the pad and pin spacings) before any shape is drawn.
No Metal2 is drawn in a cell.

Compaction and pins
-------------------

The x position of each slot is the least that keeps every spacing of the rule
table (Act.b, Gat.b, Gat.d, Cnt.b, Cnt.e, Cnt.f, M1.b) to every shape in earlier
slots, with Euclidean corner distances. Two pieces of one net that a run joins
count as one shape only where neither reaches past the run, so no notch is
left. Shapes keep half their spacing from the cell side, and PMOS diffusion
keeps pSD.c inside the implant's overhang. The width is rounded up to whole
sites.

Each signal pin gets a Metal1 bar 0.21 um high on its run, stretched along its
row to hold Via1 landings on two Metal2 tracks (x = 0.48 k, away from the cell
sides). Where no bar fits, the slot after the run is opened and the cell is
compacted again.

LEF
---

The LEF has ``SITE CoreSite``, ``SYMMETRY X Y``, the rails as ABUTMENT pins and
every Metal1 shape of a pin's net under its PORT; all other Metal1 is under
OBS. Ports are written in the schematic's order. After a layout change, run
``make views`` to copy the LEF over the committed ``lef/``.

Limits
------

The narrowest routing is searched for by a stand-in, the count of slot
boundaries where Metal1 of two pieces meets side by side, not by the width
itself, so a larger ``polish`` budget can give a narrower cell or not (for
lm_einvn_1, 12 sites with 50 thousand conflicts, 10 with 150 thousand). The
solver cannot prove quickly that more nets must cross a column than it has
rows, so an over-full placement ends undecided rather than proved, whatever its
budget.
The placer's own placements of lm_saff_1 (26 devices) stay undecided. Its call
fixes a stick diagram in which each block sits beside the nets it shares (the
D inverter beside the input pair, the sense stage with its four CLK-gated PMOS
in one island above the foot, the NAND latch as one island whose gate columns
match in both rows, then the output inverters), and even that one needs a
budget of 4 million conflicts, about 305 CPU-s. Latches whose halves sit in
islands of their own, or whose gate columns differ between the rows, stayed
undecided at that budget or were proved unroutable in some twenty arrangements
that were tried, and so did sense stages whose CLK-gated PMOS were split over
two or three islands.

signoff/pending lists each cell whose width, CPU time or memory misses its
budget, and each router case that does not route.
