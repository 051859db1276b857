Driver benches
==============

rcdrv_a1_4 makes the reduced-swing clock of a row of rcsff_1. Four benches
judge it in signoff, each on the extracted netlists at every corner. The swing
bench holds the driver's settled high level against the Vth' study, the clock
bench drives 16 rcsff_1 over the row's clock wire, the setup and hold bench
times the same row's data window against Liberty, and the energy bench sets
that group beside 16 sky130_fd_sc_hd__dfxtp_1 on a sky130_fd_sc_hd__clkbuf_4.

Row clock net
-------------

The clock, setup and hold, and energy benches load the driver with the same
wire (benches/row_net.sp), a ladder of one segment per flop. It stands for the clock net of a 16-stage shift register row
(16 x 7.36 um of flops) until the routed block gives the real one.

.. list-table::
   :header-rows: 1

   * - piece
     - length (um)
   * - lead from the driver to the first flop
     - 20
   * - one segment along the row for each flop
     - 7.36
   * - one drop to each CLK pin
     - 1.4
   * - total
     - 160

The wire is met2 at its minimum width of 0.14 um. The tech LEF of
sky130_fd_sc_hd gives 0.125 ohm/sq and 0.078 fF/um to ground at that width. We
double the capacitance for the neighbouring tracks at minimum pitch on both
sides, which gives 0.893 ohm/um and 0.156 fF/um, or 143 ohm and 25 fF in all.
Each segment carries its own resistance and the capacitance of its length and
drop at its far end.

Swing
-----

benches/swing.tcl runs as signoff's command bench on rcdrv_a1_4. It sources
studies/vth.tcl and runs its fixed point for the corner, so the follower's Vth' is
taken at the current of the drawn bleeder and at its own source-to-body bias. It then runs an operating point of the extracted driver
with A at VDD and nothing on X but its own bleeder. The bench refuses a corner
that the fixed point does not hold and a device whose source still moved by
0.1 mV or more in the last iteration.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - a1_formula_v
     - VDD less the sum of Vth' over the series devices
   * - a1_single_v
     - VDD less the number of series devices times the follower's Vth' (the same for A1)
   * - a1_settled_v
     - X at the operating point
   * - a1_supply_na
     - current from VDD at that point, mostly the bleeder
   * - a1_vclk_gap_mv
     - settled level less the corner's vclk
   * - a1_error_mv
     - settled level less a1_formula_v, judged by swing_a1

Clock
-----

benches/clock.sp drives A full swing at 100 MHz with 100 ps ramps. D moves 6 ns
after each rising edge and alternates, so every flop captures both values. The
post benches/clock_delay.py reads the waveforms from the second edge on. A flop
has taken D when Q crosses VDD/2 toward D's value after the edge and is within
10 % of VDD of that rail when D next moves.

The delay figure divides each flop's A-to-Q delay (both at VDD/2) by the
Liberty sum of rcdrv_a1_4 A to X and rcsff_1 CLK to Q, looked up as OpenSTA
chains them. The driver's arc is read at the 60 ps input slew (20 % to 80 % of
the 100 ps ramp) and a load of the wire plus 16 CLK pins, its X transition is
the flop's CLK slew, and the flop's load is the 5 fF on Q. Inside the grid the
lookup is bilinear, and outside it continues linearly from the two outer
points. On lib/hapuf__tt_025C_1v80.lib it gives OpenSTA's ``report_dcalc``
values to 1e-6 ns, inside and outside the grid. The wire's RC delay is not in
the sum, because OpenSTA adds none without parasitics.

Where the Liberty has no driver arc, the post prints the other figures and a
line ``q_delay_ratio not measured`` with the reason, and signoff fails
clock_drive_delay as not measured. A post that exits with an error would void
the other two rows as well.

Setup and hold
--------------

benches/setup_hold.tcl runs as signoff's command bench and checks rcsff_1's
setup and hold tables on the clock the flop really gets. A
sky130_fd_sc_hd__clkbuf_2 drives rcdrv_a1_4's A, the driver feeds 16 rcsff_1
over the row net, and each flop's D comes from its own source through a
sky130_fd_sc_hd__buf_1 and a sky130_fd_sc_hd__mux2_1 with S low. Q of each
flop loads the other input of the next flop's mux, as in the shift path of
the readout block, and Q_N is open.

