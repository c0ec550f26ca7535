Decoder and sizing
==================

The 16-word decoder is written once as Hdl21 generators in ``orishift/circuits/`` and netlisted for both kits from ``sizing/K.json``. ``orishift size --kit K`` writes that file from the kit's fit file, and ``orishift netlist --kit K`` turns it into ``netlist/K/*.spice``.

Each address bit and the enable are converted to VDDH once, at the decoder's inputs, by single-device replica-biased converters. Decoding and the word-line gating then run at VDDH, so the timed path from EN holds one converter and four VDDH stages, and the address path holds one converter and a few VDDH stages that settle before EN rises.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Generator
     - Content
   * - ``rowdec``
     - ``rowdec.py``
     - four address converters on VBIAS with the row replica, the enable converter, two predecoders and sixteen ``lcdrv`` slices; word w takes PA[w mod 4] and PB[w div 4]
   * - ``addrconv``
     - ``addrconv.py``
     - one address bit: the nfet_01v8_lvt pull-down MNA gated by A, the load MPL on VBIAS, the long keeper MPY gated by AH, INV1 from X to AH and INV2 from AH to AHB
   * - ``replica``
     - ``replica.py``
     - MNR with its gate at VDDL under the diode MPR, which forms VBIAS, and a PMOS decoupling capacitor of at least 25 times the gate area of the four MPL
   * - ``enconv``
     - ``enconv.py``
     - the enable converter: MNE gated by EN, MPLE on VBIASE, its own replica MNRE and MPRE with decoupling, INV1 and a two-inverter buffer that drives ENH
   * - ``predecoder``
     - ``predecoder.py``
     - 2-to-4 predecoder at VDDH, each output a NAND2 of AH or AHB of two bits followed by an inverter
   * - ``lcdrv``
     - ``lcdrv.py``
     - one row slice at VDDH: a NAND3 of ENH, PA and PB, with ENH next to the output, and the word-line inverter
   * - ``reference``
     - ``reference.py``
     - the decoder of the energy comparison: the same widths wholly at VDDH, each converter replaced by an inverter pair of its pull-down and an MPL-sized PMOS, and no replica
   * - ``inbuf``
     - ``inbuf.py``
     - the VDDL inverter of stated size (8 n and 16 p fingers) that drives every decoder input in the benches

.. list-table::
   :header-rows: 1

   * - Port of ``rowdec``
     - Direction
     - Domain
   * - A0 to A3
     - in
     - VDDL
   * - EN
     - in
     - VDDL
   * - WL0 to WL15
     - out
     - VDDH
   * - VDDH, VDDL, VSS
     - supply
     -

A0 to A3 and EN must swing to the decoder's own VDDL, driven from that net as ``inbuf`` is in the benches. Each converter's trip point follows its replica, close to VDDL at the slow corners, so a lower input high level can stop conversion.

A device of several fingers is one instance of the kit's single-finger device with the instance multiplier ``m``, because ngspice spends about 30 ms expanding each flattened SKY130 instance. The kit's multi-finger parameter is not used, because it moves the device to another model bin. On SKY130 the subcircuit parameter ``mult`` carries the same count, because the kit's cards divide each instance's mismatch draw by the square root of ``mult`` and not of ``m``. Without it one draw moved every finger of a device alike, and two of the first 80 mismatch samples failed for it. Our own subcircuits are never multiplied.

Why the address is converted first
----------------------------------

The plan decoded the address at VDDL (NAND2 and inverter predecoders) and converted it in each row through a two-high stack. A probe of that decoder with hand sizes put the address setup at 6.4 to 7.6 ns at ss_cold with VDDL 0.81 V, against a budget of 3.0 ns and the walk's 3.5 ns before EN. Three VDDL stages near threshold took about 2.4 ns, the stack 2.2 ns as the predecoded line crept up, and INV1 with the keeper's gate on XB 1.4 ns. Wider devices did not help, because each stage then loads the one before it. The wide miss called for a change of topology (DR-20 in ``doc/design_review.rst``). With the address converted at the inputs, the same probe on the hand-sized new decoder settled the predecoded lines in 1.17 ns. ``tests/cases/probes/address_setup.sp`` runs the committed ``netlist/sky130/rowdec.spice`` schematic at ss, -40 C, VDDL 0.81 V and VDDH 1.8 V, with the inputs driven through ``inbuf`` and one ``row16`` schematic on word line 1 but no wiring capacitor. It settles the predecoded lines 1.45 ns after A0 rises and 0.34 ns after it falls, and word line 1 crosses half VDDH 1.49 ns and 0.39 ns after A0. These figures are from ``tests/test_probes.py`` at this commit. The probe deck of the plan's address path was not kept.

