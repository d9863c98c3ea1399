fine_step: fine step at tap 0 and tap 1 on the first-cut ring DCO at tt
****************************************************************************
* fine_step.sp  Fine codes 0, 1, 30 and 31 held from time zero
****************************************************************************

.include ring_bench.inc

.control
set num_threads = 1

* ----------------------------------------------------------------------------
* Tap
* ----------------------------------------------------------------------------
* The tap comes from -D tap=0 or -D tap=1 (coarse code 15 or 14), and every
* mid unit is on. The run folder needs a .spiceinit that loads the PSP103
* OSDI model.

if $?tap = 0
  set tap = 0
end
strcmp differs $tap 1
if $differs = 0
  alterparam tap_0_before = 0
  alterparam tap_0_after  = 0
  alterparam tap_1_before = 1
  alterparam tap_1_after  = 1
  set window_start = 2e-9
  set periods      = 4
  set last_rise    = 5
  set stop_time    = 9e-9
else
  set window_start = 2e-9
  set periods      = 5
  set last_rise    = 6
  set stop_time    = 5.5e-9
end
echo "tap = $tap"

* ----------------------------------------------------------------------------
* Fine codes
* ----------------------------------------------------------------------------
* Fine load i is on for i >= code. The mean period is taken from the first
* edge after 2 ns, over five periods at tap 0 and four at tap 1, whose
* period is about 1.26 ns. Both windows start well past the start-up edge.

foreach code 0 1 30 31
  let first = $code le 0
  let rest  = $code le 1
  let last  = $code le 30
  alterparam fine_first_before = $&first
  alterparam fine_first_after  = $&first
  alterparam fine_rest_before  = $&rest
  alterparam fine_rest_after   = $&rest
  alterparam fine_last_before  = $&last
  alterparam fine_last_after   = $&last
  reset

  tran 2p $stop_time 0 2p
  rusage totaltime
  meas tran span trig v(clk) val=0.6 rise=1 td=$window_start targ v(clk) val=0.6 rise=$last_rise td=$window_start
  let period = span / $periods
  echo "period_fine_$code = $&period"
  set plot_$code = "$curplot"
end

* ----------------------------------------------------------------------------
* Steps in ps
* ----------------------------------------------------------------------------
* Steps are taken between the plots of the runs, because the echoed periods
* keep only six digits.

let step = ({$plot_0}.period - {$plot_1}.period) * 1e12
echo "step_0_1 = $&step"
let step = ({$plot_30}.period - {$plot_31}.period) * 1e12
echo "step_30_31 = $&step"
let step = ({$plot_0}.period - {$plot_31}.period) * 1e12 / 31
echo "step_mean = $&step"
.endc

.end
