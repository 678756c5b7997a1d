lm_saff_1 sense-amplifier flip-flop
===================================

lm_saff_1 stores D on the rising edge of CLK and drives Q and QN, each with the
drive of sg13g2_inv_1. It follows the improved sense-amplifier flip-flop of
Nikolic, Oklobdzija, Stojanovic, Jia, Chiu and Leung ("Improved
sense-amplifier-based flip-flop: design and measurements", IEEE JSSC 35(6),
2000). The schematic is ``cells/lm_saff_1.cdl`` and the behavioural model is
``verilog/lm_saff_1.v``. The layout is generated from the stick diagram in
``cells/lm_saff_1.py``: 17.76 um (37 sites, 67.13 um2) against 13.92 um (29 sites)
for sg13g2_dfrbp_1, and it passes the drawn checks of ``signoff run``. The
figures below are from the schematic.

Operation
---------

The cell has a sense stage and an output latch. While CLK is low, two PMOS
devices precharge the nodes set_bar and reset_bar to VDD, so the output latch
sees neither a set nor a reset and holds Q and QN through its keepers. An
inverter inside the cell makes d_bar from D, and D and d_bar drive the two input
NMOS devices under a cross-coupled inverter pair on set_bar and reset_bar.

When CLK rises, the clocked foot device turns on and the side whose input is
high pulls its node down, so D = 1 pulls set_bar low and D = 0 pulls reset_bar
low. The cross-coupled pair completes the decision. The bridge NMOS, whose gate
is tied to VDD, joins the drains of the two input devices. If D changes while
CLK is still high, the low node keeps a path to VSS through the bridge and the
other input device, so the sense stage stays static and holds its decision for
as long as CLK is high.

The output latch is Nikolic's symmetric one. Q is pulled up by a PMOS on set_bar
and pulled down by an NMOS on reset, the inverse of reset_bar. QN mirrors it,
with a PMOS on reset_bar and an NMOS on set. Each output has a keeper from the
other output, and each keeper path has a series device that cuts it while the
output is being driven, so no driver fights a keeper.

The internal nodes between the cross-coupled NMOS, the input devices and the
foot float while CLK is low and slowly charge towards VDD. The first edge after
a long stop is therefore the slowest one, and the bench measures that case.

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
MP3     cross-coupled pull-up of set_bar, gate reset_bar           0.30    1
MP4     cross-coupled pull-up of reset_bar, gate set_bar           0.30    1
MN1     cross-coupled pull-down of set_bar, gate reset_bar         0.85    1
MN2     cross-coupled pull-down of reset_bar, gate set_bar         0.85    1
MN3     input device, gate D                                       0.60    1
MN4     input device, gate d_bar                                   0.60    1
MN5     bridge between the input drains, gate VDD                  0.30    1
MN6     clocked foot, gate CLK                                     1.20    2
MN7     set inverter, pull-down                                    0.30    1
MP5     set inverter, pull-up                                      0.65    1
MN8     reset inverter, pull-down                                  0.30    1
MP6     reset inverter, pull-up                                    0.65    1
MP7     Q pull-up, gate set_bar                                    1.12    1
MN9     Q pull-down, gate reset                                    0.85    1
MP8     Q keeper pull-up, gate QN                                  0.30    1
MP9     cuts the Q keeper pull-up while reset is high              0.30    1
MN10    cuts the Q keeper pull-down while set_bar is low           0.30    1
MN11    Q keeper pull-down, gate QN                                0.30    1
MP10    QN pull-up, gate reset_bar                                 1.12    1
MN12    QN pull-down, gate set                                     0.85    1
MP11    QN keeper pull-up, gate Q                                  0.30    1
MP12    cuts the QN keeper pull-up while set is high               0.30    1
MN13    cuts the QN keeper pull-down while reset_bar is low        0.30    1
MN14    QN keeper pull-down, gate Q                                0.30    1
======  =========================================================  ======  ==

The 28 devices are the fewest the topology allows. The output pull-ups have the
PMOS width of sg13g2_inv_1, which sets the drive. The output pull-downs are
0.85 um, wider than the 0.74 um of sg13g2_inv_1, because the falling output is
the slower one (it waits for the set or reset inverter). The foot is the only
device wider than one finger allows. Every keeper and every device that sees no
timing-critical edge has the minimum width of 0.30 um, because the off devices
of the set and reset inverters and of the D inverter are the largest leakage
paths after the output stage.

Schematic bench
---------------

The bench is ``benches/saff/saff_bench.py`` with the ngspice decks
``capture.cir.in`` and ``standby.cir.in``. Run it with::

    make saff-bench

or ``python3 benches/saff/saff_bench.py`` with options. ``--corner ss`` runs one
corner, ``--figures none`` runs the clock-to-Q only, ``--ramp 0.3294`` drives
the pins with linear ramps of that 20-80 % slew, and ``--idle 1.5`` clocks a
first edge and holds CLK low for 1.5 ns before each measured edge. The bench
needs ``PDK_ROOT``, ngspice and Python 3.11 without extra packages.

It simulates the CDL with the kit's models (``cornerMOSlv.lib`` sections mos_tt
and mos_ss, and the PSP OSDI models that the kit's ``.spiceinit`` loads) at tt
(1.20 V, 25 C) and ss (1.08 V, 125 C). CLK and D are each driven by the kit's
sg13g2_inv_1 from a ramp of 0.0966 ns (20-80 %), the second input slew of the
kit's Liberty index, so the pins see the edges that a kit-sized driver gives
into the cell's own input capacitance. Each output carries 8 fF. Every measured
edge follows a DC start with CLK low, which is the long-stop case described
above, and D changes 1.5 ns before the edge unless its time is being searched.
Delays run from 50 % of CLK to 50 % of the output at the pins.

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
both corners makes 146 ngspice runs and takes about 115 CPU-s (33 s on 4
processes).

