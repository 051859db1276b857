Characterisation
================

Every cell is characterised on build/extracted/CELL.spice, the netlist that
``signoff extract`` writes, with the kit's combined models, at tt_025C_1v80,
ss_n40C_1v60 and ss_100C_1v60. ``make char`` runs char/char.tcl, which starts
one process per cell, corner and table (char/flop.tcl for the rcsff family,
char/buffer.tcl for the type-A driver), as many at once as there are cores. Each process keeps one ngspice in pipe
mode (char/spice.tcl), so the models load once per table, and measures the
waveforms that ngspice writes with the helpers of char/measure.tcl. The results
of one cell at one corner are merged into build/char/CORNER/CELL.dict, from
which char/liberty.tcl writes build/lib/hapuf__CORNER.lib and char/verilog.tcl
writes build/verilog/CELL.v from the typical corner. ``make views`` copies both
into lib/ and verilog/, which are committed, and signoff's rebuilt check
compares them with the ones CI builds.

Every ngspice run, in a pipe session of char/spice.tcl or in the batch pool of
char/pool.tcl, starts in a folder whose .spiceinit comes from pool::prepare: one
thread, HSPICE mode and no BSIM4 parameter check. A table fails when its ngspice
exits with a non-zero status, also at the end of a session. The characteriser
and the bench posts both refuse a waveform whose time does not rise on every
line, and a whole ``make char`` run wrote no repeated time point.

How the tables are made
-----------------------

rcsff_1 is only ever clocked by rcdrv_a1_4, whose X has no sharp top: it
covers 20 % to 80 % of its swing in about 0.2 ns and then creeps over its
last tens of mV for several ns, while the sense amplifier is still
deciding. Its CLK is therefore driven with that edge, measured on the row
the driver is sized for, and the Liberty carries the same edge as a
``normalized_driver_waveform`` (rcdrv_a1_4_row) named by
``driver_waveform_rise`` on CLK, so that signoff's arcs check drives CLK
with it too. The other way, the driver itself in every table's fixture,
would give tables that signoff's arcs check, on its own ramps, could not
repeat. CLK falls in a straight ramp. The edge table of each corner
runs rcdrv_a1_4 on 16 rcsff_1 over the row clock net (doc/driver_benches.rst)
at 100 MHz with D alternating, as the clock bench does, and reads the far
flop's CLK on the third rising edge. The top of the edge, and of CLK's
swing in every table, is the corner's vedge (1.126, 0.851 and 0.943 V at
tt_025C_1v80, ss_n40C_1v60 and ss_100C_1v60): the level that the far CLK
holds 5.4 times its delay plus transition after A, which is the level
rcdrv_a1_4's own Liberty times X against (char/buffer.tcl), so the edge's
50 % point and slew are the ones OpenSTA carries from the driver. The edge
table refuses a vedge more than 1 mV from the level it measures. A table's
slew stretches the edge about its 50 % point so that its 20 % to 80 % takes
that slew, as signoff does with a driver waveform. Where a short low phase
of the width table brings the next edge's slow start into a fall, the two
add up.

The CLK index of rcsff_1's setup, hold and width tables holds, besides
0.01, 0.3 and 1.5 ns, the slew at which OpenSTA reads them in the readout
block: rcdrv_a1_4's Liberty X transition at the edge table's A slew and the
row's load, 158.1, 216.3 and 254.8 ps at the three corners, so each corner's
Liberty has its own index. D's points at 0.04 and 0.08 ns bound the block's
D slews, which come from sky130_fd_sc_hd__mux2_1 outputs. We added points
there because a falling D's hold at ss_n40C_1v60 is not smooth in the slews.
Its push-out sits on a plateau for several hundred ps after the edge, under
10 % with the fastest D and at 12 to 16 % from D slews of 0.04 ns, so the
hold jumps from the plateau's start to its end between two slews: 529 ps at
D 0.01 ns and 881 ps at 0.04 ns on the row's CLK slew. Bilinear
interpolation across such a jump reads short, and it did so by up to 16 %
at the block's slews on the former index (0.15 and 0.3 ns by 0.01 and
0.1 ns). The other way, taking each hold at the plateau's end wherever the
push-out passes 10 % anywhere between neighbouring points, would need runs
between the points and would give every fast D the slow D's hold. With the
points in place the block's operating points lie between points on the
same side of the jump. Between D slews of 0.01 and 0.04 ns on the row's CLK
slew at ss_n40C_1v60 the table still interpolates across it, so a falling D
faster than 0.04 ns may need up to about 0.35 ns more hold than the table
reads there; this was reasoned from the two index points and not
simulated, and the readout block has no D that fast.

