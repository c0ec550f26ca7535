Alpha-power fits
================

``orishift fit --kit K`` fits the alpha-power law of eq. (1.3) of the low-power SRAM thesis (section 1.2) to each kit's own ngspice I-V curves, at every corner of the kit's locked limits. The delay model and the sizing read the result from ``fits/K.json``. The exponent is fitted for every device, corner and temperature, never taken as 1.3.

The law
-------

In saturation the drain current is

    I_D = k_sat (W/L) V_ov^alpha,    V_ov = n phi_t ln(1 + exp((V_GS - V_TH) / n phi_t)),    n = alpha m

so above threshold V_ov is the plain overdrive and the law is Sakurai's. Below threshold the current falls one decade per m phi_t ln 10 of gate voltage and never reaches zero, which keeps the near-threshold worst case of DR-5 finite. Below the saturation voltage V_D0 = p_v V_ov^(alpha/2) the current is (2 - v) v times the saturation current, with v = V_DS / V_D0. V_TH rises by eta per volt that V_DS falls below the drain supply of the transfer fit, which carries the drain-induced barrier lowering that the stack and the near-threshold devices show on their output curves.

Each device is fitted in two steps. First V_TH, alpha, k_sat and m are fitted to the transfer curve at V_DS equal to the supply its drain swings from, inside the device's gate window. Then p_v and eta are fitted to output curves at two gate levels with the first four held. Errors are taken in log current, so every point of the window weighs alike.

Windows
-------

.. list-table::
   :header-rows: 1

   * - Gate swing
     - Window of abs(V_GS)
     - Devices
   * - VDDL
     - 0.9 VDDL to 1.1 VDDL, at each of the shifts -0.10, 0 and +0.10 V where the device is shifted
     - stack, VDDL logic
   * - VDDH
     - VDDH/2 to VDDH
     - load, keeper, driver, bit cell

A shifted device is fitted once over all three shifted sweeps, with V_TH moved by the shift measured at that corner. Its constants then hold over VDDL ±10 % widened by ±0.10 V, and the delay model applies a shift by moving V_TH alone. On SKY130 the shift reaches nfet_01v8_lvt only. On SG13G2 it reaches every sg13_lv_nmos, the driver and the bit cell included.

The fitted geometries are listed per kit in ``orishift/kits.py`` (``fit_devices``). A test holds every device of ``sizing/K.json`` to one of them, so the sizing can only pick a length and finger width that has a fit.

Threshold shift
---------------

On SKY130 the shift is added to the ``delvto`` that the kit's subcircuit already gives each instance, by ``alter`` on every nfet_01v8_lvt. The kit sets a nonzero ``delvto`` per size and corner (0.054 V on a 1/0.15 um device at ss and -40 C), so the tool saves each instance's own value and adds to it rather than overwriting it. Instances are found by model name in the netlist (``orishift/shift.py``). On SG13G2 the shift is ``alterparam sg13g2_lv_nmos_vfbo`` followed by ``reset``, with the multiplier 1 - shift / 0.94312 V (0.894 for +0.10 V).

Before any fit the tool reads V_TH of a 1 um wide stack device at a current of 0.1 uA per square and V_DS = 50 mV, before and after each shift, and stops if the move is not the asked one within 10 mV in the asked sense. The moves measured by ``make views`` at this commit are:

.. list-table::
   :header-rows: 1

   * - Kit
     - +0.10 V asked (mV)
     - -0.10 V asked (mV)
   * - sky130
     - +96.5 to +98.9
     - -95.4 to -98.2
   * - sg13g2
     - +100.0
     - -100.0

On SKY130 the constant-current threshold moves by 1 to 5 mV less than ``delvto``, most at 125 C.

Runs
----

Each corner is one ngspice run holding every fitted device, the threshold probe, the transfer sweeps at each shift and the output curves, so a kit takes five runs. ``orishift fit`` refuses a batch of more runs than one per corner. The runs go to ``build/runs/fit_K/``, one folder each, with one thread and a fixed seed. On eight cores the two kits take about 17 s and 9 s.

Written precision
-----------------

The fit file must come out byte-identical on every host of the project's kind, because signoff's ``rebuilt`` check compares it with the committed one. It once did not. ``least_squares`` stopped at its default tolerances, so where it stopped depended on its path, and the path depended on the OpenBLAS kernel that the host's CPU selected. The fifth digit written then moved. Running ``orishift fit`` with ``OPENBLAS_CORETYPE=Sandybridge`` on this code reproduces exactly the two values that differed between two CI hosts (m of the SKY130 stack at ff_cold, 1.61909 against 1.6191, and m of the SG13G2 cell_pu at ss_cold, 1.93192 against 1.93193). The ngspice data did not change, because every wrdata file came out bit-identical with glibc's FMA and AVX2 routines turned off (``GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX2,-FMA``), although that setting changes libm's results.

