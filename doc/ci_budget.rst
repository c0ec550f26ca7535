CI budget
=========

CI runs ``.ci/run`` on a fresh clone with an empty HOME. The script times each of its steps and prints the times at the end. The table holds eight runs of the script under two cores each. The first is the decoder layout (d397cc3) under ``taskset -c 0,1`` while other jobs held the remaining six cores. The second is the 16x16 array (b4a73a6) under ``taskset -c 2,3`` while another ``.ci/run`` of the same tree ran on cores 0 and 1, so both shared the machine's memory bandwidth. The third is 5d881ed, after the reproducibility repair and the probe and VBIAS tests, under ``taskset -c 0,1`` while sizing searches and ngspice runs of other work held two to four of the remaining cores. The fourth is dbc1acf, the mismatch margin with its 200-sample ``mismatch_ss_cold`` row, the mismatch runs of the fit and the longer SG13G2 walk, under ``taskset -c 0,1`` while one sizing search at a time ran on the other cores. The fifth is a6b1b1a, which added the extraction of ``rowdec_rc`` and five runs of the resistive delay bench, under ``taskset -c 0,1`` while two pattern runs and a test run of other work held up to four of the remaining cores. The machine ran 1.5 to 2 times slower that day on steps the change does not touch (fits 110 s against 72 s, signoff sg13g2 917 s against 600 s), and that run took 68 minutes, past the 60 of the budget. The sixth is 449478c, the same design and benches with changed documents only, under ``taskset -c 0,1`` while the other six cores were idle. It took 52 minutes. The seventh is 6e57daa, which added five runs of the delay bench at the crossings and put the slices back on standard-threshold NMOS, under ``taskset -c 0,1`` while a sizing search and its ngspice check held six other cores for the first four minutes. It took 45 minutes. The eighth is d72a8d0, which moved two substrate taps of the array and added the implant check, under ``taskset -c 0,1`` while the other six cores were idle apart from two test runs of under a minute. It took 42 minutes.

.. list-table::
   :header-rows: 1

   * - Step
     - decoder, 2 cores (s)
     - array, 2 cores (s)
     - 5d881ed, 2 cores (s)
     - dbc1acf, 2 cores (s)
     - a6b1b1a, 2 cores (s)
     - 449478c, 2 cores (s)
     - 6e57daa, 2 cores (s)
     - d72a8d0, 2 cores (s)
   * - system packages
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - venv and install
     - 55
     - 53
     - 55
     - 47
     - 61
     - 45
     - 40
     - 40
   * - fits, capacitances and mismatch (20 ngspice runs, 24 since dbc1acf)
     - 54
     - 54
     - 53
     - 72
     - 110
     - 79
     - 70
     - 65
   * - sizing (two searches, one per core, no ngspice)
     - 104
     - 109
     - 89
     - 146
     - 218
     - 150
     - 107
     - 140
   * - netlists and layouts
     - 5
     - 8
     - 9
     - 7
     - 9
     - 6
     - 6
     - 6
   * - n-well check (implant check from the eighth run) and extraction
     - 5
     - 11
     - 12
     - 9
     - 13
     - 11
     - 9
     - 9
   * - signoff sky130
     - 396
     - 1049
     - 1028
     - 1146
     - 1919
     - 1405
     - 1362
     - 1216
   * - signoff sg13g2
     - 589
     - 612
     - 748
     - 600
     - 917
     - 668
     - 560
     - 631
   * - tests
     - 332
     - 465
     - 560
     - 523
     - 850
     - 727
     - 544
     - 440
   * - whole script
     - 1540 (25.7 min)
     - 2361 (39.4 min)
     - 2554 (42.6 min)
     - 2550 (42.5 min)
     - 4097 (68.3 min)
     - 3091 (51.5 min)
     - 2698 (45.0 min)
     - 2547 (42.5 min)

Benches
-------

Time of one run and the run count of each bench in the array's two-core run, read from the run folders that signoff leaves (from the deck's writing to the log's last line; two runs share the two cores, so each time is about the time alone).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Mean per run (s)
     - Total (s)
   * - sky130 pattern (64 slots on the extracted rf16x16, tt, ss_cold and ff_hot)
     - 3
     - 376
     - 1127
   * - sky130 convert, corners, VDDL and mismatch samples
     - 100
     - 4.1
     - 413
   * - sky130 delay
     - 5
     - 7.0
     - 35
   * - sky130 accuracy (six timing runs and two walks a corner, one at a time)
     - 5
     - 45
     - 227
   * - sky130 faults (the halved replica's conversion walks 81 s, two LVS faults 26 s)
     - 3
     -
     - 107
   * - sg13g2 convert, corners, VDDL and mismatch samples
     - 95
     - 8.1
     - 768
   * - sg13g2 delay
     - 5
     - 13.6
     - 68
   * - sg13g2 accuracy
     - 5
     - 63
     - 316

The bench runs add up to about 51 CPU minutes, of which the pattern bench takes 19. A pattern run simulates 384 ns of the whole extracted array (1,979 kit instances after ``make pex`` merges parallel fingers, and about 7,000 capacitors), and costs 5 to 6 minutes on a core of its own. With three runs on two cores, the SKY130 sign-off grew by about 11 minutes. The extraction of the array and its merge take about 10 s of the n-well and extraction step. The tests grew by about 2 minutes, most of it the pattern bench's runs on stand-in arrays and the margins bench's hand-calculation run.

Not built yet, and so not in the table: the static, energy and capmodel benches. The array's run leaves 20 minutes of the 60 on two cores for them. The next largest single cost after the pattern is the SG13G2 mismatch samples, about 10 CPU minutes.
