* row decoder conversion, a walk through all sixteen addresses with one enable pulse each

* SUPPLIES
vh vddh 0 {vdd}
vl vddl 0 {vddl}

* INPUTS
* Each input goes through a VDDL inverter of the stated size, so the sources drive the complement.
* The timing written here is a placeholder. The .control section sets every source from the walk
* variables before the transient.
va0 a0_n 0 pulse({vddl} 0 1n 50p 50p 0.95n 2n)
va1 a1_n 0 pulse({vddl} 0 2n 50p 50p 1.95n 4n)
va2 a2_n 0 pulse({vddl} 0 4n 50p 50p 3.95n 8n)
va3 a3_n 0 pulse({vddl} 0 8n 50p 50p 7.95n 16n)
ven en_n 0 pulse({vddl} 0 0.5n 50p 50p 0.25n 1n)
xia0 a0_n a0 vddl 0 inbuf
xia1 a1_n a1 vddl 0 inbuf
xia2 a2_n a2 vddl 0 inbuf
xia3 a3_n a3 vddl 0 inbuf
xien en_n en vddl 0 inbuf

* DECODER
xdut a0 a1 a2 a3 en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddh vddl 0 rowdec

* LOADS
* Every word line carries the capacitance of one row of sixteen cells, its 32 access gates (0.79 fF
* each at tt) and its 19.95 fF of extracted wiring. A lumped load keeps each run of the walk short.
cwl0 wl0 0 45f
cwl1 wl1 0 45f
cwl2 wl2 0 45f
cwl3 wl3 0 45f
cwl4 wl4 0 45f
cwl5 wl5 0 45f
cwl6 wl6 0 45f
cwl7 wl7 0 45f
cwl8 wl8 0 45f
cwl9 wl9 0 45f
cwl10 wl10 0 45f
cwl11 wl11 0 45f
cwl12 wl12 0 45f
cwl13 wl13 0 45f
cwl14 wl14 0 45f
cwl15 wl15 0 45f

.save v(vddh) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)

* KLU factors the larger decks about ten times faster than the default solver on SG13G2.
.options klu

.control
set num_threads=1

* WALK TIMING
* The slot and the enable window come from the configuration's .spiceinit, in seconds, because each
* kit has its own walk. A missing or inconsistent figure stops the run before any figure is printed.
let missing = 0
if $?walk_slot = 0
  echo "Error: walk_slot is not set in .spiceinit"
  let missing = missing + 1
end
if $?walk_en_rise = 0
  echo "Error: walk_en_rise is not set in .spiceinit"
  let missing = missing + 1
end
if $?walk_en_fall = 0
  echo "Error: walk_en_fall is not set in .spiceinit"
  let missing = missing + 1
end
if $?walk_step = 0
  echo "Error: walk_step is not set in .spiceinit"
  let missing = missing + 1
end
if missing > 0
  quit 1
end
let period = $walk_slot
let rise = $walk_en_rise
let fall = $walk_en_fall
let ceiling = $walk_step
if rise <= 0 | fall <= rise | period <= fall
  echo "Error: walk_en_rise $walk_en_rise and walk_en_fall $walk_en_fall do not lie in order inside walk_slot $walk_slot"
  quit 1
end
if ceiling <= 0 | ceiling > (fall - rise) / 4
  echo "Error: walk_step $walk_step must be positive and at most a quarter of the enable pulse"
  quit 1
end

* SOURCES
* The address bits change at the start of a slot and EN is high from rise to fall inside it.
* The alter lines are written out per source, because a name built as @va$bit[pulse] is read as an
* indexed variable and ngspice then leaves the source unchanged without a word.
let level = @vl[dc]
let hold0 = period
let hold1 = 2 * period
let hold2 = 4 * period
let hold3 = 8 * period
let width0 = hold0 - 50p
let width1 = hold1 - 50p
let width2 = hold2 - 50p
let width3 = hold3 - 50p
let cycle0 = 2 * hold0
let cycle1 = 2 * hold1
let cycle2 = 2 * hold2
let cycle3 = 2 * hold3
alter @va0[pulse] = [ $&level 0 $&hold0 50p 50p $&width0 $&cycle0 ]
alter @va1[pulse] = [ $&level 0 $&hold1 50p 50p $&width1 $&cycle1 ]
alter @va2[pulse] = [ $&level 0 $&hold2 50p 50p $&width2 $&cycle2 ]
alter @va3[pulse] = [ $&level 0 $&hold3 50p 50p $&width3 $&cycle3 ]
let enable = fall - rise - 50p
alter @ven[pulse] = [ $&level 0 $&rise 50p 50p $&enable $&period ]

* TRANSIENT
* The step ceiling is the kit's own, because the walk is judged on levels, not on edges, and the
* slow kit's long slots would otherwise cost several times the steps.
let stop = 16 * period
tran $&ceiling $&stop
let high = 0.9 * v(vddh)[0]
let low = 0.1 * v(vddh)[0]
let failures = 0
let lowest = v(vddh)[0]
let highest = 0

* JUDGING
* The selected word line is sampled where its enable pulse ends. The one selected in the slot before
* still falls for up to about 1 ns into this slot, so it is held under 10 % of VDDH only from this
* slot's enable rise on. Every other word line is held there over the whole slot. Each window ends
* 10 ps before its slot does, so the last one stays inside the transient.
* The measurements write to /dev/null, because every "name = number" line of the log is read as a figure.
foreach slot 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let start = $slot * period
  let sample = start + fall
  let finish = start + period - 10p
  let previous = $slot - 1
  meas tran selected find v(wl$slot) at=$&sample > /dev/null
  if selected < lowest
    let lowest = selected
  end
  if selected < high
    echo "miss: word $slot at $&selected V at the end of its enable pulse in slot $slot"
    let failures = failures + 1
  end
  foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $word ne $slot
      let begin = start
      if $word = $&previous
        let begin = start + rise
      end
      meas tran peak max v(wl$word) from=$&begin to=$&finish > /dev/null
      if peak > highest
        let highest = peak
      end
      if peak > low
        echo "miss: word $word at $&peak V in slot $slot, while word $slot is selected"
        let failures = failures + 1
      end
    end
  end
end
* The two levels go beside the count, so that samples which all convert still show their spread.
echo "failures = $&failures"
echo "selected_low_v = $&lowest"
echo "unselected_high_v = $&highest"
.endc
.end
