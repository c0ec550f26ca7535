* bit cell write and read probe, schematic, one corner per run
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../../netlist/sky130/bitcell.spice
.temp -40
vh vddh 0 1.8
* write 0 at 1 ns, read it back at 4 ns with both bit lines floating from 1.8 V
vwl wl 0 pwl(0 0 1n 0 1.05n 1.8 2n 1.8 2.05n 0 4n 0 4.05n 1.8 5n 1.8 5.05n 0)
swbl bl drvbl wen 0 sw
vdrv drvbl 0 pwl(0 1.8 0.9n 1.8 0.95n 0 2.1n 0 2.15n 1.8)
vwen wen 0 pwl(0 1 3n 1 3.05n 0)
swblb blb 1.8v wen 0 sw
v18 1.8v 0 1.8
.model sw sw vt=0.5 ron=100 roff=1e12
cbl bl 0 20f
cblb blb 0 20f
xc bl blb wl vddh 0 bitcell
.ic v(xc.Q)=1.8 v(xc.QB)=0
.control
set num_threads=1
tran 5p 6n uic
meas tran t_wl_on when v(wl)=0.9 rise=1
meas tran t_q_flip when v(xc.q)=0.9 fall=1
meas tran q_end find v(xc.q) at=2.5n
meas tran qb_end find v(xc.qb) at=2.5n
meas tran q_max max v(xc.q) from=4n to=5n
meas tran bl_end find v(bl) at=5n
meas tran blb_end find v(blb) at=5n
let write_ns = (t_q_flip - t_wl_on) * 1e9
let q_written = q_end
let qb_written = qb_end
let q_read_peak = q_max
let bl_split = blb_end - bl_end
print write_ns q_written qb_written q_read_peak bl_split
.endc
.end
