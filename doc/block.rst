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
the routed block, which ``make block`` builds before the tests in ``make
check``. That test fails when build/block holds no routed netlist.

Results
-------

The figures below come from ``make block BLOCK_CORES=2`` at commit b8eb9ac,
run on two cores (``taskset -c 2,3``) with an empty HOME, and with the cells
of that commit. The floorplan and the placement are the same in every
run of the same files, because only the detailed router has a seed.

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
     - no violation left at iteration 11 (the router counts from 0), 789 um of wire
   * - wall time on 2 cores
     - 153 s for the flow, of which 88 s in the detailed router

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
takes P over D on met1 (doc/rcsff.rst). With it the router starts from 133
violations and has none left at iteration 11.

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
three summary lines in build/block/sta.rpt. The figures come from the run
named under Results.

.. list-table::
   :header-rows: 1

   * - corner
     - shortest period (ns)
     - frequency (MHz)
     - worst flop-to-flop hold slack (ns)
   * - tt_025C_1v80
     - 1.481
     - 675
     - 0.312
   * - ss_n40C_1v60
     - 2.671
     - 374
     - 1.098
   * - ss_100C_1v60
     - 2.092
     - 478
     - 0.558

The low pulse width of rcsff_1's CLK sets the period at every corner. The CLK
port is driven with an ideal edge. At tt_025C_1v80 the limiting pin's falling
CLK slew is 0.215 ns. rcsff_1's Liberty gives 0.601 ns of low pulse at 0.01 ns
and 0.876 ns at 0.5 ns, so 0.716 ns at 0.215 ns by linear interpolation. The
fall reaches the pin 24 ps after the rise (0.250 against 0.226 ns of clock
latency), so the period is 2 x (0.716 + 0.024) = 1.48 ns. block/sta.tcl prints
every CLK pin's slew, and tests/test_block_sta.py repeats this reckoning at
each corner. With the rising slew (0.151 ns) in place of the falling one the
table would give 0.680 ns, which the test also rejects.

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
