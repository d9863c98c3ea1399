****************************************************************************
* dco.spice  Sized ring DCO, schematic of the top cell
* Written by bin/temring emit from the size set; do not edit.
****************************************************************************

* Loop inversions by tap: 0:5 1:7 2:9 3:11 4:13 5:15 6:17 7:19

.subckt dco_fine_driver a b y vdd vss
XMpa1   y      a      vdd    vdd  sg13_lv_pmos w=1u l=0.13u
XMpb1   y      b      vdd    vdd  sg13_lv_pmos w=1u l=0.13u
XMna1   y      a      s1     vss  sg13_lv_nmos w=1u l=0.13u
XMnb1   s1     b      vss    vss  sg13_lv_nmos w=1u l=0.13u
XMpa2   y      a      vdd    vdd  sg13_lv_pmos w=1u l=0.13u
XMpb2   y      b      vdd    vdd  sg13_lv_pmos w=1u l=0.13u
XMna2   y      a      s2     vss  sg13_lv_nmos w=1u l=0.13u
XMnb2   s2     b      vss    vss  sg13_lv_nmos w=1u l=0.13u
.ends dco_fine_driver

.subckt dco_fine_load a b y vdd vss
XMpa1   y      a      vdd    vdd  sg13_lv_pmos w=0.15u l=0.13u
XMpb1   y      b      vdd    vdd  sg13_lv_pmos w=0.15u l=0.13u
XMna1   y      a      s1     vss  sg13_lv_nmos w=0.15u l=0.13u
XMnb1   s1     b      vss    vss  sg13_lv_nmos w=0.15u l=0.13u
.ends dco_fine_load

.subckt dco_fine_loads fine fine_0 fine_1 fine_2 fine_3 fine_4 fine_5 fine_6 fine_7 fine_8 fine_9 fine_10 fine_11 fine_12 fine_13 fine_14 fine_15 fine_16 fine_17 fine_18 fine_19 fine_20 fine_21 fine_22 fine_23 fine_24 fine_25 fine_26 fine_27 fine_28 fine_29 fine_30 vdd vss
Xload0 fine fine_0 y_0 vdd vss dco_fine_load
Xload1 fine fine_1 y_1 vdd vss dco_fine_load
Xload2 fine fine_2 y_2 vdd vss dco_fine_load
Xload3 fine fine_3 y_3 vdd vss dco_fine_load
Xload4 fine fine_4 y_4 vdd vss dco_fine_load
Xload5 fine fine_5 y_5 vdd vss dco_fine_load
Xload6 fine fine_6 y_6 vdd vss dco_fine_load
Xload7 fine fine_7 y_7 vdd vss dco_fine_load
Xload8 fine fine_8 y_8 vdd vss dco_fine_load
Xload9 fine fine_9 y_9 vdd vss dco_fine_load
Xload10 fine fine_10 y_10 vdd vss dco_fine_load
Xload11 fine fine_11 y_11 vdd vss dco_fine_load
Xload12 fine fine_12 y_12 vdd vss dco_fine_load
Xload13 fine fine_13 y_13 vdd vss dco_fine_load
Xload14 fine fine_14 y_14 vdd vss dco_fine_load
Xload15 fine fine_15 y_15 vdd vss dco_fine_load
Xload16 fine fine_16 y_16 vdd vss dco_fine_load
Xload17 fine fine_17 y_17 vdd vss dco_fine_load
Xload18 fine fine_18 y_18 vdd vss dco_fine_load
Xload19 fine fine_19 y_19 vdd vss dco_fine_load
Xload20 fine fine_20 y_20 vdd vss dco_fine_load
Xload21 fine fine_21 y_21 vdd vss dco_fine_load
Xload22 fine fine_22 y_22 vdd vss dco_fine_load
Xload23 fine fine_23 y_23 vdd vss dco_fine_load
Xload24 fine fine_24 y_24 vdd vss dco_fine_load
Xload25 fine fine_25 y_25 vdd vss dco_fine_load
Xload26 fine fine_26 y_26 vdd vss dco_fine_load
Xload27 fine fine_27 y_27 vdd vss dco_fine_load
Xload28 fine fine_28 y_28 vdd vss dco_fine_load
Xload29 fine fine_29 y_29 vdd vss dco_fine_load
Xload30 fine fine_30 y_30 vdd vss dco_fine_load
.ends dco_fine_loads

