* ---------------------------------------------------------------------------
*  lastemp_xor.spice    static CMOS XOR for the window signal
* ---------------------------------------------------------------------------

.subckt lastemp_xor vdd vss a b y

* input inverters
* Speed is not needed here, so widths are near minimum and the PMOS use
* l=0.3u, which leaks 2.4 nA/um at 125 C ff against 15 nA/um at 0.13u.
* The NMOS stay at 0.13u, where their off-current is lowest (7 nA/um).
xpa  a_b  a  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.3u
xna  a_b  a  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
xpb  b_b  b  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.3u
xnb  b_b  b  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u

* pull-up, y high for a != b
* stacks of two at twice the inverter width, below 0.4 ns at every corner
xpu1  y    a_b  pu1  vdd  sg13_lv_pmos  w=1u  l=0.3u
xpu2  pu1  b    vdd  vdd  sg13_lv_pmos  w=1u  l=0.3u
xpu3  y    a    pu3  vdd  sg13_lv_pmos  w=1u  l=0.3u
xpu4  pu3  b_b  vdd  vdd  sg13_lv_pmos  w=1u  l=0.3u

* pull-down, y low for a == b
xpd1  y    a    pd1  vss  sg13_lv_nmos  w=0.5u  l=0.13u
xpd2  pd1  b    vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u
xpd3  y    a_b  pd3  vss  sg13_lv_nmos  w=0.5u  l=0.13u
xpd4  pd3  b_b  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u

.ends lastemp_xor
