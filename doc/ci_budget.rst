CI budget
=========

CI runs ``.ci/run`` from a fresh clone with an empty HOME. The script installs
its Debian packages and then runs ``make check``, which times each stage and
prints a line ``stage NAME: N s``. The plan allows 60 minutes on two cores, and
its budget lines (3 min for cells and extraction, 15 min for characterisation,
5 min for the block, 30 min for signoff with faults, 3 min for pytest) were
estimates until the first measurement.

The run in the last column was made on an 8-core machine on 2026-12-20 from a
fresh clone of main at commit 8bb44fc, with ``env -i`` keeping only PATH and
the PDK and flow variables, ``CI=true``, and the run pinned to two cores with
``taskset -c 0,1``. The other columns repeat the two-core runs of the first
layout (commit 700005a), of the capture rows (commit af6effa) and of both cells
before the block joined ``make check`` (commit 26a4fb8).

.. list-table::
   :header-rows: 1

   * - stage
     - what it runs
     - first layout (s)
     - capture rows (s)
     - both cells (s)
     - with the block (s)
   * - cells
     - Magic generator for rcsff_1 and rcdrv_a1_4 (GDS, .mag, LEF) and their CDL
     - 1
     - 2
     - 2
     - 1
   * - extract
     - ``signoff extract`` of both cells and of the kit's dfxtp_1 and clkbuf_4
     - 3
     - 3
     - 7
     - 4
   * - char
     - Vth' study, then 30 characterisation tables (7 per corner for rcsff_1,
       3 for rcdrv_a1_4), Liberty at three corners and Verilog
     - 32
     - 35
     - 631
     - 637
   * - block
     - ORFS on the readout block (153 s for the flow alone in the block
       run of doc/block.rst), the reduced-swing check, the shift simulation
       and OpenSTA at three corners
     -
     -
     -
     - 169
   * - signoff
     - ``signoff run signoff/hapuf.toml``, both planted faults and the routed
       check included
     - 12
     - 171
     - 620
     - 603
   * - test
     - pytest, in the virtual environment that ``make check`` builds
     - 99 (79 tests)
     - 223 (127 tests)
     - 254
     - 298 (543 tests)
   * - all of .ci/run
     - including ``apt-get update``, the package installs and the pytest install
     - 153
     - 440
     - 1522
     - 1716

Characterisation prints the time of every table (one ngspice process each, one
thread). In the run at 8bb44fc the tables of one corner took, in seconds of
their own run:

.. list-table::
   :header-rows: 1

   * - cell
     - tt_025C_1v80
     - ss_n40C_1v60
     - ss_100C_1v60
   * - rcsff_1 (setup, hold, width, Q, Q_N, pins, leakage)
     - 330
     - 341
     - 330
   * - rcdrv_a1_4 (X, pins, leakage)
     - 69
     - 64
     - 77

Setup and hold are the longest tables, 72 to 92 s each per corner: 18 secant
searches of 6 to 9 transients each. The signoff stage grew with the energy
bench (two 16-flop groups at two clock rates, three corners), the clock and
swing benches, the driver's logic and arcs, and the two faults, each of which
rebuilds the cells, extracts them and runs its row. The whole run takes about
29 minutes on two cores with the block, inside the hour.

The slow-corner study (studies/rcsff_study.tcl) is not part of CI. Stages 2 and 3
took 24 minutes of wall time and 8,141 s of CPU with seven processes, stage 1
about 23 minutes with seven processes in the earlier start that stopped at the
ranking (its CPU time was not recorded), and stage 4 5 minutes and 658 s of CPU
with three (doc/rcsff.rst).
