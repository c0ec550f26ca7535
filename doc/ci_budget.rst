CI budget
=========

CI runs ``.ci/run`` on a fresh clone with an empty HOME. The script times each of its steps and prints the times at the end. The table holds the times of one run of the script at the commit that added the accuracy bench, under ``taskset -c 0,1``, against the first plan.

.. list-table::
   :header-rows: 1

   * - Step
     - Planned on two cores
     - Measured, 2 cores (s)
   * - system packages
     - part of venv and install
     - 0
   * - venv and install
     - 5 min
     - 41
   * - fits and capacitances (20 ngspice runs)
     - part of fit, size, netlist, layout
     - 46
   * - sizing (two searches, no ngspice)
     - part of fit, size, netlist, layout
     - 186
   * - netlists and layouts
     - 8 min with the fits and sizing
     - 4
   * - signoff sky130
     - 30 min
     - 753
   * - signoff sg13g2
     - 8 min
     - 1020
   * - tests
     - 4 min
     - 148
   * - whole script
     - 55 min
     - 2198 (37 min)

Benches
-------

Time of one run and the run count of each bench in the same CI run, read from the run folders that signoff leaves (two runs share the two cores, so each time is about the time alone).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Mean per run (s)
     - Total (s)
     - With 25 % margin (min)
   * - sky130 convert, corners and VDDL (rows conversion and the VDDL 0.6 V stretch row)
     - 20
     - 11.1
     - 222
     - 4.6
   * - sky130 convert, mismatch samples
     - 80
     - 10.4
     - 832
     - 17.3
   * - sky130 delay
     - 5
     - 19.0
     - 95
     - 2.0
   * - sky130 accuracy (five ngspice runs a corner, one at a time)
     - 5
     - 65.8
     - 329
     - 6.9
   * - sg13g2 convert, corners and VDDL
     - 15
     - 15.7
     - 235
     - 4.9
   * - sg13g2 convert, mismatch samples
     - 80
     - 13.0
     - 1041
     - 21.7
   * - sg13g2 delay
     - 5
     - 31.6
     - 158
     - 3.3
   * - sg13g2 accuracy
     - 5
     - 101.4
     - 507
     - 10.6

The bench runs add up to 57 CPU minutes, 71 with margin, or about 36 minutes on two cores. The mismatch samples are over half of it, and the accuracy bench, three timing runs and two walks in series at each corner, a quarter. Each convert run had cost about 100 s on SKY130 and 137 s at SG13G2's slow corner before two changes: multi-finger devices became single instances with ``m`` (ngspice spent about 30 ms expanding each flattened SKY130 instance), and the benches use the KLU solver (the default solver spent 113 of 137 s factoring an SG13G2 run). The sizing step is two searches of about 100 s each on one core, run one after the other.

Not built yet, and so not in the table: the static, energy, pattern and capmodel benches, the extracted 16x16 array, and the replica fault, which is entered once the conversion row passes (15 more convert runs, about 3 min with margin). The plan's estimate for the array pattern alone is 13 to 20 min a run, so the budget must be rebuilt when the array lands.