Every offset is taken from OpenSTA's clock arrival at the flop: A's 50 %
point plus rcdrv_a1_4's Liberty A to X at A's measured slew and a load of the
wire and 16 CLK pins. This is the same arrival for all 16 flops, because
OpenSTA adds no wire delay without parasitics. The Liberty setup and hold are
read at the driver's Liberty X transition and at D's slew measured at the
flops (benches/setup_hold_liberty.py; a test holds it to OpenSTA's
``report_checks`` inside and outside the grid).

Hold and setup have the characterisation's meaning. A hold is the offset
after the arrival at which D may move away from the captured value and
clock-to-Q, also counted from the arrival, is 10 % longer than with D
settled at least 4 ns away. A setup is the least lead of D before the
arrival with the same push-out. D's offset is where it crosses half VDD at
the flop's pin. Every run is a train of probes: each flop takes its four
probes (hold and setup, D rising and falling) one after another, each a
set edge that captures the other value with D settled and then a tested
100 MHz edge. The first run has every D settled and gives A's delay and
slew, each flop's D path delay and slew, and each flop's clock-to-Q in the
place of each probe, because the sense amplifier's inner nodes carry some
history and the edges of a train are not alike.

The push-out need not fall steadily as D moves away from the edge. At
ss_n40C_1v60 a falling D pushes Q out by 12 to 14 % for several hundred ps
and by under 10 % only after that, so the hold is the end of that stretch.
The second run therefore scans: flop i takes the i-th of 16 offsets from
half the Liberty value below it to three quarters above (at least 50 and
75 ps), and the searches of every flop start where the scan's last limit
lies, with its own probe of the scan. Each then closes on its own limit
to 2 ps, about as close as runs repeat, since the flops share their clock
and its edge moves a little with what they all do. The next probe is the
secant of the two probes nearest the limit, or of the bracket's ends with
the Illinois weight, or halves the bracket where its bad end is a failure.
The limit is read on the line between the bracket's ends. D is placed by
its path delay from the first run, corrected by where it landed in the
runs before: while the flop decides, its D pin loads the mux differently
and D crosses earlier than the path delay says. setup_hold_probes.txt in
the run folder lists every probe.

A hold search also decides whether the flop keeps its value with D at the
Liberty hold: kept once a probe at or before it (within 0.5 ps) kept the
value, lost once one at or after it lost it. A search that closes without
deciding asks for the Liberty hold until it has.

The searches move each flop's D at its own time, but the readout block's
parallel load moves every D on the same edge, and the 16 sense amplifiers
then draw their charge from the creeping edge together. Two more probe
trains therefore put every flop's D at once at one setup offset, with the
hold probes settled: the Liberty setup itself, and 5 % (at least 2 ps)
more lead. D is placed by how late it landed in the searches and then in
these trains, which run again until every D lands within 1 ps of its
offset (at most four runs). setup_hold_together.txt lists every flop's lead
and CLK to Q in both trains.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - hold_error_pct, setup_error_pct
     - the worst needed value over flops and both D senses, less the Liberty
       value, in percent of the larger of the Liberty value and 40 ps (5 % of
       40 ps is 2 ps); judged by clock_drive_hold and clock_drive_setup
   * - lost
     - flops that lose the held value in either sense with D at the Liberty
       hold; judged by clock_drive_hold_lost
   * - setup_lost
     - flops that miss the new value in either sense with every D at once at
       the Liberty setup; judged by clock_drive_setup_lost
   * - together_push_out_pct
     - the largest push-out of CLK to Q over its reference with every D at
       once 5 % earlier than the Liberty setup, a missed value counting with Q
       at the end of the high phase; judged by clock_drive_setup_together
   * - together_margin_setup_rise_ps, together_margin_setup_fall_ps, together_runs
     - where flop 0's D landed in the second train, and the runs of both
   * - hold_rise_ps, hold_fall_ps, setup_rise_ps, setup_fall_ps
     - the worst needed value of each probe, with liberty_*_ps beside it
   * - a_slew_ps, clock_slew_ps, driver_delay_ps, d_rise_slew_ps, d_fall_slew_ps
     - the slews and the driver delay that the lookups took

