* address path settling at ss and -40 C, VDDL 0.81 V: A0 to the predecoded lines and word line 1 with EN held high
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
let hh = 0.9
meas tran pa1r trig v(a0) val=$&h rise=1 targ v(xdut.pa1) val=1.62 rise=1
meas tran pa0f trig v(a0) val=$&h rise=1 targ v(xdut.pa0) val=0.18 fall=1
meas tran wl1r trig v(a0) val=$&h rise=1 targ v(wl1) val=0.9 rise=1
meas tran pa1f trig v(a0) val=$&h fall=1 targ v(xdut.pa1) val=0.18 fall=1
meas tran pa0r trig v(a0) val=$&h fall=1 targ v(xdut.pa0) val=1.62 rise=1
meas tran wl1f trig v(a0) val=$&h fall=1 targ v(wl1) val=0.9 fall=1
meas tran xf trig v(a0) val=$&h rise=1 targ v(xdut.xaconv0.x) val=0.9 fall=1
meas tran xr trig v(a0) val=$&h fall=1 targ v(xdut.xaconv0.x) val=0.9 rise=1
.endc
.end
