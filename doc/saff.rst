lm_saff_1 sense-amplifier flip-flop
===================================

lm_saff_1 stores D on the rising edge of CLK and drives Q and QN, each with the
drive of sg13g2_inv_1. Its sense stage, with the always-on bridge device that
keeps it static, follows the improved sense-amplifier flip-flop of Nikolic,
Oklobdzija, Stojanovic, Jia, Chiu and Leung ("Improved sense-amplifier-based
flip-flop: design and measurements", IEEE JSSC 35(6), 2000). The sense stage
sets a NAND latch on inner nodes, and an inverter drives each output from it.
The schematic is ``cells/lm_saff_1.cdl`` and the behavioural model is
``verilog/lm_saff_1.v``. The layout is generated from the stick diagram in
``cells/lm_saff_1.py``: 14.88 um (31 sites, 56.25 um2) against 13.92 um (29
sites) for sg13g2_dfrbp_1, and it passes the drawn checks of ``signoff run``.

Operation
---------

The cell has a sense stage, a latch and two output inverters. While CLK is low,
two PMOS devices precharge the nodes set_bar and reset_bar to VDD, so the latch
sees neither a set nor a reset and holds q_latch and qn_latch. Two more PMOS,
also gated by CLK, join left to set_bar and right to reset_bar, so the nodes
under the cross-coupled pull-downs are precharged to VDD as well. An inverter
inside the cell makes d_bar from D, and D and d_bar drive the two input NMOS
devices under a cross-coupled inverter pair on set_bar and reset_bar.

When CLK rises, the clocked foot device turns on and the side whose input is
high pulls its node down, so D = 1 pulls set_bar low and D = 0 pulls reset_bar
low. The cross-coupled pair completes the decision. The bridge NMOS, whose gate
is tied to VDD, joins the drains of the two input devices. If D changes while
CLK is still high, the low node keeps a path to VSS through the bridge and the
other input device, so the sense stage stays static and holds its decision for
as long as CLK is high.

The latch is a pair of cross-coupled NAND gates, q_latch = NAND(set_bar,
qn_latch) and qn_latch = NAND(reset_bar, q_latch). A low set_bar pulls q_latch
up, which turns on the stacked pull-down of qn_latch, and a low reset_bar does
the same the other way round. Q is driven by an inverter from qn_latch and QN by
one from q_latch, at the sizes of sg13g2_inv_1.

No external load hangs on the latch, so it settles within the clock pulse at
any output load, and each output edge is driven to the end by its inverter
whether CLK is still high or not. Q and QN therefore switch at the rate of the
Liberty's tables even when CLK falls while a loaded output is still moving. The
price is an extra stage: the output whose latch node switches second (Q when a 1
is stored, QN when a 0 is stored) switches three stages after the sense stage,
the other output two.

Every evaluation starts with left and right at VDD, however long CLK was low
before it, so the first edge after a stop takes the same time as an edge of a
running clock. Only the foot still floats while CLK is low. It sits a threshold
below VDD after a long stop and lower on a running clock, which moves the
clock-to-Q by about 1 % (the Input edges and clock history section below).

Pins
----

====  =========  ===========================================
pin   direction  function
====  =========  ===========================================
CLK   input      clock, stores D on its rising edge
D     input      data
Q     output     stored value, drive of sg13g2_inv_1
QN    output     inverse of Q, drive of sg13g2_inv_1
VDD   supply
VSS   supply
====  =========  ===========================================

Devices
-------

Every device has l = 0.13 um. The widths are the total over all fingers.

======  =========================================================  ======  ==
device  role                                                       w (um)  ng
======  =========================================================  ======  ==
MN0     D inverter, pull-down of d_bar                             0.30    1
MP0     D inverter, pull-up of d_bar                               0.60    1
MP1     precharge of set_bar, gate CLK                             0.30    1
MP2     precharge of reset_bar, gate CLK                           0.30    1
MP5     precharge of left from set_bar, gate CLK                   0.30    1
MP6     precharge of right from reset_bar, gate CLK                0.30    1
MP3     cross-coupled pull-up of set_bar, gate reset_bar           0.30    1
MP4     cross-coupled pull-up of reset_bar, gate set_bar           0.30    1
MN1     cross-coupled pull-down of set_bar, gate reset_bar         0.85    1
MN2     cross-coupled pull-down of reset_bar, gate set_bar         0.85    1
MN3     input device, gate D                                       0.85    1
MN4     input device, gate d_bar                                   0.85    1
MN5     bridge between the input drains, gate VDD                  0.30    1
MN6     clocked foot, gate CLK                                     1.20    2
MP7     q_latch pull-up, gate set_bar                              0.85    1
MP8     q_latch hold pull-up, gate qn_latch                        0.30    1
MN7     q_latch stacked pull-down, gate set_bar                    0.85    1
MN8     q_latch stacked pull-down, gate qn_latch                   0.85    1
MP9     qn_latch pull-up, gate reset_bar                           0.85    1
MP10    qn_latch hold pull-up, gate q_latch                        0.30    1
MN9     qn_latch stacked pull-down, gate reset_bar                 0.85    1
MN10    qn_latch stacked pull-down, gate q_latch                   0.85    1
MP11    Q inverter, pull-up, gate qn_latch                         1.12    1
MN11    Q inverter, pull-down, gate qn_latch                       0.74    1
MP12    QN inverter, pull-up, gate q_latch                         1.12    1
MN12    QN inverter, pull-down, gate q_latch                       0.74    1
======  =========================================================  ======  ==

The output inverters have the sizes of sg13g2_inv_1, which sets the drive. The
pull-up that a set or a reset turns on and the stacked pull-downs are 0.85 um,
because each latch node carries one output inverter, and 0.60 um made the slower
output 22 ps later at ss. The hold pull-ups, which only keep a high node high
while CLK is low, and every device that sees no timing-critical edge have the
minimum width of 0.30 um, because the off devices of the latch and of the D
inverter are the largest leakage paths after the output stage. The foot is the
only device wider than one finger allows.

MP5 and MP6 take their sources from set_bar and reset_bar rather than from VDD.
While CLK is high, one side of the sense stage is low from set_bar or reset_bar
down to its inner node, so only one of the two has the supply across it. Tied
to VDD, both leak while CLK is high. In the reviewed form, which also had a
1.70 um foot, the state with CLK high, D low and Q low then leaked more than
the same state of sg13g2_dfrbp_1 at tt (Design review, row 26). The input
devices are 0.85 um rather than 0.60 um to win back most of the time that the
precharged inner nodes cost. A wider foot would win back more, but its gate
leaks while CLK is high.

A latch of Nikolic's symmetric form on the inner nodes, with the same output
inverters, is 0.10 ns faster at ss on the schematic (0.345 ns worst clock-to-Q,
28 devices). It did not route within the budget of the generator call in about
twenty stick orders, and the one routing found with four times the budget is 41
sites wide and took 2,700 CPU-s.

Schematic bench
---------------

The bench is ``benches/saff/saff_bench.py`` with the ngspice decks
``capture.cir.in`` and ``standby.cir.in``. Run it with::

    make saff-bench

or ``python3 benches/saff/saff_bench.py`` with options. ``--corner ss`` runs one
corner, ``--figures none`` runs the clock-to-Q only, ``--ramp 0.3294`` drives
the pins with linear ramps of that 20-80 % slew, ``--idle 1.5`` clocks a first
edge and holds CLK low for 1.5 ns before each measured edge, and ``--cell``
takes another schematic. The bench needs ``PDK_ROOT``, ngspice and Python 3.11
without extra packages.

It simulates the CDL with the kit's models (``cornerMOSlv.lib`` sections mos_tt
and mos_ss, and the PSP OSDI models that the kit's ``.spiceinit`` loads) at tt
(1.20 V, 25 C) and ss (1.08 V, 125 C). CLK and D are each driven by the kit's
sg13g2_inv_1 from a ramp of 0.0966 ns (20-80 %), the second input slew of the
kit's Liberty index, so the pins see the edges that a kit-sized driver gives
into the cell's own input capacitance. Each output carries 8 fF. Every measured
edge follows a DC start with CLK low, as after a long stop, and D changes 1.5
ns before the edge unless its time is being searched. The stored state of a DC
start is set by initial conditions on q_latch, qn_latch, Q and QN. Delays run
from 50 % of CLK to 50 % of the output at the pins.

Setup and hold are each found by bisection over the D edge time, with 10
halvings of a bracket checked at both ends first. A capture fails when Q or QN
does not reach 50 % within 1.10 times its clock-to-Q with D settled, or when Q
or QN does not end within 10 % of its rail after CLK falls. The result is then
tried at four points further from the edge (15, 40, 100 and 250 ps), and a
failure there restarts the bisection from that point, because a capture can
slow down again further from the edge. The figures are the D-to-CLK times at
the pins of the last passing run, and a negative setup means that D may arrive
after the clock edge.

The drive is the slope of the rise delay of Q and QN between 108 fF and 300 fF,
compared with the same slope of sg13g2_inv_1 in the kit's Liberty. The standby
current of each of the eight states (CLK, D and stored Q) is found as the
architecture describes. A transient clocks the state in and sets CLK and D, its
node voltages become node sets, and an operating point gives the currents. The
total is the power drawn from VDD, CLK and D over VDD. The kit's schematic of
sg13g2_dfrbp_1, with RESET_B held high, is simulated the same way in the same
run. A long run finally holds 1 and then 0 for 2 us with CLK high and D
opposite, and for 2 us with CLK low, and fails if either state is lost.

Every ngspice run has a folder of its own under ``build/saff/<corner>/``, one
thread, and a step fixed by count (10 ps in capture runs). At most four run at
once. The bench reads every measure and fails on a missing, repeated,
unreadable or non-finite one, and on a missing model file. It exits 2 when the
ss budget, the tt drive or the standby comparison is missed. A full run of
both corners makes 146 ngspice runs and takes about 120 CPU-s.

Figures
-------

These figures come from ``make saff-bench`` on the work tree on top of 8e24b81,
with the schematic of this page. The sg13g2_dfrbp_1
columns are read from the kit's Liberty of the corner (``typ_1p20V_25C`` and
``slow_1p08V_125C``) by the bench, at the pin slews of the same run (CLK 0.042
ns at tt and 0.045 ns at ss) and 8 fF. Times are in ns, currents in pA.

