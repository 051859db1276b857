rcdrv_a1_4
==========

rcdrv_a1_4 is the type-A reduced-swing clock driver, a non-inverting buffer
that drives the CLK pins of rcsff_1. Two full-swing inverters make AN and G
from A. When A is high, G is at VPWR and an nfet source follower pulls X up
from VPWR, so X settles at VDD - Vth' of the follower (the Vth' study gives
the level per corner). When A is low, AN turns on an ordinary pull-down from
X to VGND and G turns the follower off. A weak bleeder, two nfets in series
from X to VGND with both gates on X, holds the high level at a small DC
current and draws nothing while X is low. gen/rcdrv.tcl paints the cell from
the sizes in gen/sizes.tcl, and netlists/rcdrv.cdl.tcl writes its schematic
from the same sizes.

Ports
-----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - layer
     - where
   * - A
     - input
     - li1
     - the A pad at level a (y = 0.765 to 1.095 um), x = 7.925 to 8.095 um
   * - X
     - output
     - li1 and met1
     - the first source strap of the follower (x = 4.67 to 4.84 um) and the met1 bar at y = 0.5 um that joins the three
   * - VPWR, VGND
     - inout
     - met1
     - rails 0.48 um wide on the top and bottom edges
   * - VPB, VNB
     - inout
     - nwell, pwell
     - the wells

The port order in the CDL and LEF is A VGND VNB VPB VPWR X, the order of
sky130_fd_sc_hd__clkbuf_4.

Devices
-------

Every nfet is an nfet_01v8_lvt, because lvtn runs the whole n row (see the
floorplan), and both pull-ups are pfet_01v8_hvt.

.. list-table::
   :header-rows: 1

   * - device
     - sizes key
     - drain, gate, source
     - W (um)
     - L (um)
     - drawn as
   * - NA, PA (first inverter)
     - input_n, input_p
     - AN, A, VGND / VPWR
     - 0.42 / 0.55
     - 0.15
     - one finger each
   * - NG, PG (second inverter)
     - gate_n, gate_p
     - G, AN, VGND / VPWR
     - 0.42 / 0.55
     - 0.15
     - one finger each
   * - NF (follower)
     - follower
     - VPWR, G, X
     - 4.00
     - 0.15
     - four fingers of 1.00 um
   * - NPD (pull-down)
     - pulldown
     - X, AN, VGND
     - 1.00
     - 0.15
     - one finger, as tall as the follower's
   * - NBT, NBB (bleeder)
     - bleeder_top, bleeder_bottom
     - X, X, M and M, X, VGND
     - 0.42
     - 3.3
     - one strip each under a shared poly

The bleeder's length sets its current at vclk. One nfet_01v8_lvt of 0.42 um
would need about 7 um to carry about 1 uA at the slow corners, and the two
halves of 3.3 um put that length on one poly of 3.3 um width, because the
two strips lie one above the other. The current at vclk is 3.35 uA at
tt_025C_1v80, 0.98 uA at ss_n40C_1v60 and 1.28 uA at ss_100C_1v60 (the drive
run below). We sized it for about 1 uA at the two slow corners, where the
level matters most for rcsff_1. At tt_025C_1v80 the larger current lowers the
settled level, which the run shows at 1.136 V against the vclk of 1.18 V that
the Vth' study gave at a nominal 1 uA. The study now runs the follower at the
drawn bleeder's own current (doc/vth.rst), which set vclk to 1.13 V at
tt_025C_1v80 and 0.98 V at ss_100C_1v60. The same 3 uA costs about 270 fJ a
cycle at 10 MHz with X high for half of it, which keeps clock_energy_10mhz
open at the typical corner (doc/driver_benches.rst). Every
size has a model bin at every corner: tests/test_bins.py runs studies/bins.tcl
on every device size of gen/sizes.tcl at each corner.

Floorplan
---------

The cell is 19 sites wide (8.74 um by 2.72 um, 23.77 um2).
sky130_fd_sc_hd__clkbuf_4 is 6 sites wide, but it has no bleeder, and its
output stage is four 0.42 um nfets and three 1 um pfets in the usual two rows.
Here the 6.6 um of bleeder length alone takes 3.3 um of width, and the
follower's four tall fingers take another 2.3 um.

