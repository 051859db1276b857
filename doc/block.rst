Readout block
=============

The readout block is the first routed design built from hapuf cells: a
16-stage shift register of rcsff_1, all clocked by one rcdrv_a1_4, placed and
routed by OpenROAD-flow-scripts (ORFS) on sky130hd. It shows how the cells
behave next to kit cells in a real flow, and it gives signoff's routed check a
layout to judge.

Design
------

block/puf_readout.v is a structural netlist. A sky130_fd_sc_hd__mux2_1 in
front of each stage loads the parallel bit P[i] when LOAD is high and shifts
from the stage before when LOAD is low. SI enters stage 0 and stage 15 drives
SO. The driver's A is the full-swing CLK port and its X, the net
clock_swing, goes to the 16 CLK pins and nowhere else.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - CLK
     - input
     - full-swing clock, A of rcdrv_a1_4
   * - LOAD
     - input
     - high: every stage takes P[i] on the next edge; low: shift
   * - SI
     - input
     - serial input of stage 0
   * - P[15:0]
     - input
     - parallel inputs
   * - SO
     - output
     - Q of stage 15

The supplies are not ports of the netlist. ORFS connects VPWR and VPB to VDD
and VGND and VNB to VSS in its PDN step.

The cell names are macros (HAPUF_FLOP and HAPUF_DRIVER) and the length is the
parameter STAGES, so other drives and rcdrv_a2_4 can be tried without editing
the netlist. When the sapuf cells are drawn, their outputs replace the P ports
as the parallel bits, and their CLK pins join clock_swing. rndbit cells will
join the same net.

Flow
----

``make block`` runs ORFS from block/config.mk with every output under
build/block (results, logs, reports and objects). It takes the number of
cores from ``BLOCK_CORES`` (default: all that ``nproc`` reports) and uses the
detailed router's seed 1 (OR_SEED). It fails when ORFS fails or when the
reduced-swing check fails. The routed layout's DRC and LVS are judged by
signoff's routed check, not by the Makefile. The flow synthesises the netlist with
Yosys, which keeps every instance because the cells are black boxes from
Liberty.

The design uses lef/rcsff_1.lef, lef/rcdrv_a1_4.lef, the GDS of ``make
cells`` and lib/hapuf__tt_025C_1v80.lib. The sky130hd platform of ORFS reads
one Liberty corner (tt_025C_1v80), so the slow corners are only used by
``make block-sta`` below. Taps, fill and the PDN are the platform's.

rcdrv_a1_4 is a buffer in its Liberty function, so the flow would treat it like
any other buffer. We keep it with four hooks:

.. list-table::
   :header-rows: 1

   * - hook
     - script
     - what it does
   * - PRE_FLOORPLAN_TCL
     - block/floorplan.tcl
     - dont_touch on every rcdrv instance and its X net, before remove_buffers and
       the repair steps can delete the driver or buffer the net
   * - PRE_PDN_TCL, POST_PDN_TCL
     - block/pdn_before.tcl, block/pdn_after.tcl
     - lift dont_touch from the drivers for the PDN step, because global_connect
       skips a dont_touch instance (ODB-0383) and would leave its supplies open
   * - PRE_CTS_TCL
     - block/cts.tcl
     - ``set_cts_config -skip_nets`` on the X nets, because CTS stops with ODB-0372
       when it tries to buffer a dont_touch net

A fifth hook serves every hapuf cell. Each carries an lvtn band along its VGND
edge with its corners cut 0.22 um in (doc/rcsff.rst), and where two hapuf
cells in rows that share a VGND edge overlap by exactly one site, the cuts
leave their bands joined by a 20 nm neck, which fails lvtn.1a. Any other
overlap is clean: none leaves the bands 0.44 um apart, and two sites or more
join them 0.48 um wide or more. No cut width is clean at every offset,
because the forbidden window of lvtn.1a and lvtn.2 together is 0.76 um wide
and the site only 0.46 um, so this is a placement rule of the library. After
detailed placement, block/detail_place.tcl (POST_DETAIL_PLACE_TCL) runs
block/lvtn_rows.tcl, which moves one cell of each such pair a site to a free
place in its row, fails the flow if neither cell can move, and holds every
hapuf cell FIRM, so that the later legalisations in CTS and global routing
leave it where it is. tests/test_block_lvtn.py runs it on small blocks built
in OpenROAD. The one-finger-N2 rcsff_1 moved the placement enough to put
stages 11 and 12 one site apart in facing rows, and signoff's routed check
failed lvtn.1a there until the step moved stage 12.

rcdrv_a1_4 and rcsff_1 are also dont_use, so the resizer never picks the driver
as a buffer for another net. block/constraint.sdc puts a 10 ns clock on the
CLK port, and the clock reaches the flops through the driver's arc.

Reduced-swing check
-------------------

block/reduced_swing_check.py reads the flow's final netlist
(build/block/results/6_final.v). Every net on the X of an rcdrv cell may
connect only to CLK pins of rcsff, sapuf and rndbit cells. A kit cell, a buffer,
a tie, any other pin, a port or an assign on that net fails the check, and so
does a netlist it cannot read completely (a missing file, a truncated module,
positional connections, no rcdrv instance, a driver without a net on X).
tests/test_block_check.py runs it on the netlists in tests/cases/block and on
the routed block, which ``make block`` builds before the tests in ``make
check``. That test fails when build/block holds no routed netlist.

