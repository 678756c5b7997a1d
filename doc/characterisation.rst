Characterisation
================

The characteriser (``python -m leakmux.char``, or ``make liberty``) simulates the
netlist that ``signoff extract`` writes for each cell (build/extracted) with the
kit's corner models, and writes one Liberty file for each corner:

======  =======  =====  ===========  ===================================
corner  process  VDD    temperature  Liberty
======  =======  =====  ===========  ===================================
tt      tt       1.20 V 25 C         build/lib/leakmux_tt_1p20V_25C.lib
ss      ss       1.08 V 125 C        build/lib/leakmux_ss_1p08V_125C.lib
======  =======  =====  ===========  ===================================

The committed copies are lib/*.lib, and the sign-off's rebuilt check compares
them with build/lib. After a layout or circuit change, run ``make library``,
``make liberty`` and ``make views``, which copies the new LEF and Liberty over
the committed ones and rewrites the specify blocks of verilog/*.v.

Conventions
-----------

The thresholds are those of the kit's Liberty: delay at 50 % of the swing and
slew from 20 % to 80 %, with ``slew_derate_from_library`` 1. Each input is a
straight ramp whose 20 % to 80 % time is the table's slew. The delay and slew
tables are 6 by 6 within the kit's index range:

=========  ===============================================
index      values
=========  ===============================================
slew (ns)  0.0186, 0.0966, 0.3294, 0.6408, 1.263, 2.5074
load (pF)  0.001, 0.0078, 0.0234, 0.0648, 0.18, 0.3
=========  ===============================================

The second slew equals the kit's, so the drive of a cell compares directly
with the kit's tables. The drive is the inverse of the slope of the rise delay
over load between the two largest loads (0.18 and 0.3 pF) at that slew, for the
slowest arc (``leakmux.liberty.load_slope``); sg13g2_inv_1 gives 2.76 ns/pF
there at tt.

The function of each output, and for a three-state output the pin that
disables it, is written in the LIBERTY dictionary of cells/<cell>.py, next to
the generator call. The arcs follow from it. An input that moves its output in
one sense under every side state gives one arc without a ``when``, and that arc
is taken at the slowest side state, point by point. An input that moves it in
both senses (the select of lm_mux2_1, both inputs of lm_xor2_1) gives one arc for
each sense, each with its ``when``.

Each table is one ngspice process, which steps through its 36 points with
``alterparam``. The window of a point follows from its own slew and load (the
ramp, 1 ns, and 16 ns for each pF). Its largest time step is the least of an
800th of the window, a 20th of the output's edge and a 20th of the input ramp,
so that a fast output edge at the end of a long window is still resolved. The
output's 20-80 % time is not known before the run, so it is taken as 18 ps
and 3 ns for each pF, below that of every output of the library at tt (a ramp
shorter than 18 ps counts as 18 ps). Every point of lm_mux2_1's S to X table
agrees within 0.26 ps with the same table run on a quarter of these steps
(tests/test_char.py). Gear integration is used, because the trapezoidal rule
rings in the supply current. Every measure is printed and read back, and a missing or
non-finite value fails the run, naming the cell, corner, table and measure.

Three-state outputs
-------------------

An enable arc starts with the output at the rail that it does not go to, as
the sign-off's own runs do. A disable arc is not simulated by the sign-off, so
its definition is this project's. The output is held by a voltage source at the
rail opposite the level it is driven to, so the enabled driver pushes a steady
current into that source. The disable delay runs from the 50 % point of the
disabling edge to the point where that current has fallen to a tenth, and the
transition (which OpenSTA needs for every delay table) is the current's fall
from 80 % to 20 %. The held output takes no charge from a load, so each slew's
figure stands for every load of the table. A driver that pushes less than 1 uA
into the held output fails the run. The capacitance of lm_einvn_1's Z is
measured with the driver off (TE_B high), as charge over swing.

Flip-flop
---------

Clock to Q and clock to QN are taken from one run that stores 1 and then 0,
with the tested output loaded and the other left open, as the sign-off measures
them. Each measured edge comes about 1 ns after the falling edge of the clock
pulse before it, as on a running clock. Because the sense stage's inner nodes
are precharged while CLK is low, the tables also hold for the first edge after
a stop. The saff_history bench below finds that edge at most 2.3 % slower than
the tables after a DC start and at most 4.0 % faster after 10 us with CLK low.
The outputs are driven by inverters from a latch that carries no external load,
so a load on one output barely changes the other's delay. The clock pulse
before each measured edge lasts until the output has settled, because the
leakage current is read over the quiet end of that pulse.

Setup and hold are 3 by 3 tables over the D and CLK slews (0.0186, 0.0966 and
0.6408 ns). A point passes when the edge stores the intended level and its
clock-to-Q delay is at most 10 % over the delay with D far from the edge. Each
point is found by 8 halvings between a passing and a failing offset; the first
point is bracketed around zero and each later one around its neighbour.

The minimum high and low pulse widths of CLK are found the same way at each CLK
slew, once for storing 1 and once for storing 0, and the larger counts. A pulse
passes when the flop stores and the delays of both Q and QN are within 4 % of
their delays after a long pulse. The delay tables are held to 5 %, and the
other 1 % is left for loads and input times that the runs below do not judge. A
pulse shorter than its ramps is cut to a triangle at the crossing of its two
ramps. Q and QN each carry 6.5 fF in the setup, hold and low-pulse runs. A high
pulse is judged on four instances in one run, with 6.5 fF on both outputs, with
23.4 fF and 64.8 fF on them in both orders, and with 64.8 fF on both, because a
short pulse delays an output most at mid-range loads. The pulse bench (lm_saff_1
sense-amplifier flip-flop, Pulse bench) checks the least high pulses at every
load of the delay index and at 0.3 pF.

At 0.0966 ns on D and CLK, the committed Liberty gives a setup of -0.040 ns for
a rising D and 0.001 ns for a falling D at tt, and -0.059 and -0.007 ns at ss.
The hold for a falling D is 0.171 ns at tt and 0.248 ns at ss.

Energy, capacitance and leakage
-------------------------------

Internal energy is the energy drawn from VDD over an edge's window, less the
leakage over that window and, where the output rises, less C·VDD² of the load.
The leakage current is the supply's mean over a quiet stretch before the
measured edges: the start of the run for a combinational cell, and the end of
the flip-flop's long preset pulse (after CLK falls, the sense stage draws tens
of microamperes for some hundred picoseconds). Each edge's window must end with
the output within 2 % of its rail, or the run fails as too short. Input pins where the cell has
a state in which no output moves (A1 of lm_mux2_1 while S is low, for example)
also carry the energy of that state. Pin capacitance is the charge that the
input source gives on a rise and on a fall, over the swing, and the largest over
that quiet state and every side state of the pin's arcs counts: a pass-gate
input such as A of lm_xor2_1 draws almost three times as much on a fall with B
high as in its quiet state. This holds for rise_capacitance and
fall_capacitance apart, and ``capacitance`` is their mean, as in the kit's
Liberty: lm_xor2_1's A has 8.5 fF, with 11.5 fF on a fall, at tt.

Leakage is the static power of every source, the supply and the sources that
hold the inputs, at the operating point of each input vector, with a disabled
output left floating. A flip-flop state is first stored by a short clocking
transient; its node voltages then become ``.nodeset`` values, and the run fails
unless Q and QN sit within 10 % of the state's rails. ``cell_leakage_power`` is
the mean over the states. The standby study, which also holds a disabled
output at each rail, is doc/leakage.rst.

Benches of the tables' accuracy
-------------------------------

Two command benches of signoff/leakmux.toml test what the sign-off's own
re-simulation of the tables does not reach.

``saff_history`` (``src/leakmux/history.py``) measures clock to Q and clock to
QN of the extracted lm_saff_1, with the tested output loaded and the other
open, on the first edge from the DC operating point with CLK low, D at the new
level and the flop holding the other (every load, at the CLK slews of the
constraint tables), after 10 us with CLK low, and after the block's low phase
(half of prbs_clock_ns), both at 0.0966 ns and 7.8 fF. Each run has a largest
step of 2 ps, and the long stop runs on a coarse step with breakpoints every 2
ps around the edge. It prints every point and ``history_error_pct``, the
largest difference from the table among the points that are more than 2 ps off
(0 where none is), which its row holds to 5 %. On the committed Liberty it
gives 4.0 % at tt (QN falling after 10 us low, 9.6 ps early) and 2.9 % at ss,
with 16 ngspice runs and about 92 CPU-s a corner.

``char_step`` (``src/leakmux/steps.py``) runs lm_mux2_1's S to X arc at 2.5074 ns
and 1 fF with A0 = 1 and A1 = 0, where X rises in some 40 ps at the end of a
window of more than 5 ns, with a largest step of 2 ps. S first rises and then
falls one window later, as the characteriser runs each point, because the
delay after a DC start differs by up to 1.4 ps. It prints ``step_error_ps``,
the larger difference of the delay and the transition from the Liberty.

Run count and time
------------------

The characteriser prints its ngspice run count and CPU time for each cell and
corner. Most of the time goes into the flip-flop's constraint and pulse-width
searches, which are chains of short runs, and the largest steps that follow the
output edge make the delay tables about twice as costly as a 500th of the window
did. On the work tree of the commit that brought in the precharged sense
stage, held to two cores with ``taskset -c 0,1`` and run with ``--jobs 2``, both
corners took 1,194 ngspice runs, 1,627 CPU-s and 878 s, against the budget of
1,200 CPU-s and 10 minutes on two cores (signoff/pending lists the miss), and
lm_saff_1 took 1,123 CPU-s of it.
