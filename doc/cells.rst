SKY130 cells
============

The first three cells of the decoder are drawn by klayout.db generators in ``layout/sky130/`` from ``sizing/sky130.json``, which ``orishift size`` writes (``doc/sizing.rst``). Both row cells share one row pitch, ``ROW_PITCH`` in ``layout/sky130/tech.py``, of 2.0 um, and every shape of each cell lies inside it.

Bit cell
--------

The bit cell is our own 6T cell to the kit's logic rules. It is drawn like a standard cell, with the NMOS strip (BL, mac1, Q, mpd1, VSS, mpd2, QB, mac2, BLB) at the bottom and the two pull-ups in an n-well strip at the top. All gates are vertical poly, and each pull-up shares its poly with the pull-down below it. A tap column at the left edge ties the substrate to VSS and the n-well to VDDH, so a lone cell passes LVS.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L (um)
   * - mpd1, mpd2
     - nfet_01v8
     - 0.42 / 0.15
   * - mac1, mac2
     - nfet_01v8
     - 0.42 / 0.25
   * - mpu1, mpu2
     - pfet_01v8
     - 0.42 / 0.30

The cell ratio is 1.67 and the pull-up ratio 0.83, by W/L. The sizing reader refuses a cell ratio below 1.5 or a pull-up ratio above 1.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Run
   * - BL, BLB
     - met2
     - vertical, full height
   * - WL
     - met1
     - horizontal, full width, strapped to the access gates
   * - VDDH, VSS
     - met1
     - horizontal rails, full width

The cell is 2.98 um wide. Rows of the array must be mirrored about every row boundary, because two plainly stacked rows put their n-wells 1.095 um apart, under the 1.27 um well spacing.

A schematic probe (``tests/cases/probes/bitcell_write_read.sp``, ss, -40 C) writes a 0 through BL in under 1 ns and reads it back onto 20 fF bit lines with Q rising to 0.27 V at most. The same deck at tt and 27 C gives 0.29 V. The pattern bench on the extracted array is not built yet.

Row of sixteen cells
--------------------

``row16`` places sixteen instances of the bit cell at a 2.98 um pitch, 47.68 um in all. Its ports are WL, BL0 to BL15, BLB0 to BLB15, VDDH and VSS, labelled in the top cell. It is the load of the later delay bench and the reference of the capacitance model.

Converter row
-------------

``lcdrv`` is one row slice, 59.4 um long and 2.0 um high with the sized devices. All devices sit side by side along the row with vertical poly, so a wider device costs length, not height. Fingers are at most 0.55 um wide.

From left to right the slice holds a substrate tap under the met2 buses, the folded nfet_01v8_lvt stack (X, PA, PB, VSS, PB, PA, X, repeated per pair of chains) under lvtn, a second substrate tap, inv1n and inv2n, one n-well with a tap, mpy (8 um long), inv2p and inv1p, a second well tap, mpl and inv3p, a third well tap, then inv3n and a last substrate tap. The taps inside the row keep every diffusion within the 15 um latch-up reach of Magic's LU.2 and LU.3 rules, which the 16-chain stack and the long keeper would otherwise break.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Run
   * - VDDH, VSS, VBIAS
     - met2
     - vertical buses, edge to edge, so stacked slices join them
   * - PA, PB
     - met2
     - vertical, stopping 0.07 um short of both edges, because each row takes its own predecoded lines
   * - WL
     - met1
     - leaves at the right edge

The VDDH and VSS rails also run in met1 along the top and bottom of the slice. Two slices stacked plainly and three stacked mirrored were checked with the kit's DRC decks and are clean.

Sign-off figures
----------------

From ``signoff run signoff/rowdec_sky130.toml`` at the commit that added these cells, with the first hand sizing (the slice is now 59.4 um long and its area 118.73 um2, with 59.85 fF of wiring):

.. list-table::
   :header-rows: 1

   * - Cell
     - Width x height (um)
     - Area (um2)
     - Wiring C (fF)
     - DRC, LVS, PEX
   * - bitcell
     - 2.98 x 2.00
     - 5.96
     - 3.37
     - pass
   * - row16
     - 47.68 x 2.00
     - 95.36
     - 52.13
     - pass
   * - lcdrv
     - 24.72 x 2.00
     - 49.43
     - 23.62
     - pass

Of the 52.13 fF of wiring capacitance in the extracted ``row16``, 19.95 fF touches the word line, summed from the extracted netlist. That is more than the 4 to 8 fF the plan expected, because the word line is a full-width met1 rail beside both supply rails and under the bit lines. The driver pitch goal passes with a margin of 0 um, since both cells use the full pitch.
