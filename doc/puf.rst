sapuf_1
=======

sapuf_1 is the PUF bit of hapuf. It is the sense amplifier of rcsff_1 with both
input gates (N5, N6) on VPWR, so that when CLK rises the latch falls to the side
that its own device mismatch favours, and a NAND RS slave holds that answer on Q
and Q_N. The answer belongs to the instance: two sapuf_1 side by side give
independent bits, and one sapuf_1 should give the same bit at every clock edge,
at any temperature from -40 to 125 C. gen/sapuf.tcl paints it in Magic from the
sizes in gen/sizes.tcl, and netlists/sapuf.cdl.tcl writes its schematic from
the same sizes.

Devices
-------

There is no data inverter, so the cell has 18 transistors, three of which (P1,
P2 and N1) see the clock. Every nfet is an nfet_01v8_lvt and every pfet a
pfet_01v8_hvt, and the sizes are rcsff_1's except N2.

.. list-table::
   :header-rows: 1

   * - device
     - W (um)
     - L (um)
     - drawn as
     - connection
   * - P1, P2 (precharge)
     - 0.55
     - 0.35
     - one finger each
     - CLK; VPWR to P, PB
   * - P3, P4
     - 0.55
     - 0.15
     - one finger each
     - PB, P; VPWR to P, PB
   * - N3, N4
     - 0.42
     - 0.15
     - one finger each
     - PB, P; P to X, PB to Y
   * - N5, N6 (input pair)
     - 0.42
     - 0.15
     - one finger each
     - VPWR; X to S, Y to S
   * - N1 (clocked tail)
     - 1.90
     - 0.15
     - two fingers of 0.95 um
     - CLK; S to VGND
   * - N2 (bypass)
     - 0.84
     - 0.15
     - one finger on the centre line
     - VPWR; X to Y
   * - NA1, NB1
     - 0.42
     - 0.15
     - one finger each
     - Q_N, Q; next to the output
   * - NA2, NB2
     - 0.42
     - 0.15
     - one finger each
     - P, PB; next to VGND
   * - PA1, PA2, PB1, PB2
     - 0.55
     - 0.15
     - one finger each
     - P, Q_N, PB, Q; VPWR to Q, Q_N

The slave is rcsff_1's NAND pair with each stack turned over. In the flop the
nfet gated by P sits next to the output, so its channel charge follows Q and
the preset of the slave pulls on P and PB; on the flop's core tied as a PUF that
chose 79 to 85 of 256 answers (finding M4 of the design review). In sapuf_1 the
nfets gated by P and PB sit next to VGND, where their channels stay near 0 V
whatever the slave holds. N2 equalises X and Y between decisions. A PUF bit has
no D for N2 to fight, so N2 is twice rcsff_1's width (the PUF study sweeps it
further). It is drawn as one finger of 0.84 um rather than two of 0.42 um,
because two fingers side by side put X and Y on different sides of the centre
line and cannot be mirrored.

Floorplan
---------

The cell is 17 sites wide (7.82 um by 2.72 um, 21.27 um2), one site more than
rcsff_1 and sky130_fd_sc_hd__dfxtp_1. Everything on P, X and Q in the left half
is the mirror image of what is on PB, Y and Q_N in the right half, about the
centre line at x = 3.91 um. gen/sapuf.tcl draws the left half and every shape
that straddles the centre line once, with cell::mirrored painting each
rectangle again at its mirror position, so the two halves cannot drift apart.

.. list-table::
   :header-rows: 1

   * - row
     - strips, left to right, left half
   * - n (0.42 um)
     - slave: Q, NA1 (Q_N), QA, NA2 (P), VGND; N3: P, N3 (PB), X; centre: VGND,
       N1a (CLK), S, N5 (VPWR), X, N2 (VPWR) on the centre line
   * - p (0.55 um)
     - slave: VPWR, PA2 (Q_N), Q, PA1 (P), VPWR; P3: P, P3 (PB), VPWR; P1: P, P1
       (CLK), VPWR

