* halved replica probe at k of 2, 2.5 and 3
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../../netlist/sky130/lcdrv.spice
.temp -40
.param wmpr=1.1
vh vddh 0 1.8
vl vddl 0 0.81
xs vddl vddl vbias wl vddh 0 lcdrv
* replica: two chains of the stack, so s = 2
xra1 vbias vddl m1 0 sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 nf=1
xrb1 m1 vddl 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 nf=1
xra2 vbias vddl m2 0 sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 nf=1
xrb2 m2 vddl 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 nf=1
xmpr vbias vbias vddh vddh sky130_fd_pr__pfet_01v8 w={wmpr} l=0.5 nf=1
.control
set num_threads=1
foreach k 2 2.5 3
  let w = $k * 1.1 / 2
  alterparam wmpr = $&w
  reset
  op
  echo "k=$k full: vbias=$&v(vbias) x=$&v(xs.x) wl=$&v(wl)"
  let wh = w / 2
  alterparam wmpr = $&wh
  reset
  op
  echo "k=$k halved: vbias=$&v(vbias) x=$&v(xs.x) wl=$&v(wl)"
end
.endc
.end
