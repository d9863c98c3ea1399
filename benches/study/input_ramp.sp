input_ramp: switching R of single devices under input ramps at tt
****************************************************************************
* input_ramp.sp  Switching R of single devices against input ramp
****************************************************************************

.lib cornerMOSlv.lib mos_tt
.temp 27
.options temp=27
.param supply = 1.20
Vsupply vdd 0 {supply}

* --------------------------------------------------------------------------
* Gate ramps
* --------------------------------------------------------------------------
* Each ramp takes the gate from rail to rail in 10, 100, 200 or 400 ps.

Vgn10 gn10 0 pwl(0 0 50p 0 60p {supply})
Vgp10 gp10 0 pwl(0 {supply} 50p {supply} 60p 0)
Vgn100 gn100 0 pwl(0 0 50p 0 150p {supply})
Vgp100 gp100 0 pwl(0 {supply} 50p {supply} 150p 0)
Vgn200 gn200 0 pwl(0 0 50p 0 250p {supply})
Vgp200 gp200 0 pwl(0 {supply} 50p {supply} 250p 0)
Vgn400 gn400 0 pwl(0 0 50p 0 450p {supply})
Vgp400 gp400 0 pwl(0 {supply} 50p {supply} 450p 0)

* --------------------------------------------------------------------------
* Devices
* --------------------------------------------------------------------------
* NMOS 1.0 um and PMOS 2.0 um wide at three lengths, each on 10 and 30 fF
* from the opposite rail

