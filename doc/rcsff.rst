rcsff_1
=======

rcsff_1 is the reduced clock-swing flip-flop of "Low-power High-speed LSI
Circuits & Technology", section 2.1.7.1 b): a current-latch sense amplifier
clocked by a reduced-swing CLK, a NAND RS slave, and the normally-on bypass N2,
20 transistors of which P1, P2 and N1 see the clock. gen/rcsff.tcl paints it in
Magic from the sizes in gen/sizes.tcl, and netlists/rcsff.cdl.tcl writes its
schematic from the same sizes and nothing else.

Devices
-------

Every nfet is an nfet_01v8_lvt and every pfet a pfet_01v8_hvt. N1 and P1/P2
come from the slow-corner study below, and N2 from the N2 repair.

.. list-table::
   :header-rows: 1

   * - device
     - W (um)
     - L (um)
     - drawn as
   * - P1, P2 (precharge)
     - 0.55
     - 0.35
     - one finger each
   * - P3, P4, PINV, slave pfets
     - 0.55
     - 0.15
     - one finger each
   * - N1 (clocked tail)
     - 1.90
     - 0.15
     - two fingers of 0.95 um
   * - N2 (bypass, gate on VPWR)
     - 0.42
     - 0.15
     - one finger
   * - N3 to N6, NINV, slave nfets
     - 0.42
     - 0.15
     - one finger each

Floorplan
---------

The cell is 16 sites wide (7.36 um by 2.72 um, 20.02 um2), the footprint of
sky130_fd_sc_hd__dfxtp_1. The p row is one strip of nine pfets at 0.55 um. The n
row holds four strips at 0.42 um:

.. list-table::
   :header-rows: 1

   * - strip
     - order, left to right
   * - data inverter
     - DB, NINV (D), VGND
   * - sense amplifier
     - P, N3 (PB), X, N5 (D), S, N1a (CLK), VGND, N1b (CLK), S, N6 (DB), Y, N2 (VPWR), X
   * - pull-down of PB
     - Y, N4 (P), PB
   * - slave
     - Q, NA1 (P), NA2 (Q_N), VGND, NB2 (Q), NB1 (PB), Q_N

With one N2 finger, X and Y each have an odd number of device ends, so the
sense amplifier cannot be one diffusion: it ends at X after N2, and N4 gets a
strip of its own that starts again at Y. The break costs 0.09 um over the
three strips of the two-finger cell, and we take it back at N1. P1 and P2 sit
0.1 um outside N1's fingers instead of 0.05 um, which lets N1a and N1b come to
one gate pitch (0.43 um) while P1 and P2 keep the 0.63 um they need between
them. The wider P1/P2 poly would then come within 0.21 um of the N5 and N6
pads, so those two pads sit 25 nm lower than the other level-b pads (y = 1.445
um); that is as low as they can go, because their contacts must keep 0.19 um
from N1's tall diffusion. N2's pad sits on level a, 0.125 um right of its
gate and clear of Y's raised strap, and an li strap ties it to the top rail
over the PB diffusion. The row then ends 0.15 um from the right edge. Every
route of the two-finger cell is kept: X on met1 at y = 0.495 um from N5's side
to the X contact beyond N2, S and Y on met1 at y = 0.865 um, Y across the
strip break to N4.

P1 and P2 longer than 0.35 um do not fit 16 sites. With the pad corner above,
the three N1 pitches come to 0.69 um plus twice the P1/P2 length, so 0.45 um
needs 0.2 um more and 0.5 um 0.3 um more. In 17 sites both fit.

N1's two fingers rise to 1.185 um, above the 0.655 um top of the row, so the
diffusion steps up between N5 and N1a and between N1b and N6. Those two gate
pitches are 0.48 um instead of 0.43 um, which keeps the step 0.075 um from the
neighbour's poly and leaves 0.25 um of diffusion beyond N1's gate. Over the
tall fingers the nwell steps up to 1.525 um (0.34 um from the n diffusion),
the poly-contact cut starts 0.09 um above them (and 0.1 um below the contacts
of the lowered N5 and N6 pads), and the CLK bar that joins N1a and N1b lies
just above them, its contact 0.19 um from the diffusion and its li pad lying
flat. The height of N1 is set by the hvt pull-ups above: an lvt gate must stay
0.74 um from them, and the CLK bar needs 0.41 um above N1 and 0.21 um below
the P1/P2 poly. gen/rcsff.tcl checks both against the sizes before it draws.

lvtn is the reason every nfet is lvt. Grown 0.18 um around the gates, it would
reach 0.055 um from the cell's bottom edge, and the mirrored row below would
bring its own lvtn within the 0.38 um of lvtn.2 wherever the two rows are
offset. lvtn therefore runs as a band from the bottom edge across the whole
width up to 0.835 um, with a step up to 1.365 um over N1. Its two bottom
corners are cut 0.22 um in and 0.38 um up, for the reason given in the
rcdrv_a1_4 design note (section Floorplan). It merges with the
band of a mirrored or neighbouring rcsff_1, and the nearest nfet gate of any
sky130_fd_sc_hd cell is 0.395 um from that cell's side, well over the 0.18 um
the band must keep from a gate that is not lvt. hvtp starts at 1.75 um, 0.38 um
above the lvtn over N1 (lvtn.9).

The cut corners make one placement of two hapuf cells illegal: in rows that
share a VGND edge, an overlap of exactly one site leaves the two bands joined
by a 20 nm neck (lvtn.1a). No corner cut is clean at every site offset, so
the readout block's flow moves such pairs a site apart after detailed
placement (doc/block.rst), and any block built from these cells must do the
same.

PB and the slave's Q_N feedback cross the cell on met2, which the LEF lists as
an obstruction. P and DB keep the column over CLK free of met2, because the
router lands there on the CLK pad and leaves upwards on met2. P runs on met1
at y = 1.87 um over D and CLK and climbs to met2 only right of CLK, to pass
over DB's landing on N6. DB climbs over P's strap on met2 and comes down to
met1 at y = 2.21 um left of CLK, and N6's pad reaches right to meet it. The
first layout took P and DB across CLK on met2 as well; with it, the readout
block's detailed router left about 90 violations at the D and CLK pins of
every rcsff_1 (doc/block.rst).

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - where
   * - CLK
     - li1
     - the CLK contact pad at y = 1.375 to 1.545 um and a strip above it to 1.90 um, at x = 2.47 to 2.64 um
   * - D
     - li1
     - a bar at y = 1.305 to 1.635 um from x = 0.715 to 1.945 um, joined to N5's lowered pad
   * - Q, Q_N
     - li1 and met1
     - the slave's output straps at the right end
   * - VPWR, VGND
     - met1
     - rails 0.48 um wide on the top and bottom edges

Slow-corner study
-----------------

The first layout (nfet_01v8 everywhere, N1 of 0.84 um, N2 of 0.84 um at L =
0.15 um) did not capture at ss_n40C_1v60 with CLK at 0.80 V, and under the kit's
mismatch about one flop in ten held its Q whatever D did (M1 in
doc/design_review.rst). studies/rcsff_study.tcl takes the extracted netlist, puts
other N1, N2, P1/P2 and, for the strip variant, lvt N2 to N6 in place of the
drawn ones, keeps every wiring capacitance, and runs the capture bench's deck
body on 64 instances under the kit's mismatch models. It draws with seeds 11 to
14, because signoff draws the bench's two samples with seeds 1 and 2. Each
point's CLK level comes from studies/vth.tcl for its follower device: vchar is
0.72 V at ss_n40C_1v60 with an nfet_01v8 follower and 0.79 V with an
nfet_01v8_lvt one. One nominal instance gives the CLK capacitance and energy at
tt_025C_1v80, the VPWR current with CLK low and high at tt_025C_1v80 and
ss_100C_1v60, the CLK-high current with P1 and P2 as pfet_01v8 (S2), and the
rise of the low sense node over 20 us at CLK high without N2 (S1). A floorplan
estimate from the pitches of gen/rcsff.tcl gives each point's width in sites.

The stages and what each showed:

1. N2 by N1 by follower at ss_n40C_1v60, N1 in 0.42 um fingers, seed 11. With
   the nfet_01v8 follower 63 or 64 of 64 flops fail at every point. With the lvt
   follower the best point, one N2 finger of 0.42 um at L = 1.0 um and 3.36 um of
   N1, fails 2 of 64 at 40 mV below vchar and is 24 sites wide.