Delay model
-----------

``orishift/delaymodel.py`` evaluates one sizing at every case at once: the five locked corners, VDDL of 0.9, 1.0 and 1.1 times nominal, and V_TH,LOW shifts of -0.10, 0 and +0.10 V, 45 cases per kit. Every current comes from the fitted law of ``fits/K.json`` and every capacitance from its ``capacitance`` section. A shifted device has its fitted V_TH moved by the shift measured at that corner.

- VBIAS and VBIASE are where each diode carries its replica input device's current at VDDL. INV1's trip is where its NMOS and PMOS carry equal current at VDDH/2 out.
- The conversion margin is I_input(V_trip) / (I_MPL + I_MPY) with MPY fully on. The settled X is solved with MPY off, and the halved case with MPR halved and MPY on.
- A converter's input gate follows the bench's input inverter, whose current falls away near the rail, and X is stepped in time with it. Near threshold the last tenth of the gate swing doubles the input device's current, so this matters at ss. The gate-drain overlap of the input device (0.3 of its gate capacitance) loads the gate with X's swing. Once the gate is steady, X is integrated over its voltage to INV1's trip: down under I_input - I_MPL - I_MPY, up under I_MPL from the settled X.
- While X is high the load is in its linear region, so a quarter of its gate capacitance is added to X on the selecting edge.
- Each static stage moves its output from the rail to half supply under its driving device with the input switched, and adds Sakurai's input-slope term. A series stack of n devices carries 1/n of one device's current. A NAND that rises also lifts its stack's inner nodes.
- The word line carries 32 access gates and 19.95 fF of wiring, the figure extracted from the drawn ``row16``. ENH and each predecoded line carry the same wiring per um over the sixteen 2 um rows.
- The address setup is the latest of the predecoded lines, through AH or AHB on either edge of the address, to its half swing plus 0.4 of its transition, which is where it passes 90 % or 10 %.

Search
------

