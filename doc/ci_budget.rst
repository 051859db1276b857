CI budget
=========

CI runs ``.ci/run`` from a fresh clone with an empty HOME. The script installs
its Debian packages and then runs ``make check``, which times each stage and
prints a line ``stage NAME: N s``. The plan allows 60 minutes on two cores, and
its budget lines (3 min for cells and extraction, 15 min for characterisation,
5 min for the block, 30 min for signoff with faults, 3 min for pytest) were
estimates until the first measurement.

The run below was made on an 8-core machine on 2026-12-20 from a fresh clone of
main at commit af6effa, with ``env -i`` keeping only PATH and the PDK and flow
variables, ``CI=true``, and the run pinned to two cores with ``taskset -c 0,1``.
The first column repeats the two-core run of the first layout (commit 700005a)
for comparison.

.. list-table::
   :header-rows: 1

   * - stage
     - what it runs
     - first layout (s)
     - now (s)
   * - cells
     - Magic generator for rcsff_1 (GDS, .mag, LEF) and its CDL
     - 1
     - 2
   * - extract
     - ``signoff extract`` of rcsff_1
     - 3
     - 3
   * - char
     - Vth' DC study at three corners (char/vth.tcl)
     - 32
     - 35
   * - signoff
     - ``signoff run signoff/hapuf.toml``, whole, no faults listed yet
     - 12
     - 171
   * - of which capture rows
     - the capture bench, 64 flops, two mismatch samples at each of three corners
     - not built
     - about 150
   * - test
     - pytest, in the virtual environment that ``make check`` builds
     - 99 (79 tests)
     - 223 (127 tests)
   * - all of .ci/run
     - including ``apt-get update``, the package installs and the pytest install
     - 153
     - 440

The capture rows are six ngspice runs of 64 extracted flops each, and with the
spec group's other rows failing at once for want of their benches they are
almost all of the signoff stage. The deck uses ngspice's KLU solver, which ran
a capture deck at tt_025C_1v80 in 60 s against 95 s for the default solver.
The test stage grew mostly by tests/test_rcsff_study.py, which runs the capture
bench once more through ``signoff sim``, and by a third Vth' run with the
nfet_01v8 follower. The whole run is about 7.5 minutes on two cores, well inside
the hour; characterisation, the block and the faults will be measured the same
way when they land.

The slow-corner study (char/rcsff_study.tcl) is not part of CI. Stages 2 and 3
took 24 minutes of wall time and 8,141 s of CPU with seven processes, stage 1
about 23 minutes with seven processes in the earlier start that stopped at the
ranking (its CPU time was not recorded), and stage 4 5 minutes and 658 s of CPU
with three (doc/rcsff.rst).