2. N1 to N6 and N2 under one lvtn region, the lvt follower, N1 also in two tall
   fingers, seed 11. lvt N3 to N6 remove most of the failures whatever N2 is,
   and tall fingers give more current per um than 0.42 um ones (1.46 um in two
   tall fingers is faster than 1.68 um in four short ones). Every point with one
   N2 finger and tall N1 captures on this seed, but needs 17 sites or more, or a
   new p row.
3. P1/P2 length on the best four of stage 2, seeds 11 to 14. P1 and P2 at
   0.25 or 0.15 um conduct more with CLK at its reduced level, fight the sense
   amplifier while it decides, and leave 3 to 6 flops stuck on some seeds. At
   0.35 um the drawn point leaves 2 stuck on seed 11 and none on 12 to 14.

The choice rule was: every one of 64 instances captures both values at every
corner with CLK 40 mV below vchar, capture_low at most 2.5 ns at ss_n40C_1v60,
the cell without N2 still fails a 20 us hold, the CLK-high current at least
three times below that with pfet_01v8 P1 and P2, 16 sites, and then the least
clock energy. No point that the present floorplan can take met it. The one
point that met it at ss_n40C_1v60 on all four seeds, 2.36 um of N1 in two 1.18
um fingers, comes so close to the hvt pull-ups that P1 and P2 must leave N1's
poly for a new p row, whose width the estimate cannot vouch for. One N2 finger
of 0.42 um with 1.92 um of N1 had no failure on seed 11 but, by the estimate
of the time, needed 17 sites. We drew the stage-3 point with the fewest
failures in 16 sites: N2 of two 0.42 um fingers, 1.90 um of N1 in two tall
fingers (the study's 1.92 um, less the 10 nm that the CLK bar needed) and P1/P2
at 0.35 um, every nfet lvt. The N2 repair below later found room for one N2
finger in 16 sites. The tables at the end hold every point.

The two-finger cell
-------------------

The stage-3 point was first drawn with two N2 fingers in parallel, which kept
the sense amplifier one diffusion. It passed every check of signoff but
capture at the cold corner: one flop of 64 on signoff's seed 1 and on the
study's seed 11 never took a 0 at ss_n40C_1v60, at vchar and 40 mV below it
(stage 4 at commit 5b0294a, and every signoff run up to commit e9e832b). Runs
on its extracted netlist with devices rewritten, 64 instances on each of 18
seeds at vchar, then found 16 of 1152 flops deciding the wrong way, and only
from the opposite previous state (finding M3 in doc/design_review.rst). While
the latch decides, X and Y stay within about 50 mV of each other, so D
reaches P and PB only through N2, and two fingers leave D too little say.

The N2 repair
-------------

Of the variants that M3 ran, one 0.42/0.15 um N2 finger removed every miss
and is the only one that keeps 20 transistors (a series pair would make 21),
so the cell draws N2 that way (Floorplan above). P1 and P2 stay at 0.35 um,
because longer ones do not fit 16 sites. Only this one drawing fits, so the
choice rule of the repair (fewest failures, then the widest capture margin,
among the drawings that fit) had a single candidate.

Stage 5 of studies/rcsff_study.tcl runs the cell's own extracted netlist, with no
device rewritten, under the kit's mismatch models. It runs the capture bench's
deck on seeds 11 to 28 at ss_n40C_1v60 and on seeds 11 to 14 at the other two
corners. It then finds a capture margin at every corner over seeds 11 to 28:
the highest CLK level, in 10 mV steps down from vchar, at which any of the 18 x
64 flops misses D. Each level takes both values from the opposite previous
state with the capture bench's own criterion. signoff draws with seeds 1 and
2, which the study never uses. The run at commit 8233ad3 gave:

.. list-table::
   :header-rows: 1

   * - corner
     - vchar (V)
     - seeds
     - failures
     - worst CLK-to-Q (ns)
     - capture_low (ns)
     - first failing level (V)
     - margin (mV)
   * - tt_025C_1v80
     - 1.01
     - 11 to 14
     - 0 of 256
     - 0.42
     - 0.43 to 0.44
     - 0.69
     - 320
   * - ss_n40C_1v60
     - 0.79
     - 11 to 28
     - 0 of 1152
     - 1.60 to 2.11
     - 1.82 to 2.17
     - 0.73
     - 60
   * - ss_100C_1v60
     - 0.88
     - 11 to 14
     - 0 of 256
     - 0.74 to 0.76
     - 0.77 to 0.79
     - 0.68
     - 200

No flop missed at vchar or 40 mV below it on any seed. 0 of 1152 at the cold
corner bounds one flop's failure rate there to 0.26 % (95 %), where the
two-finger cell failed 1.4 %. The cold corner has the narrowest margin: the
first two flops miss 60 mV below vchar, 20 mV past the level at which
capture_yield judges, and the count then rises fast (22 at 70 mV and 153 at 80
mV), as N1's overdrive runs out. At tt_025C_1v80 and ss_100C_1v60 the first
misses come 320 and 200 mV below vchar. Every failing level and seed is in the
stage 5 tables at the end.

``signoff run`` at commit e80cb73 passed capture_yield with no failure in any
sample and capture_low with 0.44, 1.98 to 2.03 and 0.78 to 0.79 ns at
tt_025C_1v80, ss_n40C_1v60 and ss_100C_1v60 (seeds 1 and 2). Its dflip_hold
read 1.72, 0.47 and 0.54 % of VDD at the three corners, and leak_high_tt 1.46
nA against its 2.9 nA limit.

The one-finger cell is also a little faster. From ``make char`` at commit
f8e001f, at tt_025C_1v80 with CLK to vchar, beside the two-finger cell's
``make char`` at commit e546352:

.. list-table::
   :header-rows: 1

   * - figure
     - one N2 finger
     - two N2 fingers
   * - CLK to Q, rise / fall (ns), at 0.12 ns and 8.9 fF
     - 0.360 / 0.378
     - 0.370 / 0.389
   * - setup, D rise / fall (ns), at 0.5 ns
     - -0.162 / -0.047
     - -0.165 / -0.052
   * - hold, D rise / fall (ns), at 0.5 ns
     - 0.325 / 0.472
     - 0.332 / 0.481
   * - CLK capacitance (fF)
     - 6.15
     - 6.16

Both columns were made on ramps to vchar. The library's tables now take
rcdrv_a1_4's own edge on the row to vedge, and its figures are in
doc/characterisation.rst.

Study tables
------------

The first three stages ran on the first layout's extracted netlist (``signoff
extract`` of the layout at commit 05c98dc, copied to
build/first_layout/rcsff_1.spice) with the study at commit 1593b55. Stage 1's
runs come from an earlier start of the same command, at commit d1a7cb3, which
stopped at the ranking that 1593b55 mends; the study reran nothing whose deck
was unchanged. Stage 4 ran on the redrawn cell's extracted netlist at commit
5b0294a, and stage 5 on the one-finger-N2 cell's (the layout of commit 68d53e1,
extracted by ``signoff extract``) at commit 8233ad3. Each "Made by" line gives
the command. Column "sites" is the floorplan
estimate, "E clock" the clock energy a cycle at tt_025C_1v80, "svt ratio" the
CLK-high current with pfet_01v8 P1 and P2 over the design's, and "no N2" and
"with N2" the rise of the low sense node over 20 us at CLK high, in % of VDD,
the larger of tt_025C_1v80 and ss_100C_1v60.

Stage 1: N2 by N1 by follower, ss_n40C_1v60, seed 11
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

