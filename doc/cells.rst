SKY130 cells
============

The first four cells of the decoder are drawn by klayout.db generators in ``layout/sky130/`` from ``sizing/sky130.json``, which ``orishift size`` writes (``doc/sizing.rst``). The bit cell, the row slice and the address converter share one row pitch, ``ROW_PITCH`` in ``layout/sky130/tech.py``, of 2.0 um, and every shape of each cell lies inside it.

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

A probe of the schematic cell (``tests/cases/probes/bitcell_write_read.sp`` on ``netlist/sky130/bitcell.spice``, ss, -40 C, VDDH 1.8 V, no VDDL) writes a 0 through BL and reads it back onto 20 fF bit lines. With BL already low, Q falls through half VDDH 32 ps after the word line rises through it. During the read Q rises to 0.27 V at most, and BL falls to 5 mV within the 1 ns pulse. These figures are from ``tests/test_probes.py`` at this commit, which runs every probe deck. A copy of the deck with its library section set to tt and ``.temp 27`` puts the read peak at 0.29 V. The array's write and read on its extraction are judged by the pattern bench (``doc/array.rst``).

Row of sixteen cells
--------------------

``row16`` places sixteen instances of the bit cell at a 2.98 um pitch, 47.68 um in all. Its ports are WL, BL0 to BL15, BLB0 to BLB15, VDDH and VSS, labelled in the top cell. It is the load of the later delay bench and the reference of the capacitance model.

Row slice
---------

``lcdrv`` is one word-line slice, and all of it runs at VDDH. A NAND3 of PA, PB and ENH gives WLB, and one inverter (drvn, drvp) drives WL. With the current sizing it is 26.4 um long and 2.0 um high. All devices sit side by side along the row with vertical poly, so a wider device costs length, not height. Fingers are at most 0.55 um wide, and the generator refuses a wider one.

From left to right the slice holds:

- a substrate tap under the met2 buses,
- the three series NMOS of the NAND (PB at VSS, then PA, then ENH at WLB), each folded on its own diffusion,
- the n-well, with a tap at each end, holding the three NAND pull-ups (PA, ENH, PB) and drvp,
- drvn and a last substrate tap.

Met1 tracks join the two inner nodes of the NMOS stack across all fingers, because the schematic shares them (``nand_s0``, ``nand_s1``). Chains with separate inner nodes would not match it. PA and PB cross the stack to their pull-ups on horizontal met2. ENH crosses in met3 from a via2 beside its bus, with a drop to each of its two gates, because a met2 run beside PA and PB would couple to both over the stack's whole length.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Run
   * - VDDH, VSS, ENH
     - met2
     - vertical buses, edge to edge, so stacked slices join them
   * - PA, PB
     - met2
     - vertical, stopping 0.07 um short of both edges, because each row takes its own predecoded lines
   * - WL
     - met1
     - leaves at the right edge

The VDDH and VSS rails also run in met1 along the top and bottom of the slice.

Address converter
-----------------

``addrconv`` brings one address bit to VDDH. The input device mna (nfet_01v8_lvt, gate A) pulls X low against mpl (gate VBIAS) and the long-channel keeper mpy (gate AH), and two inverters give AH and AHB. It is drawn in the same single-row style and to the same 2.0 um pitch as the slice, 56.7 um long with the current sizing.

From left to right the converter holds a substrate tap, mna under lvtn, inv1n, the n-well with inv1p, mpl, mpy and inv2p between two well taps, then inv2n and a last substrate tap. A PMOS run longer than two reaches of a tap (14.5 um, against the 15 um of LU.2 and LU.3) is split into parts with a well tap between them, so mpl's 32 fingers are drawn as two parts of 16 and the replica's 40 diode fingers as two of 20 (``well_device`` in ``layout/sky130/devices.py``). X runs on met1 from mna past mpl to the keeper and rises once to the gates of inv1n and inv1p.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Run
   * - VDDH, VSS
     - met2
     - vertical buses, edge to edge, at the same x as the slice's
   * - A, VBIAS
     - met2
     - vertical, stopping 0.07 um short of both edges
   * - AH, AHB
     - met1
     - leave at the right edge, AH on the upper track