.subckt dco_output_buffer_1 a y vdd vss
XMp1    y      a      vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u
XMn1    y      a      vss    vss  sg13_lv_nmos w=0.3u l=0.13u
.ends dco_output_buffer_1

.subckt dco_output_buffer_2 a y vdd vss
XMp1    y      a      vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u
XMn1    y      a      vss    vss  sg13_lv_nmos w=0.3u l=0.13u
.ends dco_output_buffer_2

.subckt dco_coarse a y vdd vss
XMps1   sp1    vss    vdd    vdd  sg13_lv_pmos w=0.6u l=0.5u
XMpa1   y      a      sp1    vdd  sg13_lv_pmos w=0.6u l=0.13u
XMna1   y      a      sn1    vss  sg13_lv_nmos w=0.3u l=0.13u
XMns1   sn1    vdd    vss    vss  sg13_lv_nmos w=0.3u l=0.5u
.ends dco_coarse

.subckt dco_tap_0 a b sel y vdd vss
XMep1   selb   sel    vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMen1   selb   sel    vss    vss  sg13_lv_nmos w=0.15u l=0.13u
XMapi1  ap1    a      vdd    vdd  sg13_lv_pmos w=1u l=0.13u
XMape1  y      selb   ap1    vdd  sg13_lv_pmos w=1u l=0.13u
XMane1  y      sel    an1    vss  sg13_lv_nmos w=0.5u l=0.13u
XMani1  an1    a      vss    vss  sg13_lv_nmos w=0.5u l=0.13u
XMapi2  ap2    a      vdd    vdd  sg13_lv_pmos w=1u l=0.13u
XMape2  y      selb   ap2    vdd  sg13_lv_pmos w=1u l=0.13u
XMane2  y      sel    an2    vss  sg13_lv_nmos w=0.5u l=0.13u
XMani2  an2    a      vss    vss  sg13_lv_nmos w=0.5u l=0.13u
XMapi3  ap3    a      vdd    vdd  sg13_lv_pmos w=1u l=0.13u
XMape3  y      selb   ap3    vdd  sg13_lv_pmos w=1u l=0.13u
XMane3  y      sel    an3    vss  sg13_lv_nmos w=0.5u l=0.13u
XMani3  an3    a      vss    vss  sg13_lv_nmos w=0.5u l=0.13u
XMapi4  ap4    a      vdd    vdd  sg13_lv_pmos w=1u l=0.13u
XMape4  y      selb   ap4    vdd  sg13_lv_pmos w=1u l=0.13u
XMane4  y      sel    an4    vss  sg13_lv_nmos w=0.5u l=0.13u
XMani4  an4    a      vss    vss  sg13_lv_nmos w=0.5u l=0.13u
XMbpi1  bp1    b      vdd    vdd  sg13_lv_pmos w=1u l=0.13u
XMbpe1  y      sel    bp1    vdd  sg13_lv_pmos w=1u l=0.13u
XMbne1  y      selb   bn1    vss  sg13_lv_nmos w=0.5u l=0.13u
XMbni1  bn1    b      vss    vss  sg13_lv_nmos w=0.5u l=0.13u
XMbpi2  bp2    b      vdd    vdd  sg13_lv_pmos w=1u l=0.13u
XMbpe2  y      sel    bp2    vdd  sg13_lv_pmos w=1u l=0.13u
XMbne2  y      selb   bn2    vss  sg13_lv_nmos w=0.5u l=0.13u
XMbni2  bn2    b      vss    vss  sg13_lv_nmos w=0.5u l=0.13u
XMbpi3  bp3    b      vdd    vdd  sg13_lv_pmos w=1u l=0.13u
XMbpe3  y      sel    bp3    vdd  sg13_lv_pmos w=1u l=0.13u
XMbne3  y      selb   bn3    vss  sg13_lv_nmos w=0.5u l=0.13u
XMbni3  bn3    b      vss    vss  sg13_lv_nmos w=0.5u l=0.13u
XMbpi4  bp4    b      vdd    vdd  sg13_lv_pmos w=1u l=0.13u
XMbpe4  y      sel    bp4    vdd  sg13_lv_pmos w=1u l=0.13u
XMbne4  y      selb   bn4    vss  sg13_lv_nmos w=0.5u l=0.13u
XMbni4  bn4    b      vss    vss  sg13_lv_nmos w=0.5u l=0.13u
.ends dco_tap_0