===================================  ============  ====  =========  ========  ==========  ================
point                                corner        seed  vchar (V)  failures  worst (ns)  capture_low (ns)
===================================  ============  ====  =========  ========  ==========  ================
n2_0.84x0.15x2_n1_0.84x2_flvt_p0.35  ss_n40C_1v60  11    0.79       50        9.00        17.04
n2_0.84x0.15x2_n1_0.84x2_fsvt_p0.35  ss_n40C_1v60  11    0.72       64        9.00        11.43
n2_0.42x1x1_n1_3.36x8_flvt_p0.35     ss_n40C_1v60  11    0.79       2         1.87        2.04
n2_0.42x1x1_n1_2.52x6_flvt_p0.35     ss_n40C_1v60  11    0.79       6         9.00        9.00
n2_0.42x0.5x1_n1_2.52x6_flvt_p0.35   ss_n40C_1v60  11    0.79       9         9.00        12.07
n2_0.42x0.5x1_n1_3.36x8_flvt_p0.35   ss_n40C_1v60  11    0.79       10        9.00        9.00
n2_0.42x0.15x1_n1_3.36x8_flvt_p0.35  ss_n40C_1v60  11    0.79       10        9.00        13.00
n2_0.42x0.15x1_n1_2.52x6_flvt_p0.35  ss_n40C_1v60  11    0.79       11        9.00        12.09
n2_0.42x0.15x1_n1_1.68x4_flvt_p0.35  ss_n40C_1v60  11    0.79       11        9.00        14.63
n2_0.42x1x1_n1_1.68x4_flvt_p0.35     ss_n40C_1v60  11    0.79       18        9.00        9.00
n2_0.84x0.15x2_n1_3.36x8_flvt_p0.35  ss_n40C_1v60  11    0.79       18        9.00        18.16
n2_0.84x0.15x2_n1_2.52x6_flvt_p0.35  ss_n40C_1v60  11    0.79       19        9.00        18.69
n2_0.42x0.5x1_n1_1.68x4_flvt_p0.35   ss_n40C_1v60  11    0.79       20        9.00        14.56
n2_0.84x0.15x2_n1_1.68x4_flvt_p0.35  ss_n40C_1v60  11    0.79       30        9.00        19.41
n2_0.42x0.15x1_n1_0.84x2_flvt_p0.35  ss_n40C_1v60  11    0.79       53        9.00        15.91
n2_0.42x1x1_n1_0.84x2_flvt_p0.35     ss_n40C_1v60  11    0.79       56        9.00        13.69
n2_0.42x0.5x1_n1_0.84x2_flvt_p0.35   ss_n40C_1v60  11    0.79       56        9.00        16.45
n2_0.42x0.15x1_n1_3.36x8_fsvt_p0.35  ss_n40C_1v60  11    0.72       63        9.00        14.19
n2_0.42x1x1_n1_0.84x2_fsvt_p0.35     ss_n40C_1v60  11    0.72       64        9.00        9.00
n2_0.42x0.5x1_n1_0.84x2_fsvt_p0.35   ss_n40C_1v60  11    0.72       64        9.00        11.35
n2_0.84x0.15x2_n1_1.68x4_fsvt_p0.35  ss_n40C_1v60  11    0.72       64        9.00        12.81
n2_0.42x0.15x1_n1_0.84x2_fsvt_p0.35  ss_n40C_1v60  11    0.72       64        9.00        12.97
n2_0.42x1x1_n1_3.36x8_fsvt_p0.35     ss_n40C_1v60  11    0.72       64        9.00        14.53
n2_0.42x0.5x1_n1_1.68x4_fsvt_p0.35   ss_n40C_1v60  11    0.72       64        9.00        15.34
n2_0.42x1x1_n1_1.68x4_fsvt_p0.35     ss_n40C_1v60  11    0.72       64        9.00        15.61
n2_0.42x0.5x1_n1_3.36x8_fsvt_p0.35   ss_n40C_1v60  11    0.72       64        9.00        16.07
n2_0.42x0.15x1_n1_1.68x4_fsvt_p0.35  ss_n40C_1v60  11    0.72       64        9.00        16.30
n2_0.84x0.15x2_n1_3.36x8_fsvt_p0.35  ss_n40C_1v60  11    0.72       64        9.00        16.82
n2_0.42x0.15x1_n1_2.52x6_fsvt_p0.35  ss_n40C_1v60  11    0.72       64        9.00        17.33
n2_0.84x0.15x2_n1_2.52x6_fsvt_p0.35  ss_n40C_1v60  11    0.72       64        9.00        17.81
n2_0.42x0.5x1_n1_2.52x6_fsvt_p0.35   ss_n40C_1v60  11    0.72       64        9.00        17.82
n2_0.42x1x1_n1_2.52x6_fsvt_p0.35     ss_n40C_1v60  11    0.72       64        9.00        18.25
===================================  ============  ====  =========  ========  ==========  ================

