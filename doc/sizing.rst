Decoder and sizing
==================

The 16-word decoder is written once as Hdl21 generators in ``orishift/circuits/`` and netlisted for both kits from ``sizing/K.json``. ``orishift size --kit K`` writes that file from the kit's fit file, and ``orishift netlist --kit K`` turns it into ``netlist/K/*.spice``.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Generator
     - Content
   * - ``rowdec``
     - ``rowdec.py``
     - two predecoders, the replica and sixteen ``lcdrv`` slices; word w takes PA[w mod 4] and PB[w div 4]
   * - ``predecoder``
     - ``predecoder.py``
     - 2-to-4 predecoder at VDDL, each output a NAND3 of EN and two address lines followed by an inverter, with EN next to the output in the NMOS stack
   * - ``replica``
     - ``replica.py``
     - ``chains`` copies of one stack chain with both gates at VDDL, under the diode MPR, and a PMOS decoupling capacitor on VBIAS of at least 20 times the gate area of the sixteen MPL
   * - ``lcdrv``
     - ``lcdrv.py``
     - one row slice: the replica-biased pseudo-NMOS converter and the three-stage driver
   * - ``reference``
     - ``reference.py``
     - the decoder of the energy comparison: the same widths wholly at VDDH, a static NAND2 (the stack's NMOS and two MPL-sized PMOS) in place of each converter, and no replica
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

A device of several fingers is one instance of the kit's single-finger device with the instance multiplier ``m``. ngspice spends about 30 ms expanding each flattened SKY130 instance, so repeated instances made one convert run take 100 s, against 16 s now. The kit's multi-finger parameter is not used, because a 13-finger ``nf`` device lands in another model bin and carries 1.5 times the current of 13 single fingers. Note that one mismatch draw then covers all fingers of a device, which is pessimistic for the 40-sample mismatch row. Our own subcircuits are never multiplied, and each stack chain stays an instance of its own.

Delay model
-----------

``orishift/delaymodel.py`` evaluates one sizing at every case at once: the five locked corners, VDDL of 0.9, 1.0 and 1.1 times nominal, and V_TH,LOW shifts of -0.10, 0 and +0.10 V, 45 cases per kit. Every current comes from the fitted law of ``fits/K.json`` and every capacitance from its ``capacitance`` section. A shifted device has its fitted V_TH moved by the shift measured at that corner.

- VBIAS is where the diode MPR carries the replica's current. A stack chain's current is solved with its middle node, with the upper device's body effect left out.
- INV1's trip is where its NMOS and PMOS carry equal current at VDDH/2 out.
- The conversion margin is I_stack(V_trip) / (I_MPL + I_MPY) with MPY fully on. The settled X is solved with MPY off, and the halved case with MPR halved and MPY on.
- Each static stage moves its output from the rail to half supply under its driving device with the input switched, and adds Sakurai's input-slope term from the driving device's own V_TH and alpha. A series stack of n devices carries 1/n of one device's current.
- The selecting edge of the converter integrates C dV / (I_stack - I_MPL - I_MPY) from VDDH down to INV1's trip. The releasing edge integrates under I_MPL from the settled X up to the trip, starting where the predecoded line drops below V_TH.
- The word line carries 32 access gates and 19.95 fF of wiring, the figure extracted from the drawn ``row16``.

Search
------

The search walks finger counts only, because every finger uses a fitted geometry (``GEOMETRY`` in ``orishift/size.py``). It first evaluates a grid of converter cores (stack chains, MPL fingers, k of 2, 2.5 and 3, INV1's two devices), then runs a steepest descent from the three best cores over every variable, with steps of 1, 2 and 4 fingers, relative steps of 0.5 to 2, and MPL and MPR scaled together. It stops at a count of 400,000 model evaluations (one sizing at one case), never at a time.

The objective is the slowest word-line edge over the corners at nominal VDDL and no shift, where the specification binds the delay, plus a tenth of the slowest edge over all 45 cases. A broken constraint adds 1000 ns and 1000 ns per unit past its limit, so the search reaches the feasible side before it trades delay.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Limit
     - Cases
   * - conversion margin I_stack(V_trip) / (I_MPL + I_MPY)
     - 1.25 at least
     - all 45
   * - settled X below INV1's trip
     - 0.2 VDDH at least
     - all 45
   * - rise and fall mismatch
     - 25 % at most
     - all 45
   * - halved-replica X above INV1's trip
     - 0.1 V at least
     - ss_cold and ss_hot, VDDL 0.9 times nominal, no shift
   * - k = s MPR / MPL
     - 1.5 to 4
     -
   * - replica chains
     - 2 at least, at most the stack's
     -
   * - MPR fingers
     - even
     -
   * - finger width
     - row pitch less 1.45 um of rails, tracks and gate contacts
     -

Replica chains of at least two are the tool's mismatch rule: a single chain would set every load current from one device pair. The 40-sample mismatch row of the convert bench is the check of it.

Sized decoder
-------------

Finger counts of ``sizing/K.json`` at this commit. SKY130 fingers are 0.55 um wide (L of 0.15 um, 0.35 um for pfet_01v8_lvt, 0.5 um for MPL and MPR), and SG13G2 fingers the same width with L of 0.13 um and 0.5 um. MPY is 0.42/8 um on SKY130 and 0.15/8 um on SG13G2, and each decoupling finger is 4/4 um.

.. list-table::
   :header-rows: 1

   * - Device
     - sky130
     - sg13g2
   * - stack chains (MNA, MNB)
     - 16
     - 16
   * - MPL
     - 13
     - 64
   * - MPY
     - 1
     - 1
   * - INV1 n / p
     - 8 / 2
     - 4 / 2
   * - INV2 n / p
     - 4 / 4
     - 3 / 1
   * - INV3 n / p
     - 4 / 17
     - 2 / 9
   * - predecoder NAND3 n / p
     - 13 / 2
     - 4 / 2
   * - predecoder inverter n / p
     - 3 / 8
     - 4 / 8
   * - replica chains, MPR
     - 4, 6
     - 2, 24
   * - VBIAS decoupling
     - 72
     - 352
   * - k, s
     - 1.85, 4
     - 3, 8
   * - model evaluations, descent steps
     - 204,840, 42
     - 157,995, 32

Both sizings keep 16 chains, the top of the search's range, because the conversion margin at ss_cold with VDDL 0.81 V and +0.10 V (0.54 V on SG13G2) sets the stack against even an 8 um keeper. Every SKY130 constraint holds except the halved-replica bound at ss_cold, where the model puts the halved X 5 mV under INV1's trip instead of 0.1 V over it. At ss_hot it holds, and ``tests/test_replica_fault.py`` shows the halved word line held low there. The SG13G2 sizing breaks the margin at ss_cold with +0.10 V at 0.54 and 0.6 V, the mismatch there, and the halved-replica bound, so the search ends on the least violation rather than on delay.

Stage delays at the slowest nominal corner (ss_cold, VDDL nominal, no shift), predicted against ngspice on the schematic. The word line carries one row16 schematic and a 19.95 fF capacitor for the extracted wiring that the schematic lacks, as in the model. The figures are from the stage-timing deck of ``orishift size --kit K --verify 1`` at this commit (``make views``):

.. list-table::
   :header-rows: 1

   * - Stage (ns)
     - sky130 rise
     - sky130 fall
     - sg13g2 rise
     - sg13g2 fall
   * - EN to NAND3
     - 0.383 / 0.458
     - 0.660 / 0.911
     - 1.976 / 2.824
     - 2.166 / 2.709
   * - predecoded line
     - 0.369 / 0.401
     - 0.782 / 0.998
     - 2.818 / 3.624
     - 3.260 / 4.118
   * - converter (X to INV1's trip)
     - 0.510 / 1.049
     - 0.000 / -0.130
     - 3.686 / 6.593
     - 2.107 / 2.879
   * - INV1
     - 0.316 / 0.484
     - 0.151 / 0.126
     - 1.805 / 0.819
     - 2.597 / 0.579
   * - INV2
     - 0.106 / 0.087
     - 0.057 / 0.137
     - 0.044 / 0.186
     - 0.075 / 0.479
   * - INV3 and word line
     - 0.049 / 0.072
     - 0.081 / 0.096
     - 0.040 / 0.101
     - 0.126 / 0.223
   * - EN to word line
     - 1.734 / 2.551
     - 1.731 / 2.136
     - 10.37 / 14.15
     - 10.33 / 10.99

The model runs 19 to 32 % fast here on SKY130 and 6 to 27 % fast on SG13G2. Most of the gap is the converter's selecting edge, where the stack turns on only near the top of a slow predecoded edge. The negative converter stage on the releasing edge is real: X starts to rise before the predecoded line is half down, because the stack is off once that line is below V_TH. The budget of 0.3 ns a block is missed in every block on the selecting edge.

Prediction accuracy
-------------------

``orishift accuracy --kit K`` times word line 0 in ngspice at every corner and shift, in the deck of the table above without the inner nodes, and compares both edges with the model. As the signoff bench ``accuracy`` it runs on signoff's netlist at signoff's corner, and ``doc/accuracy.md`` holds its figures. On SKY130 the selecting edge misses 30 % at every corner (33 to 38 %, worst at ss_cold with +0.10 V), and the fall is 13 to 24 % fast. On SG13G2 every case lies within 28.5 % except ss_cold with +0.10 V, where the model's conversion margin is 1.02 and ngspice never lifts the word line. Both rows stand in ``signoff/pending``.

We made three attempts at the SKY130 gap, and took none of them:

- Keeper channel on X. ``tests/cases/probes/converter_node.py capacitance`` gives X an effective 25.6 fF at ss_cold against the model's 16.9 fF, with the stack on or off alike. The difference is half the channel of the 0.42/8 um keeper, which is on through the selecting edge while XB holds still. With it in the model (``tests/cases/attempts/keeper_channel_and_gate_ramp.patch``), the worst error on the committed sizing falls from 37.5 to 28.3 %. The search then refuses the committed sizing, whose mismatch at ss_cold, VDDL 0.81 V and +0.10 V reads 64 %, and ends on a decoder that ngspice puts at 3.37 ns rise at ss_cold against 2.55 ns now. A slower decoder is a weaker design, so the model change waits for a search that keeps the faster sizing.
- Gate ramp on the selecting edge. In the same patch, X is stepped in time while both stack gates ramp over the predecoded line's transition, in place of Sakurai's term. The converter stage at ss_cold reads 0.614 ns with the whole patch and 0.608 ns with the keeper term alone (the patch without ``Model.selecting``), against 1.049 ns in ngspice. With ideal 10 ps gate steps ngspice gives 0.37 ns for the stage (``tests/cases/probes/converter_node.py step``), so most of the gap is how late the stack comes on under the real predecoded lines, which the ramp does not capture.
- Mismatch bound at nominal VDDL only. With both changes and the mismatch bound held only where the specification judges it (``tests/cases/attempts/nominal_mismatch.patch``), the search ends on a sizing at 2.89 / 2.72 ns at ss_cold, a worst error of 21.8 % over tt and ss_cold, and a conversion margin of 1.13 against the bound of 1.25. It is still slower than the committed decoder.

Sign-off on the schematic
-------------------------

From ``signoff run`` of both configurations at this commit. The delay bench loads word line 0 with one ``row16`` schematic, and the convert bench loads every word line with 45 fF (32 access gates and the extracted wiring).

.. list-table::
   :header-rows: 1

   * - Corner
     - sky130 rise / fall (ns)
     - sky130 convert events at 0.81 / 0.9 / 0.99 V
     - sg13g2 rise / fall (ns)
     - sg13g2 convert events at 0.54 / 0.6 / 0.66 V
   * - tt
     - 1.351 / 1.207
     - 15 / 0 / 0
     - 3.281 / 2.811
     - 16 / 31 / 15
   * - ss_cold
     - 2.553 / 2.131
     - 24 / 31 / 15
     - 14.12 / 10.94
     - 16 / 16 / 16
   * - ss_hot
     - 1.808 / 1.631
     - 31 / 15 / 15
     - 3.746 / 3.252
     - 16 / 31 / 31
   * - ff_cold
     - 0.965 / 0.879
     - 0 / 0 / 0
     - 2.364 / 2.031
     - 27 / 29 / 15
   * - ff_hot
     - 0.907 / 0.862
     - 0 / 0 / 0
     - 1.241 / 1.155
     - 15 / 2 / 0

Every conversion miss on SKY130 is a word line that is still below 90 % of VDDH where its 2.5 ns enable pulse ends, or still above 10 % in the next slot. The static levels are right: held selected at ss and VDDL 0.81 V, the word line sits at VDDH with X at 0.06 V (ss_cold) and 0.10 V (ss_hot). The decoder is 2.5 times too slow for the 1.0 ns row at ss_cold, and the rows stand in ``signoff/pending`` with these figures. The 40 mismatch samples at ss_cold and ss_hot with VDDL 0.81 V all miss for the same reason.