.subckt dco_tap_1 a b sel y vdd vss
XMep1   selb   sel    vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMen1   selb   sel    vss    vss  sg13_lv_nmos w=0.15u l=0.13u
XMapi1  ap1    a      vdd    vdd  sg13_lv_pmos w=1u l=0.13u
XMape1  y      selb   ap1    vdd  sg13_lv_pmos w=1u l=0.13u
XMane1  y      sel    an1    vss  sg13_lv_nmos w=0.5u l=0.13u
XMani1  an1    a      vss    vss  sg13_lv_nmos w=0.5u l=0.13u
XMapi2  ap2    a      vdd    vdd  sg13_lv_pmos w=1u l=0.13u
XMape2  y      selb   ap2    vdd  sg13_lv_pmos w=1u l=0.13u
XMane2  y      sel    an2    vss  sg13_lv_nmos w=0.5u l=0.13u
XMani2  an2    a      vss    vss  sg13_lv_nmos w=0.5u l=0.13u
XMbpi1  bp1    b      vdd    vdd  sg13_lv_pmos w=1u l=0.13u
XMbpe1  y      sel    bp1    vdd  sg13_lv_pmos w=1u l=0.13u
XMbne1  y      selb   bn1    vss  sg13_lv_nmos w=0.5u l=0.13u
XMbni1  bn1    b      vss    vss  sg13_lv_nmos w=0.5u l=0.13u
XMbpi2  bp2    b      vdd    vdd  sg13_lv_pmos w=1u l=0.13u
XMbpe2  y      sel    bp2    vdd  sg13_lv_pmos w=1u l=0.13u
XMbne2  y      selb   bn2    vss  sg13_lv_nmos w=0.5u l=0.13u
XMbni2  bn2    b      vss    vss  sg13_lv_nmos w=0.5u l=0.13u
.ends dco_tap_1

.subckt dco_tap_2 a b sel y vdd vss
XMep1   selb   sel    vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMen1   selb   sel    vss    vss  sg13_lv_nmos w=0.15u l=0.13u
XMapi1  ap1    a      vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u
XMape1  y      selb   ap1    vdd  sg13_lv_pmos w=0.6u l=0.13u
XMane1  y      sel    an1    vss  sg13_lv_nmos w=0.3u l=0.13u
XMani1  an1    a      vss    vss  sg13_lv_nmos w=0.3u l=0.13u
XMapi2  ap2    a      vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u
XMape2  y      selb   ap2    vdd  sg13_lv_pmos w=0.6u l=0.13u
XMane2  y      sel    an2    vss  sg13_lv_nmos w=0.3u l=0.13u
XMani2  an2    a      vss    vss  sg13_lv_nmos w=0.3u l=0.13u
XMbpi1  bp1    b      vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u
XMbpe1  y      sel    bp1    vdd  sg13_lv_pmos w=0.6u l=0.13u
XMbne1  y      selb   bn1    vss  sg13_lv_nmos w=0.3u l=0.13u
XMbni1  bn1    b      vss    vss  sg13_lv_nmos w=0.3u l=0.13u
XMbpi2  bp2    b      vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u
XMbpe2  y      sel    bp2    vdd  sg13_lv_pmos w=0.6u l=0.13u
XMbne2  y      selb   bn2    vss  sg13_lv_nmos w=0.3u l=0.13u
XMbni2  bn2    b      vss    vss  sg13_lv_nmos w=0.3u l=0.13u
.ends dco_tap_2