===================================  =====  ============  =============  ============  =============  ==============  =========  ===============  ================  =========  ===========  ===========================================================================
point                                sites  CLK cap (fF)  E supply (fJ)  E clock (fJ)  I low tt (nA)  I high tt (nA)  svt ratio  I low 100C (nA)  I high 100C (nA)  no N2 (%)  with N2 (%)  misses
===================================  =====  ============  =============  ============  =============  ==============  =========  ===============  ================  =========  ===========  ===========================================================================
n2_0.84x0.15x2_n1_0.84x2_flvt_p0.35  16     4.72          29.1           39.2          1.03           0.45            13.8       1.29             4.71              103        0.1          50 fail at ss_n40C_1v60 seed 11; 17.04 ns at ss_n40C_1v60 seed 11
n2_0.84x0.15x2_n1_0.84x2_fsvt_p0.35  16     4.86          29.0           38.4          1.03           5.35            6.2        1.29             22.73             102        0.1          64 fail at ss_n40C_1v60 seed 11; 11.43 ns at ss_n40C_1v60 seed 11
n2_0.42x1x1_n1_3.36x8_flvt_p0.35     24     7.95          36.1           53.0          1.50           0.45            13.8       1.90             4.71              104        0.1          2 fail at ss_n40C_1v60 seed 11; 24 sites
n2_0.42x1x1_n1_2.52x6_flvt_p0.35     22     6.88          35.0           49.6          1.36           0.45            13.8       1.72             4.71              104        0.1          6 fail at ss_n40C_1v60 seed 11; 9.00 ns at ss_n40C_1v60 seed 11; 22 sites
n2_0.42x0.5x1_n1_2.52x6_flvt_p0.35   21     6.87          31.3           45.9          1.27           0.45            13.8       1.60             4.71              104        0.1          9 fail at ss_n40C_1v60 seed 11; 12.07 ns at ss_n40C_1v60 seed 11; 21 sites
n2_0.42x0.5x1_n1_3.36x8_flvt_p0.35   23     7.94          32.5           49.3          1.42           0.45            13.8       1.79             4.71              103        0.1          10 fail at ss_n40C_1v60 seed 11; 9.00 ns at ss_n40C_1v60 seed 11; 23 sites
n2_0.42x0.15x1_n1_3.36x8_flvt_p0.35  22     7.94          30.7           47.5          1.37           0.45            13.8       1.70             4.71              103        0.1          10 fail at ss_n40C_1v60 seed 11; 13.00 ns at ss_n40C_1v60 seed 11; 22 sites
n2_0.42x0.15x1_n1_2.52x6_flvt_p0.35  20     6.86          29.5           44.1          1.22           0.45            13.8       1.52             4.71              103        0.1          11 fail at ss_n40C_1v60 seed 11; 12.09 ns at ss_n40C_1v60 seed 11; 20 sites
n2_0.42x0.15x1_n1_1.68x4_flvt_p0.35  18     5.79          28.3           40.6          1.08           0.45            13.8       1.50             4.71              103        0.1          11 fail at ss_n40C_1v60 seed 11; 14.63 ns at ss_n40C_1v60 seed 11; 18 sites
n2_0.42x1x1_n1_1.68x4_flvt_p0.35     20     5.80          33.9           46.2          1.21           0.45            13.8       1.54             4.71              103        0.1          18 fail at ss_n40C_1v60 seed 11; 9.00 ns at ss_n40C_1v60 seed 11; 20 sites
n2_0.84x0.15x2_n1_3.36x8_flvt_p0.35  22     7.94          33.0           49.8          1.46           0.45            13.7       1.84             4.71              104        0.1          18 fail at ss_n40C_1v60 seed 11; 18.16 ns at ss_n40C_1v60 seed 11; 22 sites
n2_0.84x0.15x2_n1_2.52x6_flvt_p0.35  20     6.86          31.8           46.3          1.32           0.45            13.8       1.65             4.71              103        0.1          19 fail at ss_n40C_1v60 seed 11; 18.69 ns at ss_n40C_1v60 seed 11; 20 sites
n2_0.42x0.5x1_n1_1.68x4_flvt_p0.35   19     5.80          30.2           42.5          1.13           0.45            13.8       1.42             4.71              103        0.1          20 fail at ss_n40C_1v60 seed 11; 14.56 ns at ss_n40C_1v60 seed 11; 19 sites
n2_0.84x0.15x2_n1_1.68x4_flvt_p0.35  18     5.80          30.5           42.8          1.17           0.45            13.8       1.47             4.71              103        0.1          30 fail at ss_n40C_1v60 seed 11; 19.41 ns at ss_n40C_1v60 seed 11; 18 sites
n2_0.42x0.15x1_n1_0.84x2_flvt_p0.35  17     4.72          27.0           37.0          0.94           0.45            13.8       1.16             4.71              104        0.1          53 fail at ss_n40C_1v60 seed 11; 15.91 ns at ss_n40C_1v60 seed 11; 17 sites
n2_0.42x1x1_n1_0.84x2_flvt_p0.35     19     4.72          32.8           42.8          1.07           0.45            13.8       1.51             4.71              103        0.0          56 fail at ss_n40C_1v60 seed 11; 13.69 ns at ss_n40C_1v60 seed 11; 19 sites
n2_0.42x0.5x1_n1_0.84x2_flvt_p0.35   17     4.72          29.1           39.1          0.99           0.45            13.8       1.40             4.71              104        0.1          56 fail at ss_n40C_1v60 seed 11; 16.45 ns at ss_n40C_1v60 seed 11; 17 sites
n2_0.42x0.15x1_n1_3.36x8_fsvt_p0.35  22     8.01          30.6           46.0          1.37           5.35            6.2        1.70             22.73             103        0.1          63 fail at ss_n40C_1v60 seed 11; 14.19 ns at ss_n40C_1v60 seed 11; 22 sites
n2_0.42x1x1_n1_0.84x2_fsvt_p0.35     19     4.87          32.7           42.1          1.07           5.35            6.2        1.51             22.73             102        0.2          64 fail at ss_n40C_1v60 seed 11; 9.00 ns at ss_n40C_1v60 seed 11; 19 sites
n2_0.42x0.5x1_n1_0.84x2_fsvt_p0.35   17     4.86          29.1           38.4          0.99           5.35            6.2        1.40             22.73             104        0.1          64 fail at ss_n40C_1v60 seed 11; 11.35 ns at ss_n40C_1v60 seed 11; 17 sites
n2_0.84x0.15x2_n1_1.68x4_fsvt_p0.35  18     5.91          30.5           41.8          1.17           5.35            6.2        1.47             22.73             103        0.1          64 fail at ss_n40C_1v60 seed 11; 12.81 ns at ss_n40C_1v60 seed 11; 18 sites
n2_0.42x0.15x1_n1_0.84x2_fsvt_p0.35  17     4.85          26.9           36.2          0.94           5.35            6.2        1.16             22.73             103        0.1          64 fail at ss_n40C_1v60 seed 11; 12.97 ns at ss_n40C_1v60 seed 11; 17 sites
n2_0.42x1x1_n1_3.36x8_fsvt_p0.35     24     8.01          36.1           51.6          1.50           5.35            6.2        1.90             22.73             103        0.1          64 fail at ss_n40C_1v60 seed 11; 14.53 ns at ss_n40C_1v60 seed 11; 24 sites
n2_0.42x0.5x1_n1_1.68x4_fsvt_p0.35   19     5.90          30.2           41.6          1.13           5.35            6.2        1.42             22.73             103        0.1          64 fail at ss_n40C_1v60 seed 11; 15.34 ns at ss_n40C_1v60 seed 11; 19 sites
n2_0.42x1x1_n1_1.68x4_fsvt_p0.35     20     5.90          33.9           45.3          1.21           5.35            6.2        1.54             22.73             103        0.1          64 fail at ss_n40C_1v60 seed 11; 15.61 ns at ss_n40C_1v60 seed 11; 20 sites
n2_0.42x0.5x1_n1_3.36x8_fsvt_p0.35   23     8.02          32.5           47.9          1.42           5.35            6.2        1.78             22.73             104        0.1          64 fail at ss_n40C_1v60 seed 11; 16.07 ns at ss_n40C_1v60 seed 11; 23 sites
n2_0.42x0.15x1_n1_1.68x4_fsvt_p0.35  18     5.91          28.2           39.6          1.08           5.35            6.2        1.50             22.73             104        0.1          64 fail at ss_n40C_1v60 seed 11; 16.30 ns at ss_n40C_1v60 seed 11; 18 sites
n2_0.84x0.15x2_n1_3.36x8_fsvt_p0.35  22     8.02          32.9           48.3          1.46           5.35            6.2        1.84             22.73             104        0.1          64 fail at ss_n40C_1v60 seed 11; 16.82 ns at ss_n40C_1v60 seed 11; 22 sites
n2_0.42x0.15x1_n1_2.52x6_fsvt_p0.35  20     6.97          29.4           42.8          1.22           5.35            6.2        1.52             22.73             104        0.1          64 fail at ss_n40C_1v60 seed 11; 17.33 ns at ss_n40C_1v60 seed 11; 20 sites
n2_0.84x0.15x2_n1_2.52x6_fsvt_p0.35  20     6.96          31.7           45.1          1.32           5.35            6.2        1.65             22.73             103        0.1          64 fail at ss_n40C_1v60 seed 11; 17.81 ns at ss_n40C_1v60 seed 11; 20 sites
n2_0.42x0.5x1_n1_2.52x6_fsvt_p0.35   21     6.97          31.3           44.8          1.27           5.35            6.2        1.60             22.73             103        0.1          64 fail at ss_n40C_1v60 seed 11; 17.82 ns at ss_n40C_1v60 seed 11; 21 sites
n2_0.42x1x1_n1_2.52x6_fsvt_p0.35     22     6.96          35.0           48.4          1.36           5.35            6.2        1.72             22.73             103        0.1          64 fail at ss_n40C_1v60 seed 11; 18.25 ns at ss_n40C_1v60 seed 11; 22 sites
===================================  =====  ============  =============  ============  =============  ==============  =========  ===============  ================  =========  ===========  ===========================================================================

Stage 2: N1 to N6 and N2 under one lvtn region, N1 also in tall fingers, ss_n40C_1v60, seed 11
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========================================  ============  ====  =========  ========  ==========  ================
point                                      corner        seed  vchar (V)  failures  worst (ns)  capture_low (ns)
=========================================  ============  ====  =========  ========  ==========  ================
n2_0.84x0.15x2_n1_1.92x2_flvt_p0.35_strip  ss_n40C_1v60  11    0.79       2         1.63        1.89
n2_0.84x0.15x2_n1_1.46x2_flvt_p0.35_strip  ss_n40C_1v60  11    0.79       2         2.12        2.51
n2_0.84x0.15x2_n1_0.84x2_flvt_p0.35_strip  ss_n40C_1v60  11    0.79       38        9.00        9.00
n2_0.84x0.15x2_n1_2.36x2_flvt_p0.35_strip  ss_n40C_1v60  11    0.79       0         1.36        1.54
n2_0.42x0.15x1_n1_2.36x2_flvt_p0.35_strip  ss_n40C_1v60  11    0.79       0         1.46        1.61
n2_0.42x0.5x1_n1_2.36x2_flvt_p0.35_strip   ss_n40C_1v60  11    0.79       0         1.51        1.67
n2_0.42x1x1_n1_2.36x2_flvt_p0.35_strip     ss_n40C_1v60  11    0.79       0         1.58        1.76
n2_0.42x0.15x1_n1_3.36x8_flvt_p0.35_strip  ss_n40C_1v60  11    0.79       0         1.63        1.85
n2_0.42x0.5x1_n1_3.36x8_flvt_p0.35_strip   ss_n40C_1v60  11    0.79       0         1.69        1.91
n2_0.42x1x1_n1_3.36x8_flvt_p0.35_strip     ss_n40C_1v60  11    0.79       0         1.77        2.01
n2_0.42x0.15x1_n1_1.92x2_flvt_p0.35_strip  ss_n40C_1v60  11    0.79       0         1.76        2.01
n2_0.42x0.5x1_n1_1.92x2_flvt_p0.35_strip   ss_n40C_1v60  11    0.79       0         1.82        2.10
n2_0.42x1x1_n1_1.92x2_flvt_p0.35_strip     ss_n40C_1v60  11    0.79       0         1.92        2.21
n2_0.42x0.15x1_n1_2.52x6_flvt_p0.35_strip  ss_n40C_1v60  11    0.79       0         2.05        2.23
n2_0.42x0.5x1_n1_2.52x6_flvt_p0.35_strip   ss_n40C_1v60  11    0.79       0         2.13        2.32
n2_0.84x0.15x2_n1_2.52x6_flvt_p0.35_strip  ss_n40C_1v60  11    0.79       0         2.11        2.41
n2_0.42x1x1_n1_2.52x6_flvt_p0.35_strip     ss_n40C_1v60  11    0.79       0         2.25        2.44
n2_0.42x0.15x1_n1_1.46x2_flvt_p0.35_strip  ss_n40C_1v60  11    0.79       0         2.30        2.74
n2_0.42x0.5x1_n1_1.46x2_flvt_p0.35_strip   ss_n40C_1v60  11    0.79       0         2.40        2.87
n2_0.42x1x1_n1_1.46x2_flvt_p0.35_strip     ss_n40C_1v60  11    0.79       0         2.54        3.04
n2_0.42x0.15x1_n1_1.68x4_flvt_p0.35_strip  ss_n40C_1v60  11    0.79       1         2.77        3.03
n2_0.84x0.15x2_n1_1.68x4_flvt_p0.35_strip  ss_n40C_1v60  11    0.79       1         2.69        3.14
n2_0.42x1x1_n1_1.68x4_flvt_p0.35_strip     ss_n40C_1v60  11    0.79       1         3.05        3.34
n2_0.84x0.15x2_n1_3.36x8_flvt_p0.35_strip  ss_n40C_1v60  11    0.79       1         9.00        9.00
n2_0.42x0.5x1_n1_1.68x4_flvt_p0.35_strip   ss_n40C_1v60  11    0.79       2         2.89        3.16
n2_0.42x0.15x1_n1_0.84x2_flvt_p0.35_strip  ss_n40C_1v60  11    0.79       33        5.22        6.47
n2_0.42x0.5x1_n1_0.84x2_flvt_p0.35_strip   ss_n40C_1v60  11    0.79       38        9.00        9.00
n2_0.42x1x1_n1_0.84x2_flvt_p0.35_strip     ss_n40C_1v60  11    0.79       43        9.00        9.07
=========================================  ============  ====  =========  ========  ==========  ================

