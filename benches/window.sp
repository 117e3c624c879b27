* cavrange window bench: effective thresholds and decision timing
*******************************************************************************
* window.sp
* Whole circuit, trip points found by bisection in their stages
*******************************************************************************

.include harness.spice

* vstim is stepped 240 ns into each cycle by the control loop below
vstim vd 0 dc 0
vsup  vdda 0 dc {vdd}

.options method=gear itl4=100 reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-13 rshunt=1e12 num_threads=1
.tran 1n 7.3u 0 10n
.save v(vinp) v(vinn) v(voutp) v(voutn) v(exp2) v(exp1) v(exp0) v(valid) v(vddd) v(vdda) v(xdut.p1e)
+ v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.s1) v(xdut.s2) v(xdut.p1) v(xdut.p2)

.control
set rshunt=1e12 num_threads=1
* Where gmin and source stepping both fail, the operating point comes from a
* transient in which every source ramps up from zero over 1 us.
optran 1 1 1 10n 2u 1u
set wr_singlescale
set wr_vecnames

*==============================================================================
* Targets and brackets
*==============================================================================

* Six targets in turn, one a cycle: upper and lower trip point of stages 1, 2
* and 3. Levels and trip points are magnitudes at the stage's own input. Stage
* 2 is reached through stage 1 at gain 4 (input level/4), because its window
* reaches below T1, where stage 1 at gain 1 would hand it nothing. Stage 3 is
* reached with stages 1 and 2 at gain 1. Each bracket is the window widened by
* 5 mV on both sides and is halved four times (4.6 to 8.4 mV).
compose edge_low   values 15.625m 62.5m 125m
compose edge_high  values 125m    125m  250m
compose gain_ahead values 1       4     1
let low = vector(6) * 0
let high = vector(6) * 0
let target = 0
while target lt 6
  let stage = floor(target / 2)
  let low[target] = edge_low[stage] - 5m
  let high[target] = edge_high[stage] + 5m
  let target = target + 1
end

let rounds = 4
let samples = 6 * rounds
let warmup = 4
let period = 250n
let trial = vector(samples) * 0
let first = vector(samples) * 0
let second = vector(samples) * 0
let third = vector(samples) * 0
let off_path = 0

*==============================================================================
* Control loop
*==============================================================================

* Sample n is applied 240 ns into cycle warmup+n-1 and taken by stage 1 in
* cycle warmup+n. Its decisions are read while they are held: g1 at 240 ns of
* that cycle, g2 at 115 ns and g3 at 240 ns of the next. Comparisons use gt,
* because '>' on a let line redirects its output to a file.
let early = 115n
let late = 240n
let last_cycle = warmup + samples
let cycle = warmup - 1
let stop_at = cycle * period + late
stop when time > $&stop_at
run

while cycle lt last_cycle

* next level
  let sample = cycle + 1 - warmup
  let input = 0
  if sample lt samples
    let target = sample - 6 * floor(sample / 6)
    let stage = floor(target / 2)
    let polarity = 1 - 2 * (target - 2 * stage)
    let trial[sample] = (low[target] + high[target]) / 2
    let input = polarity * trial[sample] / gain_ahead[stage]
  end
  alter vstim dc = $&input
  delete all
  let cycle = cycle + 1
  let stop_at = cycle * period + early
  stop when time > $&stop_at
  resume

* stage 2 on the previous sample
  let last = length(time) - 1
  let logic = v(vdda)[last] / 2
  let previous = cycle - 1 - warmup
  if previous ge 0
    let second[previous] = v(xdut.g2)[last] gt logic
  end
  delete all
  let stop_at = cycle * period + late
  stop when time > $&stop_at
  resume

* stage 1 on this sample, stage 3 on the previous one
  let last = length(time) - 1
  let current = cycle - warmup
  if current lt samples
    let first[current] = v(xdut.g1)[last] gt logic
  end
  if previous ge 0
    let third[previous] = v(xdut.g3)[last] gt logic

* bisection step on the previous sample, now complete
    let target = previous - 6 * floor(previous / 6)
    let stage = floor(target / 2)
    let inside = first[previous]
    if stage eq 1
      let inside = second[previous]
      if first[previous] eq 0
        let off_path = off_path + 1
      end
    end
    if stage eq 2
      let inside = third[previous]
      if (first[previous] + second[previous]) gt 0
        let off_path = off_path + 1
      end
    end
    if inside
      let low[target] = trial[previous]
    else
      let high[target] = trial[previous]
    end
  end
end
delete all
resume
rusage tranpoints traniter trantime

*==============================================================================
* Trip points and margins
*==============================================================================

let magnitude = (low + high) / 2
let trip = magnitude * 1000
let trip_s1_upper_mv = trip[0]
let trip_s1_lower_mv = -trip[1]
let trip_s2_upper_mv = trip[2]
let trip_s2_lower_mv = -trip[3]
let trip_s3_upper_mv = trip[4]
let trip_s3_lower_mv = -trip[5]
print trip_s1_upper_mv trip_s1_lower_mv trip_s2_upper_mv trip_s2_lower_mv trip_s3_upper_mv trip_s3_lower_mv

let margin_min_mv = 1e3
let target = 0
while target lt 6
  let stage = floor(target / 2)
  let lower_margin = trip[target] - edge_low[stage] * 1000
  let upper_margin = edge_high[stage] * 1000 - trip[target]
  if lower_margin lt margin_min_mv
    let margin_min_mv = lower_margin
  end
  if upper_margin lt margin_min_mv
    let margin_min_mv = upper_margin
  end
  let target = target + 1
end
let bracket_mv = vecmax(high - low) * 1000
print bracket_mv
print off_path

* A trial on which a stage ahead took the other gain measured nothing, so the
* margin is withheld and the row fails.
if off_path eq 0
  print margin_min_mv
else
  echo window: $&off_path trials reached their stage through the wrong gain so no margin is given
end
wrdata window.txt v(vinp) v(vinn) v(voutp) v(voutn) v(exp2) v(exp1) v(exp0) v(valid) v(vddd) v(vdda) v(xdut.p1e) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.s1) v(xdut.s2) v(xdut.p1) v(xdut.p2)
.endc

.end