We now do three things.

- Every ``least_squares`` run goes to ftol, xtol and gtol of 1e-12 with a count of 2,000 evaluations, and the fit stops if a run ends on its count. The answer then depends on the data, not on where the solver gave up.
- Each value is written to a step that its own error supports (table below). The fit's own worst error is several percent, and each step moves the modelled current by a small fraction of a percent.
- The saturation constants are rounded in turn (V_TH, then alpha, then m, then k_sat), and the constants after each one are fitted again with the rounded ones held. V_TH and alpha trade against each other, so the rounding of one is taken up by the others and the written set fits as well as the unrounded one. eta and then p_v are rounded in the same way. The worst errors moved from 7.53 to 7.5 % on SKY130 and from 12.93 to 13.0 % on SG13G2 (now written to 0.1 %). Rounding m last to 0.01 instead would have cost 0.9 % on the SG13G2 vddh_n at ss_cold.

.. list-table::
   :header-rows: 1

   * - Value
     - Written step
   * - vth, alpha, m, p_v
     - 0.001
   * - eta
     - 0.0001
   * - k_sat
     - four significant digits
   * - vth_cc, the shift check's probe and moves
     - 0.1 mV
   * - error_pct, linear_error_pct
     - 0.1 %
   * - gate and drain capacitance
     - three significant digits

The sizing reads nothing but the written fit. Its finger counts are integers and its predicted figures are written to 1 ps, 1 mV and 0.001 of a percent or a margin. ``orishift size`` run on a copy of each fit file with ``OPENBLAS_CORETYPE=Sandybridge``, ``NPY_DISABLE_CPU_FEATURES=X86_V3`` and glibc's FMA and AVX2 routines turned off wrote both sizing files byte-identical to the committed ones. The new precision left every finger count as it was, so the netlists did not change. The prediction figures did not suffer either. Against the ``accuracy`` runs of the sign-off before the change (``doc/accuracy.md`` at 04952b2), a two-core ``.ci/run`` of 5d881ed left SKY130's worst error at 18.8 % (ss_cold, +0.10 V, enable fall) and moved SG13G2's worst at tt from 42.7 to 42.8 % (+0.10 V, address fall) and its ss_cold enable fall with +0.10 V from 171.5 to 171.3 %. No figure moved by more than 0.3 of a point.

``tests/test_fit_reproducible.py`` takes the recorded data of one corner per kit (``tests/cases/fit/sky130_ff_cold.json`` and ``sg13g2_ss_cold.json``, the corners that moved, written by ``scripts/record_fit_case.py``). Each must give exactly the committed part of its fit file, and again with every current nudged by a relative 1e-7 of random sign under seeds 1 to 4. A nudge of 1e-3 must change the bytes.

The chance that a nudge changes the bytes is estimated from how far each value moves before its rounding, in its own steps: twice that move over the step, summed over every value. A value is left out of a seed in which a value rounded before it in the same device already changed. ``scripts/fit_noise.py K --relative R --seeds 5`` on the runs of ``make views`` at this commit gives the following for all five corners (93 values a corner):

.. list-table::
   :header-rows: 1

   * - Kit
     - Nudge
     - Sum over the corners
     - Worst corner
     - Largest move (steps)
     - Seeds that changed the bytes
   * - sky130
     - 1e-7
     - 0.22
     - 0.060 (ff_hot)
     - 0.016 (vddl_p m, ff_cold)
     - none of 25
   * - sky130
     - 1e-6
     - 2.2
     - 0.60 (ff_hot)
     - 0.16 (vddl_p m, ff_cold)
     - 1 of 25
   * - sg13g2
     - 1e-7
     - 0.22
     - 0.097 (ff_hot)
     - 0.029 (vddl_p vth, ff_hot)
     - none of 25
   * - sg13g2
     - 1e-6
     - 2.2
     - 0.97 (ff_hot)
     - 0.29 (vddl_p vth, ff_hot)
     - 2 of 25

At 1e-6 the sum is above 1, so it counts the values expected to differ rather than a chance, and about two values a kit would differ on such a host. The largest moves are always the VDDL PMOS (vddl_p), whose window lies 0.3 to 0.5 V above its threshold, so its V_TH, alpha and m are poorly separated. A host whose currents differ by 1e-6 would likely fail the ``rebuilt`` check. Two significant digits would hold the bytes there, but DR-30 puts the cost at about 10 % of the SKY130 input current at ss_cold with +0.10 V. The data did not move at all under the libm change above, and wrdata writes nine digits, so we keep the steps of the table.