VBIAS stops short because its bus lies at the x of the slice's PB bus, and a full-height VBIAS would come within 0.07 um of PB where a converter meets a slice. The decoder must therefore join the VBIAS pins of its four converters itself.

Both generators read ``sizing/sky130.json`` and follow its finger counts. A stack that grows past the 15 um latch-up reach of Magic's LU.2 and LU.3 rules gets a second substrate tap after it. A layout that the taps still cannot cover, or a sizing entry that is missing or malformed, raises ``ValueError``.

We checked a column of four converters, two slices stacked plainly, three slices mirrored and four more converters mirrored in pairs with the kit's DRC decks, and it is clean.

VBIAS coupling
~~~~~~~~~~~~~~

Unlike the decoder's bias line, the VBIAS stub of each converter has no VSS line on either side. It is the fourth met2 bus, 0.14 um from the A stub, and its met2 strap to mpl's gates runs on the upper track over A's gate strap and over X's upper strap. In the decoder, each A input also runs 0.54 um above its converter's VBIAS jumper across the channel and crosses the VBIAS channel line. The couplings to VBIAS in Magic's extraction of the decoder (``build/extracted/rowdec.spice``, and equal in ``build/pex/rowdec.spice``) are:

.. list-table::
   :header-rows: 1

   * - Converter
     - A (fF)
     - X (fF)
     - AH (fF)
     - AHB (fF)
   * - aconv0
     - 0.731
     - 0.740
     - 2.364
     - 0.965
   * - aconv1
     - 0.744
     - 0.761
     - 2.126
     - 0.421
   * - aconv2
     - 0.731
     - 0.673
     - 2.122
     - 0.294
   * - aconv3
     - 0.705
     - 0.759
     - 2.119
     - 0.415

AH couples mostly where its middle-track strap runs 0.14 um below VBIAS's gate strap along mpl. For comparison, VBIAS carried 57.0 fF of wiring to VDDH and 20.7 fF to VSS, besides its decoupling capacitor of 22 fingers of 4/4 um (20 times the four mpl gates). With the converters of the mismatch margin it carries 132.6 and 39.3 fF, and 55 fingers (25 times).

We checked the A figure by hand with the nominal rules of the kit's Magic tech file (``sky130A.tech``). Magic's sidewall coupling is the rule's figure times the run length over the spacing plus the rule's offset.

.. list-table::
   :header-rows: 1

   * - Where A meets VBIAS
     - Geometry (um)
     - Rule
     - aF
   * - met2 stubs side by side
     - 1.86 long, 0.14 apart
     - 50 / (0.14 + 0.30) per um
     - 211
   * - A input (upper track) beside the VBIAS jumper (lower track)
     - 4.62 long, 0.54 apart
     - 44 / (0.54 + 0.25) per um
     - 257
   * - VBIAS met2 strap over A's met1 gate strap
     - 0.26 x 4.285
     - 133.86 per um2
     - 149
   * - A input under the VBIAS channel line
     - 0.26 x 0.28
     - 133.86 per um2, edges 67.05 and 48.19 per um
     - 72
   * - VBIAS jumper under the A stub
     - 0.26 x 0.26
     - as above
     - 69

The sum, 758 aF, lies 2 to 8 % above the extracted 705 to 744 aF. Magic's extraction of ``addrconv`` alone gives 408 aF against the 360 aF of its own two terms. ``tests/test_vbias_coupling.py`` repeats the comparison on a fresh extraction, with the rules read from the kit, and allows 25 %.

