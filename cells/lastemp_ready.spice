* ---------------------------------------------------------------------------
*  lastemp_ready.spice    supply divider, ready delay and flag gate
* ---------------------------------------------------------------------------

.subckt lastemp_ready vdd vss vref nbias window supply_ok vdiv flag

* ----------------------------------------------------------------- divider --
* eight equal rhigh units of about 650 kOhm, 5.2 MOhm and 0.23 uA at 1.2 V
xrt1  vdd   top1  vss  rhigh  w=0.5u  l=200u
xrt2  top1  top2  vss  rhigh  w=0.5u  l=200u
xrt3  top2  top3  vss  rhigh  w=0.5u  l=200u
xrt4  top3  vdiv  vss  rhigh  w=0.5u  l=200u
xrb1  vdiv  bot1  vss  rhigh  w=0.5u  l=200u
xrb2  bot1  bot2  vss  rhigh  w=0.5u  l=200u
xrb3  bot2  bot3  vss  rhigh  w=0.5u  l=200u
xrb4  bot3  vss   vss  rhigh  w=0.5u  l=200u

* --------------------------------------------------------------- vref sink --
* 9.6 nA at tt from the 0.5 uA bias (3.1 nA slow, 47 nA fast), 20 um2 of gate
xsink  vref  nbias  vss  vss  sg13_lv_nmos  w=2.5u  l=8u

* ------------------------------------------------------------------ enable --
* minimum logic, PMOS at l=0.3u leaks 2.4 nA/um at 125 C ff against 15 at 0.13u
xpen1  enable_b  window     vdd     vdd  sg13_lv_pmos  w=0.5u  l=0.3u
xpen2  enable_b  supply_ok  vdd     vdd  sg13_lv_pmos  w=0.5u  l=0.3u
xnen1  enable_b  window     en_mid  vss  sg13_lv_nmos  w=0.5u  l=0.13u
xnen2  en_mid    supply_ok  vss     vss  sg13_lv_nmos  w=0.5u  l=0.13u

* drives the ramp resistor, 1.9 MOhm needs no strength
xpen3  enable  enable_b  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.3u
xnen3  enable  enable_b  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u

* ------------------------------------------------------------------- ramp --
* 1.9 MOhm and 1.8 pF, RC of 3.5 us at tt, trip near 0.8 vdd gives 5.7 us
xrc1  enable  rc1     vss  rhigh  w=0.5u  l=200u
xrc2  rc1     rc2     vss  rhigh  w=0.5u  l=200u
xrc3  rc2     charge  vss  rhigh  w=0.5u  l=200u
xcap  charge  vss  cap_cmim  w=34.5u  l=34.5u

* clears 1.8 pF in a few ns, minimum length for the least off-current when hot
xrst  charge  enable_b  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u

* ---------------------------------------------------------------- detector --
* busy falls once the PMOS current drops below the sink, at vdd - |vgs|.
* A minimum-length PMOS is used for its wide threshold spread (|vgs| at the
* sink current 0.41 V slow, 0.28 V tt, 0.16 V fast), which offsets the RC
* spread. w=0.45u holds the mismatch near 10 mV.
xpdet  busy   charge  vdd    vdd  sg13_lv_pmos  w=0.45u  l=0.13u

* minimum length keeps its off-current low, so busy holds high at power-up
xndet  busy   charge  sense  vss  sg13_lv_nmos  w=0.3u   l=0.13u

* same unit as the vref sink, about 10 nA at tt
xnlim  sense  nbias   vss    vss  sg13_lv_nmos  w=2.5u   l=8u

* ---------------------------------------------------------------- flag out --
* minimum inverter, squares the slow busy edge
xpdone  done  busy  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.3u
xndone  done  busy  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u

* nand3 of window, supply_ok and done, 2 ns from either input falling
xpf1  flag_b  window     vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.3u
xpf2  flag_b  supply_ok  vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.3u
xpf3  flag_b  done       vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.3u
xnf1  flag_b  window     fmid1  vss  sg13_lv_nmos  w=0.5u  l=0.13u
xnf2  fmid1   supply_ok  fmid2  vss  sg13_lv_nmos  w=0.5u  l=0.13u
xnf3  fmid2   done       vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u

* drives one sg13g2_inv_1 input and 20 fF
xpout  flag  flag_b  vdd  vdd  sg13_lv_pmos  w=1u    l=0.3u
xnout  flag  flag_b  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u

.ends lastemp_ready
