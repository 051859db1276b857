CI budget
=========

CI runs ``.ci/run`` from a fresh clone with an empty HOME. The script installs
its Debian packages and then runs ``make check``, which times each stage and
prints a line ``stage NAME: N s``. The plan allows 60 minutes on two cores, and
its budget lines (3 min for cells and extraction, 15 min for characterisation,
5 min for the block, 30 min for signoff with faults, 3 min for pytest) were
estimates until the first measurement.

Each column is a run from a fresh clone of main on an 8-core machine, with
``env -i`` keeping only PATH, the PDK and flow variables and an empty HOME,
``CI=true``, and the run pinned to two cores with ``taskset -c 0,1``. They
are the runs of the first layout (commit 700005a), the capture rows (commit
af6effa), both cells before the block joined ``make check`` (commit
26a4fb8), the first run with the block (commit 8bb44fc), rcsff_1 with one
N2 finger (commit 96d60c0), sapuf_1 and its PUF bench (commit f3fe37d) and
the row tables (commit 916b76e, on 2026-12-21). The f3fe37d run stopped in
signoff, whose faults check found that the precharge_svt patch no longer
applied, so it has no test stage. From the 916b76e run on, ``make check``
runs characterisation beside the block and the tests beside signoff, so
each of those stages shares the two cores with the other, and its time is
its own wall time. During the 96d60c0, f3fe37d and 916b76e runs a second
clone ran ``make && make check`` on the other six cores; at 916b76e it
passed in 43 min 15 s, with 1054 tests.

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
     - row tables (s)
   * - cells
     - Magic generator for rcsff_1 and rcdrv_a1_4 (GDS, .mag, LEF) and their CDL
     - 1
     - 2
     - 2
     - 1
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
     - 0
   * - extract
     - ``signoff extract`` of our cells and of the kit cells that the benches
       set beside them
     - 3
     - 3
     - 7
     - 4
     - 3
     - 5
     - 4
   * - char
     - Vth' study, then the characterisation tables (at 916b76e 51: 9 per
       corner for rcsff_1, 5 for sapuf_1, 3 for rcdrv_a1_4), Liberty at three
       corners and Verilog
     - 32
     - 35
     - 631
     - 637
     - 590
     - 1220
     - 2038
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
     - 356
   * - signoff
     - ``signoff run signoff/hapuf.toml``, both planted faults and the routed
       check included
     - 12
     - 171
     - 620
     - 603
     - 672
     - 1279
     - 2689
   * - test
     - pytest, in the virtual environment that ``make check`` builds
     - 99 (79 tests)
     - 223 (127 tests)
     - 254
     - 298 (543 tests)
     - 293 (748 tests)
     - not run
     - 888 (1054 tests)
   * - all of .ci/run
     - including ``apt-get update``, the package installs and the pytest install
     - 153
     - 440
     - 1522
     - 1716
     - 1759
     - not reached
     - 4737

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
searches of 6 to 9 transients each. In the run at 916b76e rcsff_1's nine
tables took 890, 927 and 895 s of one core at the three corners: setup
and hold 178 to 208 s each on 16 index points, and the row table 185 to
218 s. sapuf_1's five took 297 to 376 s and rcdrv_a1_4's three 75 to 86 s. The signoff stage grew with the energy
bench (two 16-flop groups at two clock rates, three corners), the clock and
swing benches, the driver's logic and arcs, and the two faults, each of which
rebuilds the cells, extracts them and runs its row. In the run at 96d60c0 the
block's flow took 190 s of the 195 s stage, and spec 648 s of signoff's 672 s.
The whole run takes about 29 minutes on two cores, inside the hour.

The run at 916b76e took 78 min 57 s, 19 minutes over the budget; CI passed
(SIGNOFF OPEN, 1054 tests). Characterisation took 34 minutes and signoff
45, with the block and the tests beside them. In signoff the spec check
took 2661 s, and the setup_hold bench's three corners took about 2800 s
of wall time between them; logic and arcs ran beside the spec check for
1893 and 1932 s. The budget stands in signoff/pending until it is met.

The slow-corner study (studies/rcsff_study.tcl) is not part of CI. Stages 2 and 3
took 24 minutes of wall time and 8,141 s of CPU with seven processes, stage 1
about 23 minutes with seven processes in the earlier start that stopped at the
ranking (its CPU time was not recorded), and stage 4 5 minutes and 658 s of CPU
with three, and stage 5 (the one-finger cell's own netlist on 18 seeds, with
the capture margin) 4,769 s of wall time with seven (doc/rcsff.rst).