.subckt dco_tap_3 a b sel y vdd vss
XMep1   selb   sel    vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMen1   selb   sel    vss    vss  sg13_lv_nmos w=0.15u l=0.13u
XMapi1  ap1    a      vdd    vdd  sg13_lv_pmos w=0.8u l=0.13u
XMape1  y      selb   ap1    vdd  sg13_lv_pmos w=0.8u l=0.13u
XMane1  y      sel    an1    vss  sg13_lv_nmos w=0.4u l=0.13u
XMani1  an1    a      vss    vss  sg13_lv_nmos w=0.4u l=0.13u
XMbpi1  bp1    b      vdd    vdd  sg13_lv_pmos w=0.8u l=0.13u
XMbpe1  y      sel    bp1    vdd  sg13_lv_pmos w=0.8u l=0.13u
XMbne1  y      selb   bn1    vss  sg13_lv_nmos w=0.4u l=0.13u
XMbni1  bn1    b      vss    vss  sg13_lv_nmos w=0.4u l=0.13u
.ends dco_tap_3

.subckt dco_mid_main a y vdd vss
XMp1    y      a      vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMn1    y      a      vss    vss  sg13_lv_nmos w=0.15u l=0.13u
.ends dco_mid_main

.subckt dco_mid_unit_0 a en y vdd vss
XMep1   enb    en     vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMen1   enb    en     vss    vss  sg13_lv_nmos w=0.15u l=0.13u
XMtpi1  tp1    a      vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMtpe1  y      enb    tp1    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMtne1  y      en     tn1    vss  sg13_lv_nmos w=0.15u l=0.13u
XMtni1  tn1    a      vss    vss  sg13_lv_nmos w=0.15u l=0.13u
.ends dco_mid_unit_0

.subckt dco_mid_unit_1 a en y vdd vss
XMep1   enb    en     vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMen1   enb    en     vss    vss  sg13_lv_nmos w=0.15u l=0.13u
XMtpi1  tp1    a      vdd    vdd  sg13_lv_pmos w=0.32u l=0.13u
XMtpe1  y      enb    tp1    vdd  sg13_lv_pmos w=0.32u l=0.13u
XMtne1  y      en     tn1    vss  sg13_lv_nmos w=0.16u l=0.13u
XMtni1  tn1    a      vss    vss  sg13_lv_nmos w=0.16u l=0.13u
.ends dco_mid_unit_1

.subckt dco_mid_unit_2 a en y vdd vss
XMep1   enb    en     vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMen1   enb    en     vss    vss  sg13_lv_nmos w=0.15u l=0.13u
XMtpi1  tp1    a      vdd    vdd  sg13_lv_pmos w=0.34u l=0.13u
XMtpe1  y      enb    tp1    vdd  sg13_lv_pmos w=0.34u l=0.13u
XMtne1  y      en     tn1    vss  sg13_lv_nmos w=0.17u l=0.13u
XMtni1  tn1    a      vss    vss  sg13_lv_nmos w=0.17u l=0.13u
.ends dco_mid_unit_2

.subckt dco_mid_unit_3 a en y vdd vss
XMep1   enb    en     vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMen1   enb    en     vss    vss  sg13_lv_nmos w=0.15u l=0.13u
XMtpi1  tp1    a      vdd    vdd  sg13_lv_pmos w=0.36u l=0.13u
XMtpe1  y      enb    tp1    vdd  sg13_lv_pmos w=0.36u l=0.13u
XMtne1  y      en     tn1    vss  sg13_lv_nmos w=0.18u l=0.13u
XMtni1  tn1    a      vss    vss  sg13_lv_nmos w=0.18u l=0.13u
.ends dco_mid_unit_3

.subckt dco_mid_unit_4 a en y vdd vss
XMep1   enb    en     vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMen1   enb    en     vss    vss  sg13_lv_nmos w=0.15u l=0.13u
XMtpi1  tp1    a      vdd    vdd  sg13_lv_pmos w=0.38u l=0.13u
XMtpe1  y      enb    tp1    vdd  sg13_lv_pmos w=0.38u l=0.13u
XMtne1  y      en     tn1    vss  sg13_lv_nmos w=0.19u l=0.13u
XMtni1  tn1    a      vss    vss  sg13_lv_nmos w=0.19u l=0.13u
.ends dco_mid_unit_4

