tap_jump: large coarse jump on the first-cut ring DCO at tt
****************************************************************************
* tap_jump.sp  Coarse jump from tap 0 to tap 15 at tt
****************************************************************************

.include ring_bench.inc

.control
set num_threads = 1

* ----------------------------------------------------------------------------
* Case
* ----------------------------------------------------------------------------
* The case comes from -D case=NAME (jump, tap_only, zero, tap_15_top) and the
* jump time from -D t_jump=SECONDS. The run folder needs a .spiceinit that
* loads the PSP103 OSDI model, or no kit device can be built.

if $?case = 0
  set case = jump
end
if $?t_jump = 0
  set t_jump = 8e-9
end
set known = 0

strcmp differs $case jump
if $differs = 0
  alterparam t_jump           = $t_jump
  alterparam tap_0_after      = 0
  alterparam tap_15_after     = 1
  alterparam mid_after        = 0
  alterparam fine_first_after = 1
  alterparam fine_rest_after  = 1
  alterparam fine_last_after  = 1
  let jump        = $t_jump
  let stop        = jump + 40e-9
  let before_from = jump - 4e-9
  let settle_from = jump + 20e-9
  set known = 1
end

strcmp differs $case tap_only
if $differs = 0
  alterparam t_jump           = $t_jump
  alterparam tap_0_after      = 0
  alterparam tap_15_after     = 1
  let jump        = $t_jump
  let stop        = jump + 40e-9
  let before_from = jump - 4e-9
  let settle_from = jump + 20e-9
  set known = 1
end

strcmp differs $case zero
if $differs = 0
  alterparam tap_0_before      = 0
  alterparam tap_0_after       = 0
  alterparam tap_15_before     = 1
  alterparam tap_15_after      = 1
  alterparam mid_before        = 0
  alterparam mid_after         = 0
  alterparam fine_first_before = 1
  alterparam fine_first_after  = 1
  alterparam fine_rest_before  = 1
  alterparam fine_rest_after   = 1
  alterparam fine_last_before  = 1
  alterparam fine_last_after   = 1
  let jump        = 1
  let stop        = 40e-9
  let before_from = 1
  let settle_from = 15e-9
  set known = 1
end

strcmp differs $case tap_15_top
if $differs = 0
  alterparam tap_0_before  = 0
  alterparam tap_0_after   = 0
  alterparam tap_15_before = 1
  alterparam tap_15_after  = 1
  let jump        = 1
  let stop        = 30e-9
  let before_from = 1
  let settle_from = 12e-9
  set known = 1
end

if $known = 0
  echo "tap_jump: unknown case $case"
  quit 1
end

* The window times cross the transient as text, so the vectors used below
* do not depend on the plot that was current before the run. A held case
* leaves the jump at 1 s, past the stop time.
set jump_time   = "$&jump"
set stop_time   = "$&stop"
set before_time = "$&before_from"
set settle_time = "$&settle_from"
echo "case = $case"
echo "t_jump = $jump_time"

reset

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------

tran 2p $stop_time 0 2p
rusage totaltime

* ----------------------------------------------------------------------------
* Periods of clk
* ----------------------------------------------------------------------------
* Walk the rising edges one at a time and print every period. The two means
* cover the 4 ns before the jump and the window from settle_time to the end.

let jump        = $jump_time
let before_from = $before_time
let settle_from = $settle_time

let from         = 0
let count        = 0
let previous     = 0
let after_count  = 0
let before_count = 0
let before_first = 0
let before_last  = 0
let settle_count = 0
let settle_first = 0
let settle_last  = 0
let shortest     = 1
let longest      = 0

while count < 400
  let edge = 0
  meas tran edge when v(clk)=0.6 rise=1 td=$&from
  if edge = 0
    break
  end

  if count > 0
    let period = edge - previous
    echo "period_$&count = $&period"
    if previous >= jump
      if period < shortest
        let shortest = period
      end
      if period > longest
        let longest = period
      end
    end
  end

  if edge >= before_from and edge < jump
    if before_count = 0
      let before_first = edge
    end
    let before_last  = edge
    let before_count = before_count + 1
  end

  if edge >= jump
    let after_count = after_count + 1
  end

  if edge >= settle_from
    if settle_count = 0
      let settle_first = edge
    end
    let settle_last  = edge
    let settle_count = settle_count + 1
  end

  let previous = edge
  let from     = edge + 1e-12
  let count    = count + 1
end

echo "edges = $&count"
if before_count > 1
  let period_before = (before_last - before_first) / (before_count - 1)
  echo "period_before = $&period_before"
end
if after_count > 1
  echo "edges_after_jump = $&after_count"
  echo "period_after_shortest = $&shortest"
  echo "period_after_longest = $&longest"
end
if settle_count > 1
  let period_settled = (settle_last - settle_first) / (settle_count - 1)
  echo "period_settled = $&period_settled"
end

* ----------------------------------------------------------------------------
* Edges on loop nodes
* ----------------------------------------------------------------------------
* Rising crossings of mid-supply on each node, counted in four windows: the
* 4 ns before the jump, 4 ns after it, the next 16 ns and the settled window.
* A node that carries one edge of the loop rises once a period. The swing
* before the jump shows how far down the coarse chain the fast code reaches.

if jump < $stop_time
  let stamp = time
  let last  = length(stamp) - 1
  let stamp = stamp[1,$&last]
  let early = jump + 4e-9
  foreach node fine c_1 c_2 c_3 c_4 c_5 c_6 c_7 c_8 c_9 c_10 c_11 c_12 c_13 c_14 c_15 r_15 r_8 r_1 r_0 mid
    let high = v(xdco.$node) gt 0.6
    let rise = (high[1,$&last] - high[0,$&last - 1]) gt 0
    let rises_before  = mean(rise * (stamp ge before_from) * (stamp lt jump)) * last
    let rises_early   = mean(rise * (stamp ge jump) * (stamp lt early)) * last
    let rises_middle  = mean(rise * (stamp ge early) * (stamp lt settle_from)) * last
    let rises_settled = mean(rise * (stamp ge settle_from)) * last
    meas tran low_before  min v(xdco.$node) from=$before_time to=$jump_time
    meas tran high_before max v(xdco.$node) from=$before_time to=$jump_time
    echo "rises_before_$node = $&rises_before"
    echo "rises_early_$node = $&rises_early"
    echo "rises_middle_$node = $&rises_middle"
    echo "rises_settled_$node = $&rises_settled"
    echo "swing_low_$node = $&low_before"
    echo "swing_high_$node = $&high_before"
  end
end
.endc

.end