The setup and hold tables time one flop, but the 16 flops of a row decide
on one creeping edge, and in the readout block's parallel load every D
moves on the same edge. When they all resolve late together, the charge
that their sense amplifiers draw slows the edge for every one of them, so
the row needs more lead than a single flop. The row table measures that
setup on the row itself, and the merge raises every setup of a sense at
the row's CLK slew by what the row needs past the table there, read at
D 0.06 ns. At ss_n40C_1v60 a rising D takes 19.5 ps more (348.4 against
367.9 ps after the arrival); at the other corners, and for a falling D,
the row needs less lead than the table and nothing is added. We chose
this over measuring the edge with the flops at their limit, which needs
the limit before the edge and would slow every other table as well, and
over a driver whose edge depends less on its load, which would be a new
rcdrv_a1_4. Only the row's CLK slew takes the difference: the other
slews stand for other loads, and their single-flop values are the ones
signoff's arcs check simulates.

sapuf_1 keeps straight ramps between 0 and vchar (1.01, 0.79 and 0.88 V),
the level of the PUF bench. D, Q, Q_N and the driver's A swing between the
rails. Delays are taken at 50 % and slews from 20 % to 80 %, as in the
kit's Liberty.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - table
     - method
   * - edge (rcsff_1)
     - the far flop's CLK on the row, 5 ps steps: the first time it
       reaches each share of vedge (a grid of 0.05 up to 0.9, then every
       0.005), its own slew and the near flop's, A's slew, the row's
       charge over the swing as a load in pF, and the time from A's 50 %
       point to each end flop's CLK at half of vedge
   * - Q, Q_N
     - CLK slew 0.01 to 1.5 ns by load 0.5 to 160 fF, five points each. One
       transient per point sets Q to 0, captures 1 and 0, and captures 0 once
       more. The other output carries 0.5 fF. The output's energy is a whole
       cycle with Q moving less one without, less C VDD^2 of the load that
       rises; the CLK pin's own energy comes from the last edge, which moves
       nothing but CLK.
   * - setup, hold
     - CLK slew 0.01, 0.3 and 1.5 ns and the row's (below) by D slew 0.01,
       0.04, 0.08 and 1.5 ns (sapuf_1 has none). A bracketed secant search on D's offset from the
       CLK 50 % point finds where CLK to Q is pushed out by 10 % over D
       settled 4 ns away, or where the flop keeps its old value. Each
       search starts from the neighbouring point's result. The push-out
       need not fall steadily as D moves away: at ss_n40C_1v60 a falling D
       that comes through a real driver pushes Q out by 12 to 14 % for
       several hundred ps. So a limit found is checked 50 ps later, and a
       hold 150 ps later too, and a bad check moves the search on to the
       last limit. OpenSTA gives the flop rcdrv_a1_4's X transition into
       one capacitor of the row's charge, while the row's own edge is
       slower, because the CLK pins draw more of their charge late in the
       edge: by 23 % at tt_025C_1v80 and 15 % at ss_100C_1v60, and 5 %
       faster at ss_n40C_1v60. The stretch is the row edge's slew over that
       transition, read from the driver's X table at A's slew and the row's
       load, with the far flop's edge for hold and the near flop's for
       setup. A hold is taken on the edge at the index's slew times the
       stretch where that is the slower, a setup where it is the faster, so
       each is true for the row's edge where OpenSTA looks it up and is no
       easier than the index's own edge, which signoff simulates. OpenSTA
       puts the edge's 50 % point at A's plus the driver's X delay from the
       same table; where the near flop's edge comes earlier than that, a
       setup grows by the difference, and where the far flop's comes later,
       a hold does (1.4 to 3.9 ps at the three corners), and neither is
       made shorter.
   * - row (rcsff_1)
     - the edge table's row, with one ideal D source of 0.06 ns slew for
       all 16 flops: each D sense's least lead before OpenSTA's clock
       arrival (A's 50 % point plus the driver's Liberty X delay at A's
       slew and the row's load) at which no flop's CLK to Q is pushed out
       by more than 10 % over D settled 4 ns before, with every D moving at
       once. Each run is a 100 MHz train of a set edge and a tested edge for
       each sense, and both senses are searched in step, to within 0.2 % of
       the push-out limit.
   * - width
     - the shortest CLK high and low pulse, 50 % to 50 %, after which Q has
       taken D, the larger over both values, on the CLK index of setup and
       hold (sapuf_1: 0.01, 0.5 and 1.5 ns). Where a pulse no longer than
       its straight ramp still works, the table holds the ramp time, as the
       kit's do.
   * - pins
     - CLK and D capacitance as the charge drawn from their source over their
       swing, and D's own energy with CLK low.
   * - leakage
     - power from every source at one operating point of eight copies, each
       held in its state by nodesets. With CLK high, CLK sits at the top of
       the cell's swing (vedge for rcsff_1, vchar for sapuf_1).
   * - X (rcdrv_a1_4)
     - A slew by X load (0.5 to 300 fF). A starts high, so X falls from its DC
       level under the bleeder, and rises again once X has settled low. X has
       no sharp top, because the follower's current dies away as X nears
       VDD - Vth', and X creeps over its last tens of mV for several ns. A rise
       is therefore taken on the level that X holds 5.4 times its delay plus
       transition after A's 50 % point, found together with the two. Steps are
       at most 5 ps, because 20 ps read a 44 ps fall as 47 ps.

Leakage is not taken from a transient. After CLK falls, the nodes X, Y and S
of the sense amplifier charge through off devices for tens of ns, and the
supply current 10 ns after the edge read 14 nA against 72 pW at the operating
point, which signoff's arcs check rejected.

On rcdrv_a1_4's edge
--------------------

The setup_hold bench (doc/driver_benches.rst) times these tables on the
driver itself: 16 rcsff_1 on rcdrv_a1_4 over the row net, A from a
sky130_fd_sc_hd__clkbuf_2, each D through a sky130_fd_sc_hd__buf_1 and a
sky130_fd_sc_hd__mux2_1, every offset from OpenSTA's clock arrival. In
``signoff run`` on the tree of commit 3a56611 the worst of the 16 flops
needed, against the table at the driver's X transition and D's slew (ps;
setup is D before the arrival):

.. list-table::
   :header-rows: 1

   * - corner
     - hold, D rise
     - hold, D fall
     - setup, D rise
     - setup, D fall
   * - tt_025C_1v80
     - 122.2 / 126.9
     - 210.4 / 208.6
     - -69.1 / -63.6
     - -44.4 / -31.2
   * - ss_n40C_1v60
     - 396.4 / 446.6
     - 881.4 / 929.2
     - -347.7 / -345.3
     - -434.6 / -375.9
   * - ss_100C_1v60
     - 295.7 / 312.4
     - 506.0 / 513.4
     - -200.9 / -196.9
     - -219.6 / -185.5

The bench's D slews at the flops were 51 to 59 ps at tt_025C_1v80, 79 to
83 ps at ss_n40C_1v60 and 73 to 90 ps at ss_100C_1v60. On the driver's edge
a falling D needs at most 1.8 ps (0.87 %) more hold than the table, at
tt_025C_1v80, and no flop took a D that moved at the table's hold. Every
setup lies inside the table. With every D of the row at once at the
table's setup no flop missed it, and with 5 % more lead the worst push-out
was 6.18, 6.44 and 6.08 % at the three corners (spec rows
clock_drive_setup_lost and clock_drive_setup_together). Without the row
table's 19.5 ps, 7 of the 16 flops at ss_n40C_1v60 kept 0 when every D
rose at the table's setup.

Between index points
--------------------

The table_points bench re-simulates the setup and hold tables where OpenSTA
reads them in the readout block, between their index points: CLK at
rcdrv_a1_4's Liberty X transition into the row (the wire and 16 CLK pins, A
at 0.03 ns; 158, 216 and 255 ps at tt_025C_1v80, ss_n40C_1v60 and
ss_100C_1v60) and D at 0.04, 0.06 and 0.08 ns, the range of the block's
mux2_1 outputs (benches/table_points_liberty.py). Each probe is one
extracted rcsff_1 with 0.5 fF on Q and Q_N, as in the tables. CLK comes from
an ideal source on the Liberty's rcdrv_a1_4_row waveform, stretched to that
transition and topped at vedge, as signoff drives it, and D is an ideal
ramp. Hold and setup have the tables' meaning, timed from CLK's 50 % point.
The 12 searches (hold and setup, both D senses, three D slews) run one
after another on one deck of 13 copies that share the CLK source: a
reference copy with D settled and 12 probe copies. Because a falling D's push-out can sit
above 10 % for several hundred ps before it falls, the hold is the last
offset that is still pushed out too far. The first run scans from half the
table's value before it to three quarters of it and 0.2 ns past it (setup:
half of it each way, at least 50 ps), and the second fills the bracket
about the last limit. The limit is read on the line between the two probes
about it once they are at most 10 ps apart, or 2 ps where the bad one lost
the value. table_points_probes.txt in the run folder lists every probe.
Spec rows table_points_hold and table_points_setup hold the worst error to
5 % or 2 ps, as clock_drive_hold does. A run of the deck takes about 9 s
of one core, and a corner 24 runs. In ``signoff run`` on the tree of
commit 3a56611 it found (ps needed against the table, at D slews of 0.04,
0.06 and 0.08 ns):