The probe ``tests/cases/vbias/vbias_coupling.sp`` switches all four address bits together, through the benches' input inverters, from 0000 to 1111 and back with EN low, then again with EN high, on the merged extraction. It gives VBIAS's peak deviation from its level just before each phase. These figures are from ``make layout pex`` and ``signoff sim tests/cases/vbias/vbias_coupling.toml vbias_coupling --at vddl=0.81,0.9,0.99`` at commit 1af1d1e (the layout is that of 04952b2). The two phases differ by 0.03 mV at most, and the table gives the greater.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDDL 0.81 V (mV)
     - VDDL 0.9 V (mV)
     - VDDL 0.99 V (mV)
   * - tt
     - 5.64
     - 6.97
     - 8.06
   * - ss_cold
     - 4.09
     - 5.40
     - 6.75
   * - ss_hot
     - 5.48
     - 6.65
     - 7.79
   * - ff_cold
     - 6.02
     - 7.32
     - 8.18
   * - ff_hot
     - 7.22
     - 8.36
     - 9.22

VBIAS stays within 10 mV at every corner, so the stub is left without shields. The largest deviation is a dip at the rising address edge, when X falls before AH has risen, and it recovers in a few ns. Most of it comes through mpl itself, from its gate-drain overlap and channel charge. Of the wiring, X adds to the dip and A takes away from it, because A rises first, while AH rises only after the dip. The same run at ff_hot with VDDL 0.99 V, on copies of ``build/pex/rowdec.spice`` passed with ``-D merged=``, gives 10.17 mV without the four A to VBIAS capacitors and 8.20 mV without the four X to VBIAS ones. A VSS line between the stubs would therefore raise the dip slightly, by about 0.3 mV for the stubs' 211 aF, and the strap over X is the part worth moving if VBIAS ever needs more margin. As a hand check, the A share of 0.96 mV compares with 4 x 0.728 fF x 0.99 V over about 3.1 pF on VBIAS (the decoupling capacitor's 352 um2 at 8.16 fF/um2 for a 4.23 nm oxide, plus the mirror gates and the wiring), which is 0.93 mV.

The mismatch margin (DR-37) doubled mpl and lengthened the converter, and its A, X and AH straps now run longer beside VBIAS. Magic's extraction puts 1.12 to 1.16 fF from A, 1.25 to 1.44 fF from X and 4.36 to 4.58 fF from AH on VBIAS in each converter, and the hand sum for A becomes 1,118 aF with the strap over A's gate strap 14.6 um long. With the decoupling at 20 times the mpl gates the probe read 10.11 mV at ff_hot with VDDL 0.9 V in ``tests/test_vbias_coupling.py``, so the decoupling is now 25 times (55 fingers, DR-39). ``signoff sim tests/cases/vbias/vbias_coupling.toml vbias_coupling --at vddl=0.81,0.9,0.99`` on that layout gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - VDDL 0.81 V (mV)
     - VDDL 0.9 V (mV)
     - VDDL 0.99 V (mV)
   * - tt
     - 5.79
     - 6.96
     - 7.51
   * - ss_cold
     - 3.85
     - 5.45
     - 6.44
   * - ss_hot
     - 5.56
     - 6.97
     - 7.83
   * - ff_cold
     - 6.13
     - 6.80
     - 7.22
   * - ff_hot
     - 7.52
     - 8.22
     - 8.67

The probe no longer uses KLU. With it, the run at ss_hot and VDDL 0.9 V began its transient from an operating point with VBIAS at -0.61 V, which no circuit of these devices can hold, and read the recovery as a 453 mV move. The default solver finds VBIAS at 0.325 V there.

``tests/test_vbias_coupling.py`` runs the probe at ss_cold and ff_hot with VDDL 0.9 V on a fresh extraction and holds both phases under 10 mV. With the project's own model library it gives 5.34 and 8.46 mV, in 23 to 32 s on two cores. Run alone, the deck needs ``make pex`` first and simulates tt at 27 C.

Sign-off figures
----------------

From ``signoff run signoff/rowdec_sky130.toml`` with the committed ``sizing/sky130.json``. The rows of lcdrv and the address converter are from the run of the mismatch margin (DR-37), and the others from a two-core ``.ci/run`` before it, whose cells did not change:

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
     - 26.425 x 2.00
     - 52.85
     - 26.43
     - pass
   * - addrconv
     - 56.735 x 2.00
     - 113.47
     - 54.44
     - pass

