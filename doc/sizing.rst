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
