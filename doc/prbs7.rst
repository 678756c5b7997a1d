PRBS7 block
===========

The PRBS7 block proves the library in a placed and routed design. It drives a
pseudo-random pattern of the polynomial x^7 + x^3 + 1, its complement, a clock
pattern or a static level onto two shared three-state outputs. Every register is
an lm_saff_1, every multiplexer an lm_mux2_1, the feedback an lm_xor2_1 and each
output driver an lm_einvn_1. The kit's cells are used only for the ties, the
input and clock buffers, and fill.

Ports
-----

==========  =========  ================================================================
port        direction  use
==========  =========  ================================================================
clk         in         shift clock
load        in         1 loads seed[7:1] on the next rising edge and clears the pattern flop
seed[7:1]   in         start state, never all zeros
mode[1:0]   in         0 PRBS7, 1 inverted PRBS7, 2 clock pattern (1010), 3 static level
oe_b        in         0 enables the output drivers
strong      in         reserved for the X2 drivers, which are not built yet; it drives nothing
out_p       out        pattern, three-state
out_n       out        complement of out_p, three-state
==========  =========  ================================================================

The port ``strong`` is a keyword of SystemVerilog, so the RTL escapes its name,
and Icarus compiles the block as Verilog-2005.

Operation
---------

The register q1 to q7 shifts toward q7, and stage 1 takes q3 XOR q7. The rising
edge that samples load = 1 stores seed[k] in qk. A retiming lm_saff_1 holds the
selected pattern bit, so out_p shows after edge n the bit that q7 held after
edge n - 1, a latency of one clock at every corner. After a load in mode 0,
out_p gives seed[7], seed[6] and so on to seed[1], then the feedback bits, and
repeats after 127 clocks from any non-zero seed.

==========  ================================================================
mode        out_p
==========  ================================================================
0           q7 of the clock before (PRBS7)
1           its complement
2           1, 0, 1, 0, ... from the first edge after the last load edge
3           1
==========  ================================================================

out_n is always the complement of out_p. While oe_b is 1, both outputs are at
high impedance. The pattern flop of mode 2 is cleared while load is high, so
its phase after a load is defined.

Until lm_mux4_1, lm_mux2i_1, lm_xnor2_1, lm_einvn_2, lm_ebufn_1 and lm_ebufn_2
exist, the pattern select is three lm_mux2_1, and each output has one
lm_einvn_1 (out_p fed from the complement of the retimed bit). signoff/pending
lists what this leaves out.

Clock and timing
----------------

The locked specification sets the clock of each corner, and the timing bench
and the ngspice bench read the same parameter:

======  ==============  =====================================================
corner  prbs_clock_ns   conditions
======  ==============  =====================================================
tt      1.0             1.20 V, 25 C, lm_ tt Liberty and the kit's typical
ss      1.6             1.08 V, 125 C, lm_ ss Liberty and the kit's slow
======  ==============  =====================================================

The outputs carry 50 fF in the SDC, and inputs and outputs have 20 % of the
period as external delay, for the earliest arrival as for the latest. The hold
slack of the block counts on that earliest arrival, so the driver of load,
seed, mode and oe_b must hold them after the clk edge at the port: with no
input delay the worst hold slack is -0.076 ns at tt and -0.111 ns at ss (at the
D pin of the retiming flop, OpenSTA on the routed block of the figures below),
so 0.08 ns at tt and 0.11 ns at ss are needed. A flip-flop of the library on
the same clock meets this with its clock-to-Q alone.

The timing bench also fails on any clock pulse width, slew or capacitance
violation, and prints the least pulse width slack. The narrowest margin is the
low phase of the clock at lm_saff_1, which precharges the sense stage: 0.378 ns
is needed against 0.488 ns at tt, and 0.633 ns against 0.783 ns at ss.

Build
-----