N1a and N2 are tall fingers (to 1.185 um and 1.075 um), so the centre strip
steps up around them and N5 sits 0.48 um from each, which keeps the step 0.075
um from N5's poly and 0.25 um of diffusion beyond their gates. N5, N2 and N6
share one poly comb above the tall fingers, with its VPWR contact on the centre
line, level with the CLK pads, and an li strap up to the top rail. The nwell,
the poly-contact cut, the lvtn band and hvtp step up over the tall fingers as
in rcsff_1 (doc/rcsff.rst, Floorplan).

The mirrored floorplan needs more width than rcsff_1's. The slave (1.11 um),
N3's strip (0.68 um) and half of the centre strip (1.30 um, with the two tall
steps) come to 3.77 um per half with their spacing, and a half of 16 sites is
3.68 um. Putting the slave beside N1 so that the two share VGND fits 16 sites,
but P, X and the slave's Q then all pass the slave, and in that floorplan,
worked out on paper and not drawn, the four crossing nets below found no room
for their vias.

Four nets must cross the centre line: P to the N4/P4 gates, PB to N3/P3, Q to
NB1/PB2 and Q_N to NA1/PA2. A net and its mirror image cannot both cross on
one layer without touching, so each crossing net has its own met2 track.
These tracks and the stubs below are the only shapes that break the symmetry.
CLK crosses on met2 too. The
tracks are spaced alike about CLK's, so that P and PB each have CLK on one side
and Q_N or Q on the other over equal lengths:

.. list-table::
   :header-rows: 1

   * - net
     - met2 track y (um)
     - from, to (x, um)
   * - Q_N
     - 0.77
     - 1.265, 7.415
   * - P
     - 1.12
     - 1.785, 5.62
   * - CLK
     - 1.46
     - 2.95, 4.87
   * - PB
     - 1.80
     - 2.20, 6.035
   * - Q
     - 2.15
     - 0.405, 6.555

Three more shapes keep P and PB alike where a crossing track leaves one of
them nearer something. Q's track ends in a met1 riser that passes PB's pad
bar, so Q_N's riser runs on up as a stub to the same height beside P's, and
PB's met1 riser at its pad is matched by a met1 stub of P at the mirrored pad.
S falls as CLK rises, and its met1 wire across the centre line lies 0.255 um
below P's track and far from PB's, which kicked P 5 mV down against PB in the
nominal cell. S therefore has a second met1 wire 0.195 um above PB's track,
joined to the first on the centre line.

studies/mirror.py reads the extracted netlist and pairs every transistor with
its mirror image (P with PB, X with Y, Q with Q_N, QA with QB). On the netlist
that ``signoff extract`` writes, every device has its image, and P and PB see
the same diffusion (0.4028 um2, 4.63 um of perimeter) and the same gate area
(0.291 um2). The tests hold the geometry to exact equality. The wiring that
the crossing tracks leave is:

.. list-table::
   :header-rows: 1

   * - capacitance (aF)
     - P
     - PB
   * - total
     - 2721
     - 2717
   * - to CLK
     - 315
     - 318
   * - to the other side (PB, P)
     - 496
     - 496
   * - to the far output (Q_N, Q)
     - 695
     - 685
   * - to S
     - 102
     - 98

