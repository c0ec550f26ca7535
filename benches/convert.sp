* row decoder conversion, a walk through all sixteen addresses at 5 ns each

* SUPPLIES
vh vddh 0 {vdd}
vl vddl 0 {vddl}

* INPUTS
* Each input goes through a VDDL inverter of the stated size, so the sources drive the complement.
* The address changes at every 5 ns slot start, and EN is high from about 1 ns to 3.5 ns of each slot.
va0 a0_n 0 pulse({vddl} 0 5n 50p 50p 4.95n 10n)
va1 a1_n 0 pulse({vddl} 0 10n 50p 50p 9.95n 20n)
va2 a2_n 0 pulse({vddl} 0 20n 50p 50p 19.95n 40n)
va3 a3_n 0 pulse({vddl} 0 40n 50p 50p 39.95n 80n)
ven en_n 0 pulse({vddl} 0 1n 50p 50p 2.45n 5n)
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
* The step ceiling is 0.2 ns, because the walk is judged on levels, not on edges.
tran 200p 80n
let high = 0.9 * v(vddh)[0]
let low = 0.1 * v(vddh)[0]
let failures = 0

* The selected word line is sampled where its enable pulse ends, and every other one is held
* under 10 % of VDDH over the whole slot.
foreach slot 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let start = $slot * 5e-9 + 1e-11
  let stop = start + 4.98e-9
  let sample = $slot * 5e-9 + 3.5e-9
  meas tran selected find v(wl$slot) at=$&sample
  if selected < high
    echo "miss: word $slot at $&selected V when selected"
    let failures = failures + 1
  end
  foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $word ne $slot
      meas tran peak max v(wl$word) from=$&start to=$&stop
      if peak > low
        echo "miss: word $word at $&peak V during slot $slot"
        let failures = failures + 1
      end
    end
  end
end
echo "failures = $&failures"
.endc
.end