.. list-table::
   :header-rows: 1

   * - part
     - x (um)
     - content
   * - bleeder
     - 0.53 to 4.76
     - lower strip M, NBB, VGND; upper strip M, NBT, X, both under one poly from x = 0.795 to 4.095 um
   * - tall strip
     - 4.63 to 7.53
     - X, NF, VPWR, NF, X, NF, VPWR, NF, X, NPD, VGND, 1.00 um high, then NG and G at 0.42 um
   * - first inverter
     - 7.80 to 8.48
     - VGND, NA, AN below, and the p row G, PG, VPWR, PA, AN above it
   * - p row
     - 7.37 to 8.48
     - the only pfets of the cell

The upper bleeder strip merges into the follower's first X column, so the
top bleeder device needs no contact of its own at X. The bleeder's gate pad
lies above the upper strip and reaches the same X strap on li. G comes from
the second inverter's drains over met1 to a poly bar across the four
follower fingers, and AN reaches one poly bar that joins the gates of NPD,
NG and PG. The three X columns are joined by a met1 bar at y = 0.5 um.

The tall strip (0.235 to 1.235 um) and the upper bleeder strip (0.925 to
1.345 um) rise into the usual nwell. The nwell therefore steps up to 1.685 um
from the cell's left side to 0.34 um past the tall strip, and the pwell
follows it. The step runs out of the left side, where the upper strip starts
0.53 um in, so that a neighbour's nwell, which reaches 0.19 um into the cell,
stays 0.34 um from it.

lvtn runs from the bottom edge across the whole width up to 0.835 um, as in
rcsff_1, and steps up to 1.525 um over the bleeder and the tall strip. Both
cells cut the band's bottom corners, 0.22 um in and 0.38 um up. Without the
cut, the abutment check found two bands that met only corner to corner
(rcsff_1 in one row, rcsff_1 after a tap cell in the mirrored row), which
fails lvtn.1a and lvtn.2. With the cut, such bands are 0.44 um apart along
the boundary, and a band that spans the cut in the mirrored row is 0.38 um
below it. The nearest nfet gate of either cell is 0.405 um from its side,
outside the cut's reach. hvtp must stay 0.38 um from lvtn (lvtn.9), so it
starts at 1.905 um over the left part and comes down to 1.25 um only over
the pull-ups, 0.51 um right of the lvtn step. This is why PG does not share
NG's column: an lvt gate must keep 0.74 um from the hvt ones. The
poly-contact cut (npc) is drawn around each pad, because a full band would
cover the tall strip's contacts.

Drive
-----

The figures come from ``tclsh char/rcdrv_drive.tcl -jobs 1`` at commit
e32e372 (the script is now studies/rcdrv_drive.tcl). It runs the extracted cell (``signoff extract``) with 16 x 6.1 fF
plus 20 fF (117.6 fF) on X, A at 100 MHz with 100 ps edges, and reads the
second cycle. Rise is from A at VDD/2 to X at 90 % of vclk, and fall to
10 % of vclk. The level is X 2.5 ns after A rises, in % of vclk.

.. list-table::
   :header-rows: 1

   * - corner
     - vclk (V)
     - rise (ns)
     - fall (ns)
     - X at 2.5 ns (% of vclk)
     - X at the end of the high half (V)
     - bleeder current at vclk (uA)
   * - tt_025C_1v80
     - 1.18
     - 0.67
     - 0.47
     - 95.3
     - 1.136
     - 3.35
   * - ss_n40C_1v60
     - 0.88
     - 0.91
     - 0.61
     - 95.8
     - 0.862
     - 0.98
   * - ss_100C_1v60
     - 0.99
     - 1.40
     - 0.70
     - 93.3
     - 0.953
     - 1.28

These runs were made before vclk moved to 1.13 and 0.98 V, so the table keeps
the earlier vclk.

The load is lumped, so the run does not show the spread along a real clock
net. Spec rows clock_drive_reach and swing_a1 will judge the cell with their
own benches, which are not written yet.