In the nominal cell P is still 1.6 to 2.2 mV below PB as CLK reaches vchar
(the bench's split, below). Before S had its second wire the split was -6.8
to -7.2 mV, and on that netlist, setting P's capacitance to S equal to PB's by
hand brought it to -1.3 to -2.0 mV, which is what the second wire does in the
layout.

The lvtn band along the VGND edge is rcsff_1's, with its corners cut 0.22 um
in. Because sapuf_1 is one site wider than rcsff_1, signoff's abutment rows
place one sapuf_1 a site over another across a shared VGND edge, which is the
one placement that leaves a 20 nm lvtn neck (doc/rcsff.rst). The readout
block's flow moves such pairs apart, but the library check fails, and it stays
in signoff/pending until the PUF study redraws the cell within 16 sites.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - where
   * - CLK
     - li1
     - the flat CLK pads over N1a and N1b at y = 1.375 to 1.545 um (x = 2.785 to
       3.115 um and 4.705 to 5.035 um), joined on met2
   * - Q
     - li1
     - the Q contact between PA2 and PA1, x = 0.75 to 0.92 um, y = 2.215 to
       2.385 um
   * - Q_N
     - li1
     - its mirror image, x = 6.90 to 7.07 um

The PUF bench
-------------

benches/puf_deck.tcl writes benches/puf.sp (``make texts``; signoff's rebuilt
check compares the two). The deck holds 64 sapuf_1 with 5 fF on Q and Q_N,
under the kit's mismatch, so each instance is its own draw. CLK rises to vchar
with 100 ps edges at 4 and 14 ns. Before each edge, while CLK is low, switches
of 100 ohm force the slave to 0 for the first edge and to 1 for the second,
and they open 1.4 ns before the edge, so the latch decides against a slave that
holds the preset on its own. The deck runs the same pair of edges at 27, -40
and 125 C, setting the temperature with ``option temp`` between runs. It never
uses ``reset``, which puts the temperature back to 27 C and keeps the mismatch
draws (finding R8), so a deck that reset would read no flips. At each
temperature an operating point comes first, with CLK at vchar and P and PB
held together (below).

benches/puf.py reads Q and Q_N 4 ns after the 50 % point of each CLK edge, and
prints:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - figure
     - meaning
   * - flip_m40, flip_125
     - share of the instances that flip between 27 C and the other temperature:
       an instance flips when any of its four answers (two presets at each of
       the two temperatures) differs from the others (case 4 of the second
       review). Each comes with its one-sided 95 % upper bound (Clopper-Pearson).
   * - preset_dependent_27, _m40, _125
     - instances whose two answers at one temperature differ
   * - ones
     - share of ones among the 128 answers at 27 C, with its two-sided 95 %
       interval
   * - unsettled
     - answers whose Q is not within 10 % of VDD of a rail with Q_N within 10 %
       of the other
   * - split_27_mv, _m40, _125
     - P - PB 50 ps after the 50 % point of the CLK edge, as CLK reaches vchar,
       averaged over the instances and both presets. Negative means P falls
       first and Q answers 1. In a run without mismatch it is the nominal
       cell's imbalance, which is how the symmetry of the drawing shows.
   * - preset_pull_27_mv, _m40, _125
     - how far the split moves from preset 0 to preset 1, averaged
   * - latch_27_ua, _m40, _125
     - mean current that the latch sinks at the held operating point
   * - reference_27_na, _m40, _125
     - current of the reference nfet (below)
   * - misses
     - instance-temperature pairs whose DC prediction disagrees with either
       answer

The deck also holds one nfet_01v8 (5/0.15 um) in weak inversion, its gate at
0.25 V, after the instances so that their mismatch draws do not move. The post
refuses a run (exit 2, no figures) unless that nfet's current rises at least
1.5 times from -40 to 27 C and again to 125 C, so a deck that never left 27 C
cannot pass. The latch current could not serve, because at ss_100C_1v60 it
moved by only 0.7 % between 27 and 125 C. The post also refuses a missing
temperature, preset, file or column, an unparsed line, a CLK peak more than 5
mV from vchar, a preset that the slave did not hold 0.5 ns before the edge, P
and PB more than 1 mV apart at the held point, and an instance count other
than the deck's.

The rows puf_flip_m40 and puf_flip_125 (at most 0.05) and puf_ones (0.35 to
0.65) judge the bench at tt_025C_1v80 on signoff's seeds 1 and 2. They were
written for 192 instances pooled over sapuf_1, sapuf_2 and sapuf_4 (finding
R7); until the other drives are drawn, signoff judges sapuf_1's 64 instances a
seed, and signoff/pending says so. puf_settled (no unsettled answer) runs at all
three corners, because the bench stands in for sapuf_1's logic and signoff
needs a typical and a slow corner for that.

From ``signoff run`` in the CI of commit f3fe37d (the same figures as in that of
commit c8c5e22, before the reference nfet joined the deck), 64 instances a seed:

.. list-table::
   :header-rows: 1

   * - figure, tt_025C_1v80
     - seed 1
     - seed 2
   * - flips, 27 to -40 C (95 % upper bound)
     - 4 of 64 (0.137)
     - 1 of 64 (0.072)
   * - flips, 27 to 125 C (95 % upper bound)
     - 3 of 64 (0.117)
     - 5 of 64 (0.157)
   * - preset-dependent, 27 / -40 / 125 C
     - 3 / 3 / 2
     - 1 / 1 / 5
   * - ones at 27 C (95 % interval)
     - 0.492 (0.403 to 0.582)
     - 0.414 (0.328 to 0.504)
   * - split at 27 / -40 / 125 C, mV
     - -2.1 / -2.4 / -2.1
     - -0.5 / -0.3 / -1.0
   * - misses, of 192 instance-temperature pairs
     - 17
     - 20
   * - unsettled answers
     - 0
     - 0

puf_settled also holds at ss_n40C_1v60 and ss_100C_1v60 (no unsettled answer
on either seed). The flips miss the rows' 5 % on one seed each, so
puf_flip_m40 and puf_flip_125 stand in signoff/pending, and with them signoff's
logic item for sapuf_1, which rests on the bench's rows.

The same deck without mismatch (``signoff sim signoff/hapuf.toml puf --corner
tt_025C_1v80 --samples 0``, on the extracted netlist of commit c8c5e22) gives
the nominal cell's split: -1.6, -2.2 and -1.8 mV at 27, -40 and 125 C, with a
preset pull of 0.1, 1.2 and 0.6 mV. All 64 identical instances then answer 1.

DC prediction and the miss list
-------------------------------

At each temperature the deck first ties P and PB, through a 0 V source each,
to one source at VDD - 0.3 V, with CLK at vchar and the slave preset to 0,
and takes an operating point. Half the difference of the two sources' currents
is the tie current from P to PB. A positive tie current means that PB sinks
more, so PB would fall first and the instance should answer 0. The switches
that make the tie close only for that operating point (``alter`` keeps the
mismatch draws). Holding the pair at their own trip level (about 0.76 V at tt)
predicted worse, because P3 and P4 then conduct and their currents dominate:
on seeds 3 to 6 of the schematic, 217 of 768 instance-temperature pairs missed
at the trip level and 96 at VDD - 0.3 V. tests/test_puf.py checks the sense of
the prediction with a second simulation: one nominal instance of the schematic
with N6's gate 20 mV above and below VPWR answers as its tie current predicts
in both cases.

The prediction sees no capacitance and no history, which the transient does:
an instance whose offset is smaller than what the wiring and the slave's old
state add can answer against it. Every instance and temperature at which a
transient answer differs from the prediction is written by the bench to
puf_misses.txt in its run folder (seed, instance, temperature, prediction and
the answers after preset 0 and 1). ``make puf-misses`` collects the lists of
the last signoff run, CI prints them, and doc/puf_misses.txt holds the lists of
the run above: 17 and 20 pairs at tt_025C_1v80 on seeds 1 and 2, and 32 and 23
at ss_n40C_1v60 and 20 and 19 at ss_100C_1v60.

The two stack orders
--------------------

studies/puf_stack.tcl (``make puf-stack``) runs the bench's deck on the
extracted sapuf_1 as drawn, and on a copy of it whose four slave nfets have
their gates exchanged, so that each NAND is back in the flop's order (the
P-gated nfet next to the output) while every device keeps its own diffusion
and wiring. Seeds 11 to 14, 64 instances each, at tt_025C_1v80, on the
extracted netlist of commit c8c5e22:

