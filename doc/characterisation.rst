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

CLK is driven with straight ramps between 0 and the corner's vchar (1.01, 0.79
and 0.88 V at tt_025C_1v80, ss_n40C_1v60 and ss_100C_1v60), and its slews and
delay points are taken on that swing. D, Q, Q_N and the driver's A swing
between the rails. Delays are taken at 50 % and slews from 20 % to 80 %, as in
the kit's Liberty.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - table
     - method
   * - Q, Q_N
     - CLK slew 0.01 to 1.5 ns by load 0.5 to 160 fF, five points each. One
       transient per point sets Q to 0, captures 1 and 0, and captures 0 once
       more. The other output carries 0.5 fF. The output's energy is a whole
       cycle with Q moving less one without, less C VDD^2 of the load that
       rises; the CLK pin's own energy comes from the last edge, which moves
       nothing but CLK.
   * - setup, hold
     - CLK slew by D slew at 0.01, 0.5 and 1.5 ns. A bracketed secant search
       on D's offset from the CLK 50 % point finds where CLK to Q is pushed out
       by 10 % over D settled 4 ns away, or where the flop keeps its old value.
       Each search starts from the neighbouring point's result.
   * - width
     - the shortest CLK high and low pulse, 50 % to 50 %, after which Q has
       taken D, the larger over both values. Where a pulse that just reaches
       vchar still works, the table holds the ramp time, as the kit's do.
   * - pins
     - CLK and D capacitance as the charge drawn from their source over their
       swing, and D's own energy with CLK low.
   * - leakage
     - power from every source at one operating point of eight copies, each
       held in its state by nodesets. With CLK high, CLK sits at vchar.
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

rcsff_1 at the typical corner
-----------------------------

Figures of lib/hapuf__tt_025C_1v80.lib (CLK to vchar = 1.01 V) beside
sky130_fd_sc_hd__dfxtp_1 in the kit's Liberty of the same corner. Delays are at CLK slew 0.12 ns and 8.9 fF
(the kit's nearest index point, 0.1225 ns and 9.0 fF, for dfxtp_1), constraints
at 0.5 ns on both pins.

.. list-table::
   :header-rows: 1

   * - figure
     - rcsff_1
     - dfxtp_1
   * - CLK to Q, rise / fall (ns)
     - 0.360 / 0.378
     - 0.370 / 0.346
   * - setup, D rise / fall (ns)
     - -0.162 / -0.047
     - 0.084 / 0.200
   * - hold, D rise / fall (ns)
     - 0.325 / 0.472
     - -0.060 / -0.141
   * - CLK capacitance (fF)
     - 6.15
     - 1.79
   * - D capacitance (fF)
     - 2.39
     - 1.68
   * - leakage, CLK low (pW)
     - 66 to 67
     - 8.0 to 9.2, every state
   * - leakage, CLK high at vchar (nW)
     - 30.4
     -

The sense amplifier samples D after the edge, not before it, so setup is
negative and hold positive, by more at the cold corner (hold up to 1.0 ns at
tt_025C_1v80 and 2.1 ns at ss_n40C_1v60 with both pins at 1.5 ns slews). With
CLK high, P1 and P2 are not fully off at vchar, and their current through the
low sense node is the cell's leakage, 16.9 nA at 1.01 V. At the driver's level
vclk (1.13 V) it is 1.46 nA, the figure that leak_high_tt judges.

rcdrv_a1_4 at the typical corner: A capacitance 1.71 fF against 2.11 fF for
sky130_fd_sc_hd__clkbuf_4, A to X 0.33 ns rising and 0.52 ns falling at
0.12 ns slew into 300 fF, and 5.38 uW of leakage with A high, which is the
bleeder's 2.99 uA at 1.8 V, against 0.04 nW with A low.

These figures come from ``make char`` at commit f8e001f, on the layout with
one N2 finger (doc/rcsff.rst). The two-finger layout whose P and DB keep the
met2 column over CLK free (``make char`` at commit e546352) was 10 to 11 ps
slower from CLK to Q, its setup 3 to 5 ps later and hold 7 to 9 ps longer,
and it leaked 71 to 72 pW with CLK low; its CLK and D capacitance were within
0.01 fF of these. The first layout's run at commit 05d7348 was within 3 ps of
e546352.