Figures
-------

These figures come from ``make saff-bench`` on the uncommitted work tree on
top of 29d9c41. The sg13g2_dfrbp_1 columns are read from the kit's Liberty of
the corner (``typ_1p20V_25C`` and ``slow_1p08V_125C``) by the bench, at the pin
slews of the same run (CLK 0.040 ns at tt and 0.043 ns at ss) and 8 fF. Times
are in ns, currents in pA.

============================  =========  ==========  =========  ==========
figure                        lm_saff_1  dfrbp_1     lm_saff_1  dfrbp_1
                              tt         tt Liberty  ss         ss Liberty
============================  =========  ==========  =========  ==========
clock-to-Q, Q rising          0.164      0.219       0.260      0.336
clock-to-Q, Q falling         0.179      0.199       0.285      0.310
clock-to-Q, QN rising         0.166      0.171       0.263      0.265
clock-to-Q, QN falling        0.177      0.185       0.282      0.284
clock-to-Q, worst             0.179      0.219       0.285      0.336
setup, D rising               -0.015     0.114       -0.022     0.192
setup, D falling              -0.013     0.113       -0.020     0.181
hold, D rising                0.060      -0.058      0.095      -0.096
hold, D falling               0.124      -0.031      0.185      -0.045
clock-to-Q plus setup         0.166      0.333       0.265      0.527
rise slope of Q (ns/pF)       2.717      2.767       4.281      4.328
standby, worst state          338        543         1646       2942
standby, mean of 8 states     275        505         1492       2614
============================  =========  ==========  =========  ==========

At ss, clock-to-Q plus setup is 0.265 ns against the budget of 0.3 ns. The
rise slope of Q and QN is 1.7 % below that of sg13g2_inv_1 at tt (2.764 ns/pF),
within the 10 % that the drive requires. The dfrbp_1 standby figures are its
Liberty leakage_power over VDD for the eight states with RESET_B high. The
simulated schematic of dfrbp_1 gives 509 pA (tt) and 2911 pA (ss) in its worst
state, within 7 % of its Liberty. Scaled by drive, lm_saff_1 leaks 0.61 times
dfrbp_1 at tt and 0.55 times at ss in the worst state.

=========  =========  ==========  =========  ==========
state      lm_saff_1  dfrbp_1     lm_saff_1  dfrbp_1
CLK D Q    tt         tt Liberty  ss         ss Liberty
=========  =========  ==========  =========  ==========
0 0 0      211        431         1451       2216
0 0 1      211        543         1451       2942
0 1 0      231        531         1646       2811
0 1 1      231        525         1646       2720
1 0 0      319        435         1338       2128
1 0 1      319        532         1338       2686
1 1 0      338        503         1533       2593
1 1 1      338        541         1533       2813
=========  =========  ==========  =========  ==========

The lm_saff_1 figures are schematic figures. The project's leakage bench, run
on the extracted layout, will give the figures that count.

The hold time is positive, as usual for a sense-amplifier flip-flop, because D
must stay until the sense stage has decided. With these edges the clock-to-Q
alone is at least 0.23 ns at ss (the ``--idle 1.5`` run below), more than the
0.185 ns hold, so a path from another lm_saff_1 meets it when the clock has no
skew. The hold grows with slower edges, so you should check hold slack in the
block's timing run.

Input edges and clock history
-----------------------------

The figures above hold for the edges of a kit-sized driver. With linear ramps
of 0.3294 ns on the pins, the middle slew of the kit's Liberty index,
``python3 benches/saff/saff_bench.py --corner ss --ramp 0.3294 --figures
constraints --build build/saff_ramp`` gives a worst clock-to-Q of 0.369 ns, a
worst setup of 0.007 ns and a hold of 0.402 ns for D falling at ss. The sum,
0.376 ns, misses the budget at that slew, while dfrbp_1 needs 0.455 ns plus
0.252 ns there. The budget therefore assumes clock and data edges of about
0.04 ns at the pins.

A short low phase makes the cell faster than the figures above.
``python3 benches/saff/saff_bench.py --corner ss --figures none --idle 1.5
--build build/saff_idle`` gives a worst clock-to-Q of 0.255 ns at ss (best
0.231 ns), and the same with ``--idle 300`` gives 0.280 ns, against 0.285 ns
from the DC start.

Behavioural model
-----------------

``verilog/lm_saff_1.v`` stores D on a clean 0 to 1 edge of CLK and drives QN as
the inverse of Q. An unknown D at the edge, or a CLK edge from or to an unknown
level, stores X. The model has no specify block yet. The testbench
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
agree within 2 %. The two Q edges differ by about 9 % at ss, so a swapped edge or a
factor of 2 fails. The file takes about 4 CPU-s.

What was not measured
---------------------

* Every figure is from the schematic, without wiring capacitance. The
  extracted layout has not been simulated yet. The margin at ss is 0.035 ns
  (12 %) of the budget, and the extracted cell will use part of it.
* The bench measures one input slew and one load. Delay and constraint tables
  over slew and load, the minimum clock pulse width, pin capacitance and
  energy belong to the characteriser and were not measured.
* The fast corner, mismatch and metastability (resolution time near the setup
  limit) were not simulated.
* The standby figures are schematic figures. The dfrbp_1 Liberty figures
  come from the kit's own characterisation and are not a side-by-side run,
  which is why the bench also simulates the dfrbp_1 schematic.
