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
detailed router's seed 1 (OR_SEED). It fails when ORFS fails, when the
reduced-swing check fails, and when the detailed router leaves any violation
in build/block/reports/5_route_drc.rpt. The flow synthesises the netlist with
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
the routed block when build/block exists.

Results
-------

The figures below come from the block/ files of commit 9417792, which are
unchanged at 1d407b3. The floorplan and the placement are the same in every
run of those files, because only the detailed router has a seed.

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
   * - wall time on 3 cores (``taskset -c 2-4``)
     - 50 s from synthesis to global route; 136 s in all with six router iterations;
       with the default 64 the detailed router was at its 45th iteration after 54 min,
       where we stopped it

CTS builds no tree. The CLK port has one sink (the driver's A) and
clock_swing is skipped, which is what we want here. The routed netlist
passes the reduced-swing check with 16 CLK pins on clock_swing.

Routing
-------

The detailed router does not converge. Nearly every violation it leaves lies
inside an rcsff_1, in met1 or met2 next to the cell's own wiring by its D pin
or its CLK pin, and the nets involved are data[i], chain[i] and clock_swing.
The few others are met1 shorts of the same nets to a VDD rail. In the
cell's coordinates the two spots are the met1 bar at x = 0.975 to 1.115 um,
which runs past D, and the one at x = 3.235 to 3.465 um, right of CLK. Both
pins are on li1 and are boxed in by the met1 and met2 that rcsff_1 uses
inside (release:design:rcsff_1_met2). The met2 channel above CLK between the
cell's bars at y = 1.17 and 1.71 um is 0.54 um high, which is just the room
that a via1 landing and its spacing need.

.. list-table::
   :header-rows: 1

   * - run
     - violations left
   * - ``taskset -c 2-4 make block BLOCK_CORES=3``, at the 40th of 64 iterations
     - 92 (46 met1 spacing, 33 met1 shorts, 10 met2 shorts in rcsff_1, 3 met1 shorts to
       VDD), and 90 after the 44th, when we stopped the run
   * - the same flow with DETAILED_ROUTE_END_ITERATION=6, ORFS called by hand into
       build/block/try/short (``make block BLOCK_FLOW_ARGS=DETAILED_ROUTE_END_ITERATION=6``
       does the same into build/block)
     - 94 (48 met1 spacing, 37 met1 shorts, 6 met2 shorts in rcsff_1, 3 elsewhere)
   * - CORE_UTILIZATION=25 PLACE_DENSITY=0.35 with 2 and 1 sites of padding (die 47.8 um
       square), stopped after 10 iterations
     - 86
   * - MIN_ROUTING_LAYER=li1, 6 iterations
     - 107

More room between the cells and routing on li1 do not help, so the cure lies
in the cell's pin access and not in the block's settings.

signoff's routed check (``signoff run signoff/hapuf.toml --only routed -D
block=build/block/try/short/results``) passes its uses items for rcsff_1 and
rcdrv_a1_4 and fails DRC and LVS on that layout. Magic finds 292 and KLayout
50 met1.2 spacing errors, and LVS finds the router's shorts, which join
signal nets to VDD and to each other. The row hapuf:routed stays in
signoff/pending with this reason.

Timing
------

``make block-sta`` runs OpenSTA (block/sta.tcl) on the routed netlist at each
corner, with the kit's sky130_fd_sc_hd Liberty of the same corner beside ours.
Every corner reads the flow's SPEF, which OpenRCX extracted with the
platform's typical rules. The shortest period is the smallest one at 50 %
duty at which every flop-to-flop setup check and every CLK pulse-width check
passes. The ports are left out, because the SDC gives them 20 % of the period
on each side. The kit ships sky130_fd_sc_hd__ss_n40C_1v60.lib and
sky130_fd_sc_hd__ss_100C_1v60.lib, so each corner uses the kit's own. The
figures come from ``make block-sta BLOCK_RESULTS=build/block/try/short/results``
at commit 1d407b3, on the layout of the six-iteration run in the routing table.

.. list-table::
   :header-rows: 1

   * - corner
     - shortest period (ns)
     - frequency (MHz)
     - worst flop-to-flop hold slack (ns)
   * - tt_025C_1v80
     - 1.517
     - 659
     - 0.312
   * - ss_n40C_1v60
     - 2.715
     - 368
     - 1.089
   * - ss_100C_1v60
     - 2.141
     - 467
     - 0.557

The low pulse width of rcsff_1's CLK sets the period at every corner. Setup
alone would allow 0.63 ns at tt_025C_1v80. The CLK port is driven with an
ideal edge. Note that the routed block still has DRC violations (see above),
so these figures stand for a layout that is not yet clean.

Simulation
----------

``make block-sim`` compiles block/puf_readout_tb.v with the routed netlist,
verilog/*.v and the kit's functional models in Icarus Verilog. The testbench
loads 16'hA5C3 in parallel, then shifts 32 times with 16'h1E69 on SI, and
checks SO before every edge: first the loaded bits from stage 15 down, then
the SI bits. On the six-iteration layout
(``make block-sim BLOCK_RESULTS=build/block/try/short/results`` at commit
1d407b3) it prints ``PASS 32 bits shifted out of 16 stages``.
tests/test_block_sim.py runs the same testbench on
block/puf_readout.v and on a copy in which each stage is fed from its own
output, which must fail.
