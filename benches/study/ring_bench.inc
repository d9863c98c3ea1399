****************************************************************************
* ring_bench.inc  Supplies and code drivers of the first-cut ring
****************************************************************************
* Every control level is a logic value (0 or 1) before and after t_jump.
* A deck holds a code from time zero by setting t_jump past the stop time.

.lib cornerMOSlv.lib mos_tt
.include ../../build/study/ring_first_cut.spice

.temp 27
.options temp=27

* ----------------------------------------------------------------------------
* Timing and code levels
* ----------------------------------------------------------------------------

.param supply     = 1.2
.param t_enable   = 0.2n
.param t_edge     = 10p
.param t_jump     = 1

.param tap_0_before      = 1   tap_0_after      = 1
.param tap_1_before      = 0   tap_1_after      = 0
.param tap_15_before     = 0   tap_15_after     = 0
.param mid_before        = 1   mid_after        = 1
.param fine_first_before = 0   fine_first_after = 0
.param fine_rest_before  = 0   fine_rest_after  = 0
.param fine_last_before  = 0   fine_last_after  = 0

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vvdd vdd 0 {supply}
Vvss vss 0 0

* ----------------------------------------------------------------------------
* Code drivers
* ----------------------------------------------------------------------------
* fine_first is fine_0, fine_rest is fine_1 to fine_29 and fine_last is
* fine_30, which covers fine codes 0, 1, 30 and 31. Taps 2 to 14 stay low.

Ven en 0 pwl(0 0 {t_enable} 0 {t_enable + t_edge} {supply})

Vtap_0      tap_0      0 pwl(0 {supply * tap_0_before}      {t_jump} {supply * tap_0_before}      {t_jump + t_edge} {supply * tap_0_after})
Vtap_1      tap_1      0 pwl(0 {supply * tap_1_before}      {t_jump} {supply * tap_1_before}      {t_jump + t_edge} {supply * tap_1_after})
Vtap_15     tap_15     0 pwl(0 {supply * tap_15_before}     {t_jump} {supply * tap_15_before}     {t_jump + t_edge} {supply * tap_15_after})
Vmid        mid_all    0 pwl(0 {supply * mid_before}        {t_jump} {supply * mid_before}        {t_jump + t_edge} {supply * mid_after})
Vfine_first fine_first 0 pwl(0 {supply * fine_first_before} {t_jump} {supply * fine_first_before} {t_jump + t_edge} {supply * fine_first_after})
Vfine_rest  fine_rest  0 pwl(0 {supply * fine_rest_before}  {t_jump} {supply * fine_rest_before}  {t_jump + t_edge} {supply * fine_rest_after})
Vfine_last  fine_last  0 pwl(0 {supply * fine_last_before}  {t_jump} {supply * fine_last_before}  {t_jump + t_edge} {supply * fine_last_after})

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------

Xdco en
+ tap_0 tap_1 0 0 0 0 0 0 0 0 0 0 0 0 0 tap_15
+ mid_all mid_all mid_all mid_all mid_all mid_all mid_all mid_all
+ mid_all mid_all mid_all mid_all mid_all mid_all mid_all mid_all
+ mid_all mid_all mid_all mid_all mid_all mid_all mid_all
+ fine_first
+ fine_rest fine_rest fine_rest fine_rest fine_rest fine_rest fine_rest fine_rest
+ fine_rest fine_rest fine_rest fine_rest fine_rest fine_rest fine_rest fine_rest
+ fine_rest fine_rest fine_rest fine_rest fine_rest fine_rest fine_rest fine_rest
+ fine_rest fine_rest fine_rest fine_rest fine_rest
+ fine_last
+ clk vdd vss dco
