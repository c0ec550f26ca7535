* address setup probe: A0 to the predecoded lines and word line 1 with EN held high, ss, -40 C, VDDL 0.81 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vdd=1.8 vddl=0.81
.include ../../../netlist/sky130/inbuf.spice
.include ../../../netlist/sky130/rowdec.spice
.include ../../../netlist/sky130/row16.spice
vh vddh 0 {vdd}
vl vddl 0 {vddl}
va0 a0_n 0 pulse({vddl} 0 2n 50p 50p 10n 20n)
va1 a1_n 0 {vddl}
va2 a2_n 0 {vddl}
va3 a3_n 0 {vddl}
ven en_n 0 0
xia0 a0_n a0 vddl 0 inbuf
xia1 a1_n a1 vddl 0 inbuf
xia2 a2_n a2 vddl 0 inbuf
xia3 a3_n a3 vddl 0 inbuf
xien en_n en vddl 0 inbuf
xdut a0 a1 a2 a3 en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddh vddl 0 rowdec
xrow wl1 vddh vddh vddh vddh vddh vddh vddh vddh vddh vddh vddh vddh vddh vddh vddh vddh
+ vddh vddh vddh vddh vddh vddh vddh vddh vddh vddh vddh vddh vddh vddh vddh vddh vddh 0 row16
.options klu
.control
set num_threads=1
tran 10p 24n
let h = v(vddl)[0]/2

* A0 RISING
meas tran t_pa1r trig v(a0) val=$&h rise=1 targ v(xdut.pa1) val=1.62 rise=1
meas tran t_pa0f trig v(a0) val=$&h rise=1 targ v(xdut.pa0) val=0.18 fall=1
meas tran t_wl1r trig v(a0) val=$&h rise=1 targ v(wl1) val=0.9 rise=1
meas tran t_xf trig v(a0) val=$&h rise=1 targ v(xdut.xaconv0.x) val=0.9 fall=1

* A0 FALLING
meas tran t_pa1f trig v(a0) val=$&h fall=1 targ v(xdut.pa1) val=0.18 fall=1
meas tran t_pa0r trig v(a0) val=$&h fall=1 targ v(xdut.pa0) val=1.62 rise=1
meas tran t_wl1f trig v(a0) val=$&h fall=1 targ v(wl1) val=0.9 fall=1
meas tran t_xr trig v(a0) val=$&h fall=1 targ v(xdut.xaconv0.x) val=0.9 rise=1

let pa1_rise_ns = t_pa1r * 1e9
let pa0_fall_ns = t_pa0f * 1e9
let wl1_rise_ns = t_wl1r * 1e9
let x_fall_ns = t_xf * 1e9
let pa1_fall_ns = t_pa1f * 1e9
let pa0_rise_ns = t_pa0r * 1e9
let wl1_fall_ns = t_wl1f * 1e9
let x_rise_ns = t_xr * 1e9
print pa1_rise_ns pa0_fall_ns wl1_rise_ns x_fall_ns pa1_fall_ns pa0_rise_ns wl1_fall_ns x_rise_ns
.endc
.end
