* ---------------------------------------------------------------------------
*  lastemp_xor.spice    static CMOS XOR for the window signal
* ---------------------------------------------------------------------------

.subckt lastemp_xor vdd vss a b y

* input inverters
* Speed is not needed here, so widths are near minimum and the PMOS use
* l=0.3u, which leaks 2.4 nA/um at ff and 125 C, near the 0.5u row of the
* sizing tables, section 6 (1.6 nA/um) and far below its 0.13u row
* (13.9 nA/um). The NMOS stay at 0.13u, where their off current is lowest
* (6.7 nA/um, 1.5 nA/um for the stacks below).
xpa  a_b  a  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.3u
xna  a_b  a  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
xpb  b_b  b  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.3u
xnb  b_b  b  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u

* pull-up, y high for a != b
* stacks of two at twice the inverter width, 0.23 ns at tt and below 0.4 ns
* at every corner (xor bench)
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