.subckt dco_mid_unit_5 a en y vdd vss
XMep1   enb    en     vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMen1   enb    en     vss    vss  sg13_lv_nmos w=0.15u l=0.13u
XMtpi1  tp1    a      vdd    vdd  sg13_lv_pmos w=0.4u l=0.13u
XMtpe1  y      enb    tp1    vdd  sg13_lv_pmos w=0.4u l=0.13u
XMtne1  y      en     tn1    vss  sg13_lv_nmos w=0.2u l=0.13u
XMtni1  tn1    a      vss    vss  sg13_lv_nmos w=0.2u l=0.13u
.ends dco_mid_unit_5

.subckt dco_mid_unit_6 a en y vdd vss
XMep1   enb    en     vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMen1   enb    en     vss    vss  sg13_lv_nmos w=0.15u l=0.13u
XMtpi1  tp1    a      vdd    vdd  sg13_lv_pmos w=0.42u l=0.13u
XMtpe1  y      enb    tp1    vdd  sg13_lv_pmos w=0.42u l=0.13u
XMtne1  y      en     tn1    vss  sg13_lv_nmos w=0.21u l=0.13u
XMtni1  tn1    a      vss    vss  sg13_lv_nmos w=0.21u l=0.13u
.ends dco_mid_unit_6

.subckt dco_mid_unit_7 a en y vdd vss
XMep1   enb    en     vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMen1   enb    en     vss    vss  sg13_lv_nmos w=0.15u l=0.13u
XMtpi1  tp1    a      vdd    vdd  sg13_lv_pmos w=0.44u l=0.13u
XMtpe1  y      enb    tp1    vdd  sg13_lv_pmos w=0.44u l=0.13u
XMtne1  y      en     tn1    vss  sg13_lv_nmos w=0.22u l=0.13u
XMtni1  tn1    a      vss    vss  sg13_lv_nmos w=0.22u l=0.13u
.ends dco_mid_unit_7

.subckt dco_mid_unit_8 a en y vdd vss
XMep1   enb    en     vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMen1   enb    en     vss    vss  sg13_lv_nmos w=0.15u l=0.13u
XMtpi1  tp1    a      vdd    vdd  sg13_lv_pmos w=0.46u l=0.13u
XMtpe1  y      enb    tp1    vdd  sg13_lv_pmos w=0.46u l=0.13u
XMtne1  y      en     tn1    vss  sg13_lv_nmos w=0.23u l=0.13u
XMtni1  tn1    a      vss    vss  sg13_lv_nmos w=0.23u l=0.13u
.ends dco_mid_unit_8

.subckt dco_mid_unit_9 a en y vdd vss
XMep1   enb    en     vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMen1   enb    en     vss    vss  sg13_lv_nmos w=0.15u l=0.13u
XMtpi1  tp1    a      vdd    vdd  sg13_lv_pmos w=0.48u l=0.13u
XMtpe1  y      enb    tp1    vdd  sg13_lv_pmos w=0.48u l=0.13u
XMtne1  y      en     tn1    vss  sg13_lv_nmos w=0.24u l=0.13u
XMtni1  tn1    a      vss    vss  sg13_lv_nmos w=0.24u l=0.13u
.ends dco_mid_unit_9

.subckt dco_mid_unit_10 a en y vdd vss
XMep1   enb    en     vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMen1   enb    en     vss    vss  sg13_lv_nmos w=0.15u l=0.13u
XMtpi1  tp1    a      vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u
XMtpe1  y      enb    tp1    vdd  sg13_lv_pmos w=0.5u l=0.13u
XMtne1  y      en     tn1    vss  sg13_lv_nmos w=0.25u l=0.13u
XMtni1  tn1    a      vss    vss  sg13_lv_nmos w=0.25u l=0.13u
.ends dco_mid_unit_10

.subckt dco_mid_unit_11 a en y vdd vss
XMep1   enb    en     vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMen1   enb    en     vss    vss  sg13_lv_nmos w=0.15u l=0.13u
XMtpi1  tp1    a      vdd    vdd  sg13_lv_pmos w=0.52u l=0.13u
XMtpe1  y      enb    tp1    vdd  sg13_lv_pmos w=0.52u l=0.13u
XMtne1  y      en     tn1    vss  sg13_lv_nmos w=0.26u l=0.13u
XMtni1  tn1    a      vss    vss  sg13_lv_nmos w=0.26u l=0.13u
.ends dco_mid_unit_11

