Layout generator
================

The generator draws every leakmux cell from two sources: the hand-written
schematic ``cells/<cell>.cdl`` and the generator call ``cells/<cell>.py``. It
writes ``build/gds/<cell>.gds`` and ``lef/<cell>.lef``. Every dimension comes
from ``tech/sg13g2_rules.toml``, which ``tools/make_rules.py`` writes from the
kit's KLayout rule values and from the template of ``sg13g2_inv_1`` and
``sg13g2_mux2_1``. Run it with::

    leakmux build [CELL ...]

The same sources give byte-equal GDS and LEF.

Template
--------

Cells are 3.78 um high on the 0.48 um CoreSite, with the kit's rails, taps,
NWell and pSD, so they abut the kit's cells in either flip.

===========================  ==========================================
item                         position
===========================  ==========================================
NMOS diffusion               from y = 0.59 up, at most to 1.44 (NW.d)
PMOS diffusion               from y = 3.18 down, at most to 2.06 (NW.c)
Metal1 tracks                y = 0.84, 1.26, 1.68, 2.10, 2.52, 2.94
NMOS diffusion contacts      on the track at 0.84
PMOS diffusion contacts      on the track at 2.94
gate contacts                on the track at 1.68, inside the band 1.58 to 1.92
===========================  ==========================================

Every device is one finger with l = 0.13 um. An NMOS must be 0.40 to 0.85 um
wide and a PMOS 0.39 to 1.12 um, so that a contact fits on its track and the
diffusion keeps NW.c and NW.d. A wider device is written in the schematic as
parallel fingers.

Placement
---------

Each row is an Euler trail of its diffusion graph, so that series devices share
diffusion. Gates of one net in the two rows share a column where the two trails
allow it; a gate that has no partner gets a column of its own. The columns
alternate between diffusion slots and gate slots.

The generator call may fix the two rows as a stick diagram, one string a row::

    "N": "sb MN0:S VSS MN3:A1 n1 MN4:S mid ..."

The tokens alternate between a diffusion net and ``DEVICE:GATE``, and ``|``
separates islands. The layout follows the sticks, the device sizes come from
the schematic, and LVS compares the two. Without sticks the generator tries the
best placements in turn.

Routing
-------

The router works on a grid of slots by the six Metal1 tracks, with one GatPoly
node a slot at the gate-contact track. A gate reaches Metal1 only through a
contact at that track, in its own slot or in a neighbouring slot through a
short GatPoly strap. Such a strap is also how a net crosses another net's
Metal1: the strap passes under it. Diffusion terminals sit on the outer tracks.

Nets are ordered by a topological sort of the vertical constraint graph and
routed by negotiated congestion: a net may take a node that another net holds
at a price that grows each round, until no node is shared. A node that another
net will need (its gate contact or its diffusion contact) costs more from the
start. If no round resolves the sharing, the router tries other net orders and
then lower prices on those nodes, up to a fixed count, and then fails with the
cell name and the nets left. The lower prices matter where one net must cross
another's gate column in Metal1 while that net runs under it in GatPoly. The
generator may then widen the placement by a slot pair at a time, a bounded
number of times. No Metal2 is drawn in a cell.

Compaction and pins
-------------------

The x position of each slot is the least that keeps every spacing of the rule
table (Act.b, Gat.b, Gat.d, Cnt.b, Cnt.f, M1.b) to every shape in earlier
slots, with Euclidean corner distances. Shapes keep half their spacing from the
cell side, and PMOS diffusion keeps pSD.c inside the implant's overhang. The
width is rounded up to whole sites.

Each signal pin then gets a Metal1 bar 0.21 um high on a legal track, touching
its own net, long enough to hold Via1 landings on two Metal2 tracks
(x = 0.48 k, away from the cell sides). Where no track has room, the slots
after the pin are opened and the cell is compacted again.

LEF
---

The LEF has ``SITE CoreSite``, ``SYMMETRY X Y``, the rails as ABUTMENT pins and
every Metal1 shape of a pin's net under its PORT; all other Metal1 is under
OBS. Ports are written in the schematic's order.

Limits
------

The generator draws no diffusion contact except on the outer tracks, and one
contact a terminal. A device may not be wider than one finger allows. A channel
that needs more crossings than its GatPoly straps can give fails to route, and
``signoff/pending`` lists the cases found so far.
