* row decoder word-line delay on its extraction with wire resistance, enable to a word line loaded by one row of sixteen cells

* SUPPLIES
vh vddh 0 {vdd}
vl vddl 0 {vddl}

* INPUTS
* Each input goes through a VDDL inverter of the stated size, so the sources drive the complement.
* Address 0 is held, and EN is high from about 1 ns to 11 ns, long enough for SKY130's slowest corner.
* The resistive extraction is slow to simulate, so the window is kept short.
va0 a0_n 0 {vddl}
va1 a1_n 0 {vddl}
va2 a2_n 0 {vddl}
va3 a3_n 0 {vddl}
ven en_n 0 pulse({vddl} 0 1n 50p 50p 9.95n 100n)
xia0 a0_n a0 vddl 0 inbuf
xia1 a1_n a1 vddl 0 inbuf
xia2 a2_n a2 vddl 0 inbuf
xia3 a3_n a3 vddl 0 inbuf
xien en_n en vddl 0 inbuf

* DECODER AND LOAD
xdut a0 a1 a2 a3 en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddh vddl 0 rowdec_rc
xrow wl0 vddh vddh vddh vddh vddh vddh vddh vddh vddh vddh vddh vddh vddh vddh vddh vddh
+ vddh vddh vddh vddh vddh vddh vddh vddh vddh vddh vddh vddh vddh vddh vddh vddh vddh 0 row16

* Same solver as the delay bench, so the two extractions differ only in their parasitics.
.options klu

.control
set num_threads=1
tran 20p 20n
let enhalf = v(vddl)[0] / 2
let wlhalf = v(vddh)[0] / 2
meas tran t_rise trig v(en) val=$&enhalf rise=1 targ v(wl0) val=$&wlhalf rise=1
meas tran t_fall trig v(en) val=$&enhalf fall=1 targ v(wl0) val=$&wlhalf fall=1
let wl_rise_ns = t_rise * 1e9
let wl_fall_ns = t_fall * 1e9
let mismatch_pct = 100 * abs(t_rise - t_fall) / min(t_rise, t_fall)
echo "wl_rise_ns = $&wl_rise_ns"
echo "wl_fall_ns = $&wl_fall_ns"
echo "mismatch_pct = $&mismatch_pct"
.endc
.end