=========================================  ===============  ============  =============  ============  =============  ==============  =========  ===============  ================  =========  ===========  ==========================================================================
point                                      sites            CLK cap (fF)  E supply (fJ)  E clock (fJ)  I low tt (nA)  I high tt (nA)  svt ratio  I low 100C (nA)  I high 100C (nA)  no N2 (%)  with N2 (%)  misses
=========================================  ===============  ============  =============  ============  =============  ==============  =========  ===============  ================  =========  ===========  ==========================================================================
n2_0.84x0.15x2_n1_1.92x2_flvt_p0.35_strip  16               6.33          30.3           43.8          1.39           0.45            13.8       1.61             4.71              104        0.1          2 fail at ss_n40C_1v60 seed 11
n2_0.84x0.15x2_n1_1.46x2_flvt_p0.35_strip  16               5.65          29.6           41.6          1.20           0.45            13.7       1.52             4.71              104        0.1          2 fail at ss_n40C_1v60 seed 11; 2.51 ns at ss_n40C_1v60 seed 11
n2_0.84x0.15x2_n1_0.84x2_flvt_p0.35_strip  16               4.75          28.6           38.7          1.12           0.45            13.8       1.42             4.71              104        0.1          38 fail at ss_n40C_1v60 seed 11; 9.00 ns at ss_n40C_1v60 seed 11
n2_0.84x0.15x2_n1_2.36x2_flvt_p0.35_strip  16 P1/P2 off N1  7.00          31.0           45.9          1.33           0.45            13.8       1.70             4.71              104        0.1          P1/P2 off N1, a new p row
n2_0.42x0.15x1_n1_2.36x2_flvt_p0.35_strip  16 P1/P2 off N1  6.99          28.8           43.6          1.24           0.45            13.8       1.57             4.71              103        0.1          P1/P2 off N1, a new p row
n2_0.42x0.5x1_n1_2.36x2_flvt_p0.35_strip   17 P1/P2 off N1  6.99          30.2           45.0          1.40           0.45            13.7       1.63             4.71              104        0.1          17 sites; P1/P2 off N1, a new p row
n2_0.42x1x1_n1_2.36x2_flvt_p0.35_strip     18 P1/P2 off N1  7.00          33.6           48.4          1.47           0.45            13.8       1.72             4.71              104        0.1          18 sites; P1/P2 off N1, a new p row
n2_0.42x0.15x1_n1_3.36x8_flvt_p0.35_strip  22               8.03          30.6           47.7          1.51           0.45            13.8       1.93             4.71              103        0.1          22 sites
n2_0.42x0.5x1_n1_3.36x8_flvt_p0.35_strip   23               8.03          32.0           49.1          1.55           0.45            13.7       1.99             4.71              103        0.1          23 sites
n2_0.42x1x1_n1_3.36x8_flvt_p0.35_strip     24               8.04          35.4           52.5          1.74           0.45            13.8       2.24             4.71              103        0.1          24 sites
n2_0.42x0.15x1_n1_1.92x2_flvt_p0.35_strip  17               6.33          28.1           41.6          1.17           0.45            13.8       1.48             4.71              104        0.1          17 sites
n2_0.42x0.5x1_n1_1.92x2_flvt_p0.35_strip   17               6.33          29.6           43.1          1.33           0.45            13.8       1.54             4.71              104        0.1          17 sites
n2_0.42x1x1_n1_1.92x2_flvt_p0.35_strip     19               6.33          33.0           46.5          1.40           0.45            13.8       1.64             4.71              103        0.1          19 sites
n2_0.42x0.15x1_n1_2.52x6_flvt_p0.35_strip  20               6.94          29.4           44.1          1.47           0.45            13.8       1.72             4.71              104        0.1          20 sites
n2_0.42x0.5x1_n1_2.52x6_flvt_p0.35_strip   21               6.94          30.8           45.6          1.38           0.45            13.8       1.93             4.71              103        0.1          21 sites
n2_0.84x0.15x2_n1_2.52x6_flvt_p0.35_strip  20               6.94          31.6           46.3          1.44           0.45            13.8       1.85             4.71              103        0.1          20 sites
n2_0.42x1x1_n1_2.52x6_flvt_p0.35_strip     22               6.95          34.2           49.0          1.57           0.45            13.8       1.87             4.71              103        0.1          22 sites
n2_0.42x0.15x1_n1_1.46x2_flvt_p0.35_strip  17               5.65          27.5           39.5          1.11           0.45            13.8       1.40             4.71              104        0.1          2.74 ns at ss_n40C_1v60 seed 11; 17 sites
n2_0.42x0.5x1_n1_1.46x2_flvt_p0.35_strip   17               5.66          29.1           41.1          1.14           0.45            13.8       1.61             4.71              104        0.1          2.87 ns at ss_n40C_1v60 seed 11; 17 sites
n2_0.42x1x1_n1_1.46x2_flvt_p0.35_strip     19               5.66          32.5           44.5          1.21           0.45            13.8       1.70             4.71              103        0.1          3.04 ns at ss_n40C_1v60 seed 11; 19 sites
n2_0.42x0.15x1_n1_1.68x4_flvt_p0.35_strip  18               5.84          28.0           40.4          1.18           0.45            13.8       1.50             4.71              103        0.1          1 fail at ss_n40C_1v60 seed 11; 3.03 ns at ss_n40C_1v60 seed 11; 18 sites
n2_0.84x0.15x2_n1_1.68x4_flvt_p0.35_strip  18               5.84          30.2           42.6          1.28           0.45            13.7       1.63             4.71              103        0.1          1 fail at ss_n40C_1v60 seed 11; 3.14 ns at ss_n40C_1v60 seed 11; 18 sites
n2_0.42x1x1_n1_1.68x4_flvt_p0.35_strip     20               5.85          33.0           45.4          1.41           0.45            13.8       1.65             4.71              103        0.1          1 fail at ss_n40C_1v60 seed 11; 3.34 ns at ss_n40C_1v60 seed 11; 20 sites
n2_0.84x0.15x2_n1_3.36x8_flvt_p0.35_strip  22               8.04          32.9           50.0          1.60           0.45            13.8       2.06             4.71              103        0.1          1 fail at ss_n40C_1v60 seed 11; 9.00 ns at ss_n40C_1v60 seed 11; 22 sites
n2_0.42x0.5x1_n1_1.68x4_flvt_p0.35_strip   19               5.85          29.6           42.0          1.22           0.45            13.8       1.72             4.71              104        0.1          2 fail at ss_n40C_1v60 seed 11; 3.16 ns at ss_n40C_1v60 seed 11; 19 sites
n2_0.42x0.15x1_n1_0.84x2_flvt_p0.35_strip  17               4.75          26.5           36.6          1.02           0.45            13.8       1.29             4.71              104        0.1          33 fail at ss_n40C_1v60 seed 11; 6.47 ns at ss_n40C_1v60 seed 11; 17 sites
n2_0.42x0.5x1_n1_0.84x2_flvt_p0.35_strip   17               4.75          28.4           38.5          1.06           0.45            13.8       1.51             4.71              103        0.1          38 fail at ss_n40C_1v60 seed 11; 9.00 ns at ss_n40C_1v60 seed 11; 17 sites
n2_0.42x1x1_n1_0.84x2_flvt_p0.35_strip     19               4.75          31.8           41.9          1.13           0.45            13.8       1.60             4.71              103        0.1          43 fail at ss_n40C_1v60 seed 11; 9.07 ns at ss_n40C_1v60 seed 11; 19 sites
=========================================  ===============  ============  =============  ============  =============  ==============  =========  ===============  ================  =========  ===========  ==========================================================================

