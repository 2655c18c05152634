Input-referred offset of the match-line comparator, one mismatch sample, ML stepped across V_ref

.lib cornerMOSlv.lib mos_tt
.include periphery.spice
.temp {temp}
.option seed={seed}

.param supply = {vdd}
.param vref = {size.sense.vref}

* SEARCH
* A coarse pass steps ML up from vref - span to vref + span and back down, one
* strobe per level. A fine pass then steps across each coarse interval where
* MATCH changed, widened by overlap at both ends, on a fine grid offset by half
* a step from the coarse one. The decision before a level moves its threshold
* by up to a few millivolts, so the fine pass starts with a strobe at the bottom
* of the span and its up sweep always follows a mismatch, as in the coarse pass.
* The control block reads V_ref as reference, since vref there names the node.
.param span = 96m coarse = 8m fine = 0.5m overlap = 2m
.param first = 1n period = 1.6n low = 1n edge = 30p
.csparam supply = {supply}
.csparam reference = {vref}
.csparam span = {span}
.csparam coarse = {coarse}
.csparam fine = {fine}
.csparam overlap = {overlap}
.csparam first = {first}
.csparam period = {period}
.csparam low = {low}
.csparam edge = {edge}

Vvdd vdd 0 {supply}
Vvref vref 0 {vref}
Vml ml 0 pwl(0 {vref})
Vstrobe strobeb 0 pulse({supply} 0 {first} {edge} {edge} {low - edge} {period})
Xcomparator ml vref strobeb match vdd 0 tcam_comparator
Cmatch match 0 2f

.control
set num_threads=1
option numdgt=7

* CARRIED BETWEEN THE PASSES
let sweep = 2*span/coarse + 1
let fine_sweep = (coarse + 2*overlap)/fine + 3
let levels = vector(2*sweep)
let decided = vector(2*sweep)
let faults = 0
let undecided = 0
let up_low = reference - coarse
let up_high = reference + coarse
let down_high = reference + coarse
let down_low = reference - coarse
let up_threshold = 0
let down_threshold = 0
let up_band = 0
let down_band = 0
let count = sweep
let pass = 0

while pass < 2
  setplot const

  * LEVELS OF THE PASS, UP THEN DOWN
  if pass = 0
    let count = sweep
    let levels = vector(2*count)
    let j = 0
    while j < count
      let levels[j] = reference - span + j*coarse
      let levels[count + j] = reference + span - j*coarse
      let j = j + 1
    end
  else
    let count = fine_sweep
    let levels = vector(2*count)
    let levels[0] = reference - span
    let levels[1] = up_low - overlap
    let levels[count - 1] = up_high + overlap
    let levels[count] = down_high + overlap
    let levels[count + 1] = down_high + overlap
    let levels[2*count - 1] = down_low - overlap
    let j = 2
    while j < count - 1
      let levels[j] = up_low - overlap + (j - 1.5)*fine
      let levels[count + j] = down_high + overlap - (j - 1.5)*fine
      let j = j + 1
    end
  end

  * ML STAIRCASE, EACH LEVEL SET HALFWAY THROUGH THE RESET BEFORE ITS STROBE
  let points = vector(4*length(levels))
  let j = 0
  while j < length(levels)
    let change = first + j*period - (period - low)/2
    let previous = levels[0]
    if j > 0
      let previous = levels[j - 1]
    end
    let points[4*j] = change
    let points[4*j + 1] = previous
    let points[4*j + 2] = change + edge
    let points[4*j + 3] = levels[j]
    let j = j + 1
  end
  let points[0] = 0
  alter @vml[pwl] = points
  let stop = first + length(levels)*period
  tran 2p $&stop

  * DECISIONS, READ BEFORE EACH STROBE ENDS
  * A level within a fraction of a millivolt of the threshold can leave MATCH
  * between the rails at the end of the strobe. It is read against half the
  * supply and counted.
  let decided = vector(length(levels))
  let j = 0
  while j < length(levels)
    let sample = first + j*period + low - 10p
    meas tran level find v(match) at=$&sample
    let decided[j] = 0
    if level > supply/2
      let decided[j] = 1
    end
    if level < 0.9*supply
      if level > 0.1*supply
        let undecided = undecided + 1
      end
    end
    let j = j + 1
  end

  * EDGES OF EACH SWEEP
  * A decision moves the threshold of the next one by a fraction of a millivolt,
  * so a fine sweep may change more than once. Its threshold is then the middle
  * of the band from the first level read as the far side to the last read as
  * the near side, and the band's width is a step for every change.
  let changes_up = 0
  let changes_down = 0
  let first_high = -1
  let last_low = -1
  let first_low = -1
  let last_high = -1
  let j = 1
  while j < count
    let changes_up = changes_up + abs(decided[j] - decided[j - 1])
    let changes_down = changes_down + abs(decided[count + j] - decided[count + j - 1])
    if first_high < 0
      if decided[j] > 0.75
        let first_high = j
      end
    end
    if decided[j - 1] < 0.25
      let last_low = j - 1
    end
    if first_low < 0
      if decided[count + j] < 0.25
        let first_low = count + j
      end
    end
    if decided[count + j - 1] > 0.75
      let last_high = count + j - 1
    end
    let j = j + 1
  end

  * A MISMATCH BELOW AND A MATCH ABOVE AT BOTH ENDS OF EVERY SWEEP
  if decided[0] > 0.25
    let faults = faults + 1
  end
  if decided[count - 1] < 0.75
    let faults = faults + 1
  end
  if decided[count] < 0.75
    let faults = faults + 1
  end
  if decided[2*count - 1] > 0.25
    let faults = faults + 1
  end
  if pass = 1
    if decided[1] > 0.25
      let faults = faults + 1
    end
  end
  if pass = 0
    if changes_up <> 1
      let faults = faults + 1
    end
    if changes_down <> 1
      let faults = faults + 1
    end
  end
  if first_high > 0
    if last_low >= 0
      let up_low = levels[first_high - 1]
      let up_high = levels[first_high]
      let up_threshold = (levels[first_high] + levels[last_low])/2
      let up_band = changes_up*abs(levels[3] - levels[2])
    end
  end
  if first_low > count
    if last_high >= count
      let down_high = levels[first_low - 1]
      let down_low = levels[first_low]
      let down_threshold = (levels[first_low] + levels[last_high])/2
      let down_band = changes_down*abs(levels[count + 3] - levels[count + 2])
    end
  end
  let pass = pass + 1
end

let offset_up = 1000*(up_threshold - reference)
let offset_down = 1000*(down_threshold - reference)
let offset = (offset_up + offset_down)/2
let step_mv = 1000*fine
let band_mv = 1000*up_band
if down_band > up_band
  let band_mv = 1000*down_band
end
echo "comparator_offset_mv = $&offset"
echo "comparator_offset_up_mv = $&offset_up"
echo "comparator_offset_down_mv = $&offset_down"
echo "comparator_offset_step_mv = $&step_mv"
echo "comparator_offset_band_mv = $&band_mv"
echo "comparator_offset_undecided = $&undecided"
echo "comparator_offset_faults = $&faults"
.endc

.end