XM1 dn130_10_10 gn10 0 0 sg13_lv_nmos w=1.0u l=0.13u
.ic v(dn130_10_10)={supply}
C1 dn130_10_10 0 10f
XM2 dn130_10_30 gn10 0 0 sg13_lv_nmos w=1.0u l=0.13u
.ic v(dn130_10_30)={supply}
C2 dn130_10_30 0 30f
XM3 dn130_100_10 gn100 0 0 sg13_lv_nmos w=1.0u l=0.13u
.ic v(dn130_100_10)={supply}
C3 dn130_100_10 0 10f
XM4 dn130_100_30 gn100 0 0 sg13_lv_nmos w=1.0u l=0.13u
.ic v(dn130_100_30)={supply}
C4 dn130_100_30 0 30f
XM5 dn130_200_10 gn200 0 0 sg13_lv_nmos w=1.0u l=0.13u
.ic v(dn130_200_10)={supply}
C5 dn130_200_10 0 10f
XM6 dn130_200_30 gn200 0 0 sg13_lv_nmos w=1.0u l=0.13u
.ic v(dn130_200_30)={supply}
C6 dn130_200_30 0 30f
XM7 dn130_400_10 gn400 0 0 sg13_lv_nmos w=1.0u l=0.13u
.ic v(dn130_400_10)={supply}
C7 dn130_400_10 0 10f
XM8 dn130_400_30 gn400 0 0 sg13_lv_nmos w=1.0u l=0.13u
.ic v(dn130_400_30)={supply}
C8 dn130_400_30 0 30f
XM9 dn500_10_10 gn10 0 0 sg13_lv_nmos w=1.0u l=0.5u
.ic v(dn500_10_10)={supply}
C9 dn500_10_10 0 10f
XM10 dn500_10_30 gn10 0 0 sg13_lv_nmos w=1.0u l=0.5u
.ic v(dn500_10_30)={supply}
C10 dn500_10_30 0 30f
XM11 dn500_100_10 gn100 0 0 sg13_lv_nmos w=1.0u l=0.5u
.ic v(dn500_100_10)={supply}
C11 dn500_100_10 0 10f
XM12 dn500_100_30 gn100 0 0 sg13_lv_nmos w=1.0u l=0.5u
.ic v(dn500_100_30)={supply}
C12 dn500_100_30 0 30f
XM13 dn500_200_10 gn200 0 0 sg13_lv_nmos w=1.0u l=0.5u
.ic v(dn500_200_10)={supply}
C13 dn500_200_10 0 10f
XM14 dn500_200_30 gn200 0 0 sg13_lv_nmos w=1.0u l=0.5u
.ic v(dn500_200_30)={supply}
C14 dn500_200_30 0 30f
XM15 dn500_400_10 gn400 0 0 sg13_lv_nmos w=1.0u l=0.5u
.ic v(dn500_400_10)={supply}
C15 dn500_400_10 0 10f
XM16 dn500_400_30 gn400 0 0 sg13_lv_nmos w=1.0u l=0.5u
.ic v(dn500_400_30)={supply}
C16 dn500_400_30 0 30f
XM17 dn1000_10_10 gn10 0 0 sg13_lv_nmos w=1.0u l=1.0u
.ic v(dn1000_10_10)={supply}
C17 dn1000_10_10 0 10f
XM18 dn1000_10_30 gn10 0 0 sg13_lv_nmos w=1.0u l=1.0u
.ic v(dn1000_10_30)={supply}
C18 dn1000_10_30 0 30f
XM19 dn1000_100_10 gn100 0 0 sg13_lv_nmos w=1.0u l=1.0u
.ic v(dn1000_100_10)={supply}
C19 dn1000_100_10 0 10f
XM20 dn1000_100_30 gn100 0 0 sg13_lv_nmos w=1.0u l=1.0u
.ic v(dn1000_100_30)={supply}
C20 dn1000_100_30 0 30f
XM21 dn1000_200_10 gn200 0 0 sg13_lv_nmos w=1.0u l=1.0u
.ic v(dn1000_200_10)={supply}
C21 dn1000_200_10 0 10f
XM22 dn1000_200_30 gn200 0 0 sg13_lv_nmos w=1.0u l=1.0u
.ic v(dn1000_200_30)={supply}
C22 dn1000_200_30 0 30f
XM23 dn1000_400_10 gn400 0 0 sg13_lv_nmos w=1.0u l=1.0u
.ic v(dn1000_400_10)={supply}
C23 dn1000_400_10 0 10f
XM24 dn1000_400_30 gn400 0 0 sg13_lv_nmos w=1.0u l=1.0u
.ic v(dn1000_400_30)={supply}
C24 dn1000_400_30 0 30f
XM25 dp130_10_10 gp10 vdd vdd sg13_lv_pmos w=2.0u l=0.13u
.ic v(dp130_10_10)=0
C25 dp130_10_10 0 10f
XM26 dp130_10_30 gp10 vdd vdd sg13_lv_pmos w=2.0u l=0.13u
.ic v(dp130_10_30)=0
C26 dp130_10_30 0 30f
XM27 dp130_100_10 gp100 vdd vdd sg13_lv_pmos w=2.0u l=0.13u
.ic v(dp130_100_10)=0
C27 dp130_100_10 0 10f
XM28 dp130_100_30 gp100 vdd vdd sg13_lv_pmos w=2.0u l=0.13u
.ic v(dp130_100_30)=0
C28 dp130_100_30 0 30f
XM29 dp130_200_10 gp200 vdd vdd sg13_lv_pmos w=2.0u l=0.13u
.ic v(dp130_200_10)=0
C29 dp130_200_10 0 10f
XM30 dp130_200_30 gp200 vdd vdd sg13_lv_pmos w=2.0u l=0.13u
.ic v(dp130_200_30)=0
C30 dp130_200_30 0 30f
XM31 dp130_400_10 gp400 vdd vdd sg13_lv_pmos w=2.0u l=0.13u
.ic v(dp130_400_10)=0
C31 dp130_400_10 0 10f
XM32 dp130_400_30 gp400 vdd vdd sg13_lv_pmos w=2.0u l=0.13u
.ic v(dp130_400_30)=0
C32 dp130_400_30 0 30f
XM33 dp500_10_10 gp10 vdd vdd sg13_lv_pmos w=2.0u l=0.5u
.ic v(dp500_10_10)=0
C33 dp500_10_10 0 10f
XM34 dp500_10_30 gp10 vdd vdd sg13_lv_pmos w=2.0u l=0.5u
.ic v(dp500_10_30)=0
C34 dp500_10_30 0 30f
XM35 dp500_100_10 gp100 vdd vdd sg13_lv_pmos w=2.0u l=0.5u
.ic v(dp500_100_10)=0
C35 dp500_100_10 0 10f
XM36 dp500_100_30 gp100 vdd vdd sg13_lv_pmos w=2.0u l=0.5u
.ic v(dp500_100_30)=0
C36 dp500_100_30 0 30f
XM37 dp500_200_10 gp200 vdd vdd sg13_lv_pmos w=2.0u l=0.5u
.ic v(dp500_200_10)=0
C37 dp500_200_10 0 10f
XM38 dp500_200_30 gp200 vdd vdd sg13_lv_pmos w=2.0u l=0.5u
.ic v(dp500_200_30)=0
C38 dp500_200_30 0 30f
XM39 dp500_400_10 gp400 vdd vdd sg13_lv_pmos w=2.0u l=0.5u
.ic v(dp500_400_10)=0
C39 dp500_400_10 0 10f
XM40 dp500_400_30 gp400 vdd vdd sg13_lv_pmos w=2.0u l=0.5u
.ic v(dp500_400_30)=0
C40 dp500_400_30 0 30f
XM41 dp1000_10_10 gp10 vdd vdd sg13_lv_pmos w=2.0u l=1.0u
.ic v(dp1000_10_10)=0
C41 dp1000_10_10 0 10f
XM42 dp1000_10_30 gp10 vdd vdd sg13_lv_pmos w=2.0u l=1.0u
.ic v(dp1000_10_30)=0
C42 dp1000_10_30 0 30f
XM43 dp1000_100_10 gp100 vdd vdd sg13_lv_pmos w=2.0u l=1.0u
.ic v(dp1000_100_10)=0
C43 dp1000_100_10 0 10f
XM44 dp1000_100_30 gp100 vdd vdd sg13_lv_pmos w=2.0u l=1.0u
.ic v(dp1000_100_30)=0
C44 dp1000_100_30 0 30f
XM45 dp1000_200_10 gp200 vdd vdd sg13_lv_pmos w=2.0u l=1.0u
.ic v(dp1000_200_10)=0
C45 dp1000_200_10 0 10f
XM46 dp1000_200_30 gp200 vdd vdd sg13_lv_pmos w=2.0u l=1.0u
.ic v(dp1000_200_30)=0
C46 dp1000_200_30 0 30f
XM47 dp1000_400_10 gp400 vdd vdd sg13_lv_pmos w=2.0u l=1.0u
.ic v(dp1000_400_10)=0
C47 dp1000_400_10 0 10f
XM48 dp1000_400_30 gp400 vdd vdd sg13_lv_pmos w=2.0u l=1.0u
.ic v(dp1000_400_30)=0
C48 dp1000_400_30 0 30f

