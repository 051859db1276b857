CI budget
=========

CI runs ``.ci/run`` from a fresh clone with an empty HOME. The script installs
its Debian and Python packages and then runs ``make check``, which times each
stage and prints a line ``stage NAME: N s``. The plan allows 60 minutes on two
cores, and its budget lines (3 min for cells and extraction, 15 min for
characterisation, 5 min for the block, 30 min for signoff with faults, 3 min
for pytest) were estimates until this first measurement.

Both runs below were made on the same 8-core machine on 2026-12-19, each from a
fresh clone of main, the 8-core run at commit 9a56f40 and the two-core run at
commit 700005a, with ``env -i`` keeping only PATH and the PDK and flow
variables, and ``CI=true``. The two-core run was pinned with ``taskset -c 0,1``. ``make check`` runs its
stages one after another, and each stage uses at most one ngspice process per
corner, so ``make -j2`` would change nothing yet.

.. list-table::
   :header-rows: 1

   * - stage
     - what it runs
     - 8 cores (s)
     - 2 cores (s)
   * - cells
     - Magic generator for rcsff_1 (GDS, .mag, LEF) and its CDL
     - 1
     - 1
   * - extract
     - ``signoff extract`` of rcsff_1
     - 2
     - 3
   * - char
     - Vth' DC study at three corners (char/vth.tcl)
     - 10
     - 32
   * - signoff
     - ``signoff run signoff/hapuf.toml``, whole, no faults listed yet
     - 6
     - 12
   * - test
     - pytest, 79 tests
     - 41
     - 99
   * - all of .ci/run
     - including ``apt-get update`` and the package installs
     - 64
     - 153

Only rcsff_1 and the Vth' study exist so far, so the whole run is about 2.5
minutes on two cores. The stages that will grow are characterisation (ten
cells at three corners), the block and the faults in the signoff run; each
will be measured the same way when it lands.