============================  =========  ==========  =========  ==========
figure                        lm_saff_1  dfrbp_1     lm_saff_1  dfrbp_1
                              tt         tt Liberty  ss         ss Liberty
============================  =========  ==========  =========  ==========
clock-to-Q, Q rising          0.263      0.220       0.417      0.337
clock-to-Q, Q falling         0.199      0.200       0.315      0.311
clock-to-Q, QN rising         0.266      0.172       0.421      0.266
clock-to-Q, QN falling        0.196      0.186       0.311      0.285
clock-to-Q, worst             0.266      0.220       0.421      0.337
setup, D rising               -0.022     0.114       -0.034     0.192
setup, D falling              -0.006     0.113       -0.011     0.181
hold, D rising                0.055      -0.058      0.083      -0.096
hold, D falling               0.116      -0.031      0.171      -0.045
clock-to-Q plus setup         0.260      0.334       0.409      0.528
rise slope of Q (ns/pF)       2.752      2.767       4.313      4.328
standby, worst state          401        543         1785       2942
standby, mean of 8 states     336        505         1560       2614
============================  =========  ==========  =========  ==========

At ss, clock-to-Q plus setup is 0.409 ns on the schematic against the budget of
0.3 ns, and the extracted cell's Liberty gives 0.555 ns: clock to QN rising
takes 0.562 ns at 0.0966 ns and 7.8 fF, and setup is -0.007 ns (signoff/pending
lists the miss). The rise slope of Q and QN is 0.4 % below that of sg13g2_inv_1
at tt (2.764 ns/pF), within the 10 % that the drive requires. The dfrbp_1
standby figures are its Liberty leakage_power over VDD for the eight states with
RESET_B high. The simulated schematic of dfrbp_1 gives 509 pA (tt) and 2911 pA
(ss) in its worst state, within 7 % of its Liberty. Scaled by drive, the
lm_saff_1 schematic leaks 0.73 times dfrbp_1 at tt and 0.61 times at ss in the
worst state, and less than dfrbp_1 in each of the eight states at both corners.