Of the 52.13 fF of wiring capacitance in the extracted ``row16``, 19.95 fF touches the word line, summed from the extracted netlist. That is more than the 4 to 8 fF the plan expected, because the word line is a full-width met1 rail beside both supply rails and under the bit lines. The driver pitch goal passes with a margin of 0 um, since both cells use the full pitch.

Decoder
-------

``layout/sky130/rowdec.py`` stacks the blocks in one column, from the bottom: the row replica with its VBIAS decoupling (55 fingers of 4/4 um in strips of at most 31 um), address converters 0 and 1, predecoder A, converters 2 and 3, predecoder B, the enable converter with its own replica, VBIASE decoupling and ENH buffer, and the sixteen slices. Each block is a cell of its own (``predecoder.py``, ``replica.py``, ``enconv.py``, with ``decap.py``) and passes DRC and LVS alone. The VDDH and VSS met2 buses at x 0.25 and 0.65 um join by abutment, and every row's rails also climb to two met3 straps on the right. ENH leaves the enable converter on the slices' own met2 bus.

Vertical wiring runs in a met2 channel on the left: each predecoder's four input lines run down over its two converters, whose outputs come back in met3, and PA0 to PA3 and PB0 to PB3 run up the slices and enter each one in met1. VBIAS runs between two VSS lines from the replica to the four converters, and VBIASE is shielded the same way inside the enable converter. The converters' own VBIAS stubs are not shielded (see VBIAS coupling above). VDDL enters at a pin at the bottom and feeds both replicas. The decoder holds no VDDL PMOS, so its n-wells form one VDDH region, which ``checks/nwell_split.py`` confirms.

The outline is 67.975 um by 122.000 um (8,293 um2), of which the slices take the top 32 um. It was 41.805 um by 92.000 um before the mismatch margin (DR-37) grew the address converters to 32-finger MNA and MPL and the replica to 32 and 40 fingers, and with them the decoupling, 55 fingers at 25 times the MPL gates (DR-39), which takes 30 um more of the column's height. The decoupling strips are at most 31 um wide, about half the column's width, because a wider strip would need well taps inside it. DRC and LVS pass, with 218 devices after merging parallel fingers. The picture (``doc/rowdec.png``) is rendered from the GDS by ``scripts/render_layout.py``.

.. image:: rowdec.png

Benches simulate the decoder's Magic extraction with its parallel fingers merged (``orishift merge-fingers``, 1,296 instances to 218), because ngspice spends about 12 ms expanding each kit instance. On the extracted decoder the word line takes 0.889 ns rising and 0.768 ns falling at ss_cold (0.620 and 0.543 ns on the schematic, from ``signoff sim`` of the delay bench), and the mismatch is at most 17.7 % (ff_hot), from the sign-off run in ``doc/sizing.rst``. The time goes into wiring: ENH carries 69 fF of extracted wire, half of it to the supplies, each PA line up to 43 fF and each AH line up to 32 fF. The delay model reads these figures from the netlist that signoff passes (``orishift/wiring.py``), and ``doc/accuracy.md`` gives its error at every corner.

That extraction holds capacitance alone. The delay rows are held again on the decoder extracted with the resistance of its wires and contacts: ``rowdec_rc`` is the decoder as one instance, which signoff extracts with ``parasitics = "rc"``, and ``benches/delay_rc.sp`` is the delay bench on it (rows ``rc_wl_rise_delay``, ``rc_wl_fall_delay`` and ``rc_rise_fall_mismatch``). In the kit's Magic technology file each licon costs 185 ohm on n-diffusion and 585 ohm on p-diffusion, and a 0.55 um finger holds one, shared with its neighbour, so every stage of the enable path is slower on this extraction, through its sources most of all. The word line rises 1.010 ns and falls 0.893 ns after EN at ss_cold, with the mismatch at most 18.5 % (ff_hot), from the same sign-off run. The rise misses the 1.0 ns row, which stands in ``signoff/pending``.