.subckt dco_mid_unit_12 a en y vdd vss
XMep1   enb    en     vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMen1   enb    en     vss    vss  sg13_lv_nmos w=0.15u l=0.13u
XMtpi1  tp1    a      vdd    vdd  sg13_lv_pmos w=0.54u l=0.13u
XMtpe1  y      enb    tp1    vdd  sg13_lv_pmos w=0.54u l=0.13u
XMtne1  y      en     tn1    vss  sg13_lv_nmos w=0.27u l=0.13u
XMtni1  tn1    a      vss    vss  sg13_lv_nmos w=0.27u l=0.13u
.ends dco_mid_unit_12

.subckt dco_mid_unit_13 a en y vdd vss
XMep1   enb    en     vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMen1   enb    en     vss    vss  sg13_lv_nmos w=0.15u l=0.13u
XMtpi1  tp1    a      vdd    vdd  sg13_lv_pmos w=0.56u l=0.13u
XMtpe1  y      enb    tp1    vdd  sg13_lv_pmos w=0.56u l=0.13u
XMtne1  y      en     tn1    vss  sg13_lv_nmos w=0.28u l=0.13u
XMtni1  tn1    a      vss    vss  sg13_lv_nmos w=0.28u l=0.13u
.ends dco_mid_unit_13

.subckt dco_mid_unit_14 a en y vdd vss
XMep1   enb    en     vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMen1   enb    en     vss    vss  sg13_lv_nmos w=0.15u l=0.13u
XMtpi1  tp1    a      vdd    vdd  sg13_lv_pmos w=0.58u l=0.13u
XMtpe1  y      enb    tp1    vdd  sg13_lv_pmos w=0.58u l=0.13u
XMtne1  y      en     tn1    vss  sg13_lv_nmos w=0.29u l=0.13u
XMtni1  tn1    a      vss    vss  sg13_lv_nmos w=0.29u l=0.13u
.ends dco_mid_unit_14

.subckt dco_mid_unit_15 a en y vdd vss
XMep1   enb    en     vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMen1   enb    en     vss    vss  sg13_lv_nmos w=0.15u l=0.13u
XMtpi1  tp1    a      vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u
XMtpe1  y      enb    tp1    vdd  sg13_lv_pmos w=0.6u l=0.13u
XMtne1  y      en     tn1    vss  sg13_lv_nmos w=0.3u l=0.13u
XMtni1  tn1    a      vss    vss  sg13_lv_nmos w=0.3u l=0.13u
.ends dco_mid_unit_15

.subckt dco_mid_unit_16 a en y vdd vss
XMep1   enb    en     vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMen1   enb    en     vss    vss  sg13_lv_nmos w=0.15u l=0.13u
XMtpi1  tp1    a      vdd    vdd  sg13_lv_pmos w=0.62u l=0.13u
XMtpe1  y      enb    tp1    vdd  sg13_lv_pmos w=0.62u l=0.13u
XMtne1  y      en     tn1    vss  sg13_lv_nmos w=0.31u l=0.13u
XMtni1  tn1    a      vss    vss  sg13_lv_nmos w=0.31u l=0.13u
.ends dco_mid_unit_16

.subckt dco_mid_unit_17 a en y vdd vss
XMep1   enb    en     vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMen1   enb    en     vss    vss  sg13_lv_nmos w=0.15u l=0.13u
XMtpi1  tp1    a      vdd    vdd  sg13_lv_pmos w=0.64u l=0.13u
XMtpe1  y      enb    tp1    vdd  sg13_lv_pmos w=0.64u l=0.13u
XMtne1  y      en     tn1    vss  sg13_lv_nmos w=0.32u l=0.13u
XMtni1  tn1    a      vss    vss  sg13_lv_nmos w=0.32u l=0.13u
.ends dco_mid_unit_17

.subckt dco_mid_unit_18 a en y vdd vss
XMep1   enb    en     vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMen1   enb    en     vss    vss  sg13_lv_nmos w=0.15u l=0.13u
XMtpi1  tp1    a      vdd    vdd  sg13_lv_pmos w=0.66u l=0.13u
XMtpe1  y      enb    tp1    vdd  sg13_lv_pmos w=0.66u l=0.13u
XMtne1  y      en     tn1    vss  sg13_lv_nmos w=0.33u l=0.13u
XMtni1  tn1    a      vss    vss  sg13_lv_nmos w=0.33u l=0.13u
.ends dco_mid_unit_18