=========  =========  ==========  =========  ==========
state      lm_saff_1  dfrbp_1     lm_saff_1  dfrbp_1
CLK D Q    tt         tt Liberty  ss         ss Liberty
=========  =========  ==========  =========  ==========
0 0 0      270        431         1336       2216
0 0 1      270        543         1336       2942
0 1 0      289        531         1530       2811
0 1 1      289        525         1530       2720
1 0 0      382        435         1590       2128
1 0 1      382        532         1590       2686
1 1 0      401        503         1785       2593
1 1 1      401        541         1785       2813
=========  =========  ==========  =========  ==========

The project's leakage bench, run on the extracted layout, gives the figures
that count (Standby leakage, Results).

The hold time is positive, as usual for a sense-amplifier flip-flop, because D
must stay until the sense stage has decided. With these edges the clock-to-Q
alone is at least 0.31 ns at ss (the ``--idle 1.5`` run below), more than the
0.171 ns hold, so a path from another lm_saff_1 meets it when the clock has no
skew. The hold grows with slower edges, so you should check hold slack in the
block's timing run.

Input edges and clock history
-----------------------------

The figures above hold for the edges of a kit-sized driver. With linear ramps
of 0.3294 ns on the pins, the middle slew of the kit's Liberty index,
``python3 benches/saff/saff_bench.py --corner ss --ramp 0.3294 --figures
constraints --build build/saff_ramp`` gives a worst clock-to-Q of 0.513 ns, a
worst setup of 0.015 ns and a hold of 0.386 ns for D falling at ss, against
0.455 ns plus 0.252 ns for dfrbp_1 there.

