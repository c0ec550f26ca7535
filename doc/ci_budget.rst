CI budget
=========

CI runs ``.ci/run`` on a fresh clone with an empty HOME. The script times each of its steps and prints the times at the end. The table holds the times of two runs of the script at the commit that added the bit cell, ``row16`` and ``lcdrv`` layouts, once on all eight cores of the development machine and once under ``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - Step
     - Planned on two cores
     - Measured, 8 cores (s)
     - Measured, 2 cores (s)
   * - system packages
     - part of venv and install
     - 0
     - 0
   * - venv and install
     - 5 min
     - 49
     - 48
   * - netlists and layouts
     - 8 min
     - 3
     - 3
   * - signoff sky130
     - 30 min
     - 8
     - 10
   * - signoff sg13g2
     - 8 min
     - not run yet
     - not run yet
   * - tests
     - 4 min
     - 4
     - 3
   * - whole script
     - 55 min
     - 64
     - 65

At this commit the SKY130 sign-off runs DRC, LVS and extraction on three small cells and plants one layout fault. No bench exists yet, so the planned times of the benches are still estimates. The venv step dominates and depends on the package registry, not on the core count. The budget will be rebuilt from measured time times run count, with 25 % margin, as each bench lands.