The capacitances come from ``meas`` results printed to six digits. Changing ngspice's reltol by 1 % moved them by up to 3e-6 of their value, and at three significant digits the same sum gives 0.06 for each kit over all corners.

Results
-------

alpha and V_TH (V) of the main devices, from ``make views`` at this commit (``fits/sky130.json``, ``fits/sg13g2.json``):

.. list-table::
   :header-rows: 1

   * - Device
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - sky130 stack (nfet_01v8_lvt 0.55/0.15)
     - 1.15 / 0.658
     - 1.24 / 0.742
     - 1.11 / 0.709
     - 1.15 / 0.622
     - 1.10 / 0.567
   * - sky130 vddh_n (nfet_01v8 0.55/0.15)
     - 1.07 / 0.808
     - 1.12 / 0.870
     - 1.10 / 0.798
     - 0.95 / 0.803
     - 0.97 / 0.726
   * - sky130 vddh_p (pfet_01v8 0.55/0.15)
     - 1.49 / 0.704
     - 1.54 / 0.883
     - 1.40 / 0.657
     - 1.60 / 0.695
     - 1.43 / 0.484
   * - sg13g2 stack (sg13_lv_nmos 0.55/0.13)
     - 2.67 / 0.334
     - 2.34 / 0.468
     - 2.31 / 0.360
     - 2.71 / 0.322
     - 1.89 / 0.342
   * - sg13g2 vddh_p (sg13_lv_pmos 0.55/0.13)
     - 1.63 / 0.487
     - 1.85 / 0.521
     - 1.62 / 0.488
     - 1.70 / 0.451
     - 1.44 / 0.450

The worst error of the saturation current in its window is 7.5 % on SKY130 (keeper, ss_cold) and 13.0 % on SG13G2 (vddh_n, ss_cold). The worst error on the output curves, above 5 % of the drain supply, is 15.9 % on SKY130 (stack, ss_cold) and 38.3 % on SG13G2 (vddl_n, ss_cold). ``orishift fit`` prints the first figure for every device and corner, and both are stored in the fit file.

The SG13G2 input devices sit close to threshold over their whole window (V_TH near 0.47 V at ss_cold against gates of 0.44 to 0.76 V, shift included), so their fitted alpha is 1.9 to 2.7 and their m runs to its lower bound of 1.0. Within the window the fit holds (2.6 % at ss_cold). Below the window it falls faster than the device, because m = 1 is steeper than the device's own subthreshold slope.

The SKY130 keeper is 2 um long since the address converters took it over. Its gate loads AH, which an 8 um keeper made the slowest node of the address path. Its full-on current at ss_cold is 5.3 uA, a fifth of MPL's at VDDL 0.81 V and a sixteenth at 0.9 V, and the sizing carries it in the margin. SG13G2 keeps 8 um, because its input devices near threshold cannot hold the conversion margin against a shorter one.

The PNGs in ``doc/fits/`` show every device at every corner, ngspice as lines and the fit as dashes, and are rewritten by ``make views``. The grey band marks the window at tt without a shift.

Capacitance
-----------

The same command measures the gate and drain capacitance of one finger of every fitted device at every corner, one more ngspice run per corner, and stores them in the fit file under ``capacitance``. The gate is ramped over its own swing with drain and source held, and the drain over its supply with the device off. Each capacitance is the charge of the ramp over its swing, with the return ramp subtracted, so that leakage cancels. The SKY130 devices carry the 0.29 um of drain and source diffusion that Hdl21's netlists give every finger, because the kit's models take no junction without ``ad`` and ``pd``. The delay model takes every gate, drain and word-line load from this table.

.. list-table::
   :header-rows: 1

   * - Device at tt
     - sky130 gate / drain (fF)
     - sg13g2 gate / drain (fF)
   * - stack
     - 0.551 / 0.358
     - 0.792 / 0.509
   * - vddh_n
     - 0.692 / 0.416
     - 0.932 / 0.509
   * - vddh_p
     - 0.599 / 0.306
     - 0.778 / 0.420
   * - load (MPL, MPR)
     - 1.464 / 0.307
     - 2.619 / 0.420
   * - keeper (MPY, 0.42/2 and 0.15/8 um)
     - 4.09 / 0.245
     - 9.729 / 0.127
   * - cell_access
     - 0.794 / 0.323
     - 0.708 / 0.285

``tests/test_capacitance.py`` checks the gate figure of the SKY130 stack device at tt against the time constant of the same gate driven through 100 kOhm (0.499 against 0.551 fF) and against the charge through that resistor (within 2 %), and the drain figure of vddh_p against a 1 MOhm time constant within 20 %, both devices with the netlists' diffusion.

Mismatch
--------

