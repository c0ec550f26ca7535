* 16x16 array write and read-back, a checkerboard and its inverse written word by word and every word read back

* SUPPLIES
vh vddh 0 {vdd}
vl vddl 0 {vddl}

* INPUTS
* Each input goes through a VDDL inverter of the stated size, so the sources drive the complement.
* Every source is set in the .control section from the walk variables before the transient.
va0 a0_n 0 pwl(0 {vddl})
va1 a1_n 0 pwl(0 {vddl})
va2 a2_n 0 pwl(0 {vddl})
va3 a3_n 0 pwl(0 {vddl})
ven en_n 0 pwl(0 {vddl})
vwe we_n 0 pwl(0 {vddl})
vpre pre_n 0 pwl(0 {vddl})
vd0 d0_n 0 pwl(0 {vddl})
vd1 d1_n 0 pwl(0 {vddl})
vd2 d2_n 0 pwl(0 {vddl})
vd3 d3_n 0 pwl(0 {vddl})
vd4 d4_n 0 pwl(0 {vddl})
vd5 d5_n 0 pwl(0 {vddl})
vd6 d6_n 0 pwl(0 {vddl})
vd7 d7_n 0 pwl(0 {vddl})
vd8 d8_n 0 pwl(0 {vddl})
vd9 d9_n 0 pwl(0 {vddl})
vd10 d10_n 0 pwl(0 {vddl})
vd11 d11_n 0 pwl(0 {vddl})
vd12 d12_n 0 pwl(0 {vddl})
vd13 d13_n 0 pwl(0 {vddl})
vd14 d14_n 0 pwl(0 {vddl})
vd15 d15_n 0 pwl(0 {vddl})
xia0 a0_n a0 vddl 0 inbuf
xia1 a1_n a1 vddl 0 inbuf
xia2 a2_n a2 vddl 0 inbuf
xia3 a3_n a3 vddl 0 inbuf
xien en_n en vddl 0 inbuf
xiwe we_n we vddl 0 inbuf
xipre pre_n pre vddl 0 inbuf
xid0 d0_n d0 vddl 0 inbuf
xid1 d1_n d1 vddl 0 inbuf
xid2 d2_n d2 vddl 0 inbuf
xid3 d3_n d3 vddl 0 inbuf
xid4 d4_n d4 vddl 0 inbuf
xid5 d5_n d5 vddl 0 inbuf
xid6 d6_n d6 vddl 0 inbuf
xid7 d7_n d7 vddl 0 inbuf
xid8 d8_n d8 vddl 0 inbuf
xid9 d9_n d9 vddl 0 inbuf
xid10 d10_n d10 vddl 0 inbuf
xid11 d11_n d11 vddl 0 inbuf
xid12 d12_n d12 vddl 0 inbuf
xid13 d13_n d13 vddl 0 inbuf
xid14 d14_n d14 vddl 0 inbuf
xid15 d15_n d15 vddl 0 inbuf

* ARRAY
xdut a0 a1 a2 a3 en we pre d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddh vddl 0 rf16x16

* LOADS
* Every output drives about one VDDL gate of the reader.
cq0 q0 0 2f
cq1 q1 0 2f
cq2 q2 0 2f
cq3 q3 0 2f
cq4 q4 0 2f
cq5 q5 0 2f
cq6 q6 0 2f
cq7 q7 0 2f
cq8 q8 0 2f
cq9 q9 0 2f
cq10 q10 0 2f
cq11 q11 0 2f
cq12 q12 0 2f
cq13 q13 0 2f
cq14 q14 0 2f
cq15 q15 0 2f

.save v(vddl) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

.options klu

.control
set num_threads=1

* WALK TIMING
* The slot and the enable window are the convert walk's, from the configuration's .spiceinit.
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

* PRE falls 2.5 ns before the enable rises and WE rises 2 ns before it, once the precharge converter
* has released the bit lines, because WE reaches 64 write-driver gates through the array's buffer and
* takes about 2 ns to settle at ss and -40 C. WE falls with the enable, PRE rises 0.2 ns after it, and
* the outputs are sampled there, before the precharge reaches them.
let pre_fall = rise - 2.5n
let we_rise = rise - 2n
let sample = fall + 0.2n
if pre_fall <= 0 | fall <= rise | period <= sample + 2 * 50p
  echo "Error: walk_en_rise $walk_en_rise and walk_en_fall $walk_en_fall leave no room for PRE and WE inside walk_slot $walk_slot"
  quit 1
end
if ceiling <= 0 | ceiling > (fall - rise) / 4
  echo "Error: walk_step $walk_step must be positive and at most a quarter of the enable pulse"
  quit 1
end

* SEQUENCE
* Slots 0 to 15 write the checkerboard (bit b of word w is (w + b) mod 2), 16 to 31 read it back,
* 32 to 47 write its inverse and 48 to 63 read that back. Word w is addressed in slots w, w + 16 ...
let slots = 64
let stop = slots * period
let level = @vl[dc]
let edge = 50p

