Design review
=============

Each row is a fault of the plan that was found before design work began, with the case that shows it. The fourth column gives the design's answer, or says that none is built yet. R2-1 came later, from a second reading of the plan, and was confirmed by a probe. DR-12 to DR-19 are the faults of the first sized decoder and of the plan's new topology, and DR-20 is the address path of that topology, which a probe found 2 times over its setup budget before the decoder was sized, so the address is now converted before it is decoded. DR-21 to DR-23 come from a review of that change, with ngspice probes on SKY130, and DR-24 and DR-25 from the layout of the whole decoder. DR-26 to DR-28 come from the array. DR-30 is a finding of a later review of the plan, whose other findings belong to parts not built yet, and DR-34 to DR-36 were found while DR-30 was mended. DR-37 came from a run of 200 further mismatch samples, DR-38 to DR-40 from the sizings and layouts that mended it, DR-41 from the extraction with wire resistance, DR-42 from the crossings of corner and supply, DR-43 from DR-41's first repair, and DR-44 from a KLayout run of the implant enclosure rules on 8c395ce. The last column names the test or run that covers each case, or the part that will cover it once it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - At ss, -40 C and VDDL 0.81 V the bypass PMOS is fully on while the stack pulls X down, so X stays near 1.35 V, above INV1's trip, and the word line never rises.
     - critical
     - MPY is a long-channel keeper, its full-on current enters the selecting edge and the conversion bound I_stack(V_trip) >= 1.25 (I_MPL + I_MPY) at every corner, VDDL and shift. A keeper of 0.42/1.0 um still gives 9.8 uA at ss, -40 C, against 0.34 uA of one stack chain at VDDL 0.81 V and +0.10 V, so the keeper was lengthened to 8 um (1.3 uA) and the stack widened to 16 chains. Since the address is converted at the inputs, the keeper sits in each single-device address converter, where a 0.42/2 um keeper's 5.3 uA at ss_cold is a fifth of MPL's current at VDDL 0.81 V.
     - ``tests/test_size.py::test_strong_bypass_breaks_the_margin`` (MPY of 20 fingers fails the bound at ss_cold, VDDL 0.81 V, +0.10 V, and the sized MPY passes it). The convert bench at ss_cold and 0.81 V in ``signoff/rowdec_sky130.toml``.
   * - DR-2
     - The SKY130 models have no flavour-wide threshold parameter, so a shift set that way moves nothing and the 0.10 V guard stops every sizing run.
     - critical
     - The shift is the BSIM4 instance parameter ``delvto``, set with ``alter`` on every nfet_01v8_lvt found by model name. SG13G2 uses the ``sg13g2_lv_nmos_vfbo`` multiplier and shifts every NMOS.
     - Every ``orishift fit`` run measures V_TH of a 1 um device before and after each shift at every corner and stops outside 0.10 V ± 10 mV (``doc/fits.rst``). ``tests/test_shift.py`` refuses a shift just past either limit or of the wrong sense and checks in ngspice that ``delvto`` is added to the kit's own value on every stack device. ``tests/test_fit.py::test_wrong_shift_is_refused_and_leaves_no_fit_file`` runs the fit with an SG13G2 multiplier scaled for twice the flat-band voltage and expects the stop. The ``accuracy`` bench of both signoff configurations shifts the decoder on signoff's own netlist. ``tests/test_accuracy.py::test_walk_deck_shifts_every_device`` counts one ``alter`` per nfet_01v8_lvt found by model name, in the asked sense, ahead of the transient, and ``test_signoff_netlist_without_shifted_devices_fails`` refuses a SKY130 decoder netlist without one.
   * - DR-3
     - With the halved replica the selected slice copies the replica, and a narrow MPR puts VBIAS below INV1's trip at SS, so the faulted decoder still converts and the fault is missed.
     - major
     - MPR is an even number of MPL's own fingers, and the sizing requires X of the halved case 0.1 V above INV1's trip at ss_cold and ss_hot, with a low trip point and a wide, low-density mirror. The model finds this bound out of reach at VDDL nominal and +10 %, where the replica's larger current pulls VBIAS down, so the tool holds it at VDDL 0.81 V, where the fault must show.
     - ``tests/test_replica_fault.py`` simulates the convert bench on the clean and the patched sizing at ss, 125 C and VDDL 0.81 V. The ``replica_bias_halved`` fault entry of ``signoff/rowdec_sky130.toml``. The DC probe ``tests/cases/probes/halved_replica.sp`` (``tests/test_probes.py``) shows the halved converter holding X over the trip at ss_cold and ss_hot with VDDL 0.81 V, and switching with VDDL 0.9 V.
   * - R2-1
     - With k of 2.5 at ss, halving MPR raises the load only to 0.8 of the stack current, so X still falls below INV1's trip and the halved replica converts.
     - major
     - The sizing evaluates the halved MPR at the chosen k, with MPY included, and requires X to stay above INV1's trip at SS.
     - ``tests/cases/probes/halved_replica.sp``, a DC probe of the committed ``netlist/sky130/addrconv.spice`` under ``netlist/sky130/replica.spice`` at the sized k = 1.5 (MPR of 24 fingers, halved to 12), run by ``tests/test_probes.py``. With VDDL 0.81 V the halved X stays 0.13 V over INV1's trip at ss, -40 C (0.995 V against 0.861 V) and 0.21 V over it at ss, 125 C (1.191 V against 0.985 V), so the halved replica stops conversion, while the full mirror leaves X at 0.20 V at both corners. With VDDL 0.9 V the halved converter still switches at both ss corners (X at 0.761 V and 0.949 V). The first probe, of the first topology's slice with a two-chain replica, was replaced by this one. The sizing tool evaluates the halved mirror with MPY on at the chosen k (``orishift/delaymodel.py``, ``x_halved``), ``tests/test_size.py`` flags it just past 0.1 V, and ``tests/test_probes.py`` holds the model to the probe at VDDL 0.81 V.
   * - DR-4
     - The accuracy code compared predicted rise with simulated fall, so the error was bounded by the mismatch row and a swapped edge passed.
     - major
     - The tool's simulated edges are compared with signoff's delay figures at tt within 5 %, and a k = 3 case with unequal edges is checked by hand in both orders.
     - ``tests/test_accuracy_edges.py::test_tool_agrees_with_the_delay_bench_at_tt`` compares the accuracy bench's own simulated edges at tt with signoff's ``delay`` bench on both kits within 5 %, and ``test_tool_agrees_with_the_worst_corner_of_report_json`` does so at the worst corner of report.json on SKY130. ``test_k3_case_is_compared_edge_for_edge`` simulates a k = 3 sizing whose fall is more than 1.5 times its rise and checks each edge's error against a hand calculation from ngspice's crossing times, in both orders.
   * - DR-5
     - An alpha-power fit over the full sweep of sg13_lv_nmos at ss, -40 C is 84 % low at 0.50 V and zero at 0.44 V, exactly where worst-case sizing looks.
     - major
     - Each device is fitted over the gate window it sees, with the overdrive continued smoothly below threshold.
     - ``tests/test_fit.py::test_near_threshold_on_sg13g2`` compares the fit with ngspice for sg13_lv_nmos at ss and -40 C, and lists a miss beyond 30 %. The errors at this commit are -2.5 % at 0.44 V and +0.0 % at 0.50 V.
   * - DR-6
     - About 150 ngspice runs and the extracted array take 38 to 45 min on two cores before SG13G2, over the CI limit.
     - major
     - Short convert walk and pattern, serial accuracy runs inside signoff, and a budget rebuilt from measured times on two cores. Two further costs showed up once the decoder existed: ngspice spent about 30 ms expanding each flattened SKY130 instance (100 s a convert run), and its default solver spent 90 % of an SG13G2 run factoring. Multi-finger devices are now one instance with ``m``, and the benches use KLU.
     - ``doc/ci_budget.rst``, from the bench times and step times of timed runs of ``.ci/run`` under ``taskset -c 0,1`` and on eight cores (20.3 min on two cores with the new decoder, against 37 min for the first). The pattern, static, energy and capmodel benches are not built yet.
   * - DR-7
     - At ss, -40 C and VDDL 0.9 V the predecoders alone take 0.45 to 0.54 ns of the 1.0 ns word-line delay.
     - major
     - All VDDL logic uses nfet_01v8_lvt and pfet_01v8_lvt, and the tool sizes the predecoders with the rest and prints each block's share of the slowest nominal corner against a budget of 0.3 ns each.
     - ``tests/test_kits.py::test_sky130_vddl_logic_is_low_threshold`` for the device choice, ``tests/test_size.py::test_budget_sums_stages_into_blocks_and_flags_just_past`` for the budget lines. The predecoders are off the timed path since the address is converted at the inputs. At ss_cold the enable converter with its INV1 takes 0.316 ns in ngspice against 0.3 ns, the ENH buffer 0.175 ns against 0.2 ns and the slice 0.154 ns against 0.3 ns (``doc/sizing.rst``).
   * - DR-8
     - Magic's extraction holds only the wiring of the word line, so a model fed from it alone is 2 to 4 times low, and a hand sum of its own inputs cannot show that.
     - major
     - The model is compared with a simulation of the extracted 16-cell row at tt, with C taken as the integral of I dt over VDDH.
     - Not covered yet. The capmodel bench on the extracted ``row16`` will cover it.
   * - DR-9
     - A slice with an N row under a P row needs 1.9 um before wiring, and a bounding-box height lets a bit cell with shapes across its boundary look taller than its pitch.
     - major
     - The bit cell's form and pitch are chosen first, the slice places its devices side by side in one row, and every shape of both cells lies inside the pitch.
     - The goal ``driver_pitch_margin_um`` of ``signoff/rowdec_sky130.toml`` on the drawn ``bitcell`` and ``lcdrv``.
   * - DR-10
     - A full-size replica draws 60 to 150 uA at all times, so the static row is out of reach and the energy saving reads about -300 %, and equal sizing was undefined.
     - major
     - The reference decoder is defined as the same widths at VDDH with static NAND2 gates and no replica, and the replica is scaled down as far as the mismatch row allows.
     - ``tests/test_netlist.py::test_reference_keeps_the_design_widths`` and ``test_reference_has_no_replica_and_no_vddl`` hold the reference netlist to that definition. The static and energy benches that measure both stretch rows are not built yet.
   * - DR-11
     - With VDDH up and VDDL off, VBIAS floats high, MPL is nearly off, and an X node that starts low holds its word line high.
     - minor
     - A VDDH-side clamp pulls VBIAS to VSS while VDDL is absent.
     - Not covered yet. The power-sequence study (``study:power_sequence``) will cover it after the decoder is signed off.
   * - DR-12
     - The sized decoder of the first topology held three VDDL stages on the enable path and took 2.55 ns rise and 2.13 ns fall at ss_cold on the schematic against 1.0 ns. A fan-out-of-4 VDDL stage costs about 0.47 ns at ss and -40 C.
     - critical
     - EN is converted once by ``enconv`` and buffered at VDDH to ENH, which gates every word line in the slice. The row address settles during the setup time and leaves the timed path.
     - The ``delay`` and ``convert`` rows of ``signoff/rowdec_sky130.toml`` on the new decoder, and the enable path of the ``accuracy`` bench (``doc/accuracy.md``).
   * - DR-13
     - The conversion margin was held at VDDL 10 % low together with the +0.10 V shift, which the specification does not judge, and that forced 16 chains and an 8 um keeper.
     - major
     - The margin is held at every corner at VDDL nominal and +-10 % without a shift, and at nominal VDDL with either shift. The combined case is printed.
     - ``tests/test_size.py::test_judged_cases`` checks the tool's case list on both kits and that a margin or setup breach in a combined case is not flagged. The conversion rows of signoff.
   * - DR-14
     - The greedy descent ended on a slower sizing when the constraints were loosened.
     - major
     - A second search method, differential evolution with a fixed seed and a count of model evaluations, must not beat the chosen sizing by more than 2 %.
     - ``tests/test_size.py::test_second_search_does_not_beat_the_sizing`` on both kits. It holds on SKY130 and is a listed miss on SG13G2, where differential evolution finds a sizing that holds the mismatch bound and the descent does not (``doc/sizing.rst``).
   * - DR-15
     - An ``alter`` that sets ``delvto`` erases the corner's own term and the mismatch draw, and moves V_TH by 0.045 V at ss and 0.152 V at ff.
     - major
     - The shift is added to each instance's own ``delvto``, and the 0.10 V guard runs at the corner and temperature of the run.
     - ``tests/test_shift.py::test_delvto_adds_to_the_instance_value_at_ss`` shifts an nfet_01v8_lvt carrying its own ``delvto`` at ss and reads the sum back from ngspice. Every ``orishift fit`` run measures the shift at each corner.
   * - DR-16
     - With k = 3 the halved replica still converts at ss, because every row then runs at k = 1.5.
     - major
     - The tool evaluates the patched circuit (MPL at twice its current, MPY on) and holds the selected X 0.1 V above INV1's trip at ss_cold and ss_hot with VDDL 0.81 V. With the address converted at the inputs, the bound applies to the four address converters, and the sized k is 1.5.
     - ``tests/test_replica_fault.py::test_halved_replica_stops_conversion_at_ss`` and ``test_halved_replica_fails_the_convert_walk_at_ss`` at the sized k, and the ``replica_bias_halved`` fault entry of ``signoff/rowdec_sky130.toml``, caught by the conversion row.
   * - DR-17
     - The walk counted the late fall of the word line selected in the slot before as a failure.
     - major
     - That word line is judged from this slot's EN rise to its end, and every other one over the whole slot.
     - ``tests/test_convert_bench.py``, a late fall that passes and a double selection that fails, on a stand-in decoder.
   * - DR-18
     - The setup constraint was held at VDDL 0.81 V with the +0.10 V shift, where the row converter alone took 5.5 ns.
     - major
     - The setup is held at 3.0 ns in the cases that a walk judges, and the combined case is printed as not judged. A factor of 1.3 for mismatch at ss with VDDL 10 % low proved too little and gave way to a setup held at 4.5 sigma (DR-37).
     - ``tests/test_size.py::test_case_limits`` (a setup just past 3.0 ns, with and without mismatch), ``test_sigma_limits_hold_only_at_mismatch_cases`` and ``test_judged_cases``, and ``test_setup_against_ngspice``.
   * - DR-19
     - A two-high stack in the enable converter added 0.15 to 0.35 ns to the rising edge at ss_cold.
     - major
     - ``enconv`` uses single-device pull-downs with a single-device replica of its own on VBIASE.
     - The ``delay`` rows of signoff and the enable path of the ``accuracy`` bench.
   * - DR-20
     - The plan's address path (NAND2 and inverter predecoders at VDDL, then a two-high stack in each row) took 6.4 to 7.6 ns from an address change to XB settled at ss_cold with VDDL 0.81 V, against the 3.0 ns setup budget, so the walk's 3.5 ns before EN would fail the conversion rows at 0.81 V. Three VDDL stages near threshold cost about 2.4 ns, the stack 2.2 ns and INV1 with the keeper's gate 1.4 ns.
     - critical
     - Each address bit is converted to VDDH at the input by a single-device replica-biased converter (``addrconv``), and the predecoders and slices are VDDH logic. A probe of the hand-sized decoder put the predecoded lines settled at 1.17 ns at ss_cold with VDDL 0.81 V, and ``tests/cases/probes/address_setup.sp`` on the committed ``netlist/sky130/rowdec.spice`` schematic (ss, -40 C, VDDL 0.81 V, one ``row16`` on word line 1) settles them 1.31 ns after A0 rises and 0.89 ns after it falls. The probe of the plan's address path was not kept. The row replica now biases the four address converters, and the keeper MPY sits in each of them.
     - The setup constraint of ``orishift size`` and the address path of the ``accuracy`` bench, and the ``convert`` row at VDDL 0.81 V with the 40 mismatch samples.
   * - DR-21
     - At ss with VDDL 0.81 V the halved-replica catch and the mismatch row exclude each other with a small replica. With MNR of 2 fingers the catch needs k near 1.5, and then 2 of 40 samples at ss_cold leave an address converter that never switches. At k = 2 the halved row settles at VBIAS (0.45 V) under INV1's trip (0.84 V), so the fault converts. With only the row MPR halved, every address bit reads 0 and word line 0 rises in every slot, so the catch is a conversion failure, not a decoder that holds every word line low.
     - critical
     - The replica's input device holds at least 8 fingers (MNR no fewer than MNA's, s = 1), the enable replica at least 4, and ``mult`` carries each device's finger count so that the kit's mismatch term scales with it. The sizing holds the halved X 0.1 V over INV1's trip at k = 1.5.
     - The ``conversion_mismatch`` row of ``signoff/rowdec_sky130.toml`` (no event in 80 samples), the ``replica_bias_halved`` fault entry, and ``tests/test_replica_fault.py``.
   * - DR-22
     - With VDDL absent the enable converter's pull-down leaks against a load that is off, so its X falls and ENH rises. At ff_hot, VDDL gated off with VDDH up, word line 0 reaches 1.8 V within 100 us and stays, because every address bit is held at 0. At power-up with no VDDL it peaks at 1.46 to 1.69 V.
     - major
     - The VDDH-side clamp must hold VBIASE as well as VBIAS at VSS while VDDL is absent, or gate the ENH buffer with a VDDL sense.
     - Not covered yet. The power-sequence study (``study:power_sequence``) will cover it.
   * - DR-23
     - The static and energy benches planned for the row converters no longer fit: only converters whose address bit is 1 draw current (0.34 mA at tt with word line 0 held, 0.79 mA with word line 15), and there is no row converter to replace in the reference.
     - minor
     - The static bench holds word line 15, and the reference decoder replaces each converter by an inverter pair of its pull-down and an MPL-sized PMOS.
     - ``tests/test_netlist.py`` for the reference decoder. The static and energy benches are not built yet.
   * - DR-24
     - A VDDH n-well merged with a VDDL n-well, or a PMOS in a well tied to the other supply, forward-biases a junction whenever the supplies differ. The drawn decoder holds no VDDL PMOS since the address and enable are converted at the inputs, so every well is a VDDH well, and the check guards later edits.
     - major
     - ``checks/nwell_split.py`` traces every n-well region of ``rowdec`` to its taps and PMOS terminals through the metal stack and fails on both supplies in one region, a PMOS on the other supply or a region without a tap.
     - ``make nwell`` in every ``.ci/run`` (the drawn decoder is one VDDH region and passes). ``tests/test_nwell_split.py`` with the planted merged-well layout of ``tests/cases/nwell/merged.py`` and the other planted cases, and a missing or garbled GDS, which fail.
   * - DR-25
     - An open VDDL strap leaves the gates of both replicas' input devices floating, so VBIAS and VBIASE drift and every converter's load current is undefined.
     - major
     - VDDL enters at its pin and runs as one met2 strap to the row replica and the enable replica.
     - The ``vddl_strap_open`` fault entry of ``signoff/rowdec_sky130.toml`` (``tests/faults/vddl_strap_open.patch`` cuts the strap after the pin), caught by ``lvs:rowdec``. The ``replica_bias_halved`` entry now runs on the layout and its merged extraction and is caught by the conversion row. ``tests/test_layout_rowdec.py`` applies the strap patch to a copy.
   * - DR-26
     - The write driver's low-threshold stack has its gates at VDDL only. At ss and -40 C with VDDL 0.81 V a stack of 1.1 um stalls the bit line at 0.80 V against the cell's pull-up seen through the access device, and the cell keeps its data. A stack of 2.2 um still lost the write at ss_cold and ss_hot with VDDL 0.81 V.
     - critical
     - The write stacks are 4.4 um, which write in the margins bench at every corner with VDDL 10 % low (39 mV of gate headroom at ss_cold). WE rises 2 ns before EN through a two-stage VDDL buffer, which its 64 write-driver gates slow to about 2 ns at ss_cold, so the bit line is already low when the word line arrives. In the array at ss_cold with VDDL 0.81 V a write after a read fails.
     - The ``array_pattern`` row of ``signoff/rowdec_sky130.toml`` on the extracted array, and ``orishift margins`` at every corner with VDDL nominal and 10 % low (``doc/array.rst``), whose limits and hand calculation are tested in ``tests/test_margins.py``.
   * - DR-27
     - A pseudo-NMOS converter draws its load current whenever its input is high. Converting PRE directly keeps the precharge converter on for the whole precharge, about 1.3 mA from VDDH at tt.
     - minor
     - PRE is inverted at VDDL before the converter, whose output then drives the precharge gates directly, so the converter conducts only while the bit lines are released.
     - ``tests/test_netlist.py`` for the inverter in front of the precharge converter. The static bench is not built yet.
   * - DR-28
     - The precharge converter's input device is a large gate for a VDDL inverter. With a PRE inverter of 2 and 2 fingers, PCHB rose 2.5 ns after PRE fell at ss_cold on the extracted array, so the precharge fought the write drivers while the word line was high and 256 bits read back wrong.
     - critical
     - The PRE inverter is 4 and 8 fingers, and PRE falls 2.5 ns before EN in the pattern bench, 0.5 ns before WE rises.
     - The ``array_pattern`` row on the extracted array at ss_cold.
   * - DR-30
     - The fit's ``least_squares`` stopped at its default tolerances and the fit file carried five digits, so the OpenBLAS kernel that a host selects moved a fifth digit (m of the SKY130 stack at ff_cold, 1.61909 against 1.6191, and of the SG13G2 cell_pu at ss_cold, 1.93192 against 1.93193), and ``.ci/run`` failed signoff's ``rebuilt`` check on one host of two. A byte test with the currents nudged by 1e-6 would pass or fail by luck, because some values of every refit sit within their move of a rounding edge.
     - major
     - Every solver run goes to tolerances of 1e-12 with a count of evaluations, each constant is written to a step that its error supports and the constants after it are fitted again around the rounded value, capacitances carry three digits and the sizing's figures 1 ps and 1 mV. The byte test nudges by 1e-7 only. At 1e-6 the move of every value against its step is measured, and the chance of a byte change is reported (``doc/fits.rst``). The sizing is compared once, outside the tests.
     - ``tests/test_fit_reproducible.py`` on the recorded runs of ``tests/cases/fit/`` (the committed bytes, and the same bytes under a 1e-7 nudge with four seeds). ``orishift fit`` with ``OPENBLAS_CORETYPE`` set to Prescott, Nehalem, Sandybridge, Haswell and Zen wrote both fit files byte-identical, where the code before this change reproduced both differences with Sandybridge. ``scripts/fit_noise.py`` for the 1e-6 figures, and the ``rebuilt`` entries of ``signoff/rowdec_sky130.toml``.
   * - DR-34
     - The ``replica_bias_halved`` patch changed ``"fingers": 24`` in ``sizing/sky130.json``. Any resize of MPR stopped it from applying, and ``patch`` with its default fuzz could land it on another device of 24 fingers. In signoff's copy ``make schematics`` ran the venv's script, whose editable install imports the original tree, so a fault planted in the code would have left the copy's netlists unchanged.
     - major
     - The patch halves the replica's MPR in ``orishift.sizing.load``, through which both the netlist writer and the layout generators read the sizing, before the loader's mirror checks, and applies with no fuzz. The Makefile and the ``accuracy`` benches run ``python -m orishift``, so a copy builds and measures with its own code.
     - ``tests/test_replica_fault.py`` applies the patch to copies with ``patch -p1 --fuzz=0`` and holds every netlist line but the replica's ``xmpr`` and every read size but MPR's equal to a clean copy, at 24 fingers and at 28 and 32, checks that each copy runs its own code, and simulates the halved replica at ss. The ``replica_bias_halved`` fault entry, caught by ``spec:conversion`` (32 events at ss_hot with VDDL 0.9 V in a run of ``signoff run --only faults``).
   * - DR-35
     - Each address converter's VBIAS stub runs 0.14 um beside the A stub in met2 with no VSS shield, and its strap to the MPL gates crosses A's and X's met1 straps. The extraction gives 0.71 to 0.74 fF from A to VBIAS per converter (0.76 fF by hand from the kit's Magic rules), 0.67 to 0.76 fF from X and 2.1 to 2.4 fF from AH. With all four address bits switching together, VBIAS moves 5.40 mV at ss_cold and 8.36 mV at ff_hot with VDDL 0.9 V, and 9.22 mV at ff_hot with VDDL 0.99 V, with EN low or high.
     - minor
     - None. VBIAS stays under 10 mV at every corner and VDDL. Most of the kick comes through MPL itself and the strap over X, and A's coupling works against it (10.17 mV without the four A couplings, 8.20 mV without the X couplings), so a VSS shield beside the stub would add about 0.3 mV. Moving the strap off X is the change to make if VBIAS needs more room.
     - ``tests/test_vbias_coupling.py`` runs ``tests/cases/vbias/vbias_coupling.sp`` on a fresh extraction at ss_cold and ff_hot with VDDL 0.9 V and holds VBIAS's move under 10 mV, and compares the A coupling with the hand figure. ``signoff sim tests/cases/vbias/vbias_coupling.toml`` at every corner with VDDL 0.81, 0.9 and 0.99 V (``doc/cells.rst``). The 0.78 mV left at ff_hot with VDDL 0.99 V is not held by a test.
   * - DR-36
     - ``orishift margins`` loaded each bit line with 8.38 fF of wire, scaled from the drawn ``row16``, while the extracted array puts 12.05 fF on ``bl1``, 44 % more, mostly from its 1.95 fF coupling to the next column's ``blb0``.
     - minor
     - The margins take the most loaded of the 32 bit lines from the array's merged extraction (``make pex``) and stop when it is missing or garbled. ``--wire-ff`` still overrides it.
     - ``tests/test_margins.py`` (hand sum of ``tests/cases/margins/rf16x16_pex.spice``, a missing and a garbled extraction) and ``tests/test_wiring.py``. The rerun at every corner with VDDL nominal and 10 % low in ``doc/array.rst`` (write margin 39 mV at ss_cold with VDDL 0.81 V, unchanged).
   * - DR-37
     - The ``conversion_mismatch`` row passed its 40 fixed seeds at ss with VDDL 0.81 V, but 200 further samples of the convert walk on the extracted decoder at ss_cold (seeds 7001 to 7200) failed 3: 7062 (4 events), 7131 (6) and 7194 (12). In each, one address converter's X fell only to 0.67 to 0.73 V in its first selected slot, its AH hung between the rails, and the previous word line stayed high. The converters had no margin for their own mismatch beyond a fixed factor of 1.3 on the setup, and the 8-finger MNA and MNR gave a ratio spread of 0.148 at ss_cold, about 2.7 sigma to a failure.
     - critical
     - The fit measures the spread of one input finger and one load finger from the kit's mismatch library at ss_cold and ss_hot with VDDL 10 % low, and the sizing holds each converter's margin, settled X and setup at 4.5 sigma of its composed spread in place of the factor. The halved-replica bound then needed k under the old floor of 1.5. The floor is 1.2, and the search sets k = 1.25 with MNA and MNR of 32 fingers (ratio spread 0.079). SG13G2 is sized to the same margin. The layout splits the longer PMOS runs with a well tap.
     - ``make yield`` (the convert walk at ss_cold and ss_hot with VDDL 0.81 V, 1,000 samples each, ``doc/sizing.rst``) and the three draws in ``tests/cases/mismatch/pinned.toml``, run by ``tests/test_mismatch_yield.py``, which also lists the three failures on signoff's table of the old decoder. The ``mismatch_ss_cold`` row of ``signoff/rowdec_sky130.toml`` (200 samples at ss_cold). ``tests/test_mismatch.py`` for the spreads against Pelgrom's law and a Monte Carlo of the sized converter, and ``tests/test_size.py`` for the limits at 4.5 sigma.
   * - DR-38
     - The first sizing with the margin of DR-37 held the converters' DC levels and the setup at 4.5 sigma but not the enable path's timing. In sample 125 of the ``mismatch_ss_cold`` row (ss_cold, VDDL 0.81 V) every selected word line stood at 1.57 to 1.61 V when EN fell, under 90 % of VDDH, so the walk counted 14 events. The enable replica's 4-finger MNRE gave a ratio spread of 0.177, and the model put the rise at 4.5 sigma at 1.878 ns against the walk's 2.0 ns of EN. Holding that rise to 1.33 ns (2.0 ns over the SG13G2 walk's 1.5) was too little: on the next extraction sample 67 failed one slot (word 7 at 1.612 V), and a rerun of its deck put every word line's half swing 1.9 ns after EN while the predecoded lines settled 3.0 ns after the address, 0.5 ns before EN.
     - critical
     - The sizing holds the word line's rise from EN at 4.5 sigma to the specification's 1.0 ns delay row, which leaves half of the EN window for the edge's last 40 % and the model's error. The enable converter's input device and its replica's are 20 fingers each (spread 0.101, rise 0.962 ns at 4.5 sigma). MNE is bounded at 25 fingers, because the array's precharge converter is the same cell and 26 fingers push the PRE inverter past its VDDL riser. The SG13G2 walk takes its EN window from the rise at 4.5 sigma.
     - The ``mismatch_ss_cold`` row of ``signoff/rowdec_sky130.toml``, where the cases showed (samples 125 and 67 on two earlier extractions, whose draws fall on the devices in another order), and ``make yield``. ``tests/test_size.py::test_case_limits`` for the rise limit and ``test_sky130_rise_under_mismatch_is_held_to_the_delay_row``.
   * - DR-39
     - With the 32-finger mpl of DR-37 and the VBIAS decoupling at 20 times the four mpl gates, VBIAS moved 10.11 mV at ff_hot with VDDL 0.9 V when all four address bits switched, over the 10 mV of the plan. The converter's A, X and AH straps beside VBIAS grew with it (1.12 to 1.16, 1.25 to 1.44 and 4.36 to 4.58 fF per converter).
     - major
     - The decoupling of both bias lines is 25 times the gate area of their loads (55 fingers of 4/4 um on VBIAS). VBIAS now moves 8.67 mV at most, at ff_hot with VDDL 0.99 V. The decoupling strips stay within 31 um, so the decoder grew by 10 um more.
     - ``tests/test_vbias_coupling.py`` (ss_cold and ff_hot with VDDL 0.9 V on a fresh extraction, and the A coupling against the hand sum of 1,118 aF), and ``signoff sim tests/cases/vbias/vbias_coupling.toml`` at every corner and VDDL (``doc/cells.rst``).
   * - DR-40
     - On the extraction of DR-39, KLU starts some transients from an operating point with VBIAS below VSS (-0.61 V in the convert walk at ss_hot with VDDL 0.9 V, -0.68 V in its ss_hot mismatch sample 4, and 12 of the 1,000 ss_hot samples of the yield run, down to -0.66 V), which no circuit of these devices can hold. The default solver finds the right point. The walks recover within their first slot and count no event, but their first slot then starts from a state that the circuit never reaches.
     - minor
     - The VBIAS probe no longer uses KLU. The benches keep it, because SG13G2's decks are about ten times slower without it. Not mended in the benches.
     - Open. The probe's table in ``doc/cells.rst``. The convert walks that start from such a point are listed by their logs (``xdut.vbias`` in the initial transient solution). On the extraction with ENH in met3, 13 of the 1,000 ss_hot samples of ``make yield`` (down to -0.66 V) and, in the sign-off, the ss_hot walk with VDDL 0.9 V and its mismatch sample 4 start so.
   * - DR-41
     - Extracted with wire resistance, the word line rose 1.038 ns after EN at ss_cold. Single-licon sources and drains slow each enable stage.
     - major
     - ENH crosses each slice in met3. The rise is 1.010 ns, still over the row.
     - Open, the ``rc_*`` rows (cell ``rowdec_rc``).
   * - DR-42
     - At ss_cold with VDDL 0.81 V the word line rises after 1.0 ns and the array's pattern fails. At ff_cold and ff_hot with VDDL 0.99 V rise and fall differ by over 25 %.
     - major
     - Not mended.
     - Open, the ``crossing_*`` rows and ``study:crossings``.
   * - DR-43
     - Low-threshold NMOS in the enable path met DR-41's row but raised the ss_cold mismatch with VDDL 0.81 V from 57 to 67 %.
     - major
     - Left out.
     - The ``crossing_*`` rows.
   * - DR-44
     - psdm enclosed two kinds of substrate tap in the array by less than 0.125 um (psd.5b), where the next cell's implant is nsdm or nothing. The write row's tap stood 0.055 um from each column's left side (16 places in ``colperiph``, 16 in ``rf16x16`` and one in ``column``), and the tap column at the array's right edge held its p-tap 0.09 um from the edge (16 places in ``rf16x16``). Signoff's DRC passed both.
     - major
     - The write row's tap stands 0.125 um in from the column's side and its strip 0.07 um further right. The tap column's p-tap ends 0.135 um from its right side. ``column.implants`` and the tap column refuse a tap whose implant would leave the cell.
     - ``make implants`` (``checks/implant_enclosure.py`` on every SKY130 layout) in every ``.ci/run``. ``tests/test_implant_enclosure.py`` with enclosures 1 nm short on each side, a cut corner 1 nm inside the rule, diffusion under no implant and a butting edge, which fail, and the generators' guards.