Stage 3: P1/P2 length on the best 4, ss_n40C_1v60, seeds 11, 12, 13, 14
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========================================  ============  ====  =========  ========  ==========  ================
point                                      corner        seed  vchar (V)  failures  worst (ns)  capture_low (ns)
=========================================  ============  ====  =========  ========  ==========  ================
n2_0.84x0.15x2_n1_1.92x2_flvt_p0.35_strip  ss_n40C_1v60  11    0.79       2         1.63        1.89
n2_0.84x0.15x2_n1_1.92x2_flvt_p0.35_strip  ss_n40C_1v60  12    0.79       0         1.78        2.04
n2_0.84x0.15x2_n1_1.92x2_flvt_p0.35_strip  ss_n40C_1v60  13    0.79       0         1.90        2.14
n2_0.84x0.15x2_n1_1.92x2_flvt_p0.35_strip  ss_n40C_1v60  14    0.79       0         1.76        2.04
n2_0.84x0.15x2_n1_1.46x2_flvt_p0.35_strip  ss_n40C_1v60  11    0.79       2         2.12        2.51
n2_0.84x0.15x2_n1_1.46x2_flvt_p0.35_strip  ss_n40C_1v60  12    0.79       1         2.33        2.76
n2_0.84x0.15x2_n1_1.46x2_flvt_p0.35_strip  ss_n40C_1v60  13    0.79       0         2.56        2.93
n2_0.84x0.15x2_n1_1.46x2_flvt_p0.35_strip  ss_n40C_1v60  14    0.79       0         2.34        2.76
n2_0.84x0.15x2_n1_1.92x2_flvt_p0.25_strip  ss_n40C_1v60  11    0.79       4         9.00        9.06
n2_0.84x0.15x2_n1_1.92x2_flvt_p0.25_strip  ss_n40C_1v60  12    0.79       3         9.00        9.00
n2_0.84x0.15x2_n1_1.92x2_flvt_p0.25_strip  ss_n40C_1v60  13    0.79       0         1.90        2.15
n2_0.84x0.15x2_n1_1.92x2_flvt_p0.25_strip  ss_n40C_1v60  14    0.79       1         1.76        2.03
n2_0.84x0.15x2_n1_1.46x2_flvt_p0.25_strip  ss_n40C_1v60  11    0.79       4         9.00        10.21
n2_0.84x0.15x2_n1_1.46x2_flvt_p0.25_strip  ss_n40C_1v60  12    0.79       3         9.00        9.00
n2_0.84x0.15x2_n1_1.46x2_flvt_p0.25_strip  ss_n40C_1v60  13    0.79       0         2.55        2.92
n2_0.84x0.15x2_n1_1.46x2_flvt_p0.25_strip  ss_n40C_1v60  14    0.79       1         2.33        2.75
n2_0.84x0.15x2_n1_1.92x2_flvt_p0.15_strip  ss_n40C_1v60  11    0.79       4         9.00        10.24
n2_0.84x0.15x2_n1_1.92x2_flvt_p0.15_strip  ss_n40C_1v60  12    0.79       3         9.00        9.07
n2_0.84x0.15x2_n1_1.92x2_flvt_p0.15_strip  ss_n40C_1v60  13    0.79       5         9.00        9.00
n2_0.84x0.15x2_n1_1.92x2_flvt_p0.15_strip  ss_n40C_1v60  14    0.79       5         9.00        9.00
n2_0.84x0.15x2_n1_1.46x2_flvt_p0.15_strip  ss_n40C_1v60  11    0.79       4         9.00        10.21
n2_0.84x0.15x2_n1_1.46x2_flvt_p0.15_strip  ss_n40C_1v60  12    0.79       3         9.00        9.12
n2_0.84x0.15x2_n1_1.46x2_flvt_p0.15_strip  ss_n40C_1v60  13    0.79       6         9.00        9.14
n2_0.84x0.15x2_n1_1.46x2_flvt_p0.15_strip  ss_n40C_1v60  14    0.79       5         9.00        10.21
n2_0.84x0.15x2_n1_0.84x2_flvt_p0.35_strip  ss_n40C_1v60  11    0.79       38        9.00        9.00
n2_0.84x0.15x2_n1_0.84x2_flvt_p0.35_strip  ss_n40C_1v60  12    0.79       42        5.10        6.35
n2_0.84x0.15x2_n1_0.84x2_flvt_p0.35_strip  ss_n40C_1v60  13    0.79       32        9.00        9.00
n2_0.84x0.15x2_n1_0.84x2_flvt_p0.35_strip  ss_n40C_1v60  14    0.79       48        9.00        9.00
n2_0.84x0.15x2_n1_0.84x2_flvt_p0.25_strip  ss_n40C_1v60  11    0.79       38        9.00        10.41
n2_0.84x0.15x2_n1_0.84x2_flvt_p0.25_strip  ss_n40C_1v60  12    0.79       42        9.00        9.86
n2_0.84x0.15x2_n1_0.84x2_flvt_p0.25_strip  ss_n40C_1v60  13    0.79       32        9.00        9.00
n2_0.84x0.15x2_n1_0.84x2_flvt_p0.25_strip  ss_n40C_1v60  14    0.79       50        9.00        9.00
n2_0.84x0.15x2_n1_0.84x2_flvt_p0.15_strip  ss_n40C_1v60  11    0.79       41        9.00        10.40
n2_0.84x0.15x2_n1_0.84x2_flvt_p0.15_strip  ss_n40C_1v60  12    0.79       44        9.00        9.87
n2_0.84x0.15x2_n1_0.84x2_flvt_p0.15_strip  ss_n40C_1v60  13    0.79       39        9.00        13.16
n2_0.84x0.15x2_n1_0.84x2_flvt_p0.15_strip  ss_n40C_1v60  14    0.79       53        9.00        11.25
n2_0.84x0.15x2_n1_2.36x2_flvt_p0.35_strip  ss_n40C_1v60  11    0.79       0         1.36        1.54
n2_0.84x0.15x2_n1_2.36x2_flvt_p0.35_strip  ss_n40C_1v60  12    0.79       0         1.47        1.65
n2_0.84x0.15x2_n1_2.36x2_flvt_p0.35_strip  ss_n40C_1v60  13    0.79       0         1.54        1.72
n2_0.84x0.15x2_n1_2.36x2_flvt_p0.35_strip  ss_n40C_1v60  14    0.79       0         1.44        1.64
n2_0.84x0.15x2_n1_2.36x2_flvt_p0.25_strip  ss_n40C_1v60  11    0.79       4         9.00        9.00
n2_0.84x0.15x2_n1_2.36x2_flvt_p0.25_strip  ss_n40C_1v60  12    0.79       3         9.00        9.00
n2_0.84x0.15x2_n1_2.36x2_flvt_p0.25_strip  ss_n40C_1v60  13    0.79       0         1.54        1.72
n2_0.84x0.15x2_n1_2.36x2_flvt_p0.25_strip  ss_n40C_1v60  14    0.79       1         1.44        1.64
n2_0.84x0.15x2_n1_2.36x2_flvt_p0.15_strip  ss_n40C_1v60  11    0.79       4         9.00        10.26
n2_0.84x0.15x2_n1_2.36x2_flvt_p0.15_strip  ss_n40C_1v60  12    0.79       3         9.00        9.00
n2_0.84x0.15x2_n1_2.36x2_flvt_p0.15_strip  ss_n40C_1v60  13    0.79       5         9.00        9.00
n2_0.84x0.15x2_n1_2.36x2_flvt_p0.15_strip  ss_n40C_1v60  14    0.79       4         9.00        9.00
=========================================  ============  ====  =========  ========  ==========  ================

