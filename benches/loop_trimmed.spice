* ventrack loop gain at the sample's own trimmed code
* The code is searched as the trim bench searches it, at 27 C, 3.3 V and 2 mA, but on
* operating points with the tap gates held, since this deck needs op and ac.
.csparam corner_vdd = {vdd}

.control
set num_threads=1
set corner_temp = $temp
let vdd_corner = corner_vdd

* Each reset parses the deck again, so the trim point is set after every one. Vectors
* made after an analysis belong to its plot, so the search keeps its own in const.
let code = 0
let bit = 16
let step = 0
while step < 7
  if step < 5
    let trial = code + bit
  else
    let trial = code + step - 5
  end
  alterparam held_code = $&trial
  alterparam vdd = 3.3
  reset
  option temp=27
  alter iload dc = 2m
  op
  set point = $curplot
  setplot const
  let vout_trial = {$point}.v(vout)

  if step < 5
    if vout_trial ge 1.8
      let code = trial
    end
    let bit = bit / 2
  end
  if step = 5
    let error = abs(vout_trial - 1.8)
    if code = 31
      let step = step + 1
    end
  end
  if step = 6
    if abs(vout_trial - 1.8) lt error
      let code = trial
    end
  end
  let step = step + 1
end
echo "code = $&code"

* the loop at the corner, at that code
alterparam held_code = $&code
alterparam vdd = $&vdd_corner
reset
option temp=$corner_temp
.endc

.include benches/loop.spice
