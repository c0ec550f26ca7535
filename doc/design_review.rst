Design review
=============

Each row is a fault of the plan that was found before design work began, with the case that shows it. The plan has been corrected for every one. R2-1 came later, from a second reading of the plan, and was confirmed by a probe. The last column names the test or run that covers each case, or the part that will cover it once it is built.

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
     - MPY is a long-channel keeper, its full-on current enters the selecting edge and the conversion bound I_stack(V_trip) >= 1.25 (I_MPL + I_MPY) at every corner, VDDL and shift. A keeper of 0.42/1.0 um still gives 9.8 uA at ss, -40 C, against 0.34 uA of one stack chain at VDDL 0.81 V and +0.10 V, so the keeper was lengthened to 8 um (1.3 uA) and the stack widened to 16 chains.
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
     - ``tests/test_replica_fault.py`` simulates the convert bench on the clean and the patched sizing at ss, 125 C and VDDL 0.81 V. The ``replica_bias_halved`` fault entry of ``signoff/rowdec_sky130.toml``.
   * - R2-1
     - With k of 2.5 at ss, halving MPR raises the load only to 0.8 of the stack current, so X still falls below INV1's trip and the halved replica converts.
     - major
     - The sizing evaluates the halved MPR at the chosen k, with MPY included, and requires X to stay above INV1's trip at SS.
     - ``tests/cases/probes/halved_replica.sp`` (DC, schematic slice of the first hand sizing with a two-chain replica, ss, -40 C, VDDL 0.81 V) leaves X at 0.25 V with the mirror halved at k = 2.5 and at 0.15 V at k = 3, so both convert, and only k = 2 fails (X at 1.61 V). The sizing tool evaluates the halved mirror with MPY on at the chosen k (``orishift/delaymodel.py``, ``x_halved``), and ``tests/test_size.py`` flags it just past 0.1 V.
   * - DR-4
     - The accuracy code compared predicted rise with simulated fall, so the error was bounded by the mismatch row and a swapped edge passed.
     - major
     - The tool's simulated edges are compared with signoff's delay figures at tt within 5 %, and a k = 3 case with unequal edges is checked by hand in both orders.
     - ``tests/test_accuracy_edges.py::test_tool_agrees_with_the_delay_bench_at_tt`` compares the accuracy bench's own simulated edges at tt with signoff's ``delay`` bench on both kits within 5 %, and ``test_tool_agrees_with_the_worst_corner_of_report_json`` does so at the worst corner of report.json on SKY130. ``test_k3_case_is_compared_edge_for_edge`` simulates a k = 3 sizing whose fall is more than 1.5 times its rise and checks each edge's error against a hand calculation from ngspice's crossing times, in both orders.
   * - DR-5
     - An alpha-power fit over the full sweep of sg13_lv_nmos at ss, -40 C is 84 % low at 0.50 V and zero at 0.44 V, exactly where worst-case sizing looks.
     - major
     - Each device is fitted over the gate window it sees, with the overdrive continued smoothly below threshold.
     - ``tests/test_fit.py::test_near_threshold_on_sg13g2`` compares the fit with ngspice for sg13_lv_nmos at ss and -40 C, and lists a miss beyond 30 %. The errors at this commit are -2.1 % at 0.44 V and +0.1 % at 0.50 V.
   * - DR-6
     - About 150 ngspice runs and the extracted array take 38 to 45 min on two cores before SG13G2, over the CI limit.
     - major
     - Short convert walk and pattern, serial accuracy runs inside signoff, and a budget rebuilt from measured times on two cores. Two further costs showed up once the decoder existed: ngspice spent about 30 ms expanding each flattened SKY130 instance (100 s a convert run), and its default solver spent 90 % of an SG13G2 run factoring. Multi-finger devices are now one instance with ``m``, and the benches use KLU.
     - ``doc/ci_budget.rst``, from the bench times and step times of a timed run of ``.ci/run`` under ``taskset -c 0,1`` (37 min with the accuracy bench). The pattern, static, energy and capmodel benches are not built yet.
   * - DR-7
     - At ss, -40 C and VDDL 0.9 V the predecoders alone take 0.45 to 0.54 ns of the 1.0 ns word-line delay.
     - major
     - All VDDL logic uses nfet_01v8_lvt and pfet_01v8_lvt, and the tool sizes the predecoders with the rest and prints each block's share of the slowest nominal corner against a budget of 0.3 ns each.
     - ``tests/test_kits.py::test_sky130_vddl_logic_is_low_threshold`` for the device choice, ``tests/test_size.py::test_budget_sums_stages_into_blocks_and_flags_just_past`` for the budget lines. The sized decoder is over budget in every block at ss_cold (``doc/sizing.rst``).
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
