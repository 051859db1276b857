rcsff_1 layout
==============

rcsff_1 is the reduced clock-swing flip-flop of "Low-power High-speed LSI
Circuits & Technology", section 2.1.7.1 b). gen/rcsff.tcl paints it in Magic
from the sizes in gen/sizes.tcl, and netlists/rcsff.cdl.tcl writes its
schematic from the same sizes and nothing else.

Floorplan
---------

The cell is 16 sites wide (7.36 um by 2.72 um, 20.02 um2), the same footprint
as sky130_fd_sc_hd__dfxtp_1. We did not reach the 14 sites we aimed for: the
n row is the long one, with 13 gates in three strips, and P1 and P2 need more
than one gate pitch because they are 0.35 um long.

The p row is one strip of nine pfet_01v8_hvt at w = 0.55 um. The n row holds
three strips of nfet_01v8 at w = 0.42 um:

.. list-table::
   :header-rows: 1

   * - strip
     - order, left to right
   * - data inverter
     - DB, NINV (D), VGND
   * - sense amplifier
     - P, N3 (PB), X, N5 (D), S, N1a (CLK), VGND, N1b (CLK), S, N6 (DB), Y, N2a, X, N2b, Y, N4 (P), PB
   * - slave
     - Q, NA1 (P), NA2 (Q_N), VGND, NB2 (Q), NB1 (PB), Q_N

N1 and N2 are drawn as two fingers each, which LVS merges into the
schematic's single devices. Splitting N2 lets the sense amplifier run as one
strip, and P1 and P2 sit over N1's fingers with the CLK poly joined between
them. The poly of P1 and P2 narrows to 0.15 um below the p row, so N1 keeps the
minimum length.

Gate contacts sit at two levels between the rows, and neighbouring gates
alternate between them. X runs on met1 just above the n row, and S and Y on the
met1 track above that. P, PB, DB and the slave's Q_N feedback cross the cell on
met2, which the LEF lists as an obstruction.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - where
   * - CLK
     - li1
     - a strip at x = 2.6 um from 0.77 to 1.90 um, between the sense amplifier's S nodes
   * - D
     - li1
     - a bar at level b from x = 0.72 to 1.95 um
   * - Q, Q_N
     - li1 and met1
     - the slave's output straps at the right end
   * - VPWR, VGND
     - met1
     - rails 0.48 um wide on the top and bottom edges

Implants, hvtp and the poly-contact cut run across the whole cell as in the
kit's cells (Magic mask hints), so the cell abuts kit cells cleanly.

After extraction
----------------

char/studies/rcsff_extracted.sp clocks the extracted netlist to a 1 and then a
0 with CLK at the corner's vclk. Q falls 0.57 ns after the CLK edge at
tt_025C_1v80 and 1.44 ns after it at ss_100C_1v60. At ss_n40C_1v60 (vclk
0.80 V) the extracted cell does not capture within the 5 ns phase. The
schematic alone needs 3.1 ns there (char/studies/n1_overdrive.sp), so N1 has
too little overdrive at the cold corner. An nfet_01v8_lvt N1 of the same size
brings the schematic to 1.24 ns at 0.80 V and still captures at 0.72 V, but
lvtn must keep 0.415 um from the neighbouring N5 and N6 gates, so the
floorplan has to change before N1 can be lvt. signoff/pending carries this.
