* ==============================================================================
* lastemp_comp.spice : self-biased hysteresis comparator
* ==============================================================================

.subckt lastemp_comp vdd vss inp inn out

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* beta multiplier
XMB1 nbias   nbias   vss     vss sg13_lv_nmos w=2u    l=4u   $ gm/ID 27 at 93 nA, weak inversion
XMB2 pbias   nbias   degen   vss sg13_lv_nmos w=8u    l=4u   $ K = 4 against MB1, gm/ID 31
XRB  degen   vss     vss         rhigh        w=0.5u  l=240u $ 0.78 MOhm, 72 mV at 93 nA
XMB3 nbias   pbias   vdd     vdd sg13_lv_pmos w=1u    l=10u  $ overdrive 0.13 V, gm/ID 12
XMB4 pbias   pbias   vdd     vdd sg13_lv_pmos w=1u    l=10u  $ matches MB3

* start-up
XMS3 pullup  vss     vdd     vdd sg13_lv_pmos w=0.15u l=200u $ 14 nA pull-up at 1.2 V
XMS4 startup vss     pullup  vdd sg13_lv_pmos w=0.15u l=200u $ stacked with MS3, 14 nA
XMS2 startup nbias   vss     vss sg13_lv_nmos w=1u    l=4u   $ half of MB1, 3x the pull-up current
XMS1 pbias   startup vss     vss sg13_lv_nmos w=0.15u l=20u  $ W/L 0.0075 bounds the kick into pbias
XCS  vdd     startup             cap_cmim     w=12u   l=12u  $ 0.22 pF, holds out low 1 us past bias

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------

* tail and input pair
XMT  tail    nbias   vss     vss sg13_lv_nmos w=5u    l=4u   $ 0.38 uA at 27 C, 4x MB1 with DIBL at 0.4 V
XM1  left    inp     tail    vss sg13_lv_nmos w=40u   l=12u  $ 480 um2, 0.25 mV pair sigma, gm/ID 31
XM2  right   inn     tail    vss sg13_lv_nmos w=40u   l=12u  $ matches M1

* diode loads
XM3  left    left    vdd     vdd sg13_lv_pmos w=1.2u  l=7u   $ gm/ID 10.5 at 0.23 uA, 0.16 V overdrive
XM4  right   right   vdd     vdd sg13_lv_pmos w=1.2u  l=7u   $ matches M3

* cross-coupled loads
XM6  left    right   vdd     vdd sg13_lv_pmos w=1.5u  l=7u   $ 1.25x M4, 6.6 mV hysteresis at 27 C
XM7  right   left    vdd     vdd sg13_lv_pmos w=1.5u  l=7u   $ 1.25x M3

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------

* push-pull stage
XM8  stage   right   vdd     vdd sg13_lv_pmos w=0.4u  l=7u   $ 1/3 of M4, 0.09 uA, light load on right
XM9  mirror  left    vdd     vdd sg13_lv_pmos w=0.4u  l=7u   $ 1/3 of M3
XM10 mirror  mirror  vss     vss sg13_lv_nmos w=1u    l=4u   $ gm/ID 24 at 0.09 uA
XM11 stage   mirror  vss     vss sg13_lv_nmos w=1u    l=4u   $ matches M10

* Output NOR of stage and startup. It holds out low until the start-up node has
* fallen, which is about 1 us after the bias current is established.
XMN1 out     stage   vss     vss sg13_lv_nmos w=0.5u  l=0.13u $ drives 1.5 fF inverter pair and 5 fF
XMN2 out     startup vss     vss sg13_lv_nmos w=0.5u  l=0.13u $ as MN1
XMP1 norpull startup vdd     vdd sg13_lv_pmos w=1u    l=0.13u $ 2x NMOS for equal edges
XMP2 out     stage   norpull vdd sg13_lv_pmos w=1u    l=0.13u $ as MP1

.ends lastemp_comp