.control
set num_threads = 1
tran 1p 3n

* R from the slope of delay against load, R = dt / (dC ln 2)
meas tran tn130_10_10 trig v(gn10) val=0.6 rise=1 targ v(dn130_10_10) val=0.6 fall=1
meas tran tn130_10_30 trig v(gn10) val=0.6 rise=1 targ v(dn130_10_30) val=0.6 fall=1
let r_n_130_10 = (tn130_10_30 - tn130_10_10) / (20e-15 * 0.693147)
echo r_n_130_10 = $&r_n_130_10
meas tran tn130_100_10 trig v(gn100) val=0.6 rise=1 targ v(dn130_100_10) val=0.6 fall=1
meas tran tn130_100_30 trig v(gn100) val=0.6 rise=1 targ v(dn130_100_30) val=0.6 fall=1
let r_n_130_100 = (tn130_100_30 - tn130_100_10) / (20e-15 * 0.693147)
echo r_n_130_100 = $&r_n_130_100
meas tran tn130_200_10 trig v(gn200) val=0.6 rise=1 targ v(dn130_200_10) val=0.6 fall=1
meas tran tn130_200_30 trig v(gn200) val=0.6 rise=1 targ v(dn130_200_30) val=0.6 fall=1
let r_n_130_200 = (tn130_200_30 - tn130_200_10) / (20e-15 * 0.693147)
echo r_n_130_200 = $&r_n_130_200
meas tran tn130_400_10 trig v(gn400) val=0.6 rise=1 targ v(dn130_400_10) val=0.6 fall=1
meas tran tn130_400_30 trig v(gn400) val=0.6 rise=1 targ v(dn130_400_30) val=0.6 fall=1
let r_n_130_400 = (tn130_400_30 - tn130_400_10) / (20e-15 * 0.693147)
echo r_n_130_400 = $&r_n_130_400
meas tran tn500_10_10 trig v(gn10) val=0.6 rise=1 targ v(dn500_10_10) val=0.6 fall=1
meas tran tn500_10_30 trig v(gn10) val=0.6 rise=1 targ v(dn500_10_30) val=0.6 fall=1
let r_n_500_10 = (tn500_10_30 - tn500_10_10) / (20e-15 * 0.693147)
echo r_n_500_10 = $&r_n_500_10
meas tran tn500_100_10 trig v(gn100) val=0.6 rise=1 targ v(dn500_100_10) val=0.6 fall=1
meas tran tn500_100_30 trig v(gn100) val=0.6 rise=1 targ v(dn500_100_30) val=0.6 fall=1
let r_n_500_100 = (tn500_100_30 - tn500_100_10) / (20e-15 * 0.693147)
echo r_n_500_100 = $&r_n_500_100
meas tran tn500_200_10 trig v(gn200) val=0.6 rise=1 targ v(dn500_200_10) val=0.6 fall=1
meas tran tn500_200_30 trig v(gn200) val=0.6 rise=1 targ v(dn500_200_30) val=0.6 fall=1
let r_n_500_200 = (tn500_200_30 - tn500_200_10) / (20e-15 * 0.693147)
echo r_n_500_200 = $&r_n_500_200
meas tran tn500_400_10 trig v(gn400) val=0.6 rise=1 targ v(dn500_400_10) val=0.6 fall=1
meas tran tn500_400_30 trig v(gn400) val=0.6 rise=1 targ v(dn500_400_30) val=0.6 fall=1
let r_n_500_400 = (tn500_400_30 - tn500_400_10) / (20e-15 * 0.693147)
echo r_n_500_400 = $&r_n_500_400
meas tran tn1000_10_10 trig v(gn10) val=0.6 rise=1 targ v(dn1000_10_10) val=0.6 fall=1
meas tran tn1000_10_30 trig v(gn10) val=0.6 rise=1 targ v(dn1000_10_30) val=0.6 fall=1
let r_n_1000_10 = (tn1000_10_30 - tn1000_10_10) / (20e-15 * 0.693147)
echo r_n_1000_10 = $&r_n_1000_10
meas tran tn1000_100_10 trig v(gn100) val=0.6 rise=1 targ v(dn1000_100_10) val=0.6 fall=1
meas tran tn1000_100_30 trig v(gn100) val=0.6 rise=1 targ v(dn1000_100_30) val=0.6 fall=1
let r_n_1000_100 = (tn1000_100_30 - tn1000_100_10) / (20e-15 * 0.693147)
echo r_n_1000_100 = $&r_n_1000_100
meas tran tn1000_200_10 trig v(gn200) val=0.6 rise=1 targ v(dn1000_200_10) val=0.6 fall=1
meas tran tn1000_200_30 trig v(gn200) val=0.6 rise=1 targ v(dn1000_200_30) val=0.6 fall=1
let r_n_1000_200 = (tn1000_200_30 - tn1000_200_10) / (20e-15 * 0.693147)
echo r_n_1000_200 = $&r_n_1000_200
meas tran tn1000_400_10 trig v(gn400) val=0.6 rise=1 targ v(dn1000_400_10) val=0.6 fall=1
meas tran tn1000_400_30 trig v(gn400) val=0.6 rise=1 targ v(dn1000_400_30) val=0.6 fall=1
let r_n_1000_400 = (tn1000_400_30 - tn1000_400_10) / (20e-15 * 0.693147)
echo r_n_1000_400 = $&r_n_1000_400
meas tran tp130_10_10 trig v(gp10) val=0.6 fall=1 targ v(dp130_10_10) val=0.6 rise=1
meas tran tp130_10_30 trig v(gp10) val=0.6 fall=1 targ v(dp130_10_30) val=0.6 rise=1
let r_p_130_10 = (tp130_10_30 - tp130_10_10) / (20e-15 * 0.693147)
echo r_p_130_10 = $&r_p_130_10
meas tran tp130_100_10 trig v(gp100) val=0.6 fall=1 targ v(dp130_100_10) val=0.6 rise=1
meas tran tp130_100_30 trig v(gp100) val=0.6 fall=1 targ v(dp130_100_30) val=0.6 rise=1
let r_p_130_100 = (tp130_100_30 - tp130_100_10) / (20e-15 * 0.693147)
echo r_p_130_100 = $&r_p_130_100
meas tran tp130_200_10 trig v(gp200) val=0.6 fall=1 targ v(dp130_200_10) val=0.6 rise=1
meas tran tp130_200_30 trig v(gp200) val=0.6 fall=1 targ v(dp130_200_30) val=0.6 rise=1
let r_p_130_200 = (tp130_200_30 - tp130_200_10) / (20e-15 * 0.693147)
echo r_p_130_200 = $&r_p_130_200
meas tran tp130_400_10 trig v(gp400) val=0.6 fall=1 targ v(dp130_400_10) val=0.6 rise=1
meas tran tp130_400_30 trig v(gp400) val=0.6 fall=1 targ v(dp130_400_30) val=0.6 rise=1
let r_p_130_400 = (tp130_400_30 - tp130_400_10) / (20e-15 * 0.693147)
echo r_p_130_400 = $&r_p_130_400
meas tran tp500_10_10 trig v(gp10) val=0.6 fall=1 targ v(dp500_10_10) val=0.6 rise=1
meas tran tp500_10_30 trig v(gp10) val=0.6 fall=1 targ v(dp500_10_30) val=0.6 rise=1
let r_p_500_10 = (tp500_10_30 - tp500_10_10) / (20e-15 * 0.693147)
echo r_p_500_10 = $&r_p_500_10
meas tran tp500_100_10 trig v(gp100) val=0.6 fall=1 targ v(dp500_100_10) val=0.6 rise=1
meas tran tp500_100_30 trig v(gp100) val=0.6 fall=1 targ v(dp500_100_30) val=0.6 rise=1
let r_p_500_100 = (tp500_100_30 - tp500_100_10) / (20e-15 * 0.693147)
echo r_p_500_100 = $&r_p_500_100
meas tran tp500_200_10 trig v(gp200) val=0.6 fall=1 targ v(dp500_200_10) val=0.6 rise=1
meas tran tp500_200_30 trig v(gp200) val=0.6 fall=1 targ v(dp500_200_30) val=0.6 rise=1
let r_p_500_200 = (tp500_200_30 - tp500_200_10) / (20e-15 * 0.693147)
echo r_p_500_200 = $&r_p_500_200
meas tran tp500_400_10 trig v(gp400) val=0.6 fall=1 targ v(dp500_400_10) val=0.6 rise=1
meas tran tp500_400_30 trig v(gp400) val=0.6 fall=1 targ v(dp500_400_30) val=0.6 rise=1
let r_p_500_400 = (tp500_400_30 - tp500_400_10) / (20e-15 * 0.693147)
echo r_p_500_400 = $&r_p_500_400
meas tran tp1000_10_10 trig v(gp10) val=0.6 fall=1 targ v(dp1000_10_10) val=0.6 rise=1
meas tran tp1000_10_30 trig v(gp10) val=0.6 fall=1 targ v(dp1000_10_30) val=0.6 rise=1
let r_p_1000_10 = (tp1000_10_30 - tp1000_10_10) / (20e-15 * 0.693147)
echo r_p_1000_10 = $&r_p_1000_10
meas tran tp1000_100_10 trig v(gp100) val=0.6 fall=1 targ v(dp1000_100_10) val=0.6 rise=1
meas tran tp1000_100_30 trig v(gp100) val=0.6 fall=1 targ v(dp1000_100_30) val=0.6 rise=1
let r_p_1000_100 = (tp1000_100_30 - tp1000_100_10) / (20e-15 * 0.693147)
echo r_p_1000_100 = $&r_p_1000_100
meas tran tp1000_200_10 trig v(gp200) val=0.6 fall=1 targ v(dp1000_200_10) val=0.6 rise=1
meas tran tp1000_200_30 trig v(gp200) val=0.6 fall=1 targ v(dp1000_200_30) val=0.6 rise=1
let r_p_1000_200 = (tp1000_200_30 - tp1000_200_10) / (20e-15 * 0.693147)
echo r_p_1000_200 = $&r_p_1000_200
meas tran tp1000_400_10 trig v(gp400) val=0.6 fall=1 targ v(dp1000_400_10) val=0.6 rise=1
meas tran tp1000_400_30 trig v(gp400) val=0.6 fall=1 targ v(dp1000_400_30) val=0.6 rise=1
let r_p_1000_400 = (tp1000_400_30 - tp1000_400_10) / (20e-15 * 0.693147)
echo r_p_1000_400 = $&r_p_1000_400
.endc

.end