.. list-table::
   :header-rows: 1

   * - corner
     - hold, D rise
     - hold, D fall
     - setup, D rise
     - setup, D fall
   * - tt_025C_1v80
     - 108.1 / 126.9, 106.2 / 126.9, 106.5 / 126.9
     - 186.9 / 204.3, 191.1 / 208.7, 195.5 / 213.1
     - -66.4 / -64.7, -64.0 / -62.7, -62.1 / -60.8
     - -42.4 / -41.7, -33.0 / -31.0, -23.4 / -20.2
   * - ss_n40C_1v60
     - 415.0 / 446.6, 411.9 / 446.6, 410.3 / 446.6
     - 861.4 / 880.7, 891.9 / 904.4, 911.8 / 928.1
     - -385.2 / -351.9, -380.8 / -348.5, -377.8 / -345.1
     - -401.0 / -377.3, -405.3 / -377.3, -406.4 / -377.4
   * - ss_100C_1v60
     - 286.8 / 325.9, 282.3 / 317.6, 278.8 / 309.4
     - 461.2 / 489.9, 469.0 / 499.7, 475.5 / 509.6
     - -208.9 / -201.7, -203.9 / -198.7, -199.6 / -195.7
     - -205.8 / -201.6, -202.7 / -195.2, -195.8 / -188.8

