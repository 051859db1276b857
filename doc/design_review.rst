Design review
=============

The hapuf plan has been through two reviews. In the first ("Design review of the first
plan"), three reviewers worked concrete cases with small ngspice and OpenROAD runs of their
own, and their findings R1 to R10 were folded into the plan ("hapuf architecture"). The
second ("Cases from a second review of the plan") read the plan and its specification
without simulating and raised five cases. The slow-corner change of the plan then had a
review of its own (S1 to S5), runs on the first layout found M1 and M2, and the weak-N2
change had a third review (W1 to W3). Runs on the drawn lvt cell found M3 to M8, and the
random-bit plan had a review of its own (N1 to N5). For each finding we list the fix and the
test, run or specification row that will show it, and say plainly where that cover is not
built yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - An hvt PMOS pull-up on a 1.0 V virtual rail leaves the CLK net of 16 rcsff_1 far
       below its level at 100 MHz, and the flops do not capture.
     - high
     - The pull-up is an nfet_01v8 source follower whose gate the pre-stage drives to
       VPWR, so the high level is VDD - Vth' with NMOS drive.
     - Spec rows clock_drive_reach and clock_drive_capture (benches/clock.sp, 16 extracted
       rcsff_1 on the extracted rcdrv_a1_4 over 160 um of met2). The CLK net reaches
       99.7, 94.8 and 94.2 % of vclk 2.5 ns after A at tt, ss_n40C_1v60 and ss_100C_1v60,
       and all 16 flops capture at each corner (``signoff run`` at commit 05d7348 with
       the benches merged).
   * - R2
     - OpenROAD's remove_buffers deletes rcdrv as a buffer, and CTS stops with ODB-0372 on
       a dont_touch clock net.
     - high
     - The floorplan hook sets dont_touch on every rcdrv instance and its output net before
       remove_buffers, and set_cts_config -skip_nets keeps CTS off those nets.
     - The block run (``make block``, a stage of ``make check``, doc/block.rst) and the own
       check that no kit cell hangs on a reduced-swing net. In the routed block the driver
       and clock_swing are kept, the check passes with 16 CLK pins on clock_swing, and
       signoff's routed check passes DRC and LVS on the block.
   * - R3
     - One Vth' for the two-drop stack puts the formula 60 to 90 mV below the real level,
       outside the 50 mV row.
     - high
     - Each series device's Vth' is solved at its own source-to-body bias, and the formula
       swing is VDD minus their sum, with the single-Vth' value printed beside it.
     - The Vth' DC run (studies/vth.tcl, doc/vth.rst) and tests/test_vth.py, which compares
       one Vth' with the body-effect formula by hand and the two-device fixed point with
       an operating point of the stack.
       Spec row swing_a1 (benches/swing.tcl) passes: in ``signoff run`` in CI at commit
       72e5377 the drawn driver's settled level is -0.02, -9.08 and -9.01 mV from VDD -
       Vth' at tt_025C_1v80, ss_n40C_1v60 and ss_100C_1v60.
       swing_a2 waits for rcdrv_a2_4 and stands in signoff/pending.
   * - R4
     - At ss, 1.60 V, -40 C the swing and N1's overdrive are lowest, so the latch resolves
       late and a D flip at a fixed 1 ns fails the correct design.
     - high
     - The corners are tt_025C_1v80, ss_n40C_1v60 and ss_100C_1v60. N1 and the driver are
       sized for ss -40 C, and dflip_hold flips D 200 ps after P and PB separate.
     - signoff's logic, liberty and arcs pass at all three corners on the Liberty of
       ``make char`` (doc/characterisation.rst), and spec row dflip_hold passes at all
       three: 1.43, 0.26 and 0.47 % of VDD at tt, ss_n40C_1v60 and ss_100C_1v60
       (``signoff run`` at commit 05d7348).
   * - R5
     - A 350 nA limit from 100 MHz alone fails the hvt design at L = 0.15 um and lets a
       pfet_01v8 version through from L = 0.25 um.
     - medium
     - The budget is taken at 10 MHz, which gives 33 nA. P1 and P2 are lengthened within
       valid model bins, and the row is then tightened to twice the design's typical
       value.
     - Spec row leak_high_tt, now 2.9 nA: twice the drawn cell's 1.46 nA with CLK at
       vclk = 1.13 V, the level of the drawn rcdrv_a1_4 under its own bleeder
       (``signoff sim signoff/hapuf.toml leak --corner tt_025C_1v80 --samples 0`` at
       commit bf3d072). The fault precharge_svt reads 13.3 nA and fails it (signoff's
       faults check, ``signoff run`` at commit 05d7348). At the earlier vclk of 1.18 V
       the figures were 0.453 and 6.22 nA.
   * - R6
     - 16 instances of 512 bits fail an ideal source for most seeds, a bang-bang step
       gives strongly negative lag-one correlation, and a noisy transient takes hours.
     - high
     - Transistor-level runs give each instance's offset, trim steps and noise, a
       behavioural model draws long streams, and a transient of 4 instances and 128
       cycles cross-checks it. Limits are at 4.5 standard errors.
     - Spec rows rng_bias, rng_corr, rng_model_ones and rng_model_lag1, with the rows
       added for cases 2 and 3 below. rndbit issue: bench rng not built yet.
   * - R7
     - 64 draws per drive cannot resolve a 3/64 limit, so a 3 % design passes all six
       per-drive figures for only 45 % of seeds.
     - medium
     - The binding rows judge the 192 pooled draws per temperature at 5 %, with the 95 %
       upper bound printed. Per-drive rates are printed.
     - Spec rows puf_flip_m40 and puf_flip_125 on benches/puf.py, which prints each
       share with its 95 % upper bound. Only sapuf_1 is drawn, so the rows judge its 64
       instances a seed, and the pooled 192 stand in signoff/pending
       (release:row:puf_pooled) until sapuf_2 and sapuf_4 are drawn.
   * - R8
     - ngspice ``reset`` puts the temperature back to 27 C while keeping the mismatch, so
       a one-run PUF deck reads no flips.
     - high
     - The deck changes temperature with ``option temp`` only, and prints a
       temperature-sensitive figure at each temperature, which the study checks.
     - tests/test_puf.py plants a ``reset`` before the -40 C run in a copy of the
       2-instance deck and runs it with ngspice, and benches/puf.py refuses the run,
       because the latch current did not move from 27 C (doc/puf.rst, The PUF bench).
   * - R9
     - 7 x 7 tables and bisection put characterisation over its budget line, and the
       first random-bit bench needed hours.
     - high
     - 5 x 5 delay tables, 3 x 3 constraint tables by secant search, one ngspice process
       per cell, corner and table in parallel, and a budget redone from measured times.
     - The stage times that ``make check`` prints, collected in doc/ci_budget.rst.
   * - R10
     - A 1 uA always-on bleeder needs about 57 um of length, beyond the models' 20 um, and
       some long narrow devices stop ngspice at ss.
     - medium
     - The bleeder is gated by X or built as a stack, and every drawn device size gets an
       operating point at every corner.
     - tests/test_bins.py, an operating point of every size in gen/sizes.tcl at every
       corner, which also shows that a model name with no bin fails.

Second review
-------------

The second review's cases were found by reading alone, so we judged each against the plan
and, for case 1, ran the flop at the slow corner.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 40

   * - case
     - what goes wrong
     - status
     - what carries it
   * - 1
     - Flops are characterised with CLK reaching vclk, but clock_drive accepts a real net
       at 90 % of vclk, and at ss_n40C_1v60 the flop is then much slower than Liberty
       says. No row compares delays, so OpenSTA can report a frequency the block cannot
       reach. The case held for the first layout. In a deck of commit 05c98dc
       (char/studies/n1_overdrive.sp there: five rcsff_1 from the CDL in one transient at
       ss, 1.60 V, -40 C, each clocked at its own level, 100 ps edges, 5 fF loads), Q fell
       3.1 ns after the CLK edge at 0.80 V and 4.1 ns after it at 0.78 V, and did not
       capture within the 5 ns phase at 0.76 V or below. 90 % of vclk was 0.72 V. The
       deck went with the redraw; char/rcsff_study.tcl, now studies/rcsff_study.tcl, took its place.
     - partly fixed, the rest listed in signoff/pending
     - N1 is now an nfet_01v8_lvt of 1.90 um and the driver's follower is lvt too, so vclk
       at ss_n40C_1v60 is 0.88 V, and the flop is characterised and signed off at vchar,
       0.79 V there (S3). Spec row capture_low judges CLK-to-Q at vchar. Spec row
       clock_drive_delay, under which the simulated delay from the driver's A to each
       flop's Q may not exceed the Liberty sum of the driver and the flop, comes with the
       rcdrv_a1_4 issue.
   * - 2
     - The trim is charge on a node that leaks while the clock is stopped (10 pA for 1 ms
       moves 500 steps of 0.02 fC), and power-up starts it at a range end. The stream
       model had no leakage or pause, so the first bits after a start were judged by no
       row and the user was never told how many to discard.
     - not built yet
     - Spec rows rng_settle_start and rng_settle_stop count the cycles to balance from
       either range end and after a clock stop, against the discard count that the
       datasheet states, with the trim leakage and clock period in the model. rndbit issue: bench
       rng not built yet.
   * - 3
     - rng_bias and rng_corr are in standard errors of a stream of unset length, so a
       short stream passes a poor source. A step of 0.2 of the noise gives a lag-one
       correlation near -0.08, and up and down steps 10 % apart set the ones rate to
       0.476, both of which pass at a few thousand bits and fail at 100,000.
     - not built yet
     - Spec rows rng_length (at least 100,000 bits), rng_step (step at most 0.017 of
       the noise) and rng_step_match (\|up - down\| / (up + down) at most 0.007). Each of
       the last two lets the loop's own error use at most half of the 4.5 standard
       errors, so the step limit is set below the suggested 0.02. rndbit issue: bench
       rng not built yet.
   * - 4
     - The slave NAND gives Miller load to whichever of P and PB must switch its output,
       so an instance with a small offset tends to repeat the slave's previous state, and
       a study that reads from one start state can count it as stable.
     - built
     - At each temperature every instance is read twice, with the slave preset to 0 and
       to 1, and counts as flipped if any of its answers differs (benches/puf.py, tested
       in tests/test_puf.py with an instance that differs only between presets). Spec
       rows puf_flip_m40, puf_flip_125 and puf_ones carry the rule.
   * - 5
     - With the diode-connected nfet between VPWR and the follower's drain, the
       follower's gate is still at VPWR, so the two devices act as one longer nfet and X
       ends near 1.0 V instead of VDD - Vth1' - Vth2'.
     - already handled
     - The sizes table and the Vth' DC run place the drop device between the follower's
       source and X, with its gate on the follower's source, and keep the pull-down and
       bleeder on X. The plan's section "Type-A clock driver" still shows the old
       placement. Spec row swing_a2 judges the drawn cell with the rcdrv_a2_4 issue.

Review of the slow-corner change
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Without N2 the low sense node floats after D flips, and a 500 ns hold at CLK high
       sees it rise at ss_100C_1v60 only, or at no corner with the lvt follower.
     - high
     - The dflip bench holds CLK high for 20 us after the flip and judges the low sense
       node as well as Q, at every corner.
     - Spec row dflip_hold and the fault no_bypass_n2. The bench flips D 200 ps after P
       and PB separate and holds CLK at vchar for 20 us. The design reads 1.43, 0.26 and
       0.47 % of VDD at tt, ss_n40C_1v60 and ss_100C_1v60, and without N2 107, 100 and
       at least 100 % (``signoff run`` at commit 05d7348; its faults check catches it). For every point of the slow-corner study, studies/rcsff_study.tcl already checks
       that the cell without N2 lets the low node pass 10 % of VDD within 20 us at tt or
       ss_100C_1v60 (column "no N2" of doc/rcsff.rst).
   * - S2
     - A fixed 33 nA limit on the CLK-high current loses the precharge_svt fault as soon
       as vclk rises by 10 mV.
     - high
     - The limit is twice the chosen design's typical value at the corner's vclk, with 33
       nA only as a ceiling.
     - Spec row leak_high_tt at 2.9 nA, twice the design's 1.46 nA at vclk = 1.13 V, and
       the fault precharge_svt at 13.3 nA, which fails it (``signoff run`` at commit
       05d7348). The limit is to be derived again
       whenever vclk moves. The study prints for every point the CLK-high current with P1 and P2 as
       pfet_01v8 over the design's (column "svt ratio", 13.8 at the drawn point).
   * - S3
     - Liberty made with ideal edges to vclk is faster than the flop on its real driver,
       which creeps over its last 30 to 40 mV.
     - high
     - rcsff_1 is characterised on rcdrv_a1_4's own edge on the row, to the level vedge
       that the driver's Liberty times X against, and its Liberty names that edge as the
       CLK driver waveform, so signoff simulates it too. Its constraint index holds the
       row's CLK slew and D slews bounding the block's, and the setup at the row's slew
       is the row's own with every D at once. sapuf_1 keeps ideal edges to
       vchar, 90 % of vclk rounded down to 10 mV. Benches on the real driver compare.
     - Each corner has vchar and vedge, and signoff/hapuf.toml drives rcsff_1's CLK to
       vedge (``levels``) on the Liberty's edge; signoff's logic and arcs pass at all
       three corners (``signoff run`` on the tree of commit 3a56611). Spec rows
       clock_drive_hold, clock_drive_setup and clock_drive_hold_lost (bench setup_hold)
       time 16 flops on the driver from OpenSTA's arrival: worst hold 0.87, -5.14 and
       -1.45 % over the Liberty value, setup -8.55, -0.69 and -2.04 %, and no flop loses
       its value (tt_025C_1v80, ss_n40C_1v60, ss_100C_1v60). With every D at once, no
       flop misses D at the Liberty setup and with 5 % more lead the push-out is at most
       6.44 % (rows clock_drive_setup_lost and clock_drive_setup_together). Spec rows
       table_points_hold and table_points_setup (bench
       table_points) re-simulate the tables between index points at the block's slews:
       every value lies inside the table. Row clock_drive_delay fails
       at 1.167, 1.113 and 1.147 times the Liberty sum, each on the far flop's Q fall with
       5 fF on Q_N, and stands in signoff/pending. Spec row capture_low runs at vchar.
   * - S4
     - A smaller bleeder raises the DC level but not the level at capture, and 60 fF is
       less than 16 CLK pins.
     - medium
     - The bleeder is no lever on the level; the driver is sized for 16 CLK pins plus wire.
     - Spec row clock_drive_reach on 16 CLK pins (6.2 fF each) and 25 fF of wire passes
       at every corner (see R1). vclk now comes from the Vth' study at the current of the
       drawn bleeder, 2.99, 1.01 and 1.27 uA, which moved it to 1.13 V at tt_025C_1v80
       and 0.98 V at ss_100C_1v60.
   * - S5
     - One lvtn region over the sense-amplifier strip makes Magic extract N2 to N6 as lvt
       while the schematic keeps nfet_01v8.
     - medium
     - N1 to N6 and N2 are nfet_01v8_lvt in the schematic too. lvtn also had to run from
       the cell's bottom edge across its whole width, or it comes within 0.38 um of the
       mirrored row's (lvtn.2), so every nfet of rcsff_1 is lvt.
     - signoff's lvs and abutment checks on rcsff_1, which pass.

Found by runs on the first layout
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - Under the kit's mismatch 5 to 8 of 64 extracted rcsff_1 at tt and 15 at
       ss_n40C_1v60 hold one value whatever D does, because N2 lets the latch's offset
       outweigh D (the finding's runs on the first layout, tt_mm and ss_mm with seeds 3
       and 7).
     - high
     - The slow-corner study (doc/rcsff.rst). The lvt strip is what removes most of the
       failures; a weak N2 helps too but does not fit 16 sites with a wide enough N1.
       The drawn cell keeps two N2 fingers of 0.42 um and puts 1.90 um of lvt N1 in two
       tall fingers.
     - Spec rows capture_yield and capture_low on 64 mismatch instances at every corner,
       signoff's seeds 1 and 2, and the study on seeds 11 to 14. The two-finger cell left
       1 to 2 stuck flops in 64 on some seeds at ss_n40C_1v60; since the N2 repair (M3)
       both rows pass at every corner.
   * - M2
     - The slave's state moves the latch's decision, so a PUF bit repeats its history and a
       balance loop locks into runs.
     - high
     - sapuf and rndbit get a slave that loads P and PB alike while the latch decides.
     - sapuf and rndbit issues, not built yet. The flops of the two-finger rcsff_1 that
       failed at ss_n40C_1v60 kept their previous Q, which was this effect in the flop;
       the N2 repair (M3) removed them.

Review of the weak-N2 change
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - 0 failures in 64 bounds one flop's failure rate only to 4.6 %, and choosing the
       cheapest point that passed on one seed favours luck.
     - high
     - capture_low judges the larger of the worst delay and the mean plus 4.5 sigma of
       each value; capture_yield counts failures with CLK 40 mV below vchar; the design is
       chosen on seeds 11 to 14, which CI does not use.
     - benches/capture.sp and benches/capture.py with tests/test_capture.py; the study's
       stage 3 on four seeds.
   * - W2
     - The 64-instance rows cost about 10 minutes of CI on two cores.
     - medium
     - A 50 ps step, two values at each of two levels, and ngspice's KLU solver, which
       takes two thirds of the default solver's time with the same delays to six digits.
     - The capture line of doc/ci_budget.rst and the stage times of ``make check``.
   * - W3
     - A dflip window opened at the D flip fails the correct design at ss_n40C_1v60.
     - low
     - Capture the opposite value first and judge from the moment the low node is below
       10 % of VDD and Q has crossed 90 % of its swing.
     - Spec row dflip_hold. The window opens once the low node is below 10 % of VDD and
       Q has crossed 90 %. From then on the low node counts by its highest level and Q
       by its largest move back from the closest it came to its rail, because Q's own
       10 % at the opening moment would otherwise set the figure. It passes at all three
       corners (see S1).

Found by runs on the drawn lvt cell
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M3
     - The drawn lvt rcsff_1 (two 0.42 um N2 fingers in parallel) still misses at
       ss_n40C_1v60: 16 of 1152 flops over 18 seeds decide the wrong way, and only from
       the opposite previous state, because X and Y stay within about 50 mV of each other
       while the latch decides and D reaches P and PB only through N2.
     - high
     - N2 as one 0.42/0.15 um finger, drawn in 16 sites (doc/rcsff.rst, Floorplan). The
       sense amplifier ends at X, N4 gets a strip of its own, and P1 and P2 move 0.1 um
       off N1 to pay for the break.
     - Spec rows capture_yield and capture_low at every corner on signoff's seeds 1 and 2,
       and stage 5 of the study on the drawn cell's own extracted netlist, 18 seeds at
       ss_n40C_1v60 and 4 at each other corner, with its capture margin
       (doc/rcsff.rst, The N2 repair).
   * - M4
     - With the flop's core tied as a PUF, the slave's preset chooses 79 to 85 of 256
       answers, because the NAND nfet gated by P (PB) sits next to the output and its
       channel charge follows Q.
     - high
     - sapuf and rndbit put the P-gated (PB-gated) nfet next to VGND. The flop keeps its
       own order, which is faster (23 to 37 ps at ss_n40C_1v60) and made no difference to
       its misses in M3; the redrawn rcsff_1 keeps it.
     - The PUF bench's preset-dependent count, and ``studies/cdlcheck.py --next-to P=VGND
       --next-to PB=VGND`` in tests/test_cdl.py on cdl/sapuf_1.cdl and on two cases with
       a stack turned over. ``make puf-stack`` (seeds 11 to 14) found 9 of 256 answers
       preset-dependent at 27 C as drawn against 76 with the flop's order on the same
       extracted netlist (doc/puf.rst, The two stack orders).
   * - M5
     - With the stack swapped, 73.6 % of PUF answers are 1 and every temperature flip goes
       one way, because PB carries 0.404 um2 of P2 and P4 drain diffusion against 0.168
       um2 on P; with P and PB alike the preset still moves P-PB by 100 to 150 mV.
     - high
     - sapuf draws P and PB mirror-symmetric down to every device's diffusion, prints the
       nominal P-PB imbalance, and the PUF study sweeps N2 upward for the smallest preset
       pull.
     - sapuf_1 is drawn mirror-symmetric, and tests/test_mirror.py holds P and PB of its
       extracted netlist to equal diffusion and gate area with studies/mirror.py. The
       bench prints the split of P and PB as CLK rises: -1.6 to -2.2 mV on the nominal
       cell, from the crossing tracks, with 0.58 ones over seeds 11 to 14 (doc/puf.rst).
       The N2 sweep for the smallest preset pull is the PUF study's, not built yet.
   * - M6
     - Liberty hold from ramps to vchar ran up to 29 % short on rcdrv_a1_4's edge; at
       ss_n40C_1v60 all 16 flops took D rising at it.
     - high
     - Characterise on that edge (S3).
     - Spec rows clock_drive_hold, clock_drive_setup, clock_drive_hold_lost.
   * - M7
     - At ss_n40C_1v60 the tables read a falling D's hold up to 16 % short between index
       points, across a 0.35 ns jump.
     - high
     - Index points at the block's slews (S3).
     - Spec rows table_points_hold, table_points_setup.
   * - M8
     - At ss_n40C_1v60, with every D of the row rising at once at the Liberty setup, 7 of
       16 flops missed it.
     - high
     - The row's own setup in the table at its CLK slew (S3).
     - Spec rows clock_drive_setup_lost, clock_drive_setup_together.

Review of the random-bit plan
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - N1
     - The previous answer moves the trip point (-0.5 to -6.5 mV with the swapped stack,
       against 7.0 mV of noise at 27 C), which shifts the loop's lag-one correlation by
       about 0.8 times that shift over the noise, and nothing judges it.
     - high
     - Each instance is read with its previous answer forced both ways at every
       temperature, the loop model carries the shift, and a history row bounds it.
     - The random-bit study. Not built yet (signoff/pending).
   * - N2
     - A switched minimum MOS capacitor is about a thousand times coarser than the 0.36 aF
       step on P that a bang-bang loop needs at 27 C.
     - high
     - The study finds the finest step and step match of each trim element before any
       drawing; if none reaches the step, the rows stay unmet and pending.
     - The random-bit study. Not built yet.
   * - N3
     - A charge trim leaks 0.009 to 0.014 steps per cycle off 1 pF at 125 C and 10 MHz,
       about one step per cycle on an in-cell 10 fF node, and its switches inject 1.4 to
       2.1 steps per event.
     - high
     - An analog trim's model carries leakage and injection per cycle; the study weighs it
       against a counting trim, whose code neither leaks nor injects.
     - The random-bit study. Not built yet.
   * - N4
     - The 420 mV offset sigma leaves out the 4 to 5 of 32 instances that +-1.6 V cannot
       balance, which then pin at a range end and give constant bits.
     - high
     - Each instance's offset is measured in the trim's own units over 256 instances at
       -40, 27 and 125 C, and the range covers all of them with margin.
     - The random-bit study. Not built yet.
   * - N5
     - A .noise run at the latch's unstable DC point has no defined integration window, so
       its noise figure moves with CLK level and temperature.
     - medium
     - The noise comes from a transient-noise probit of each studied instance, with a hand
       estimate from kT/C of the sense node beside one of them.
     - The random-bit study. Not built yet.
