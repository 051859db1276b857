CI budget
=========

CI runs ``.ci/run`` from a fresh clone with an empty HOME. The script installs
its Debian packages and then runs ``make check``, which times each stage and
prints a line ``stage NAME: N s``. The plan allows 60 minutes on two cores, and
its budget lines (3 min for cells and extraction, 15 min for characterisation,
5 min for the block, 30 min for signoff with faults, 3 min for pytest) were
estimates until the first measurement.

The run in the last column was made on an 8-core machine on 2026-12-20 from a
fresh clone of main at commit 96d60c0 (rcsff_1 with one N2 finger), with
``env -i`` keeping only PATH, the PDK and flow variables and an empty HOME,
``CI=true``, and the run pinned to two cores with ``taskset -c 0,1``; a second
clone ran ``make && make check`` on the other six cores at the same time. The
other columns repeat the two-core runs of the first layout (commit 700005a), of
the capture rows (commit af6effa), of both cells before the block joined
``make check`` (commit 26a4fb8) and of the first run with the block (commit
8bb44fc). The last column is the same kind of run at commit f3fe37d, with
sapuf_1 and its PUF bench, and a ``make && make check`` clone and block trials
on the other six cores at the same time. It stopped in signoff, whose faults
check found that the precharge_svt patch no longer applied, so it has no test
stage.

.. list-table::
   :header-rows: 1

   * - stage
     - what it runs
     - first layout (s)
     - capture rows (s)
     - both cells (s)
     - with the block (s)
     - one N2 finger (s)
     - sapuf_1 (s)
   * - cells
     - Magic generator for rcsff_1 and rcdrv_a1_4 (GDS, .mag, LEF) and their CDL
     - 1
     - 2
     - 2
     - 1
     - 1
     - 1
   * - texts
     - ``make texts``: the capture deck and the specification table under build/, from their generators
     -
     -
     -
     -
     - 0
     - 0
   * - extract
     - ``signoff extract`` of both cells and of the kit's dfxtp_1 and clkbuf_4
     - 3
     - 3
     - 7
     - 4
     - 3
     - 5
   * - char
     - Vth' study, then 30 characterisation tables (7 per corner for rcsff_1,
       3 for rcdrv_a1_4), Liberty at three corners and Verilog
     - 32
     - 35
     - 631
     - 637
     - 590
     - 1220
   * - block
     - ORFS on the readout block (153 s for the flow alone in the block
       run of doc/block.rst), the reduced-swing check, the shift simulation
       and OpenSTA at three corners
     -
     -
     -
     - 169
     - 195
     - 232
   * - signoff
     - ``signoff run signoff/hapuf.toml``, both planted faults and the routed
       check included
     - 12
     - 171
     - 620
     - 603
     - 672
     - 1279
   * - test
     - pytest, in the virtual environment that ``make check`` builds
     - 99 (79 tests)
     - 223 (127 tests)
     - 254
     - 298 (543 tests)
     - 293 (748 tests)
     - not run
   * - all of .ci/run
     - including ``apt-get update``, the package installs and the pytest install
     - 153
     - 440
     - 1522
     - 1716
     - 1759
     - not reached

Characterisation prints the time of every table (one ngspice process each, one
thread). In the run at 96d60c0 the tables of one corner took, in seconds of
their own run:

.. list-table::
   :header-rows: 1

   * - cell
     - tt_025C_1v80
     - ss_n40C_1v60
     - ss_100C_1v60
   * - rcsff_1 (setup, hold, width, Q, Q_N, pins, leakage)
     - 303
     - 315
     - 288
   * - rcdrv_a1_4 (X, pins, leakage)
     - 64
     - 65
     - 65

Setup and hold are the longest tables, 69 to 88 s each per corner: 18 secant
searches of 6 to 9 transients each. The signoff stage grew with the energy
bench (two 16-flop groups at two clock rates, three corners), the clock and
swing benches, the driver's logic and arcs, and the two faults, each of which
rebuilds the cells, extracts them and runs its row. In the run at 96d60c0 the
block's flow took 190 s of the 195 s stage, and spec 648 s of signoff's 672 s.
The whole run takes about 29 minutes on two cores, inside the hour.

The slow-corner study (studies/rcsff_study.tcl) is not part of CI. Stages 2 and 3
took 24 minutes of wall time and 8,141 s of CPU with seven processes, stage 1
about 23 minutes with seven processes in the earlier start that stopped at the
ranking (its CPU time was not recorded), and stage 4 5 minutes and 658 s of CPU
with three, and stage 5 (the one-finger cell's own netlist on 18 seeds, with
the capture margin) 4,769 s of wall time with seven (doc/rcsff.rst).
