* ==============================================================================
* lastemp_ready.spice : supply monitor, lock-out, ready delay and flag gate
* ==============================================================================

.subckt lastemp_ready vdd vss vref nbias window supply_ok cold_bias hot_bias vdiv flag

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------

* 21 rhigh units, 10 below vdiv, k = 0.476
* t07, at 14/21 of vdd, is also the delay's threshold.
* Each unit is 1.5u x 150u (225 um2, 0.33 % a unit from the kit's 5 % um), so
* k has 0.076 % sigma and supply_ok rises below 1.08 V with VREF 1 % high at
* 3 sigma. The width is set by speed. With 0.5u units (8.6 MOhm) the
* comparator's input gate held vdiv to a 2.7 us time constant, and supply_ok
* rose 12.9 us after the supply at slow and 0 C (power-up bench).
xrt01 vdd   t01   vss rhigh w=1.5u l=150u
xrt02 t01   t02   vss rhigh w=1.5u l=150u
xrt03 t02   t03   vss rhigh w=1.5u l=150u
xrt04 t03   t04   vss rhigh w=1.5u l=150u
xrt05 t04   t05   vss rhigh w=1.5u l=150u
xrt06 t05   t06   vss rhigh w=1.5u l=150u
xrt07 t06   t07   vss rhigh w=1.5u l=150u
xrt08 t07   t08   vss rhigh w=1.5u l=150u
xrt09 t08   t09   vss rhigh w=1.5u l=150u
xrt10 t09   t10   vss rhigh w=1.5u l=150u
xrt11 t10   vdiv  vss rhigh w=1.5u l=150u
xrb01 vdiv  b01   vss rhigh w=1.5u l=150u
xrb02 b01   b02   vss rhigh w=1.5u l=150u
xrb03 b02   b03   vss rhigh w=1.5u l=150u
xrb04 b03   b04   vss rhigh w=1.5u l=150u
xrb05 b04   b05   vss rhigh w=1.5u l=150u
xrb06 b05   b06   vss rhigh w=1.5u l=150u
xrb07 b06   b07   vss rhigh w=1.5u l=150u
xrb08 b07   b08   vss rhigh w=1.5u l=150u
xrb09 b08   b09   vss rhigh w=1.5u l=150u
xrb10 b09   vss   vss rhigh w=1.5u l=150u

* ------------------------------------------------------------------------------
* VREF sink
* ------------------------------------------------------------------------------

* an open vref pin falls to vss
xsink  vref  nbias  vss  vss  sg13_lv_nmos  w=2.5u  l=12u  $ nbias copy, 178 nA/sq and IC 0.23 (sizing tables, section 4), 37 nA at tt, 20 nA slow, 92 nA fast (ready bench)

* ------------------------------------------------------------------------------
* Lock-out
* ------------------------------------------------------------------------------

* lv rises once vdd - vref exceeds the threshold of a narrow PMOS at its sink
* current. No comparator is involved, so the flag is held low at any ramp rate
* below the supply at which the comparators have headroom. The sink follows
* nbias, which is largest where the PMOS threshold is smallest (ff, 125 C).
xplv   lv     vref   vdd    vdd  sg13_lv_pmos  w=0.15u  l=2u   $ VGS near -0.46 V (sizing tables, section 3), releases at 0.92 V tt, 0.99 V slow and cross, 0.83 V fast (ready bench); 0.2u stopped the slow power-up on vref
xnlv   lv     nbias  vss    vss  sg13_lv_nmos  w=2.5u   l=16u  $ nbias copy at half the W/L of xntail, moves the cross release from 1.038 to 0.989 V, 34 mV under the worst falling supply threshold (ready bench)

* two minimum inverters square the slow lv edge
xplv1  lv_b   lv     vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.3u
xnlv1  lv_b   lv     vss    vss  sg13_lv_nmos  w=0.3u  l=0.13u
xplv2  lv_ok  lv_b   vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.3u
xnlv2  lv_ok  lv_b   vss    vss  sg13_lv_nmos  w=0.3u  l=0.13u

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

* Gates are minimum size. The NMOS stay at 0.13u, which has the least off
* current in the sizing tables, section 6 (6.7 nA/um at ff and 125 C, 1.5 nA/um
* for a stack of two). The PMOS use l=0.3u, which leaks 2.4 nA/um there, near
* the table's 0.5u row (1.6 nA/um) and far below its 0.13u row (13.9 nA/um).

* nand3 of window, supply_ok and lv_ok
xpa1  en_a   window     vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.3u
xpa2  en_a   supply_ok  vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.3u
xpa3  en_a   lv_ok      vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.3u
xna1  en_a   window     ena1   vss  sg13_lv_nmos  w=0.5u  l=0.13u
xna2  ena1   supply_ok  ena2   vss  sg13_lv_nmos  w=0.5u  l=0.13u
xna3  ena2   lv_ok      vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u

* nand2 of the two bias-good inputs
xpb1  en_b2  cold_bias  vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.3u
xpb2  en_b2  hot_bias   vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.3u
xnb1  en_b2  cold_bias  enb1   vss  sg13_lv_nmos  w=0.5u  l=0.13u
xnb2  enb1   hot_bias   vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u

* enable = nor2, enable_b resets the ramp
xpc1  enc1    en_a     vdd    vdd  sg13_lv_pmos  w=1u    l=0.3u
xpc2  enable  en_b2    enc1   vdd  sg13_lv_pmos  w=1u    l=0.3u
xnc1  enable  en_a     vss    vss  sg13_lv_nmos  w=0.3u  l=0.13u
xnc2  enable  en_b2    vss    vss  sg13_lv_nmos  w=0.3u  l=0.13u
xpe   enable_b  enable  vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.3u
xne   enable_b  enable  vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u

* ramp driver
xpen3  ramp_drive  enable_b  vdd  vdd  sg13_lv_pmos  w=1u    l=0.3u   $ on resistance far below the 1.1 MOhm ramp resistor
xnen3  ramp_drive  enable_b  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  $ gate size, the ramp is also cleared by xrst

* ------------------------------------------------------------------------------
* Ramp
* ------------------------------------------------------------------------------

* rppd and MIM, 1.1 MOhm and 5.9 pF
* rppd spreads 234 to 286 ohm/sq with about +170 ppm/K and the MIM 0.9 to 1.1
* times, so the RC spans about 0.80 to 1.23 times typical over the corners and
* -40 to 125 C. An rhigh RC spanned about three times (2.70 to 8.38 us).
xrc01  ramp_drive  rc01    vss  rppd  w=0.5u  l=212u  $ 424 sq, 110 kOhm a unit at typical
xrc02  rc01        rc02    vss  rppd  w=0.5u  l=212u  $ as xrc01
xrc03  rc02        rc03    vss  rppd  w=0.5u  l=212u  $ as xrc01
xrc04  rc03        rc04    vss  rppd  w=0.5u  l=212u  $ as xrc01
xrc05  rc04        rc05    vss  rppd  w=0.5u  l=212u  $ as xrc01
xrc06  rc05        rc06    vss  rppd  w=0.5u  l=212u  $ as xrc01
xrc07  rc06        rc07    vss  rppd  w=0.5u  l=212u  $ as xrc01
xrc08  rc07        rc08    vss  rppd  w=0.5u  l=212u  $ as xrc01
xrc09  rc08        rc09    vss  rppd  w=0.5u  l=212u  $ as xrc01
xrc10  rc09        charge  vss  rppd  w=0.5u  l=212u  $ as xrc01
xcap1  charge  vss  cap_cmim  w=36.2u  l=36.2u  $ 1.97 pF, three give the 7.5 us aimed for at tt
xcap2  charge  vss  cap_cmim  w=36.2u  l=36.2u  $ as xcap1
xcap3  charge  vss  cap_cmim  w=36.2u  l=36.2u  $ as xcap1

xrst  charge  enable_b  vss  vss  sg13_lv_nmos  w=1u  l=0.13u  $ a 0.2 us drop restarts the delay within 0.07 us (ready bench, every corner), leaks 6.7 nA at ff and 125 C (sizing tables, section 6), 2 % of the charging current

* ------------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------------

* charge against t07 of the divider, 14/21 of vdd, so the delay is RC ln 3
* at any supply
xnda   dmir   charge  dtail  vss  sg13_lv_nmos  w=2u    l=4u   $ 1.95 mV pair sigma (sizing tables, section 8), 0.04 us of delay a sigma
xndb   dout   t07     dtail  vss  sg13_lv_nmos  w=2u    l=4u   $ as xnda
xpma   dmir   dmir    vdd    vdd  sg13_lv_pmos  w=1u    l=4u   $ 1.1 mV a device (sizing tables, section 8)
xpmb   dout   dmir    vdd    vdd  sg13_lv_pmos  w=1u    l=4u   $ as xpma
xntail dtail  nbias   vss    vss  sg13_lv_nmos  w=2.5u  l=8u   $ nbias copy, 59 nA at tt and 27 C, IC 0.25 (sizing tables, section 4)

* dout is held low while the ramp is cleared, because the pair's tail node
* takes about 1 us to follow charge down at slow, and a done latch set in that
* time skips the delay
xnclr  dout   enable_b  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  $ 2 nA off at ff and 125 C (sizing tables, section 6), against the tail current mirrored into dout

* busy is high while charge is below t07
xpdet  busy   dout    vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.3u   $ gate size, beats xnlim by far with dout low
xnlim  busy   nbias   vss    vss  sg13_lv_nmos  w=2.5u  l=8u    $ as xntail, pulls busy down once xpdet is off

* Only the 59 nA of xnlim and a PMOS in weak inversion hold busy as it falls,
* so a transient step of 300 ns across the end of the delay lost Newton on it
* and stopped with a timestep too small. A minimum MIM on busy removes those
* stops and lengthens the delay by 0.12 us or less (ready bench, every
* corner; design failures, section 3.11).
xcbusy  busy  vss  cap_cmim  w=1.2u  l=1.2u  $ 2.2 fF, near the minimum MIM width of 1.14u

* minimum inverter, squares the slow busy edge
xpdone  ramp_done  busy  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.3u
xndone  ramp_done  busy  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u

* done latch, set by ramp_done and cleared by enable_b
* Two cross-coupled nor2 with PMOS stacks at twice the inverter width.
* The latch holds done through supply steps until an input of the flag gate
* falls.
xpl1  lat1    enable_b   vdd    vdd  sg13_lv_pmos  w=1u    l=0.3u
xpl2  done    done_n     lat1   vdd  sg13_lv_pmos  w=1u    l=0.3u
xnl1  done    enable_b   vss    vss  sg13_lv_nmos  w=0.3u  l=0.13u
xnl2  done    done_n     vss    vss  sg13_lv_nmos  w=0.3u  l=0.13u
xpl3  lat2    ramp_done  vdd    vdd  sg13_lv_pmos  w=1u    l=0.3u
xpl4  done_n  done       lat2   vdd  sg13_lv_pmos  w=1u    l=0.3u
xnl3  done_n  ramp_done  vss    vss  sg13_lv_nmos  w=0.3u  l=0.13u
xnl4  done_n  done       vss    vss  sg13_lv_nmos  w=0.3u  l=0.13u

* ------------------------------------------------------------------------------
* Flag
* ------------------------------------------------------------------------------

* nand2 of enable and done, so any falling input drops the flag in a few ns
xpf1  flag_b  enable  vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.3u
xpf2  flag_b  done    vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.3u
xnf1  flag_b  enable  fmid1  vss  sg13_lv_nmos  w=0.5u  l=0.13u
xnf2  fmid1   done    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u

* output inverter
xpout  flag  flag_b  vdd  vdd  sg13_lv_pmos  w=1u    l=0.3u  $ one sg13g2_inv_1 (3.7 fF) and 20 fF, where inv_x1 takes 90/81 ps at tt (sizing tables, section 7)
xnout  flag  flag_b  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  $ as xpout

.ends lastemp_ready