Results
-------

The figures below come from ``make block BLOCK_CORES=6`` on the commit that
added block/lvtn_rows.tcl, with rcsff_1 redrawn with one N2 finger
(doc/rcsff.rst). The floorplan and
the placement are the same in every run of the same files, because only the
detailed router has a seed; the router's iterations can differ with the
number of threads. The two-core wall time of the block stage is in
doc/ci_budget.rst.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - die
     - 38.20 um x 38.20 um (1459.2 um2)
   * - core
     - 35.42 um x 32.64 um (1156.1 um2), 12 rows of 77 unithd sites
   * - cells of the netlist
     - 524.3 um2, 45 % of the core
   * - after placement
     - 732 um2, 63 % of the core, with 19 port buffers (sky130_fd_sc_hd__clkdlybuf4s50_1) and 14 taps
   * - detailed route
     - 140 violations at iteration 0 and none left at iteration 9 (the router counts
       from 0), 753 um of wire
   * - wall time on 6 cores
     - 156 s for the flow, of which 76 s in the detailed router

CTS builds no tree. The CLK port has one sink (the driver's A) and
clock_swing is skipped, which is what we want here. The routed netlist
passes the reduced-swing check with 16 CLK pins on clock_swing, and
signoff's routed check passes DRC (Magic and KLayout) and LVS (672 devices)
on the block's GDS.

Routing
-------

The detailed router lands on rcsff_1's li1 pins with an mcon and leaves on
met1 or, through a via1, on met2. In the first layout of rcsff_1, P and DB
crossed the cell on met2 right over the CLK pin, and P's met1 riser ran past
D. Neither pin then had room for a via1 landing with a way out, and the
router left about 90 violations at those two pins in every run we tried:

.. list-table::
   :header-rows: 1

   * - run on the first layout
     - violations left
   * - ``make block BLOCK_CORES=3``, stopped after the 44th of 64 iterations at 54 min
     - 90, 89 of them inside rcsff_1 at D and CLK
   * - ``DETAILED_ROUTE_END_ITERATION=6``
     - 94
   * - CORE_UTILIZATION=25 PLACE_DENSITY=0.35 with 2 and 1 sites of padding, 10 iterations
     - 86
   * - MIN_ROUTING_LAYER=li1, 6 iterations
     - 107

More room between the cells and routing on li1 did not help. The redrawn
cell keeps the met2 column over CLK free from the pad up to the top edge, and
takes P over D on met1 (doc/rcsff.rst). With it the router started from 133
violations and had none left at iteration 11 (commit b8eb9ac, two cores); the
one-finger-N2 cell, which keeps those routes, starts from 140 and has none
left at iteration 9.

Timing
------

``make block-sta`` runs OpenSTA (block/sta.tcl) on the routed netlist at each
corner, with the kit's sky130_fd_sc_hd Liberty of the same corner beside ours.
Every corner reads the flow's SPEF, which OpenRCX extracted with the
platform's typical rules. The shortest period is the smallest one at 50 %
duty at which every flop-to-flop setup check and every CLK pulse-width check
passes. The ports are left out, because the SDC gives them 20 % of the period
on each side. The kit ships sky130_fd_sc_hd__ss_n40C_1v60.lib and
sky130_fd_sc_hd__ss_100C_1v60.lib, so each corner uses the kit's own.
``make block`` runs ``make block-sta`` after the flow and collects the
three summary lines in build/block/sta.rpt. The figures come from ``make
block BLOCK_CORES=2`` on the tree of commit 9336205, whose Liberty has the
row's CLK slew in rcsff_1's constraint and pulse-width index.

.. list-table::
   :header-rows: 1

   * - corner
     - shortest period (ns)
     - frequency (MHz)
     - worst flop-to-flop hold slack (ns)
   * - tt_025C_1v80
     - 1.342
     - 745
     - 0.287
   * - ss_n40C_1v60
     - 2.490
     - 402
     - 1.013
   * - ss_100C_1v60
     - 1.908
     - 524
     - 0.574

The low pulse width of rcsff_1's CLK sets the period at every corner. The CLK
port is driven with an ideal edge. At tt_025C_1v80 the limiting pin's falling
CLK slew is 0.2088 ns. rcsff_1's Liberty gives 0.619 ns of low pulse at
0.1581 ns and 0.703 ns at 0.3 ns, so 0.649 ns at 0.2088 ns by linear
interpolation. The fall reaches the pin 22 ps after the rise (0.245 against
0.223 ns of clock latency), so the period is 2 x (0.649 + 0.022) = 1.342 ns.
block/sta.tcl prints every CLK pin's slew, and tests/test_block_sta.py
repeats this reckoning at each corner. With the rising slew (0.1489 ns) in
place of the falling one the table would give 0.614 ns, which the test also
rejects.

Simulation
----------

``make block-sim`` compiles block/puf_readout_tb.v with the routed netlist,
verilog/*.v and the kit's functional models in Icarus Verilog. The testbench
loads 16'hA5C3 in parallel, then shifts 32 times with 16'h1E69 on SI, and
checks SO before every edge: first the loaded bits from stage 15 down, then
the SI bits. ``make block`` runs it on the routed netlist after the flow, and
it prints ``PASS 32 bits shifted out of 16 stages``. tests/test_block_sim.py
runs the same testbench on the routed netlist, on block/puf_readout.v and on a
copy in which each stage is fed from its own output, which must fail.
