CI budget
=========

CI runs ``.ci/run`` on a fresh clone with an empty HOME. The script times each of its steps and prints the times at the end. The table holds the times of two runs of the script at the commit that added the alpha-power fits, once on all eight cores of the development machine and once under ``taskset -c 0,1``.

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
     - 46
     - 48
   * - fits (10 ngspice runs)
     - part of fit, size, netlist, layout
     - 18
     - 30
   * - netlists and layouts
     - 8 min with the fits
     - 4
     - 5
   * - signoff sky130
     - 30 min
     - 7
     - 8
   * - signoff sg13g2
     - 8 min
     - not run yet
     - not run yet
   * - tests
     - 4 min
     - 15
     - 14
   * - whole script
     - 55 min
     - 90
     - 106

The fits are five ngspice runs a kit, one per corner. On two cores the SKY130 runs, at about 4 s of model loading each, and the least-squares fits share the cores, so the step grows from 18 to 30 s. The tests run about ten more ngspice decks (the runner, the shift and the hand checks), under 1 s each on SG13G2 and about 5 s on SKY130.

At this commit the SKY130 sign-off runs DRC, LVS and extraction on three small cells and plants one layout fault. No bench exists yet, so the planned times of the benches are still estimates. The budget will be rebuilt from measured time times run count, with 25 % margin, as each bench lands.