.. list-table::
   :header-rows: 1

   * - figure, of 256 instances
     - as drawn (P-gated nfet next to VGND)
     - flop's order
   * - flips, -40 / 125 C
     - 11 / 14
     - 76 / 79
   * - preset-dependent, 27 / -40 / 125 C
     - 9 / 9 / 13
     - 76 / 67 / 79
   * - preset pull at 27 C, mean of the four seeds
     - -0.2 mV (-1.3 to 0.9 by seed)
     - 7.0 mV (6.0 to 7.9 by seed)
   * - ones at 27 C
     - 0.584
     - 0.551
   * - misses, of 768 instance-temperature pairs
     - 67
     - 224

In the flop's order the slave's old state chooses the answer of almost one
instance in three, and nearly every flip is such an instance. The order as
drawn leaves a preset pull below a millivolt, and its flips are instances whose
offset drifts across zero with temperature. Both runs lean to ones: the
nominal split of -1.6 to -2.2 mV favours 1.

Views
-----

sapuf_1's Liberty (char/puf.tcl, kind puf of char/char.tcl) has CLK to Q and
CLK to Q_N arcs with timing_sense non_unate, as the flop's, and no function or
ff group, because Q is no function of the cell's inputs. Q and Q_N carry the
flop's max_capacitance (0.16 pF), and CLK a pin capacitance, internal power
and min_pulse_width. There is no setup or hold.