* Each PWL holds two points per slot, the level it leaves and the level it takes; the sources sit
* behind inverters, so every level is written as its complement.
let points = 4 * slots
foreach bit 0 1 2 3
  let wave = vector(points)
  let slot = 0
  while slot < slots
    let start = slot * period
    let word = slot - 16 * floor(slot / 16)
    let value = floor(word / 2^$bit) - 2 * floor(word / 2^($bit + 1))
    let wave[4 * slot] = start
    let wave[4 * slot + 1] = level * (1 - value)
    let wave[4 * slot + 2] = start + period - edge
    let wave[4 * slot + 3] = level * (1 - value)
    let slot = slot + 1
  end
  alter va$bit pwl = wave
end

* The enable, PRE and WE repeat in every slot, WE only in the writing slots.
let points = 10 * slots
let enable = vector(points)
let precharge = vector(points)
let write = vector(points)
let slot = 0
while slot < slots
  let start = slot * period
  let writing = 1
  if floor(slot / 16) = 1 | floor(slot / 16) = 3
    let writing = 0
  end
  let first = 10 * slot
  let enable[first] = start
  let enable[first + 1] = level
  let enable[first + 2] = start + rise
  let enable[first + 3] = level
  let enable[first + 4] = start + rise + edge
  let enable[first + 5] = 0
  let enable[first + 6] = start + fall
  let enable[first + 7] = 0
  let enable[first + 8] = start + fall + edge
  let enable[first + 9] = level
  let precharge[first] = start
  let precharge[first + 1] = 0
  let precharge[first + 2] = start + pre_fall
  let precharge[first + 3] = 0
  let precharge[first + 4] = start + pre_fall + edge
  let precharge[first + 5] = level
  let precharge[first + 6] = start + sample
  let precharge[first + 7] = level
  let precharge[first + 8] = start + sample + edge
  let precharge[first + 9] = 0
  let write[first] = start
  let write[first + 1] = level
  let write[first + 2] = start + we_rise
  let write[first + 3] = level
  let write[first + 4] = start + we_rise + edge
  let write[first + 5] = level * (1 - writing)
  let write[first + 6] = start + fall
  let write[first + 7] = level * (1 - writing)
  let write[first + 8] = start + fall + edge
  let write[first + 9] = level
  let slot = slot + 1
end
alter @ven[pwl] = enable
alter @vpre[pwl] = precharge
alter @vwe[pwl] = write

* The data of a writing slot is the pattern's bit; a reading slot keeps the last data.
let points = 4 * slots
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let wave = vector(points)
  let slot = 0
  let value = 0
  while slot < slots
    let start = slot * period
    let word = slot - 16 * floor(slot / 16)
    let inverse = floor(slot / 32)
    if floor(slot / 16) = 0 | floor(slot / 16) = 2
      let value = word + $bit + inverse - 2 * floor((word + $bit + inverse) / 2)
    end
    let wave[4 * slot] = start
    let wave[4 * slot + 1] = level * (1 - value)
    let wave[4 * slot + 2] = start + period - edge
    let wave[4 * slot + 3] = level * (1 - value)
    let slot = slot + 1
  end
  alter vd$bit pwl = wave
end

* TRANSIENT
tran $&ceiling $&stop

* A run that stopped short prints no figure, so signoff fails the bench.
let reached = time[length(time) - 1]
if reached < stop - ceiling
  echo "Error: the transient stopped at $&reached s of $&stop s"
  quit 1
end

* COUNTING
* A bit is read wrong unless its output lies beyond 90 % of VDDL for a one, or under 10 % for a
* zero, at the sample point of its reading slot.
* The measurements write to /dev/null, because every "name = number" line of the log is read as a figure.
let high = 0.9 * v(vddl)[0]
let low = 0.1 * v(vddl)[0]
let errors = 0
let read_high = v(vddl)[0]
let read_low = 0
foreach slot 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let at = $slot * period + sample
  let word = $slot - 16 * floor($slot / 16)
  let inverse = floor($slot / 32)
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let expected = word + $bit + inverse - 2 * floor((word + $bit + inverse) / 2)
    meas tran level_q find v(q$bit) at=$&at > /dev/null
    if expected = 1
      if level_q < read_high
        let read_high = level_q
      end
      if level_q < high
        echo "miss: word $&word bit $bit read $&level_q V for a one in slot $slot"
        let errors = errors + 1
      end
    else
      if level_q > read_low
        let read_low = level_q
      end
      if level_q > low
        echo "miss: word $&word bit $bit read $&level_q V for a zero in slot $slot"
        let errors = errors + 1
      end
    end
  end
end
echo "bit_errors = $&errors"
echo "one_lowest_v = $&read_high"
echo "zero_highest_v = $&read_low"
.endc
.end