.subckt dco_mid_unit_19 a en y vdd vss
XMep1   enb    en     vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMen1   enb    en     vss    vss  sg13_lv_nmos w=0.15u l=0.13u
XMtpi1  tp1    a      vdd    vdd  sg13_lv_pmos w=0.68u l=0.13u
XMtpe1  y      enb    tp1    vdd  sg13_lv_pmos w=0.68u l=0.13u
XMtne1  y      en     tn1    vss  sg13_lv_nmos w=0.34u l=0.13u
XMtni1  tn1    a      vss    vss  sg13_lv_nmos w=0.34u l=0.13u
.ends dco_mid_unit_19

.subckt dco_mid_unit_20 a en y vdd vss
XMep1   enb    en     vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMen1   enb    en     vss    vss  sg13_lv_nmos w=0.15u l=0.13u
XMtpi1  tp1    a      vdd    vdd  sg13_lv_pmos w=0.7u l=0.13u
XMtpe1  y      enb    tp1    vdd  sg13_lv_pmos w=0.7u l=0.13u
XMtne1  y      en     tn1    vss  sg13_lv_nmos w=0.35u l=0.13u
XMtni1  tn1    a      vss    vss  sg13_lv_nmos w=0.35u l=0.13u
.ends dco_mid_unit_20

.subckt dco_mid_unit_21 a en y vdd vss
XMep1   enb    en     vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMen1   enb    en     vss    vss  sg13_lv_nmos w=0.15u l=0.13u
XMtpi1  tp1    a      vdd    vdd  sg13_lv_pmos w=0.72u l=0.13u
XMtpe1  y      enb    tp1    vdd  sg13_lv_pmos w=0.72u l=0.13u
XMtne1  y      en     tn1    vss  sg13_lv_nmos w=0.36u l=0.13u
XMtni1  tn1    a      vss    vss  sg13_lv_nmos w=0.36u l=0.13u
.ends dco_mid_unit_21

.subckt dco_mid_unit_22 a en y vdd vss
XMep1   enb    en     vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMen1   enb    en     vss    vss  sg13_lv_nmos w=0.15u l=0.13u
XMtpi1  tp1    a      vdd    vdd  sg13_lv_pmos w=0.74u l=0.13u
XMtpe1  y      enb    tp1    vdd  sg13_lv_pmos w=0.74u l=0.13u
XMtne1  y      en     tn1    vss  sg13_lv_nmos w=0.37u l=0.13u
XMtni1  tn1    a      vss    vss  sg13_lv_nmos w=0.37u l=0.13u
.ends dco_mid_unit_22

.subckt dco_driver_buffer_1 a y vdd vss
XMp1    y      a      vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u
XMn1    y      a      vss    vss  sg13_lv_nmos w=0.3u l=0.13u
.ends dco_driver_buffer_1

.subckt dco_driver_buffer_2 a y vdd vss
XMp1    y      a      vdd    vdd  sg13_lv_pmos w=0.8u l=0.13u
XMn1    y      a      vss    vss  sg13_lv_nmos w=0.4u l=0.13u
XMp2    y      a      vdd    vdd  sg13_lv_pmos w=0.8u l=0.13u
XMn2    y      a      vss    vss  sg13_lv_nmos w=0.4u l=0.13u
.ends dco_driver_buffer_2