The answer of a characterised instance is forced: a capacitor on P or on PB at
the top level of the deck, switched from side to side while CLK is low, makes
the other side fall first. A Q rise is an edge forced to 1 just after one
forced to 0, and a Q fall the reverse. A smaller force gives a slower latch, so
each grid point takes the least force of a ladder from 30 aF up at which both
edges follow it, and the table keeps the force it used. On the drawn cell that
was 60 to 200 aF at tt_025C_1v80 and ss_100C_1v60 and 100 to 600 aF at
ss_n40C_1v60, because the slave's old state and the cell's own imbalance must
be overcome. The arcs therefore hold for instances whose offset exceeds that
force; an instance nearer balance is slower, and puf_settled bounds every
instance of the bench to a full-rail answer 4 ns after the edge.

At the middle grid point (CLK slew 0.12 ns, 8.9 fF), CLK to Q rises in 0.49,
1.54 and 0.87 ns and falls in 0.56, 1.58 and 1.08 ns at tt_025C_1v80,
ss_n40C_1v60 and ss_100C_1v60 (``make char`` at commit c8c5e22).

signoff's logic and arcs checks take the puf bench in their place (the cell's
``bench`` key in signoff/hapuf.toml) and say that the Liberty senses and arcs
of sapuf_1 are not checked. tests/test_puf_views.py checks them: OpenSTA and
Yosys read the Liberty with no warning, both arcs are there and non_unate, and
one delay of the typical Liberty agrees with a hand-written ngspice deck within
5 %, rise and fall, which are 14 % apart there. verilog/sapuf_1.v takes its
answer from the instance parameter ANSWER (default 1'bx): on each rising CLK, Q
takes ANSWER and Q_N its complement, with specify delays from the typical
Liberty. Icarus runs of it with ANSWER set to 1, to 0 and left at x are in the
same tests.

Open items
----------

* The flips are over the rows' 5 % on one of signoff's seeds at each
  temperature. sapuf_1 has rcsff_1's sizes and an N2 of 0.84 um; the PUF study
  chooses N2, the other sizes and the CLK level for the fewest flips.
* The answers lean to ones (0.58 over seeds 11 to 14), from the nominal split of
  about -2 mV that the crossing tracks leave.
* sapuf_1 is 17 sites, and signoff's abutment rows meet the lvtn neck of a
  one-site overlap (Floorplan).
* The readout block does not use sapuf_1 yet. A trial of the plan's bank (16
  sapuf_1 on a second rcdrv_a1_4 behind a kit clock gate) left 82 violations
  in detailed routing, most of them the bank's reduced-swing clock net against
  the VDD rails and sapuf_1's own met1. A second trial with a via2 landing on
  CLK's met2 track at the centre line left 72, now mostly that net against
  Q_N's met1 inside the cell. sapuf_1's CLK and Q pins need a way in that the
  router finds, as rcsff_1's did (doc/rcsff.rst, Floorplan); the crossing
  tracks close most of the cell to it.
