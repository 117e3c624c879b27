* cavrange window bench: effective thresholds and decision timing
*******************************************************************************
* window.sp
* Whole circuit, trip points found by bisection in their stages
*******************************************************************************

.include harness.spice

* vstim is stepped 240 ns into each cycle by the control loop below
vstim vd 0 dc 0
vsup  vdda 0 dc {vdd}

.options method=gear itl4=100 reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-12 rshunt=1e12 num_threads=1
.tran 1n 12.3u 0 10n
.save v(vinp) v(vinn) v(voutp) v(voutn) v(exp2) v(exp1) v(exp0) v(valid) v(vddd) v(vdda) v(xdut.p1e)
+ v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.s1) v(xdut.s2)

.control
set rshunt=1e12 num_threads=1
set wr_singlescale
set wr_vecnames

* Targets, one per cycle in turn: upper and lower trip point of stage 1,
* stage 2 (stage 1 at gain 1) and stage 3 (stages 1 and 2 at gain 1). Each
* bracket is its window widened by 5 mV on both sides, so that a trip point
* outside the window ends outside it, and is halved seven times (1 mV).
let edge_low = vector(6)
let edge_high = vector(6)
let edge_low[0] = 15.625e-3
let edge_low[1] = 15.625e-3
let edge_high[0] = 125e-3
let edge_high[1] = 125e-3
let edge_low[2] = 62.5e-3
let edge_low[3] = 62.5e-3
let edge_high[2] = 125e-3
let edge_high[3] = 125e-3
let edge_low[4] = 125e-3
let edge_low[5] = 125e-3
let edge_high[4] = 250e-3
let edge_high[5] = 250e-3
let sign = vector(6)
let sign[0] = 1
let sign[1] = -1
let sign[2] = 1
let sign[3] = -1
let sign[4] = 1
let sign[5] = -1
let nominal = sign
let low = vector(6)
let high = vector(6)
let low[0] = edge_low[0] - 5e-3
let high[0] = edge_high[0] + 5e-3
let low[1] = -edge_high[1] - 5e-3
let high[1] = -edge_low[1] + 5e-3
let low[2] = edge_low[2] - 5e-3
let high[2] = edge_high[2] + 5e-3
let low[3] = -edge_high[3] - 5e-3
let high[3] = -edge_low[3] + 5e-3
let low[4] = edge_low[4] - 5e-3
let high[4] = edge_high[4] + 5e-3
let low[5] = -edge_high[5] - 5e-3
let high[5] = -edge_low[5] + 5e-3
let tried = vector(6)
let warmup = 4
let rounds = 7
let period = 250n
let half = 0.5

* Two pauses a cycle, away from the clock edges. At 115 ns the stage 2 decision
* on the previous level is held, at 240 ns those of stage 1 on this level and of
* stage 3 on the previous one. The next level is applied at 240 ns, 130 ns
* ahead of its sampling instant.
let early = 115n
let late = 240n
let last_cycle = warmup + 6 * rounds + 1
let cycle = warmup - 1
let stop_at = cycle * period + late
stop when time > $&stop_at
run

while cycle < last_cycle
* next level
  let next = cycle + 1 - warmup
  let level = 0
  if next >= 0
    if next < 6 * rounds
      let target = next - 6 * floor(next / 6)
      let level = (low[target] + high[target]) * half
      let tried[target] = level
    end
  end
  alter vstim dc = $&level
  delete all
  let cycle = cycle + 1
  let stop_at = cycle * period + early
  stop when time > $&stop_at
  resume

* stage 2 on the previous level
  let last = length(time) - 1
  let logic = v(vdda)[last] * half
  let earlier = cycle - 1 - warmup
  if earlier >= 0
    let target = earlier - 6 * floor(earlier / 6)
    if target >= 2
      if target < 4
        let inside = v(xdut.g2)[last] > logic
        if nominal[target] > 0
          if inside
            let low[target] = tried[target]
          else
            let high[target] = tried[target]
          end
        else
          if inside
            let high[target] = tried[target]
          else
            let low[target] = tried[target]
          end
        end
      end
    end
  end
  delete all
  let stop_at = cycle * period + late
  stop when time > $&stop_at
  resume

* stage 1 on this level, stage 3 on the previous one
  let last = length(time) - 1
  let now = cycle - warmup
  if now >= 0
    let target = now - 6 * floor(now / 6)
    if target < 2
      let inside = v(xdut.g1)[last] > logic
      if nominal[target] > 0
        if inside
          let low[target] = tried[target]
        else
          let high[target] = tried[target]
        end
      else
        if inside
          let high[target] = tried[target]
        else
          let low[target] = tried[target]
        end
      end
    end
  end
  if earlier >= 0
    let target = earlier - 6 * floor(earlier / 6)
    if target >= 4
      let inside = v(xdut.g3)[last] > logic
      if nominal[target] > 0
        if inside
          let low[target] = tried[target]
        else
          let high[target] = tried[target]
        end
      else
        if inside
          let high[target] = tried[target]
        else
          let low[target] = tried[target]
        end
      end
    end
  end
end
delete all
resume
rusage tranpoints traniter trantime

* trip points, mV at the input, and margins to the window edges
let trip = (low + high) * half * 1000
let magnitude = abs(trip)
let lower_margin = magnitude - edge_low*1000
let upper_margin = edge_high*1000 - magnitude
let trip_s1_upper_mv = trip[0]
let trip_s1_lower_mv = trip[1]
let trip_s2_upper_mv = trip[2]
let trip_s2_lower_mv = trip[3]
let trip_s3_upper_mv = trip[4]
let trip_s3_lower_mv = trip[5]
let margin_min_mv = vecmin(lower_margin)
if vecmin(upper_margin) < margin_min_mv
  let margin_min_mv = vecmin(upper_margin)
end
let bracket_mv = vecmax(high - low) * 1000
print trip_s1_upper_mv trip_s1_lower_mv trip_s2_upper_mv trip_s2_lower_mv trip_s3_upper_mv trip_s3_lower_mv
print margin_min_mv bracket_mv
wrdata window.txt v(vinp) v(vinn) v(voutp) v(voutn) v(exp2) v(exp1) v(exp0) v(valid) v(vddd) v(vdda) v(xdut.p1e) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.s1) v(xdut.s2)
.endc

.end