.subckt dco
+ en tap_0 tap_1 tap_2 tap_3 tap_4 tap_5 tap_6 tap_7 mid_0
+ mid_1 mid_2 mid_3 mid_4 mid_5 mid_6 mid_7 mid_8 mid_9 mid_10
+ mid_11 mid_12 mid_13 mid_14 mid_15 mid_16 mid_17 mid_18 mid_19 mid_20
+ mid_21 mid_22 fine_0 fine_1 fine_2 fine_3 fine_4 fine_5 fine_6 fine_7
+ fine_8 fine_9 fine_10 fine_11 fine_12 fine_13 fine_14 fine_15 fine_16 fine_17
+ fine_18 fine_19 fine_20 fine_21 fine_22 fine_23 fine_24 fine_25 fine_26 fine_27
+ fine_28 fine_29 fine_30 clk vdd vss
Xdriver mid_c en fine vdd vss dco_fine_driver
Xbank
+ fine fine_0 fine_1 fine_2 fine_3 fine_4 fine_5 fine_6 fine_7 fine_8
+ fine_9 fine_10 fine_11 fine_12 fine_13 fine_14 fine_15 fine_16 fine_17 fine_18
+ fine_19 fine_20 fine_21 fine_22 fine_23 fine_24 fine_25 fine_26 fine_27 fine_28
+ fine_29 fine_30 vdd vss dco_fine_loads
Xoutput1 fine clk_b vdd vss dco_output_buffer_1
Xoutput2 clk_b clk vdd vss dco_output_buffer_2
Xcoarse1 fine c_1 vdd vss dco_coarse
Xcoarse2 c_1 c_2 vdd vss dco_coarse
Xcoarse3 c_2 c_3 vdd vss dco_coarse
Xcoarse4 c_3 c_4 vdd vss dco_coarse
Xcoarse5 c_4 c_5 vdd vss dco_coarse
Xcoarse6 c_5 c_6 vdd vss dco_coarse
Xcoarse7 c_6 c_7 vdd vss dco_coarse
Xjunction0 fine r_1 tap_0 r_0 vdd vss dco_tap_0
Xjunction1 c_1 r_2 tap_1 r_1 vdd vss dco_tap_1
Xjunction2 c_2 r_3 tap_2 r_2 vdd vss dco_tap_2
Xjunction3 c_3 r_4 tap_3 r_3 vdd vss dco_tap_3
Xjunction4 c_4 r_5 tap_4 r_4 vdd vss dco_tap_3
Xjunction5 c_5 r_6 tap_5 r_5 vdd vss dco_tap_3
Xjunction6 c_6 r_7 tap_6 r_6 vdd vss dco_tap_3
Xjunction7 c_7 vss tap_7 r_7 vdd vss dco_tap_3
Xmid r_0 mid vdd vss dco_mid_main
Xunit0 r_0 mid_0 mid vdd vss dco_mid_unit_0
Xunit1 r_0 mid_1 mid vdd vss dco_mid_unit_1
Xunit2 r_0 mid_2 mid vdd vss dco_mid_unit_2
Xunit3 r_0 mid_3 mid vdd vss dco_mid_unit_3
Xunit4 r_0 mid_4 mid vdd vss dco_mid_unit_4
Xunit5 r_0 mid_5 mid vdd vss dco_mid_unit_5
Xunit6 r_0 mid_6 mid vdd vss dco_mid_unit_6
Xunit7 r_0 mid_7 mid vdd vss dco_mid_unit_7
Xunit8 r_0 mid_8 mid vdd vss dco_mid_unit_8
Xunit9 r_0 mid_9 mid vdd vss dco_mid_unit_9
Xunit10 r_0 mid_10 mid vdd vss dco_mid_unit_10
Xunit11 r_0 mid_11 mid vdd vss dco_mid_unit_11
Xunit12 r_0 mid_12 mid vdd vss dco_mid_unit_12
Xunit13 r_0 mid_13 mid vdd vss dco_mid_unit_13
Xunit14 r_0 mid_14 mid vdd vss dco_mid_unit_14
Xunit15 r_0 mid_15 mid vdd vss dco_mid_unit_15
Xunit16 r_0 mid_16 mid vdd vss dco_mid_unit_16
Xunit17 r_0 mid_17 mid vdd vss dco_mid_unit_17
Xunit18 r_0 mid_18 mid vdd vss dco_mid_unit_18
Xunit19 r_0 mid_19 mid vdd vss dco_mid_unit_19
Xunit20 r_0 mid_20 mid vdd vss dco_mid_unit_20
Xunit21 r_0 mid_21 mid vdd vss dco_mid_unit_21
Xunit22 r_0 mid_22 mid vdd vss dco_mid_unit_22
Xbuffer1 mid mid_b vdd vss dco_driver_buffer_1
Xbuffer2 mid_b mid_c vdd vss dco_driver_buffer_2
.ends dco