A test runs the bench's measurement on a made-up row
(tests/cases/setup_hold/fake_row.tcl) in place of ngspice, whose flops have
known limits, a 1 ps skew per flop, and a D that lands 15 ps late while
the flop decides, and holds every flop's result to its limit within 1.5 ps.
On the same row it holds the push-out with every D at once to its value by
hand, 8.06 %, and finds all 16 flops missing a rising D that Liberty lets
come past the middle of the made-up window.
Each run of the 60 ns probe train takes about 70 s of one core, and
``signoff run`` on the tree of commit 3a56611 made 8, 11 and 7 search runs
and 3, 3 and 4 runs with every D at once at tt_025C_1v80, ss_n40C_1v60 and
ss_100C_1v60. Its figures on that library are
in doc/characterisation.rst (On rcdrv_a1_4's edge).

Energy
------

benches/energy.sp holds both groups in one deck, each on its own supply (VRC for
rcsff_1 and rcdrv_a1_4, VKIT for dfxtp_1 and clkbuf_4) and each with its own copy
of the row net. A comes from one ideal source for both. Flop i of either group
takes the same D, which changes before the edge of cycle k when
(3 i + 7 k) mod 10 < 3. That is 6 changes in the 20 measured cycles of every
flop, or 30 % data activity. Q carries 5 fF, and Q_N of rcsff_1 is left open as
it would be in the row.

The deck runs 22 cycles at 100 MHz, then again at 10 MHz. The post
benches/energy.py integrates each supply's current over cycles 2 to 21 and
prints the energy per cycle, refusing a supply that takes energy in. CLK
capacitance is the charge into the first flop's CLK pin on each rising edge
over that edge's own swing, averaged over the 20 edges of the 100 MHz run.

A test runs tests/cases/energy/charge.sp, where ideal switches charge 100 fF to
vclk from one supply and to VDD from the other. The post must give
C VDD vclk = 212.4 fJ and C VDD^2 = 324 fJ per cycle within 5 %, so a half or a
double in the integration fails.

Results
-------

The figures below come from the swing, clock and energy benches of ``signoff
run`` in CI at commit 72e5377, on the extracted cells with the one-finger-N2
rcsff_1 (build/signoff/hapuf/spec).

.. list-table::
   :header-rows: 1

   * - figure
     - tt_025C_1v80
     - ss_n40C_1v60
     - ss_100C_1v60
   * - vclk (V)
     - 1.13
     - 0.88
     - 0.98
   * - follower Vth' at the fixed point (V)
     - 0.6611
     - 0.7162
     - 0.6140
   * - VDD - Vth' (V)
     - 1.1389
     - 0.8838
     - 0.9861
   * - settled X (V)
     - 1.1389
     - 0.8747
     - 0.9770
   * - driver supply current, X high (uA)
     - 2.99
     - 0.96
     - 1.23
   * - swing error, swing_a1 (mV)
     - -0.02
     - -9.08
     - -9.01
   * - settled X less vclk (mV)
     - 8.9
     - -5.3
     - -3.0
   * - lowest CLK 2.5 ns after A, clock_drive_reach (% of vclk)
     - 99.71
     - 94.87
     - 94.25
   * - flops that captured, clock_drive_capture
     - 16
     - 16
     - 16
   * - worst A to Q, Q rising / falling (ns)
     - 0.573 / 0.698
     - 1.688 / 1.950
     - 1.082 / 1.321
   * - rcsff_1 group, 100 / 10 MHz (fJ per cycle)
     - 906.2 / 1162.3
     - 629.2 / 709.0
     - 693.0 / 805.1
   * - dfxtp_1 group, 100 / 10 MHz (fJ per cycle)
     - 1111.2 / 1112.9
     - 863.2 / 865.8
     - 877.5 / 876.7
   * - energy ratio, clock_energy_100mhz
     - 0.815
     - 0.729
     - 0.790
   * - energy ratio, clock_energy_10mhz
     - 1.044
     - 0.819
     - 0.918
   * - CLK capacitance, rcsff_1 / dfxtp_1 (fF)
     - 6.00 / 2.03
     - 5.37 / 1.91
     - 5.84 / 1.99
   * - CLK capacitance ratio, clock_cap
     - 2.96
     - 2.81
     - 2.93

vclk is the A1 level that the Vth' study finds at the drawn bleeder's own
current, rounded down to 10 mV (doc/vth.rst), so X settles within 10 mV of it
at every corner: 8.9 mV above it at the typical corner and 5.3 and 3.0 mV below
it at the slow ones, where the settled level sits 9 mV under the study's.

The same bleeder current costs the 10 MHz ratio. In the 50 ns that X is high in
each cycle, 2.99 uA from 1.8 V is about 270 fJ, which is most of the step from
906 to 1162 fJ, and the ratio ends over 1.0 at the typical corner. At 100 MHz
the rcsff_1 group saves 18 to 27 %. Its clock net moves less, but each rcsff_1
CLK pin carries about three times the capacitance of a dfxtp_1 one.
