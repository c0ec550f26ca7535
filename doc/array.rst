16x16 array
===========

``rf16x16`` is a 16-word by 16-bit register file built around the signed-off decoder. The decoder sits on the left, sixteen rows of our 6T bit cell lie to its right with each row on its slice's pitch, and the column periphery sits under the array. The bit lines run at VDDH. Every input and output of the block is a VDDL signal, and the only level converters are the decoder's and one more for the precharge enable.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Function
   * - A[3:0], EN
     - in
     - VDDL
     - word address and word-line enable (the decoder's own ports)
   * - WE
     - in
     - VDDL
     - write enable, high while the write drivers pull a bit line
   * - PRE
     - in
     - VDDL
     - precharge, high while the bit lines are held at VDDH
   * - D[15:0]
     - in
     - VDDL
     - write data
   * - Q[15:0]
     - out
     - VDDL
     - read data, valid from the word line's read until PRE rises
   * - VDDH, VDDL, VSS
     - supply
     -
     - 1.8 V and 0.9 V nominal, ground

Every input must swing to the block's own VDDL.

Column periphery
----------------

Each column holds a PMOS precharge on each bit line and an equaliser between them, a write driver, and the read path.

- The write driver is two series nfet_01v8_lvt per bit line. WE gates the device at the bit line and the data (D for BLB, its VDDL complement DB for BL) gates the device at VSS, so the VDDL data needs no converter. With WE low an idle driver leaves only one drain on the bit line.
- The read path is an inverter at VDDH on BL followed by an inverter at VDDL, which drives Q at VDDL. Its PMOS sees a VDDH gate level, which only turns it off harder.
- PRE is inverted at VDDL and converted by a second copy of the enable converter (``enconv``, with its own replica and VBIASE decoupling), whose buffered output is PCHB, the gate line of the 48 precharge and equaliser devices. The inversion puts the converter's input high only while the bit lines are released, so its pseudo-NMOS load current flows during an access rather than for the whole precharge. The replicas of the decoder and of both enable converters draw their bias current whenever VDDL is up.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L (um)
   * - precharge, each bit line (``pre_p``)
     - pfet_01v8
     - 0.55 / 0.15
   * - equaliser (``eq_p``)
     - pfet_01v8
     - 0.55 / 0.15
   * - write driver, each of four (``wr_n``)
     - nfet_01v8_lvt
     - 4.4 / 0.15
   * - data complement (``din_n``, ``din_p``)
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 0.55 / 0.15, 0.55 / 0.35
   * - bit-line inverter (``rd_n``, ``rd_p``)
     - nfet_01v8, pfet_01v8
     - 0.55 / 0.15, 0.55 / 0.15
   * - output inverter (``qo_n``, ``qo_p``)
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 0.55 / 0.15, 0.55 / 0.35
   * - PRE inverter (``prein_n``, ``prein_p``), once
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 4 x 0.55 / 0.15, 8 x 0.55 / 0.35
   * - WE buffer, first stage (``webuf1_n``, ``webuf1_p``), once
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 2 x 0.55 / 0.15, 4 x 0.55 / 0.35
   * - WE buffer, second stage (``webuf2_n``, ``webuf2_p``), once
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 8 x 0.55 / 0.15, 16 x 0.55 / 0.35

The sizes are stated in ``orishift/size.py`` (``PERIPHERY``) and written into ``sizing/sky130.json`` by ``orishift size``, which does not search them. They follow from this hand calculation:

- A bit line carries sixteen access drains, the periphery's drains and the read inverter's gate, and about 32 um of met2 over the array, about 15 fF in all. One precharge finger gives about 140 uA at ss_cold with its gate at VSS, so a bit line written to 0 returns to VDDH in about 0.3 ns, against the 2.8 ns between PRE's rise and its next fall.
- PCHB carries 48 gates of 0.55 / 0.15 um at about 1 fF each and about 50 um of met1, near 60 fF. The enable converter's buffer drives ENH's 16 slices and 69 fF of wiring in the decoder, so PCHB follows PRE within the enable path's 0.5 ns at ss_cold.
- The write driver must pull a bit line under the cell's write trip against the cell's pull-up seen through its access device, with its gates at VDDL only. At ss and -40 C the low-threshold devices have about 0.3 V of overdrive at VDDL 0.81 V. A probe of one cell with 20 fF on its bit line and the driver's gates at 0.81 V did not flip the cell at ss_cold with stacks of 0.55, 0.84 or 1.1 um (the bit line stalled at 0.80 V with 1.1 um), flipped it 2.1 ns after the word line with 1.65 um and 1.2 ns after it with 2.2 um. With 2.2 um the margins bench below still lost the write at ss_cold and ss_hot with VDDL 0.81 V, and the pattern on the schematic with 0.55 um drivers had 233 wrong bits at tt and 256 at ss_cold. The driver is 4.4 um, which writes in the margins bench at every corner with VDDL 10 % low. In the array at ss_cold with VDDL 0.81 V the pattern fails: a write that follows a read leaves cells unwritten, because WEI is still rising while the word line is high.
- The data complement drives one 4.4 um gate (about 6 fF), and the output inverter a reader's gate, so both are minimum size.
- WE reaches 64 write-driver gates of 4.4 um (282 um of gate, about 0.5 pF with their overlap and wiring), so the port drives a two-stage VDDL buffer whose output WEI feeds the columns. Even so WEI takes about 2 ns to settle at ss_cold on the schematic, so WE must be set up 2 ns before EN, which the pattern bench does. The second stage is held to 16 PMOS fingers by the room beside the precharge converter (about 20 fit).
- PREB drives the input device of the precharge converter (16 fingers, about 25 fF with its overlap to a node that swings to VDDH). With an inverter of 2 and 2 fingers, PCHB rose 2.5 ns after PRE fell at ss_cold on the extracted array, so the precharge was still on while the word line rose and the write drivers pulled, and 256 bits read back wrong. The inverter is 4 and 8 fingers, the input inverter's size for EN in the decoder benches.

Margins
-------

``orishift margins`` simulates one column: sixteen bit cells and the drawn column's devices on one bit-line pair, with the wire of each bit line as a capacitor. The read disturb is the highest that the cell's 0 node rises with the word line at VDDH on a bit line precharged through the real precharge, against the DC trip of the opposite inverter. The write margin is the VDDL headroom of the write driver: the data gate is ramped from 0 to VDDL over 2 us with WE and the word line high, and the margin is VDDL less the gate voltage at which the cell flips. The write time runs from the word line at VDDH/2 to the flip with the data gate at VDDL.

The bit-line wire is read from the merged extraction of the drawn array (``build/pex/rf16x16.spice``, written by ``make layout pex``), where each bit line is a net of its own (``bl0`` to ``bl15``, ``blb0`` to ``blb15``). The command sums every capacitor on each of these nets, couplings included, and loads both bit lines of the bench with the largest sum, because the bench's cells and column are schematics without wiring. It stops with an error when the extraction is missing, holds no capacitors, lacks a bit line or has a line it cannot read. ``--wire-ff`` gives the wire by hand instead.

In that extraction the BL nets carry 11.74 to 12.05 fF and the BLB nets 10.55 to 11.40 fF. The most loaded is ``bl1`` with 12.05 fF: 3.87 fF to VSS, 1.95 fF to ``blb0`` of the neighbouring column, 1.64 fF to the sixteen word lines, 1.25 fF to VDDH, 1.19 fF to its own ``blb1``, 0.96 fF to the cells' nodes, 0.70 fF to the column's data complement and the rest to other periphery nets.

The table is from ``orishift margins --kit sky130`` at commit 58bfc1a, on that commit's ``make layout pex``, at every corner of the locked limits (tt, ss_cold, ss_hot, ff_cold, ff_hot) with VDDL at 0.90 V and 10 % low at 0.81 V (ten ngspice runs). The wire was 12.05 fF on each bit line (``bl1``). Voltages in V.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDDL
     - read peak
     - read trip
     - read margin
     - write gate trip
     - write margin
     - write time (ns)
   * - tt
     - 0.90
     - 0.287
     - 0.758
     - 0.471
     - 0.682
     - 0.218
     - 0.043
   * - tt
     - 0.81
     - 0.287
     - 0.758
     - 0.471
     - 0.691
     - 0.119
     - 0.058
   * - ss_cold
     - 0.90
     - 0.275
     - 0.779
     - 0.504
     - 0.756
     - 0.144
     - 0.046
   * - ss_cold
     - 0.81
     - 0.275
     - 0.779
     - 0.504
     - 0.771
     - 0.039
     - 0.294
   * - ss_hot
     - 0.90
     - 0.306
     - 0.809
     - 0.504
     - 0.678
     - 0.222
     - 0.061
   * - ss_hot
     - 0.81
     - 0.306
     - 0.809
     - 0.504
     - 0.690
     - 0.120
     - 0.143
   * - ff_cold
     - 0.90
     - 0.284
     - 0.718
     - 0.434
     - 0.671
     - 0.229
     - 0.033
   * - ff_cold
     - 0.81
     - 0.284
     - 0.718
     - 0.434
     - 0.679
     - 0.131
     - 0.034
   * - ff_hot
     - 0.90
     - 0.302
     - 0.740
     - 0.438
     - 0.601
     - 0.299
     - 0.045
   * - ff_hot
     - 0.81
     - 0.302
     - 0.740
     - 0.438
     - 0.611
     - 0.199
     - 0.046

Every point meets the bench's own bounds: no read flips a cell or lifts its 0 node to the trip, every write flips the cell with the data gate below VDDL, and every flip comes before the word line falls. The read margin is at least 0.43 V (ff_cold). The write is the weak side: at ss_cold with VDDL 0.81 V the driver needs 0.771 V on its gates and keeps 39 mV, and the write takes 0.294 ns there. The low-threshold devices near threshold at -40 C set that. A weaker pull-up in the cell (a longer L) or a single pull-down per bit line gated by VDDL logic would widen it; neither was tried.

The read peak is checked against a hand calculation at tt with VDDL nominal: the 0 node settles where the access device (gate at VDDH, in saturation) and the pull-down (gate at VDDH, in its linear region) carry the same current under the fitted alpha-power law of ``fits/sky130.json``. In the run above that gives 0.295 V against 0.287 V in ngspice (+3.1 %), and ``tests/test_margins.py`` holds it within 25 %, which a doubled current in either device leaves.

An access
---------

A slot is the convert walk's 6 ns. The address and D change at the start of a slot, PRE falls 2.5 ns before EN rises, and WE (in a write) rises 2 ns before EN, once the precharge converter has released the bit lines. EN is high from 3.5 to 5.5 ns. WE falls with EN, and PRE rises 0.2 ns after EN falls, which is where the pattern bench samples Q. The write drivers therefore pull the bit line low before the word line rises, and the precharge is off whenever a driver is on.

Layout
------

.. image:: rf16x16.png

The outline is 120.255 um by 122.000 um (14,671 um2). The decoder takes x from -8.15 to 59.825 um and the array starts 1 um to its right, where the word lines jog from the slices' track to the bit cells' and the supplies join. The array is 51.28 um wide: sixteen 2.98 um columns and three 1.2 um tap columns (left, between bits 7 and 8, right). Each tap column carries an n-tap and a p-tap per row, the rows' rails and word line, and met2 VDDH and VSS straps tied to every row. Odd rows are mirrored, so facing rails of the same net merge.

The column periphery (``colperiph``, 50.56 um by 30.175 um) sits under the array with its columns on the array's column pitch. Each column is 2.98 um by 16.175 um with six rows, bottom to top: the VDDL PMOS (output and data complement), their NMOS, the read NMOS, the read PMOS and the precharge row in one VDDH well, and the write row. The VDDL and VDDH wells of a column are 4 um apart. Under the columns a 2 um channel carries D and Q down to met3, PCHB from the converter to the columns, and PREB to the converter, which sits below the channel with the PRE inverter to its right and the WE buffer two rows under that. WEI climbs to the columns' WE line just right of the last column. VDDL reaches the periphery from the decoder's pin in met4 along the bottom edge. The space under the periphery (about 51 um by 30 um) holds only the D, Q, PRE and WE lines down to the bottom edge, because the decoder's 122 um sets the outline.

``checks/nwell_split.py`` passes on ``rf16x16`` with 14 n-well regions, the three VDDL wells of the periphery each tapped to VDDL and the rest to VDDH.

Each implant must enclose its own diffusion and taps by 0.125 um (psd.5a, psd.5b, nsd.5a and nsd.5b), also at a cell's side, where the neighbour's implant may be the other one. A column's write row ends in nsdm at its right side, so the row's substrate tap stands 0.125 um in from the left side and its psdm starts there. The p-tap of a tap column ends 0.135 um from the column's right side, because at the array's right edge no bit cell carries its psdm on. Of the kit's KLayout decks, ``sky130A.lydrc`` measures this enclosure against nsdm and psdm together (n/psdm.5a and n/psdm.5b) and ``sky130A_mr.drc`` does not measure it, so an implant edge at the tap's side passes both. ``checks/implant_enclosure.py`` (``make implants``) therefore measures each implant alone, with no exemption for butting edges, on every SKY130 layout.
