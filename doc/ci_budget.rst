CI budget
=========

CI runs ``.ci/run`` on a fresh clone with an empty HOME. The script times each of its steps and prints the times at the end. The table holds two runs of the script at the decoder layout (d397cc3), one under ``taskset -c 0,1`` while other jobs held the remaining six cores, and one on all eight cores of the build machine. Both runs sign off the extracted decoder.

.. list-table::
   :header-rows: 1

   * - Step
     - 2 cores (s)
     - 8 cores (s)
   * - system packages
     - 0
     - 0
   * - venv and install
     - 55
     - 44
   * - fits and capacitances (20 ngspice runs)
     - 54
     - 27
   * - sizing (two searches, one per core, no ngspice)
     - 104
     - 75
   * - netlists and layouts
     - 5
     - 4
   * - n-well check and extraction
     - 5
     - 4
   * - signoff sky130
     - 396
     - 127
   * - signoff sg13g2
     - 589
     - 167
   * - tests
     - 332
     - 279
   * - whole script
     - 1540 (25.7 min)
     - 727 (12.1 min, sum of the steps)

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
     - 4.1
     - 82
   * - sky130 convert, mismatch samples
     - 80
     - 3.5
     - 284
   * - sky130 delay
     - 5
     - 6.5
     - 33
   * - sky130 accuracy (six timing runs and two walks a corner, one at a time)
     - 5
     - 39
     - 194
   * - sky130 faults (the halved replica's conversion walks 77 s, two LVS faults 13 s)
     - 3
     -
     - 90
   * - sg13g2 convert, corners and VDDL
     - 15
     - 8.2
     - 123
   * - sg13g2 convert, mismatch samples
     - 80
     - 7.8
     - 628
   * - sg13g2 delay
     - 5
     - 11.6
     - 58
   * - sg13g2 accuracy
     - 5
     - 62
     - 309

The bench runs add up to about 30 CPU minutes. The extracted decoder costs the SKY130 benches about a quarter more than the schematic did (a convert run 4.1 s against 3.2 s), because ``make pex`` merges the 1,072 finger instances of Magic's extraction into 218, and ngspice spends about 12 ms expanding each kit instance. The extraction itself and the n-well check take 5 s. The accuracy bench grew from 28 to 39 s a corner, as it now times the extracted netlist. The SG13G2 mismatch samples remain the largest single cost, at 10.5 minutes of CPU.

Not built yet, and so not in the table: the static, energy, pattern and capmodel benches and the extracted 16x16 array. The decoder leaves 34 minutes of the 60 on two cores for them.