``make synth`` maps block/prbs7/prbs7.v onto the lm_ cells and the kit's ties
with the block's own Yosys script (block/prbs7/synth.tcl), which fails on any
net with more than one driver other than out_p and out_n, and on a driver of
those two that is no three-state lm_ output. ``make block`` then runs
OpenROAD-flow-scripts on that netlist (block/prbs7/config.mk) and copies the
final database, GDS, netlist and SPEF to build/block. The flow uses the block's
own track script (Metal1 and Metal3 at y = 0.42 k, Metal2 and Metal4 at x =
0.48 k), a supply ring with Metal1 rails, and dont_touch on every lm_ instance.
The dont_touch is lifted only while clock tree synthesis and input buffering
run, because both stop on a dont_touch instance (ODB-0370 and RSZ-3009), and it
is set again before repair. The clock tree is built of sg13g2_buf_8
(CTS_BUF_LIST). The clock's arrival at the retiming flop counts in full against
the time in which out_p and out_n must settle, and the tree of the platform's
own choice, sg13g2_buf_2, brought the clock 0.26 ns after the port at ss, where
sg13g2_buf_8 takes 0.20 ns.

The sign-off's routed check runs DRC and LVS of build/block/6_final.gds, and
its block_timing bench runs OpenSTA on the routed netlist with the SPEF.
tests/test_block_function.py simulates the routed netlist in Icarus against the
model of src/leakmux/lfsr.py: the seeds of tests/cases/prbs7_seeds.txt and all
127 non-zero seeds bit for bit, the period, every mode, and high impedance while
oe_b is 1.

Note that the SPEF comes from the platform's only extraction model, which is
used at ss too, and that the flow times with the platform's copy of the kit's
Liberty.

The prbs7 bench extracts the routed GDS with Magic (block/prbs7/extract.tcl,
flat, with capacitance) after ``make block`` has labelled the register nets q1
to q7 in the top cell, and runs one ngspice process per seed of
tests/cases/prbs7_seeds.txt at each corner: a load, then 137 clocks at the
corner's clock with a 50 ps maximum step, Gear integration and a relative
tolerance of 1e-4 (as in the characteriser's decks, because with ngspice's
defaults the routed layout stopped at 'timestep too small'). It compares q1 to
q7 after every edge and out_p and out_n before each rising edge, with their
one-clock latency, with the model, and prints the period and the count of
mismatched bits. Devices with every terminal on a rail (the kit's decap cells)
and capacitors of zero are left out of the simulation, which changes no
crossing time with ideal supplies.

The 50 ps step was compared with a 5 ps step on seed 0000001
(``benches/prbs7/step_compare.py``, on the routed block of the figures below).
Both steps gave no mismatched bit at either corner. The largest shift of a
VDD/2 crossing was 5.0 ps at tt and 9.5 ps at ss, and the largest difference at
a sample 3.2 mV and 2.6 mV. The 5 ps run cost 216 and 322 CPU-s against 152 and
150 CPU-s at 50 ps.

Figures
-------

These figures come from ``make block`` and the whole ``signoff run`` on the work
tree on top of 8e24b81 (eight cores), with the lm_saff_1 whose sense stage
precharges its inner nodes.

=====================================  ==============  ==============
figure                                 tt (1.0 ns)     ss (1.6 ns)
=====================================  ==============  ==============
worst setup slack                      0.163 ns        0.240 ns
worst hold slack                       0.124 ns        0.209 ns
least clock pulse width slack (low)    0.110 ns        0.150 ns
prbs7 bench: period of out_p           127 clocks      127 clocks
prbs7 bench: mismatched bits           0               0
prbs7 bench: CPU time, three seeds     519 s           533 s
=====================================  ==============  ==============

The routed netlist holds 40 cells: 9 lm_saff_1, 11 lm_mux2_1, 1 lm_xor2_1, 2
lm_einvn_1, 15 kit cells that the flow added (11 sg13g2_buf_1 on the inputs,
and three sg13g2_buf_8 and an sg13g2_inv_2 that balances the load in the clock
tree) and the two ties, with fill and decap cells beside them. Their area is
974 um2, 53 % of the 44.16 um by 41.58 um core, in a die of 84.48 um by 86.94
um, and the routed check passed its DRC and LVS. Each seed of the prbs7 bench
checked 966 register bits and 274 output bits.
