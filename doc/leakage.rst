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
largest counts. The kit neighbour of signoff/kit_neighbours.toml is measured the
same way on the netlist that ``signoff extract`` writes for it, and its figure
is scaled by the drive ratio:

    ratio = L_cell / (L_kit * D_cell / D_kit)

The leakage bench that applies this definition is not built yet, and
signoff/pending lists it.

Note that the worst state of sg13g2_einvn_2 at ss is the disabled state with
A = 0 and Z held at VSS (about 1.40 nA in the design review of the plan),
not the enabled state, so it is the held-low case that sets its figure.