Every needed value lies inside the table: the closest hold 1.38 % inside
at ss_n40C_1v60 and the closest setup 1.62 % inside at tt_025C_1v80. At D
0.04 and 0.08 ns the bench reads index points, where it repeats the
characterisation's own runs on the same edge, and the falling-D holds at
ss_n40C_1v60 come out 19.3 and 16.3 ps shorter than the table. The table
adds 3.0 ps there for the edge's arrival, and its search stops at a probe
within 1 % of the push-out limit, which at the slow end of the plateau can
lie tens of ps past the limit. The setup_hold bench's D slews reach
0.09 ns at ss_100C_1v60, past this bench's range; there the tables are
read between 0.08 and 1.5 ns.

rcsff_1 at the typical corner
-----------------------------

Figures of lib/hapuf__tt_025C_1v80.lib (CLK on rcdrv_a1_4's edge to vedge =
1.126 V) beside sky130_fd_sc_hd__dfxtp_1 in the kit's Liberty of the same
corner. Delays are at CLK slew 0.12 ns and 8.9 fF (the kit's nearest index
point, 0.1225 ns and 9.0 fF, for dfxtp_1), constraints at CLK slew
0.1581 ns (the row's) and D slew 0.08 ns, a point of rcsff_1's index;
dfxtp_1's are read between its own index points by
benches/liberty_lookup.py, as OpenSTA reads them.

.. list-table::
   :header-rows: 1

   * - figure
     - rcsff_1
     - dfxtp_1
   * - CLK to Q, rise / fall (ns)
     - 0.354 / 0.371
     - 0.368 / 0.344
   * - setup, D rise / fall (ns)
     - -0.061 / -0.020
     - 0.046 / 0.099
   * - hold, D rise / fall (ns)
     - 0.127 / 0.213
     - -0.024 / -0.043
   * - CLK capacitance (fF)
     - 6.02
     - 1.79
   * - D capacitance (fF)
     - 2.40
     - 1.68
   * - leakage, CLK low (pW)
     - 66 to 67
     - 8.0 to 9.2, every state
   * - leakage, CLK high at vedge (nW)
     - 2.88
     -

The sense amplifier samples D after the edge, not before it, so setup is
negative and hold positive, by more at the cold corner (hold up to 0.94 ns at
tt_025C_1v80 and 2.81 ns at ss_n40C_1v60 with both pins at 1.5 ns slews).
With CLK high, P1 and P2 are not fully off below vclk, and their current
through the low sense node is most of the cell's leakage, 2.88 nW at vedge
(1.126 V). The leak bench reads 1.46 nA at vclk (1.13 V), the figure that
leak_high_tt judges.

rcdrv_a1_4 at the typical corner: A capacitance 1.71 fF against 2.11 fF for
sky130_fd_sc_hd__clkbuf_4, A to X 0.33 ns rising and 0.52 ns falling at
0.12 ns slew into 300 fF, and 5.38 uW of leakage with A high, which is the
bleeder's 2.99 uA at 1.8 V, against 0.04 nW with A low.

These figures come from the ``make char`` run whose Liberty commit 9336205
holds; the CLK to Q, capacitance and leakage figures are those of commit
5c64b0c, which that run repeated. The layouts of doc/rcsff.rst were
compared on ramps to vchar.
