* VBIAS kick from all four address bits switching together, extracted decoder, EN low and then high
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddl=0.9
.include ../../../netlist/sky130/inbuf.spice
.include ../../../build/pex/rowdec.spice

* The deck sets no temperature, so on its own it runs at tt and 27 C, and signoff sim can set each
* corner's own.

* SUPPLIES
vh vddh 0 {vdd}
vl vddl 0 {vddl}

* INPUTS
* One source drives all four address inverters, so every bit switches on the same edge. The address
* goes 0000 to 1111 at 1 ns and back at 11 ns with EN low, EN rises at 21 ns, and the address steps
* again at 26 ns and 36 ns.
va a_n 0 pwl(0 {vddl} 1n {vddl} 1.05n 0 11n 0 11.05n {vddl} 26n {vddl} 26.05n 0 36n 0 36.05n {vddl})
ven en_n 0 pwl(0 {vddl} 21n {vddl} 21.05n 0)
xia0 a_n a0 vddl 0 inbuf
xia1 a_n a1 vddl 0 inbuf
xia2 a_n a2 vddl 0 inbuf
xia3 a_n a3 vddl 0 inbuf
xien en_n en vddl 0 inbuf

* DECODER
xdut a0 a1 a2 a3 en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddh vddl 0 rowdec

* LOADS
* Only word lines 0 and 15 rise, and each carries a row of cells as in the convert bench.
cwl0 wl0 0 45f
cwl15 wl15 0 45f

.save v(xdut.vbias) v(a0) v(en)
* No KLU here: at ss_hot with VDDL 0.9 V it started the transient from an operating point with VBIAS at
* -0.61 V, and the probe read the recovery as a 453 mV move.

.control
set num_threads=1
tran 10p 46n

* JUDGING
* Each phase is judged against VBIAS just before its first address edge. The measurements write to
* /dev/null, so that only the echoed figures read as "name = number".
meas tran level_low find v(xdut.vbias) at=0.9n > /dev/null
meas tran top_low max v(xdut.vbias) from=1n to=21n > /dev/null
meas tran bottom_low min v(xdut.vbias) from=1n to=21n > /dev/null
meas tran level_high find v(xdut.vbias) at=25.9n > /dev/null
meas tran top_high max v(xdut.vbias) from=26n to=46n > /dev/null
meas tran bottom_high min v(xdut.vbias) from=26n to=46n > /dev/null
meas tran a0_top max v(a0) from=1n to=11n > /dev/null
meas tran en_top max v(en) from=26n to=46n > /dev/null
let move_low = 1000 * max(top_low - level_low, level_low - bottom_low)
let move_high = 1000 * max(top_high - level_high, level_high - bottom_high)
let drift = 1000 * (level_high - level_low)

* A source that never reached the decoder would leave VBIAS still, so the inputs are checked first.
if a0_top < 0.9 * @vl[dc] | en_top < 0.9 * @vl[dc]
  echo "Error: the address or enable input never rose"
  quit 1
end
let vddl_level = @vl[dc]
echo "vddl_v = $&vddl_level"
echo "vbias_level_v = $&level_low"
echo "vbias_drift_mv = $&drift"
echo "vbias_move_en_low_mv = $&move_low"
echo "vbias_move_en_high_mv = $&move_high"
.endc
.end