The search walks finger counts only, because every finger uses a fitted geometry (``GEOMETRY`` in ``orishift/size.py``). It first evaluates a grid of address-converter cores (MNA of 8, 16 and 32, MNR of 8 or as large as MNA, MPL, k of 1.25, 1.5, 2 and 2.5, INV1's NMOS), then runs a steepest descent from the three best cores over every variable, with steps of 1, 2 and 4 fingers, relative steps of 0.5 to 2, and each load and each replica's input device scaled with its diode. It stops at a count of 300,000 model evaluations (one sizing at one case), never at a time.

The objective is the slowest word-line edge from EN over the corners at nominal VDDL and no shift, where the specification binds the delay, plus a tenth of the slowest edge over all 45 cases and a twentieth of the slowest judged setup. A broken constraint adds 1000 ns and 1000 ns per unit past its limit, so the search reaches the feasible side before it trades delay.

The judged cases are every corner at VDDL nominal and +-10 % without a shift, and every corner at nominal VDDL with either shift. VDDL 10 % low together with a shift is not a specification case. Its figures are printed and held to nothing (DR-13, DR-18).

.. list-table::
   :header-rows: 1

   * - Constraint
     - Limit
     - Cases
   * - conversion margin of both converters
     - 1.25 at least
     - judged
   * - settled X below INV1's trip, both converters
     - 0.2 VDDH at least
     - judged
   * - rise and fall mismatch from EN
     - 25 % at most
     - judged
   * - address setup (SKY130)
     - 3.0 ns at most
     - judged
   * - conversion margin of both converters at 4.5 sigma
     - 1.0 at least
     - ss_cold and ss_hot, VDDL 0.9 times nominal, no shift
   * - settled X below INV1's trip at 4.5 sigma, both converters
     - 0.1 V at least
     - the same
   * - address setup at 4.5 sigma (SKY130)
     - 3.0 ns at most
     - the same
   * - word-line rise from EN at 4.5 sigma (SKY130)
     - 1.0 ns at most, the delay row
     - the same
   * - halved-replica X above INV1's trip (SKY130)
     - 0.1 V at least
     - ss_cold and ss_hot, VDDL 0.9 times nominal, no shift
   * - k of both converters
     - 1.2 to 4
     -
   * - MPR fingers
     - a multiple of 4, so that the halved replica is still even
     -
   * - replica input fingers
     - MNR 8 and MNRE 4 at least, never more than the device they copy
     -
   * - finger width
     - row pitch less 1.45 um of rails, tracks and gate contacts
     -

Near threshold a 20 mV mismatch moves the input current by about 2 times at ss and -40 C, and one replica sets every load on its line, so the replica's input device has a floor of fingers. Two of 80 mismatch samples failed with a two-finger MNR, and none fail with eight.

Mismatch margin
~~~~~~~~~~~~~~~

Each converter is held at 4.5 standard deviations of its own mismatch where the specification judges mismatch, at ss_cold and ss_hot with VDDL 10 % low. The spreads of one input finger and one load finger come from the fit file (``doc/fits.rst``), and ``orishift.mismatch.converter_sigmas`` composes them for the sizing's finger counts and the load's bias. The selecting edge takes the whole spread of the input-to-load ratio on its input current, which leaves it less net current than the same ratio taken on the load. The releasing edge takes the load's own spread. At 4.5 sigma the margin must stay at 1.0, X must settle 0.1 V under INV1's trip (as far as the halved replica's X must sit over it), and on SKY130 the setup must stay within 3.0 ns and the word line must rise from EN within the specification's 1.0 ns delay row, which leaves half of the walk's 2.0 ns of EN for the edge's last 40 % and the model's error. This replaces the fixed factor of 1.3 on the setup at the same cases. The SG13G2 walk takes its slots from the worst of the judged figures and those at 4.5 sigma.

Five converters take part in every sample, the four address converters and the enable converter, so 1,000 samples draw 5,000 converters. A converter held at n sigma fails with a chance of at most Q(n) if ln of its current ratio is normal, so a run fails with a chance of at most 5,000 Q(n). With n = 4.5, Q = 3.4e-6, so one run of 1,000 samples fails with a chance of 1.7 % and the yield run's two corners with 3.4 %. With n = 4 the chance for 1,000 samples would be 16 %. The decoder sized with the fixed factor failed 1.5 % of its samples at ss_cold, about 0.4 % for each address converter, which is 2.7 sigma.

The halved-replica bound and the mismatch margin pull k in opposite directions, because the halved replica runs each converter at k/2 and must not convert, while a converter at 4.5 sigma runs at k times exp(-4.5 sigma) and must. With the 8-finger MNA and MNR of the decoder before, the ratio spread at ss_cold was 0.148 and its margin at 4.5 sigma 0.82. With k held to 1.5 or more, the search ended with the halved X 0.19 V under the trip, and a grid of cores with MNA and MNR of 16 to 32 fingers met every bound but the halved one, which it missed by 0.058 V or more. The floor of k is now 1.2, so the conversion bounds set the lowest k, and the search holds every bound with MNA and MNR of 32 fingers each, which halves the spread to 0.079, and k = 1.25.

Yield run
~~~~~~~~~

``make yield`` runs ``signoff sim`` of the convert walk on the extracted decoder at ss_cold and ss_hot with VDDL 0.81 V, 1,000 mismatch samples at each with ``--seed 1`` (seeds 10001 to 11000), and the three draws that failed the decoder sized with the fixed factor, pinned in ``tests/cases/mismatch/pinned.toml``. ``scripts/mismatch_failures.sh`` lists every failing sample from signoff's ``spec/values.csv`` and fails the target if there is one. On four cores beside other runs it took about 55 minutes. The runs on the decoder of the commit that added the crossing rows gave:

.. list-table::
   :header-rows: 1

   * - Run
     - Failing samples
     - Lowest selected word line (V)
     - Highest unselected word line (mV)
   * - ss_cold, 1,000 samples
     - 0
     - 1.794
     - 1.1
   * - ss_hot, 1,000 samples
     - 0
     - 1.799
     - 1.5
   * - seeds 7062, 7131 and 7194 at ss_cold
     - 0
     -
     -

On the decoder with the fixed factor the same pinned draws failed with 4, 6 and 12 events, as the case that found them had (``tests/fixtures/mismatch/pinned_fixed_factor.csv``). Along the way the margin took three attempts. The first held the converters' levels and setup but not the enable path's rise, and sample 125 of the ``mismatch_ss_cold`` row failed every slot. The second held that rise to 1.33 ns at 4.5 sigma: its yield run had no failure in 2,000 samples, but on the next extraction sample 67 of the same row failed one slot. The third holds the rise to 1.0 ns (DR-38).

SG13G2 holds neither the setup nor the halved-replica bound. Its walk takes slots of its own from the sized decoder's predictions (``orishift.size.walk_timing``), and its layout, where the fault would be planted, is for the next release.

A second search method, SciPy's differential evolution over the same variables with seed 13 and 60,000 model evaluations, runs in ``tests/test_size.py`` on both kits, and its best score must not beat the committed sizing's by more than 2 % (DR-14). ``orishift size --second`` records the same comparison in the sizing file. On SKY130 it finds no sizing that holds every bound (score 2431 against 0.816). On SG13G2 it beats the descent, which is a listed miss. Neither holds every bound there: differential evolution scores 2665 and the descent, which ends on the least violation of the rise and fall mismatch bound, 11,012. Before the mismatch margin the second method held every SG13G2 bound at 3.7 ns (score 48.1). A grid of enable-converter cores and 300 seeded random starts were tried in the descent then and did not reach the feasible region either.

Sized decoder
-------------

Finger counts of ``sizing/K.json`` at this commit. Fingers are 0.55 um wide, with L of 0.15 um on SKY130 (0.13 um on SG13G2), 0.5 um for every load and diode, 2 um for the SKY130 keeper and 8 um for the SG13G2 one. Each decoupling finger is 4/4 um.

.. list-table::
   :header-rows: 1

   * - Device
     - sky130
     - sg13g2
   * - address converter MNA / MPL / MPY
     - 32 / 32 / 1
     - 39 / 3 / 1
   * - address INV1 n / p, INV2 n / p
     - 3 / 6 / 2 / 1
     - 1 / 3 / 3 / 1
   * - row replica MNR / MPR / decoupling
     - 32 / 40 / 55
     - 16 / 4 / 6
   * - enable converter MNE / MPLE
     - 20 / 6
     - 16 / 11
   * - enable replica MNRE / MPRE / decoupling
     - 20 / 12 / 3
     - 8 / 16 / 5
   * - enable INV1 n / p
     - 1 / 2
     - 2 / 2
   * - ENH buffer n / p, first and second
     - 2 / 4 / 8 / 23
     - 5 / 4 / 8 / 17
   * - predecoder NAND2 n / p, inverter n / p
     - 2 / 2 / 3 / 6
     - 2 / 2 / 4 / 5
   * - slice NAND3 n / p, driver n / p
     - 4 / 3 / 6 / 12
     - 6 / 3 / 6 / 11
   * - k, address and enable
     - 1.25, 2.0
     - 3.25, 2.91
   * - model evaluations, descent steps
     - 300,015, 33
     - 300,015, 33

Every SKY130 constraint holds in the model. In simulation of the extracted decoder at ss_cold with VDDL 0.81 V the word line rises later than 1.0 ns after EN, and rise and fall differ by more than 25 %. The halved-replica bound and the mismatch margin together set k = 1.25, MNA and MNR of 32 fingers, and a low-density mirror (MPR 40 fingers for MPL's 32). The sizing keeps the halved X 0.145 V over INV1's trip at ss_cold with VDDL 0.81 V. At 4.5 sigma the ratio spread is 0.079 and the margin 1.129, the settled X sits 0.201 V under the trip and the setup is 2.69 ns, all at ss_cold with VDDL 0.81 V. The worst judged setup without mismatch is 1.25 ns at the same case. The enable converter's input device and its replica's grew to 20 fingers each (MNRE was 4), which brings its ratio spread to 0.101 and its margin at 4.5 sigma to 1.872, and the word line rises 0.962 ns after EN at 4.5 sigma (0.735 ns without mismatch). With VDDL 0.81 V and +0.10 V, a case that is not judged, the model's setup is 8.71 ns. That case was not simulated. The SG13G2 sizing breaks the rise and fall mismatch bound at ss_cold with VDDL 0.6 V and -0.10 V (80 %), where the search ends on the least violation. Its converters hold 4.5 sigma of their own mismatch (ratio spreads 0.112 and 0.160, margins 1.905 and 1.230, the enable converter's X 0.153 V under its trip), after its enable replica grew to 8 fingers with MPRE 16.

The DC probe ``tests/cases/probes/halved_replica.sp`` checks the halved-replica bound in ngspice on the committed ``netlist/sky130/addrconv.spice`` under ``netlist/sky130/replica.spice`` (k = 1.25, MPR 40 fingers and then 20). The address input rises slowly to VDDL, so X leaves its high state with MPY on, as on a selecting edge. INV1's trip is read from a second converter with MPL off and AH held at half VDDH, and X with MPY held on from a third with AH at VSS. The figures below are from ``tests/test_probes.py`` at this commit, VDDH 1.8 V.

.. list-table::
   :header-rows: 1

   * - Corner, VDDL
     - INV1 trip (V)
     - VBIAS, X (V), MPR 40
     - VBIAS, X (V), MPR 20
     - AH (V), MPR 20
   * - ss_cold, 0.81 V
     - 0.837
     - 0.483, 0.262
     - 0.370, 0.969
     - 0.01
   * - ss_hot, 0.81 V
     - 0.923
     - 0.515, 0.245
     - 0.318, 1.123
     - 0.04
   * - ss_cold, 0.9 V
     - 0.837
     - 0.263, 0.135
     - 0.124, 0.547
     - 1.80
   * - ss_hot, 0.9 V
     - 0.923
     - 0.320, 0.195
     - 0.159, 0.478
     - 1.80

At VDDL 0.81 V the halved X stays 0.13 V (ss_cold) and 0.20 V (ss_hot) over the trip, so the halved replica stops conversion. The model's halved X is 0.986 V and 1.198 V against 0.969 V and 1.124 V in ngspice, within 7 %. At VDDL 0.9 V the halved converter still switches at both ss corners, as DR-3 expects, so the fault is caught at 0.81 V only. There the model's halved X with MPY held on agrees with ngspice within 10 % at ss_cold, and at ss_hot it is 0.412 V against 0.491 V, a listed miss of ``tests/test_probes.py``.

Stage delays
------------

Stage delays at ss_cold, VDDL nominal and no shift, predicted against ngspice on the schematic, from ``orishift size --kit K --verify 1`` at this commit. The word line carries one row16 schematic and a 19.95 fF capacitor for the extracted wiring that the schematic lacks, as in the model. The enable path runs from EN to word line 0 with the address at 0, and the address path from A0 to word line 1 with EN held high.

.. list-table::
   :header-rows: 1

   * - Stage (ns), model / ngspice
     - sky130 rise
     - sky130 fall
     - sg13g2 rise
     - sg13g2 fall
   * - enable converter, EN to X at INV1's trip
     - 0.151 / 0.203
     - 0.058 / 0.069
     - 0.734 / 0.958
     - 0.438 / 0.345
   * - enable INV1
     - 0.081 / 0.110
     - 0.070 / 0.079
     - 0.298 / 0.298
     - 0.457 / 0.283
   * - ENH buffer, first inverter
     - 0.059 / 0.076
     - 0.078 / 0.115
     - 0.037 / 0.124
     - 0.049 / 0.143
   * - ENH buffer, second inverter and ENH
     - 0.079 / 0.093
     - 0.085 / 0.086
     - 0.066 / 0.090
     - 0.091 / 0.105
   * - slice NAND3
     - 0.077 / 0.070
     - 0.112 / 0.131
     - 0.073 / 0.070
     - 0.098 / 0.102
   * - word-line driver
     - 0.085 / 0.096
     - 0.081 / 0.085
     - 0.052 / 0.062
     - 0.067 / 0.078
   * - EN to word line
     - 0.532 / 0.649
     - 0.484 / 0.565
     - 1.260 / 1.602
     - 1.201 / 1.056
   * - address converter, A0 to X at INV1's trip
     - 0.300 / 0.386
     - 0.000 / -0.030
     - 0.631 / 1.011
     - 0.222 / -0.054
   * - address INV1 to AH
     - 0.099 / 0.188
     - 0.054 / 0.066
     - 0.173 / 0.491
     - 0.399 / 0.366
   * - predecoder NAND2
     - 0.048 / 0.079
     - 0.067 / 0.113
     - 0.080 / 0.177
     - 0.083 / 0.193
   * - predecoder inverter and PA
     - 0.093 / 0.083
     - 0.077 / 0.068
     - 0.084 / 0.081
     - 0.066 / 0.086
   * - slice NAND3 and driver
     - 0.173 / 0.181
     - 0.192 / 0.236
     - 0.129 / 0.147
     - 0.151 / 0.183
   * - A0 to word line
     - 0.714 / 0.917
     - 0.390 / 0.452
     - 1.096 / 1.907
     - 0.920 / 0.773

At SKY130's budget case the enable converter with its INV1 takes 0.313 ns in ngspice against a budget of 0.3 ns, the ENH buffer 0.169 ns against 0.2 ns, and the slice 0.166 ns against 0.3 ns, so the 0.2 ns kept for extraction is still there (0.649 ns in all). The model is 14 to 22 % fast on SKY130. On SG13G2 it is 42 % fast on the address path's rise, where the input device of the address converter runs near threshold at 0.6 V and its gate ramp and INV1's slow input are underestimated. The negative converter stages on the releasing edge are real: X passes INV1's trip before A0 is half down, because the input device is off once A0 drops below its V_TH.

Model changes
-------------

The converter edges were the model's largest error on the new decoder, and four changes were made to it, each checked against ngspice at ss_cold on the committed SKY130 sizing over both paths, both edges and the three shifts (12 delays):

- The input gate follows its driving inverter in time instead of a linear ramp, because near threshold the last tenth of the gate swing carries most of the input current.
- A quarter of the load's gate capacitance is counted on X while selecting. An ideal EN step with 10 fF added to X gave 3.7 ps per fF on an earlier sizing (MNE 16, MPLE 9), which puts X at 15 fF against 13.8 fF in the model.
- The gate-drain overlap of the input device (0.3 of its gate capacitance) loads the gate with X's swing. It moves the worst of the 12 errors from 26.3 to 18.6 %.
- The load's share is left out of the releasing edge, where the load is saturated. Before that change the releasing edges with +0.10 V read 36 to 41 % slow.

A fifth change, handing INV1 the slope of X halfway from the trip to where X settles, made the address path with +0.10 V 69 % slow and was taken out. On SG13G2 the errors stay beyond 30 % with +0.10 V and at ss_cold on the address path's rise, where the input device sits near threshold at 0.6 V (``doc/accuracy.md``).

Sign-off on the schematic
-------------------------

From ``signoff run`` of both configurations on the schematic, with the sizing before the mismatch margin (DR-37). The delay bench loads word line 0 with one ``row16`` schematic, and the convert bench loads every word line with 45 fF (32 access gates and the extracted wiring). SKY130 walks 6 ns slots with EN high from 3.5 to 5.5 ns, and SG13G2 29.4 ns slots with EN high from 10.3 to 24.6 ns (``signoff/rowdec_sg13g2.toml``).

.. list-table::
   :header-rows: 1

   * - Corner
     - sky130 rise / fall (ns), mismatch
     - sky130 convert events at 0.81 / 0.9 / 0.99 V
     - sg13g2 rise / fall (ns), mismatch
     - sg13g2 convert events at 0.54 / 0.6 / 0.66 V
   * - tt
     - 0.429 / 0.464, 8.0 %
     - 0 / 0 / 0
     - 0.563 / 0.543, 3.7 %
     - 0 / 0 / 0
   * - ss_cold
     - 0.644 / 0.576, 11.7 %
     - 0 / 0 / 0
     - 1.588 / 1.098, 44.6 %
     - 0 / 0 / 0
   * - ss_hot
     - 0.557 / 0.553, 0.7 %
     - 0 / 0 / 0
     - 0.666 / 0.664, 0.4 %
     - 0 / 0 / 0
   * - ff_cold
     - 0.331 / 0.381, 14.8 %
     - 0 / 0 / 0
     - 0.424 / 0.418, 1.6 %
     - 0 / 0 / 0
   * - ff_hot
     - 0.335 / 0.389, 16.0 %
     - 0 / 0 / 0
     - 0.314 / 0.363, 15.7 %
     - 0 / 0 / 0

On SKY130 every row is met on the schematic: the word line takes at most 0.644 ns rising and 0.576 ns falling at ss_cold, which leaves 0.36 ns for extraction, and the mismatch is at most 16.0 %. No walk has an event, the 80 mismatch samples at ss_cold and ss_hot with VDDL 0.81 V have none, the shifted walks have none at any corner, and the worst prediction error is 21.9 % (ff_cold). Both planted faults are caught: ``bypass_shorted`` by LVS of ``addrconv`` and ``replica_bias_halved`` by the conversion row. Conversion at VDDL 0.6 V, a stretch row, fails at tt and ss with 29 to 35 events.

On SG13G2 the decoder converts in every walk and every mismatch sample at its own slots. Its word line takes 1.59 ns at ss_cold, over the 1.0 ns stretch row, with 44.6 % mismatch there. The prediction misses 30 % at four corners, and the accuracy bench stops at ss_cold (``signoff/pending``).

Sign-off on the extracted decoder
---------------------------------

From the ``.ci/run`` of the decoder layout (d397cc3) under ``taskset -c 0,1``, before the mismatch margin, on the extraction of the drawn ``rowdec`` with its parallel fingers merged (``make pex``). The delay bench loads word line 0 with the extracted ``row16``.

.. list-table::
   :header-rows: 1

   * - Corner
     - rise / fall (ns)
     - mismatch
     - prediction error
     - events at VDDL 0.6 V (stretch)
   * - tt
     - 0.578 / 0.632
     - 9.4 %
     - 14.0 %
     - 35
   * - ss_cold
     - 0.893 / 0.809
     - 10.3 %
     - 18.8 %
     - 27
   * - ss_hot
     - 0.747 / 0.762
     - 2.0 %
     - 13.0 %
     - 31
   * - ff_cold
     - 0.435 / 0.507
     - 16.5 %
     - 15.0 %
     - 40
   * - ff_hot
     - 0.435 / 0.515
     - 18.3 %
     - 15.0 %
     - 0

Every binding row holds on the extracted decoder: no conversion event at VDDL 0.81, 0.9 and 0.99 V, none in the 80 mismatch samples, none in the shifted walks. Extraction adds 0.25 ns to the rise at ss_cold, most of it on ENH (100.5 fF of wiring against the 13.4 fF estimate) and on the predecoded lines (up to 47 fF). The rise keeps 0.107 ns under the 1.0 ns row. The model reads each node's wiring from the C lines of the netlist that signoff hands to the accuracy bench, so its error stays at 18.8 % (``doc/accuracy.md``), where the estimates alone gave 53 %. ``orishift size`` still searches with the estimates, so a new sizing does not yet see the extracted ENH load.

Sign-off with the mismatch margin
---------------------------------

From ``signoff run signoff/rowdec_sky130.toml`` of the tree of the commit that brought the mismatch margin, on three cores, with the decoder extracted and merged as above.

.. list-table::
   :header-rows: 1

   * - Corner
     - rise / fall (ns)
     - mismatch
     - prediction error
     - events at VDDL 0.6 V (stretch)
   * - tt
     - 0.585 / 0.640
     - 9.3 %
     - 14.2 %
     - 41
   * - ss_cold
     - 0.908 / 0.788
     - 15.2 %
     - 28.9 %
     - 27
   * - ss_hot
     - 0.756 / 0.756
     - 0.1 %
     - 13.1 %
     - 41
   * - ff_cold
     - 0.444 / 0.518
     - 16.8 %
     - 15.2 %
     - 0
   * - ff_hot
     - 0.442 / 0.523
     - 18.3 %
     - 15.6 %
     - 0

Every binding row holds, and so does the project's ``mismatch_ss_cold`` row: no event in 200 samples at ss_cold with VDDL 0.81 V, whose lowest selected word line stood at 1.796 V when EN fell, against 1.62 V for 90 % of VDDH. The three planted faults are caught. The margin cost delay and accuracy at ss_cold. The rise there grew from 0.893 to 0.908 ns, 0.092 ns under the 1.0 ns row, and the prediction error from 18.8 to 28.9 %, 1.1 points under the 30 % row (``doc/accuracy.md``, address fall with +0.10 V). The sizing still searches with the wiring estimates and not the extracted ENH load, which is the next thing to change if either row needs room.

On SG13G2, in the two-core ``.ci/run`` of that commit, the schematic converts in every walk and in the 80 mismatch samples at the new slots (EN from 6.9 to 30.7 ns of 38.9 ns). The enable path changed only in its decoupling, and the rise and fall mismatch at ss_cold is 44.8 % (1.58 ns rise, 1.09 ns fall). The new address converter (k = 3.25, MPL of 3 fingers) is modelled poorly on its releasing edge, so the prediction errors on the address fall grew to 94 to 159 % with +0.10 V and at ss_cold (``signoff/pending``).

Sign-off with wire resistance
-----------------------------

From the ``signoff run signoff/rowdec_sky130.toml`` of the two-core ``.ci/run`` of the commit that added the crossing rows. The first columns are on the merged capacitance-only extraction as above, and the ``rc`` columns on ``rowdec_rc``, the decoder extracted with the resistance of its wires and contacts (``doc/cells.rst``).

.. list-table::
   :header-rows: 1

   * - Corner
     - rise / fall (ns)
     - mismatch
     - prediction error
     - rc rise / fall (ns)
     - rc mismatch
     - events at VDDL 0.6 V (stretch)
   * - tt
     - 0.572 / 0.622
     - 8.8 %
     - 14.3 %
     - 0.669 / 0.731
     - 9.3 %
     - 41
   * - ss_cold
     - 0.889 / 0.768
     - 15.7 %
     - 28.9 %
     - 1.010 / 0.893
     - 13.0 %
     - 27
   * - ss_hot
     - 0.741 / 0.734
     - 1.0 %
     - 13.1 %
     - 0.830 / 0.839
     - 1.0 %
     - 41
   * - ff_cold
     - 0.433 / 0.505
     - 16.6 %
     - 15.3 %
     - 0.525 / 0.613
     - 16.9 %
     - 0
   * - ff_hot
     - 0.432 / 0.509
     - 17.7 %
     - 15.7 %
     - 0.508 / 0.603
     - 18.5 %
     - 0

Every binding row that has a bench holds, and so do ``mismatch_ss_cold``, whose lowest selected word line stood at 1.797 V when EN fell, and the three planted faults. With resistance the word line rises 1.010 ns after EN at ss_cold, so ``rc_wl_rise_delay`` misses the 1.0 ns row and stands in ``signoff/pending``. A local run of the same tree extracted ``rowdec_rc`` with a rise at tt 0.5 % faster and the same rise at ss_cold, because Magic numbers and splits the pieces of the supply nets differently from run to run. The sizing does not model the contact resistance, which adds 14 % to the rise at ss_cold.

Crossings
---------

The ``crossing_*`` rows run the delay bench at ss with VDDL 0.81 V and at ff with VDDL 0.99 V, from the same run.

.. list-table::
   :header-rows: 1

   * - Corner, VDDL
     - rise / fall (ns)
     - mismatch
   * - ss_cold, 0.81 V
     - 1.322 / 0.834
     - 58.5 %
   * - ss_hot, 0.81 V
     - 0.891 / 0.727
     - 22.5 %
   * - ff_cold, 0.99 V
     - 0.400 / 0.509
     - 27.4 %
   * - ff_hot, 0.99 V
     - 0.408 / 0.512
     - 25.8 %

Only ss_hot holds. Copies of the run's decks at ss_cold and ff_cold, which also time X in the enable converter and ENH at VDDH/2, show where the edges part. Their totals are within 2 % of the table's. At ss_cold with VDDL 0.81 V EN takes 0.52 ns to pull X down and 0.08 ns to release it, so the converter makes 0.44 ns of the 0.49 ns between rise and fall. At ff_cold with VDDL 0.99 V the fall is the longer edge by 0.11 ns, spread over the converter, the ENH buffer and the slice at about 0.04 ns each.
