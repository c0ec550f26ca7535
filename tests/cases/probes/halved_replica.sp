* halved replica probe: one address converter under the row replica, MPR as sized and halved, ss, DC
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../../netlist/sky130/replica.spice
.include ../../../netlist/sky130/addrconv.spice
.temp -40

* SUPPLIES
vh vddh 0 1.8
vl vddl 0 0.81
va a 0 0

* CONVERTER
xrep vbias vddl vddh 0 replica
xconv a ah ahb vbias vddh 0 addrconv

* TRIP COPY
* A second converter with MPL off and AH held at half VDDH, so that MPY's feedback is broken.
* INV1 trips where vah carries no current, and X of this copy is then INV1's trip point.
vah aht 0 0.9
xtrip a aht ahbt vddh vddh 0 addrconv

* KEEPER COPY
* A third converter under the replica with AH held at VSS, so MPY is fully on as the sizing tool takes it.
vak ahk 0 0
xkeep a ahk ahbk vbias vddh 0 addrconv

.control
set num_threads=1
let full = @m.xrep.xmpr.msky130_fd_pr__pfet_01v8[m]
let halved = full / 2
echo "mpr_full = $&full"

foreach celsius -40 125
  set temp = $celsius
  set corner = ss_cold
  if $celsius > 0
    set corner = ss_hot
  end
  foreach level 081 090
    let supply = $level / 100
    alter vl dc=$&supply

    * A rises slowly from 0, so X leaves the high state with MPY on, as on a selecting edge.
    alter @m.xrep.xmpr.msky130_fd_pr__pfet_01v8[m]=$&full
    dc va 0 $&supply 1m
    meas dc trip_point find v(xtrip.x) when i(vah)=0
    let last = length(v(a)) - 1
    let bias = v(vbias)[last]
    let x = v(xconv.x)[last]
    let out = v(ah)[last]
    echo "trip_{$corner}_vddl{$level} = $&trip_point"
    echo "vbias_{$corner}_vddl{$level}_full = $&bias"
    echo "x_{$corner}_vddl{$level}_full = $&x"
    echo "ah_{$corner}_vddl{$level}_full = $&out"

    alter @m.xrep.xmpr.msky130_fd_pr__pfet_01v8[m]=$&halved
    dc va 0 $&supply 1m
    let last = length(v(a)) - 1
    let bias = v(vbias)[last]
    let x = v(xconv.x)[last]
    let out = v(ah)[last]
    let held = v(xkeep.x)[last]
    echo "vbias_{$corner}_vddl{$level}_halved = $&bias"
    echo "x_{$corner}_vddl{$level}_halved = $&x"
    echo "ah_{$corner}_vddl{$level}_halved = $&out"
    echo "xkeep_{$corner}_vddl{$level}_halved = $&held"
  end
end
.endc
.end