The fit also measures, from each kit's own mismatch library (SKY130 ``ss_mm``, SG13G2 ``mos_ss_mismatch``), the spread of ln I_D of one finger of the converter's input device and of its load, at ss_cold and ss_hot with VDDL 10 % low, where the specification judges mismatch. Each run holds 400 single-finger instances of each device, every one its own draw, with ``.option seed=21``. The draws follow ``.option seed`` and not the ``rndseed`` of the run folder, which left two runs of the same deck with different spreads before the seed went into the deck. The input device is held at V_GS = 0.9 VDDL and V_DS = VDDH/2, about INV1's trip. The load is swept over |V_GS| from 0.30 to 1.00 VDDH at |V_DS| = VDDH/2, because its bias follows the replica that the sizing chooses. A spread from 400 samples is known to about 3.5 %, so it is written to two significant digits. The fit file keeps them under ``mismatch``. Of the 64 written spreads, the one closest to a rounding edge is the SG13G2 input finger at ss_hot (0.17491, written as 0.17), 5e-4 of its value from the edge, which is far beyond what a 1e-7 change of the currents can move. How far another host's draws move was not measured.

.. list-table::
   :header-rows: 1

   * - Finger
     - sky130 ss_cold / ss_hot
     - sg13g2 ss_cold / ss_hot
   * - input, V_GS = 0.9 VDDL
     - 0.31 / 0.17
     - 0.36 / 0.17
   * - load, |V_GS| = 0.7 VDDH
     - 0.08 / 0.039
     - 0.032 / 0.024

A finger's spread falls as one over the square root of the finger count. The replica's diode passes its input device's current and its own spread to every load of the line, so a converter's load spreads with MNR, MPR and MPL, and the ratio of input to load current with all four (``orishift.mismatch.converter_sigmas``). The sizing uses these spreads (``doc/sizing.rst``).

For a check by hand, Pelgrom's law gives the SKY130 input finger at ss_cold a V_TH spread of 19.0 mV from the kit's 5.456 mV um over its 0.55 by 0.15 um, and the fitted law gives gm/I = 16.3 /V at V_DS = 0.9 V, so 0.31 against 0.31 measured. A Monte Carlo of the sized converter and its replica, 200 samples at ss_cold, gives a ratio spread of 0.0685 against 0.0791 composed and a load spread of 0.0526 against 0.0571, so the composition errs on the safe side by about 13 % (``tests/test_mismatch.py``).

Tests
-----

.. list-table::
   :header-rows: 1

   * - Test
     - What it holds
   * - ``tests/test_fit.py::test_hand_calculation_matches_ngspice``
     - I_D of the stack device at tt and V_GS = VDDL, worked by hand from the fitted constants, within 10 % of ngspice on both kits and within the reported error figure. At V_DS = VDDH SKY130 gives 49.56 against 49.66 uA and SG13G2 11.99 against 11.96 uA. At V_DS = VDDH/2 they give 39.18 against 39.25 uA and 8.72 against 9.08 uA
   * - ``tests/test_fit.py::test_measured_shift_matches_a_second_simulation``
     - V_TH of the SG13G2 probe at tt and its move under the +0.10 V multiplier, read by ngspice's own ``meas``, within 1 mV of the fit file
   * - ``tests/test_fit.py::test_near_threshold_on_sg13g2``
     - sg13_lv_nmos at ss and -40 C, unshifted, at V_GS 0.44 and 0.50 V (DR-5). It prints its error and lists a miss beyond 30 %. The errors are -2.5 % and +0.0 %
   * - ``tests/test_fit.py::test_fit_recovers_known_constants``
     - V_TH, alpha, k_sat and m of synthetic curves made with known values
   * - ``tests/test_fit.py::test_wrong_shift_is_refused_and_leaves_no_fit_file``
     - a multiplier scaled for twice the flat-band voltage is caught by the V_TH probe in ngspice
   * - ``tests/test_mismatch.py``
     - the composed spreads against a hand calculation in both orders of the finger counts, the SKY130 input finger at ss_cold against Pelgrom's law (0.31 against 0.31), a 200-sample Monte Carlo of the sized converter and its replica at ss_cold against the composed ratio and load spreads within 20 %, and refusal of short, zero, equal or garbled samples and of a section without a corner
   * - ``tests/test_fit_reproducible.py``
     - the recorded run of one corner per kit gives the committed bytes, also with every current nudged by 1e-7 under four seeds, and a nudge of 1e-3 changes them; a missing file, a current that is not a number and a missing corner stop the fit; the nudge, the rounding and the flip chance against hand figures
   * - ``tests/test_shift.py``
     - shift size and sense just past both limits, instances found by model name, ``delvto`` added to the kit's own value in ngspice
   * - ``tests/test_spice.py``
     - the runner fails on a missing tool, model file or value, an error line, a non-zero exit and garbled data