The length of the low phase before an edge barely changes its delay.
``python3 benches/saff/saff_bench.py --corner ss --figures none --idle 1.5
--build build/saff_idle`` gives a worst clock-to-Q of 0.417 ns at ss (best
0.308 ns), and the same with ``--idle 300`` gives 0.420 ns, against 0.421 ns
from the DC start.

Pulse bench
-----------

The pulse bench (``src/leakmux/pulse.py``, the command bench ``saff_pulse`` of
signoff/leakmux.toml) runs the extracted cell at each corner at the built
Liberty's least high pulse (min_pulse_width) for each CLK slew of its table,
with the largest load that the Liberty allows (max_capacitance, 0.3 pF) on Q
with 1 fF on QN, on QN with 1 fF on Q, and on both, and with each load of the
delay index between 1 fF and 0.3 pF on both, storing 1 and 0. CLK is a
straight ramp of the table's slew through 10 ohm. A 10 ns high pulse stores
the old level, D moves to the new level 0.75 ns before the tested edge, and the
output levels are judged 30 ns after the tested pulse, so that a slow finish is
told from a loss. Each case is also run with a 3 ns pulse, and the delays of Q
and QN from CLK must agree with that run. Two more cases run the block's high
phase (half of prbs_clock_ns: 0.5 ns at tt, 0.8 ns at ss) with 0.3 pF on both
outputs, and Q's 20-80 % time there is compared with the Liberty's transition
at that load. Run it with::

    signoff sim signoff/leakmux.toml saff_pulse --corner ss

or ``PYTHONPATH=src build/venv/bin/python -m leakmux.pulse --corner ss``, which
takes the netlist of build/extracted and the Liberty of build/lib. It prints a
line for each case and these figures, which rows of signoff/leakmux.toml bound:

======================  =====  =================================================
figure                  limit  meaning
======================  =====  =================================================
lost_cases              0      cases whose outputs are not at the new level, each
                               within 10 % of its rail, 30 ns after the pulse
delay_error_pct         5      largest difference of a Q or QN delay at the
                               least pulse from its delay after a 3 ns pulse
transition_error_pct    5      largest difference of Q's 20-80 % time in the
                               block's phase from the Liberty's transition
======================  =====  =================================================

On the built cell the bench loses no case at tt or ss. The largest delay
difference is 4.1 % (tt, CLK slew 0.0186 ns, 64.8 fF on both outputs, storing
0: Q 0.390 ns against 0.374 ns after a 3 ns pulse), and the largest transition
difference 0.9 % (ss, Q falling in 1.507 ns against 1.494 ns). Each corner takes
86 ngspice runs and about 110 CPU-s.

Behavioural model
-----------------

``verilog/lm_saff_1.v`` stores D on a clean 0 to 1 edge of CLK and drives QN as
the inverse of Q. An unknown D at the edge, or a CLK edge from or to an unknown
level, stores X. Its specify block holds delays, setup and hold written from the
Liberty by ``make verilog`` (doc/characterisation.rst). The testbench
``tests/cases/saff/lm_saff_1_tb.v`` runs in Icarus Verilog from
``tests/test_saff_bench.py``.

Tests
-----

``tests/test_saff_bench.py`` tests the bench's own logic (the bisection with
its bracket in both orders, the search past a band of failing points, each
pass limit just inside and just outside, a failed measure and a garbled ngspice
output, a missing kit file), the device limits of the schematic, and the
Verilog model. It runs the bench at ss for clock-to-Q and checks both captures.
It then builds a deck of its own for the same cell, drivers, load and history,
with pulse sources, a 2.5 ps step and no measure statements, finds the 50 %
crossings itself and requires the four clock-to-Q figures of the bench to
agree within 0.5 %. The two Q edges differ by about 30 % at ss, so a swapped
edge or a factor of 2 fails. The file takes about 4 CPU-s.

``tests/test_pulse.py`` tests the pulse bench: its Liberty reading (each part
missing, a garbled file, another cell), its cases, the level limits just inside
and just outside for each output and level, the delay and transition errors
with unequal values in both orders, a missing long-pulse twin or output edge,
and a missing or garbled ngspice output. It runs the schematic from before the
repair (tests/cases/pulse), which loses a state with 0.3 pF on QN at ss, and
the present schematic, which keeps it, and compares Q's 20-80 % time and delay
in the block's phase with a 2 ps run of its own whose crossings it finds from
the waveform.

What was not measured
---------------------

* The schematic bench measures one input slew and one load. Delay and
  constraint tables over slew and load, the minimum clock pulse width, pin
  capacitance and energy belong to the characteriser (doc/characterisation.rst).
* The fast corner, mismatch and metastability (resolution time near the setup
  limit) were not simulated.
* The standby figures of this page are schematic figures. The dfrbp_1 Liberty
  figures come from the kit's own characterisation and are not a side-by-side
  run, which is why the bench also simulates the dfrbp_1 schematic.