=========================================  ===============  ============  =============  ============  =============  ==============  =========  ===============  ================  =========  ===========  ==============================================================================================================================================================================================================================================================================================
point                                      sites            CLK cap (fF)  E supply (fJ)  E clock (fJ)  I low tt (nA)  I high tt (nA)  svt ratio  I low 100C (nA)  I high 100C (nA)  no N2 (%)  with N2 (%)  misses
=========================================  ===============  ============  =============  ============  =============  ==============  =========  ===============  ================  =========  ===========  ==============================================================================================================================================================================================================================================================================================
n2_0.84x0.15x2_n1_1.92x2_flvt_p0.35_strip  16               6.33          30.3           43.8          1.39           0.45            13.8       1.61             4.71              104        0.1          2 fail at ss_n40C_1v60 seed 11
n2_0.84x0.15x2_n1_1.46x2_flvt_p0.35_strip  16               5.65          29.6           41.6          1.20           0.45            13.7       1.52             4.71              104        0.1          2 fail at ss_n40C_1v60 seed 11; 2.51 ns at ss_n40C_1v60 seed 11; 1 fail at ss_n40C_1v60 seed 12; 2.76 ns at ss_n40C_1v60 seed 12; 2.93 ns at ss_n40C_1v60 seed 13; 2.76 ns at ss_n40C_1v60 seed 14
n2_0.84x0.15x2_n1_1.92x2_flvt_p0.25_strip  16               5.74          30.1           42.3          1.26           2.40            8.4        1.61             18.05             104        0.1          4 fail at ss_n40C_1v60 seed 11; 9.06 ns at ss_n40C_1v60 seed 11; 3 fail at ss_n40C_1v60 seed 12; 9.00 ns at ss_n40C_1v60 seed 12; 1 fail at ss_n40C_1v60 seed 14
n2_0.84x0.15x2_n1_1.46x2_flvt_p0.25_strip  16               5.07          29.4           40.2          1.20           2.40            8.4        1.52             18.05             104        0.1          4 fail at ss_n40C_1v60 seed 11; 10.21 ns at ss_n40C_1v60 seed 11; 3 fail at ss_n40C_1v60 seed 12; 9.00 ns at ss_n40C_1v60 seed 12; 2.92 ns at ss_n40C_1v60 seed 13; 1 fail at ss_n40C_1v60 seed 14; 2.75 ns at ss_n40C_1v60 seed 14
n2_0.84x0.15x2_n1_1.92x2_flvt_p0.15_strip  16               5.10          30.2           41.0          1.26           41.16           17.0       1.61             93.99             103        0.1          4 fail at ss_n40C_1v60 seed 11; 10.24 ns at ss_n40C_1v60 seed 11; 3 fail at ss_n40C_1v60 seed 12; 9.07 ns at ss_n40C_1v60 seed 12; 5 fail at ss_n40C_1v60 seed 13; 9.00 ns at ss_n40C_1v60 seed 13; 5 fail at ss_n40C_1v60 seed 14; 9.00 ns at ss_n40C_1v60 seed 14
n2_0.84x0.15x2_n1_1.46x2_flvt_p0.15_strip  16               4.42          29.5           38.9          1.32           41.16           17.0       1.52             93.99             104        0.2          4 fail at ss_n40C_1v60 seed 11; 10.21 ns at ss_n40C_1v60 seed 11; 3 fail at ss_n40C_1v60 seed 12; 9.12 ns at ss_n40C_1v60 seed 12; 6 fail at ss_n40C_1v60 seed 13; 9.14 ns at ss_n40C_1v60 seed 13; 5 fail at ss_n40C_1v60 seed 14; 10.21 ns at ss_n40C_1v60 seed 14
n2_0.84x0.15x2_n1_0.84x2_flvt_p0.35_strip  16               4.75          28.6           38.7          1.12           0.45            13.8       1.42             4.71              104        0.1          38 fail at ss_n40C_1v60 seed 11; 9.00 ns at ss_n40C_1v60 seed 11; 42 fail at ss_n40C_1v60 seed 12; 6.35 ns at ss_n40C_1v60 seed 12; 32 fail at ss_n40C_1v60 seed 13; 9.00 ns at ss_n40C_1v60 seed 13; 48 fail at ss_n40C_1v60 seed 14; 9.00 ns at ss_n40C_1v60 seed 14
n2_0.84x0.15x2_n1_0.84x2_flvt_p0.25_strip  16               4.17          28.4           37.2          1.11           2.40            8.4        1.41             18.05             104        0.1          38 fail at ss_n40C_1v60 seed 11; 10.41 ns at ss_n40C_1v60 seed 11; 42 fail at ss_n40C_1v60 seed 12; 9.86 ns at ss_n40C_1v60 seed 12; 32 fail at ss_n40C_1v60 seed 13; 9.00 ns at ss_n40C_1v60 seed 13; 50 fail at ss_n40C_1v60 seed 14; 9.00 ns at ss_n40C_1v60 seed 14
n2_0.84x0.15x2_n1_0.84x2_flvt_p0.15_strip  16               3.52          28.5           35.9          1.23           41.16           17.0       1.41             93.98             103        0.2          41 fail at ss_n40C_1v60 seed 11; 10.40 ns at ss_n40C_1v60 seed 11; 44 fail at ss_n40C_1v60 seed 12; 9.87 ns at ss_n40C_1v60 seed 12; 39 fail at ss_n40C_1v60 seed 13; 13.16 ns at ss_n40C_1v60 seed 13; 53 fail at ss_n40C_1v60 seed 14; 11.25 ns at ss_n40C_1v60 seed 14
n2_0.84x0.15x2_n1_2.36x2_flvt_p0.35_strip  16 P1/P2 off N1  7.00          31.0           45.9          1.33           0.45            13.8       1.70             4.71              104        0.1          P1/P2 off N1, a new p row
n2_0.84x0.15x2_n1_2.36x2_flvt_p0.25_strip  16 P1/P2 off N1  6.40          30.7           44.3          1.33           2.40            8.4        1.85             18.05             104        0.1          4 fail at ss_n40C_1v60 seed 11; 9.00 ns at ss_n40C_1v60 seed 11; 3 fail at ss_n40C_1v60 seed 12; 9.00 ns at ss_n40C_1v60 seed 12; 1 fail at ss_n40C_1v60 seed 14; P1/P2 off N1, a new p row
n2_0.84x0.15x2_n1_2.36x2_flvt_p0.15_strip  16 P1/P2 off N1  5.76          30.8           43.0          1.33           41.16           17.0       1.69             93.99             104        0.1          4 fail at ss_n40C_1v60 seed 11; 10.26 ns at ss_n40C_1v60 seed 11; 3 fail at ss_n40C_1v60 seed 12; 9.00 ns at ss_n40C_1v60 seed 12; 5 fail at ss_n40C_1v60 seed 13; 9.00 ns at ss_n40C_1v60 seed 13; 4 fail at ss_n40C_1v60 seed 14; 9.00 ns at ss_n40C_1v60 seed 14; P1/P2 off N1, a new p row
=========================================  ===============  ============  =============  ============  =============  ==============  =========  ===============  ================  =========  ===========  ==============================================================================================================================================================================================================================================================================================

Made by ``tclsh char/rcsff_study.tcl -stage 1 -stage 2 -stage 3 -netlist build/first_layout/rcsff_1.spice -jobs 7 -rst build/study/stages123.rst`` (char/rcsff_study.tcl at commit 1593b55, now studies/rcsff_study.tcl) in 1454 s of wall time with 7 processes.

Stage 4: n2_0.84x0.15x2_n1_1.9x2_flvt_p0.35_strip at every corner, seeds 11 and 12
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

========================================  ============  ====  =========  ========  ==========  ================
point                                     corner        seed  vchar (V)  failures  worst (ns)  capture_low (ns)
========================================  ============  ====  =========  ========  ==========  ================
n2_0.84x0.15x2_n1_1.9x2_flvt_p0.35_strip  tt_025C_1v80  11    1.06       0         0.44        0.45
n2_0.84x0.15x2_n1_1.9x2_flvt_p0.35_strip  tt_025C_1v80  12    1.06       0         0.43        0.45
n2_0.84x0.15x2_n1_1.9x2_flvt_p0.35_strip  ss_n40C_1v60  11    0.79       1         9.00        9.00
n2_0.84x0.15x2_n1_1.9x2_flvt_p0.35_strip  ss_n40C_1v60  12    0.79       0         1.67        1.95
n2_0.84x0.15x2_n1_1.9x2_flvt_p0.35_strip  ss_100C_1v60  11    0.89       0         0.78        0.80
n2_0.84x0.15x2_n1_1.9x2_flvt_p0.35_strip  ss_100C_1v60  12    0.89       0         0.76        0.80
========================================  ============  ====  =========  ========  ==========  ================

