* cavrange window bench: effective thresholds and decision timing
*******************************************************************************
* window.sp
* Whole circuit, trip points found by bisection in their stages
*******************************************************************************

.include harness.spice

* vstim is stepped 60 ns into each cycle by the control loop below
vstim vd 0 dc 0
vsup  vdda 0 dc {vdd}

.options method=gear itl4=40 reltol=1e-3 abstol=1e-9 vntol=1e-4 chgtol=1e-12 rshunt=1e12 num_threads=1
.tran 1n 13.8u 0 10n
.save v(vinp) v(vinn) v(voutp) v(voutn) v(exp2) v(exp1) v(exp0) v(valid) v(vddd) v(vdda) v(xdut.p1e)
+ v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.s1) v(xdut.s2)

.control
set rshunt=1e12 num_threads=1
set wr_singlescale
set wr_vecnames

* Targets, one per cycle in turn: upper and lower trip point of stage 1,
* stage 2 (stage 1 at gain 1) and stage 3 (stages 1 and 2 at gain 1). Each
* bracket is its window widened by 5 mV on both sides, so that a trip point
* outside the window ends outside it, and is halved eight times (0.5 mV).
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
let rounds = 8
let period = 250n
let half = 0.5
* pauses fall 60 ns into phase 1, away from every clock edge
let offset = 60n

* first cycles at zero input while the circuit settles
let cycle = warmup
let stop_at = cycle * period + offset
stop when time > $&stop_at
run

let last_cycle = warmup + 6 * rounds + 2
while cycle < last_cycle
  let last = length(time) - 1
  let logic = v(vdda)[last] * half

* results: stages 1 and 2 one cycle late, stage 3 two cycles late
  let earlier = cycle - 1 - warmup
  if earlier >= 0
    let target = earlier - 6 * floor(earlier / 6)
    if target < 4
      if target < 2
        let inside = v(xdut.g1)[last] > logic
      else
        let inside = v(xdut.g2)[last] > logic
      end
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
  let earlier = cycle - 2 - warmup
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

* next level
  let now = cycle - warmup
  let level = 0
  if now < 6 * rounds
    let target = now - 6 * floor(now / 6)
    let level = (low[target] + high[target]) * half
    let tried[target] = level
  end
  alter vstim dc = $&level
  delete all
  let cycle = cycle + 1
  let stop_at = cycle * period + offset
  stop when time > $&stop_at
  resume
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
