CI budget
=========

CI runs ``.ci/run`` on a fresh clone with an empty HOME. The script times each of its steps and prints the times at the end. The table holds the times of two runs of the script at the commit that converted the address at the inputs, one under ``taskset -c 0,1`` and one on all eight cores of the build machine. The issue's bound for this decoder is 35 minutes on two cores, which leaves the extracted decoder and the array their share of the 60.

.. list-table::
   :header-rows: 1

   * - Step
     - 2 cores (s)
     - 8 cores (s)
   * - system packages
     - 0
     - 0
   * - venv and install
     - 36
     - 34
   * - fits and capacitances (20 ngspice runs)
     - 37
     - 20
   * - sizing (two searches, one per core, no ngspice)
     - 82
     - 78
   * - netlists and layouts
     - 4
     - 3
   * - signoff sky130
     - 293
     - 82
   * - signoff sg13g2
     - 516
     - 128
   * - tests
     - 251
     - 234
   * - whole script
     - 1219 (20.3 min)
     - 579 (9.6 min)

Benches
-------

Time of one run and the run count of each bench in the two-core run, read from the run folders that signoff leaves (from the deck's writing to the log's last line; two runs share the two cores, so each time is about the time alone).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Mean per run (s)
     - Total (s)
   * - sky130 convert, corners and VDDL (rows conversion and the VDDL 0.6 V stretch row)
     - 20
     - 3.2
     - 65
   * - sky130 convert, mismatch samples
     - 80
     - 2.9
     - 232
   * - sky130 delay
     - 5
     - 5.8
     - 29
   * - sky130 accuracy (six timing runs and two walks a corner, one at a time)
     - 5
     - 27.7
     - 138
   * - sky130 faults (bypass LVS and the halved replica's conversion walks)
     - 2
     -
     - 50
   * - sg13g2 convert, corners and VDDL
     - 15
     - 6.7
     - 100
   * - sg13g2 convert, mismatch samples
     - 80
     - 7.1
     - 571
   * - sg13g2 delay
     - 5
     - 9.8
     - 49
   * - sg13g2 accuracy
     - 5
     - 51.6
     - 258

The bench runs add up to about 25 CPU minutes. A SKY130 convert run costs 3 s against 11 s for the first decoder, because the slices hold no converter and the walk's netlist is smaller. The SG13G2 walk has slots of 29.4 ns against SKY130's 6 ns, so each of its runs takes the 1 ns step ceiling of ``walk_step`` to keep its cost near SKY130's. Its 80 mismatch samples are now the largest single cost, at 9.5 minutes of CPU. The sizing runs both kits at once under ``make -j2 size``, and the second search method runs only in the tests (about 100 s of the test step). On eight cores the tests take 40 % of the run, because those searches and the ngspice tests of the model run one after another.

Not built yet, and so not in the table: the static, energy, pattern and capmodel benches, the extracted decoder and the extracted 16x16 array. The plan's estimate for the array pattern alone is 13 to 20 min a run, so the budget must be rebuilt when the array lands.