========================================  =====  ============  =============  ============  =============  ==============  =========  ===============  ================  =========  ===========  ===============================================================
point                                     sites  CLK cap (fF)  E supply (fJ)  E clock (fJ)  I low tt (nA)  I high tt (nA)  svt ratio  I low 100C (nA)  I high 100C (nA)  no N2 (%)  with N2 (%)  misses
========================================  =====  ============  =============  ============  =============  ==============  =========  ===============  ================  =========  ===========  ===============================================================
n2_0.84x0.15x2_n1_1.9x2_flvt_p0.35_strip  16     6.01          31.0           43.8          1.56           0.45            13.8       1.87             4.71              105        0.1          1 fail at ss_n40C_1v60 seed 11; 9.00 ns at ss_n40C_1v60 seed 11
========================================  =====  ============  =============  ============  =============  ==============  =========  ===============  ================  =========  ===========  ===============================================================

Made by ``tclsh char/rcsff_study.tcl -stage 4 -choose n2_0.84x0.15x2_n1_1.9x2_flvt_p0.35_strip -netlist build/extracted/rcsff_1.spice -out build/study4 -jobs 3 -rst build/study4/stage4.rst`` (char/rcsff_study.tcl at commit 5b0294a, now studies/rcsff_study.tcl) in 302 s of wall time with 3 processes.

Stage 5: drawn netlists, capture and capture margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Netlist ``drawn`` is build/extracted/rcsff_1.spice. Its capture runs have 0 failures in all.

============  ====  =========  ========  ==========  ================
corner        seed  vchar (V)  failures  worst (ns)  capture_low (ns)
============  ====  =========  ========  ==========  ================
tt_025C_1v80  11    1.01       0         0.42        0.44
tt_025C_1v80  12    1.01       0         0.42        0.43
tt_025C_1v80  13    1.01       0         0.42        0.44
tt_025C_1v80  14    1.01       0         0.42        0.44
ss_n40C_1v60  11    0.79       0         2.11        2.17
ss_n40C_1v60  12    0.79       0         1.60        1.85
ss_n40C_1v60  13    0.79       0         1.77        2.09
ss_n40C_1v60  14    0.79       0         1.76        2.01
ss_n40C_1v60  15    0.79       0         1.66        1.85
ss_n40C_1v60  16    0.79       0         1.64        1.90
ss_n40C_1v60  17    0.79       0         1.72        1.91
ss_n40C_1v60  18    0.79       0         1.81        2.06
ss_n40C_1v60  19    0.79       0         1.85        1.94
ss_n40C_1v60  20    0.79       0         1.64        1.90
ss_n40C_1v60  21    0.79       0         1.68        1.96
ss_n40C_1v60  22    0.79       0         1.96        2.04
ss_n40C_1v60  23    0.79       0         1.84        1.96
ss_n40C_1v60  24    0.79       0         1.62        1.82
ss_n40C_1v60  25    0.79       0         1.87        2.00
ss_n40C_1v60  26    0.79       0         1.78        1.89
ss_n40C_1v60  27    0.79       0         1.89        1.94
ss_n40C_1v60  28    0.79       0         1.78        1.95
ss_100C_1v60  11    0.88       0         0.76        0.79
ss_100C_1v60  12    0.88       0         0.74        0.77
ss_100C_1v60  13    0.88       0         0.76        0.79
ss_100C_1v60  14    0.88       0         0.74        0.79
============  ====  =========  ========  ==========  ================

Capture margin of ``drawn`` over seeds 11 to 28, failures summed over the seeds and by seed where any failed.

At tt_025C_1v80 (vchar 1.01 V) the first failure is at 0.69 V, 320 mV below vchar.

=========  ================  ========  ============
level (V)  below vchar (mV)  failures  by seed
=========  ================  ========  ============
1.00       10                0         none
0.99       20                0         none
0.98       30                0         none
0.97       40                0         none
0.96       50                0         none
0.95       60                0         none
0.94       70                0         none
0.93       80                0         none
0.92       90                0         none
0.91       100               0         none
0.90       110               0         none
0.89       120               0         none
0.88       130               0         none
0.87       140               0         none
0.86       150               0         none
0.85       160               0         none
0.84       170               0         none
0.83       180               0         none
0.82       190               0         none
0.81       200               0         none
0.80       210               0         none
0.79       220               0         none
0.78       230               0         none
0.77       240               0         none
0.76       250               0         none
0.75       260               0         none
0.74       270               0         none
0.73       280               0         none
0.72       290               0         none
0.71       300               0         none
0.70       310               0         none
0.69       320               2         21: 1, 28: 1
=========  ================  ========  ============

At ss_n40C_1v60 (vchar 0.79 V) the first failure is at 0.73 V, 60 mV below vchar.

=========  ================  ========  ===================================================================================================================================
level (V)  below vchar (mV)  failures  by seed
=========  ================  ========  ===================================================================================================================================
0.78       10                0         none
0.77       20                0         none
0.76       30                0         none
0.75       40                0         none
0.74       50                0         none
0.73       60                2         11: 1, 22: 1
0.72       70                22        11: 5, 13: 2, 14: 1, 17: 1, 18: 2, 19: 1, 21: 1, 22: 3, 23: 2, 25: 1, 26: 1, 27: 1, 28: 1
0.71       80                153       11: 11, 12: 6, 13: 9, 14: 10, 15: 9, 16: 9, 17: 10, 18: 11, 19: 6, 20: 8, 21: 8, 22: 12, 23: 7, 24: 4, 25: 10, 26: 6, 27: 6, 28: 11
=========  ================  ========  ===================================================================================================================================

At ss_100C_1v60 (vchar 0.88 V) the first failure is at 0.68 V, 200 mV below vchar.

=========  ================  ========  =======================================================================================================
level (V)  below vchar (mV)  failures  by seed
=========  ================  ========  =======================================================================================================
0.87       10                0         none
0.86       20                0         none
0.85       30                0         none
0.84       40                0         none
0.83       50                0         none
0.82       60                0         none
0.81       70                0         none
0.80       80                0         none
0.79       90                0         none
0.78       100               0         none
0.77       110               0         none
0.76       120               0         none
0.75       130               0         none
0.74       140               0         none
0.73       150               0         none
0.72       160               0         none
0.71       170               0         none
0.70       180               0         none
0.69       190               0         none
0.68       200               2         21: 1, 28: 1
0.67       210               5         14: 1, 16: 1, 20: 1, 21: 1, 28: 1
0.66       220               8         14: 1, 15: 1, 16: 1, 20: 1, 21: 1, 22: 1, 24: 1, 28: 1
0.65       230               14        14: 1, 15: 1, 16: 1, 17: 1, 18: 1, 19: 1, 20: 1, 21: 2, 22: 1, 24: 2, 27: 1, 28: 1
0.64       240               22        11: 1, 12: 1, 13: 1, 14: 1, 15: 1, 16: 1, 17: 1, 18: 1, 19: 2, 20: 2, 21: 3, 22: 2, 24: 2, 27: 1, 28: 2
=========  ================  ========  =======================================================================================================

Ranking: fewest capture failures, then the widest margin at ss_n40C_1v60, then the widest of the narrower margins at the other corners.

====  =======  ========  ========================  ========================  ========================
rank  netlist  failures  margin tt_025C_1v80 (mV)  margin ss_n40C_1v60 (mV)  margin ss_100C_1v60 (mV)
====  =======  ========  ========================  ========================  ========================
1     drawn    0         320                       60                        200
====  =======  ========  ========================  ========================  ========================

Chosen: ``drawn`` (build/extracted/rcsff_1.spice).

Made by ``tclsh char/rcsff_study.tcl -stage 5 -drawn drawn=build/extracted/rcsff_1.spice -out build/study -rst build/study/stage5.rst -jobs 7`` (char/rcsff_study.tcl at commit 8233ad3, now studies/rcsff_study.tcl) in 4769 s of wall time with 7 processes.
