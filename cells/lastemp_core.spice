* ==============================================================================
* lastemp_core.spice : PTAT core, tap string and trim multiplexers
* ==============================================================================
* Sizes cite the sizing tables at the typical operating point of the core at
* 27 C and 1.2 V, where the PTAT unit current I is 0.575 uA. IC is taken
* against the Ispec of the sizing tables, section 4 (NMOS) and section 5 (PMOS).

* ------------------------------------------------------------------------------
* Eight rhigh units in series
* ------------------------------------------------------------------------------
* Every resistor of the core is this 2u x 11u unit (7.9 kOhm at 27 C), so R1
* and the string match. 22 um2 gives 1.1 % per unit from the kit's 5 % um, and
* 0.3 % for R1 against a tap.
.subckt lastemp_rseg8 top bot sub
xr1 bot n1  sub rhigh w=2u l=11u
xr2 n1  n2  sub rhigh w=2u l=11u
xr3 n2  n3  sub rhigh w=2u l=11u
xr4 n3  n4  sub rhigh w=2u l=11u
xr5 n4  n5  sub rhigh w=2u l=11u
xr6 n5  n6  sub rhigh w=2u l=11u
xr7 n6  n7  sub rhigh w=2u l=11u
xr8 n7  top sub rhigh w=2u l=11u
.ends lastemp_rseg8

* ------------------------------------------------------------------------------
* Trim bit buffer
* ------------------------------------------------------------------------------
* The pin drives one small gate and the multiplexer sees only local levels.
* An open pin is pulled to vss by a copy of nbias, so an open bus reads 0000.
* The inverters are half of inv_x1 (3.0 fF of input, sizing tables, section 7)
* and carry static levels only.
.subckt lastemp_trimbuf vdd vss pin bit bitn bias
xpd pin  bias vss vss sg13_lv_nmos w=1u l=12u      ; 1/12 of xnb's W/L, IC 0.24 (sizing tables, section 4), 15 nA at 27 C, 28 nA at 125 C (core bench, tt)
xn1 bitn pin vss vss sg13_lv_nmos w=0.3u l=0.13u   ; minimum size
xp1 bitn pin vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn2 bit  bitn vss vss sg13_lv_nmos w=0.3u l=0.13u
xp2 bit  bitn vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends lastemp_trimbuf

* ------------------------------------------------------------------------------
* Two-way transmission-gate multiplexer
* ------------------------------------------------------------------------------
* No DC current flows through a switch, so minimum devices serve. The taps lie
* between 0.33 and 0.76 V. At 1.08 V and ss the NMOS passes taps below about
* 0.6 V and the PMOS taps above about 0.49 V (0.13u thresholds of 0.47 V and
* -0.49 V at 27 C, sizing tables, sections 4 and 5).
.subckt lastemp_mux2 vdd vss sel seln in0 in1 out
xn0 in0 seln out vss sg13_lv_nmos w=0.3u l=0.13u
xp0 in0 sel  out vdd sg13_lv_pmos w=0.3u l=0.13u
xn1 in1 sel  out vss sg13_lv_nmos w=0.3u l=0.13u
xp1 in1 seln out vdd sg13_lv_pmos w=0.3u l=0.13u
.ends lastemp_mux2

* ------------------------------------------------------------------------------
* Sixteen-way binary tree, bit 0 at the leaves
* ------------------------------------------------------------------------------
.subckt lastemp_mux16 vdd vss b0 b0n b1 b1n b2 b2n b3 b3n
+ in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 out
xl0a vdd vss b0 b0n in0  in1  m0a lastemp_mux2
xl0b vdd vss b0 b0n in2  in3  m0b lastemp_mux2
xl0c vdd vss b0 b0n in4  in5  m0c lastemp_mux2
xl0d vdd vss b0 b0n in6  in7  m0d lastemp_mux2
xl0e vdd vss b0 b0n in8  in9  m0e lastemp_mux2
xl0f vdd vss b0 b0n in10 in11 m0f lastemp_mux2
xl0g vdd vss b0 b0n in12 in13 m0g lastemp_mux2
xl0h vdd vss b0 b0n in14 in15 m0h lastemp_mux2

xl1a vdd vss b1 b1n m0a m0b m1a lastemp_mux2
xl1b vdd vss b1 b1n m0c m0d m1b lastemp_mux2
xl1c vdd vss b1 b1n m0e m0f m1c lastemp_mux2
xl1d vdd vss b1 b1n m0g m0h m1d lastemp_mux2

xl2a vdd vss b2 b2n m1a m1b m2a lastemp_mux2
xl2b vdd vss b2 b2n m1c m1d m2b lastemp_mux2

xl3  vdd vss b3 b3n m2a m2b out lastemp_mux2
.ends lastemp_mux16

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
.subckt lastemp_core vdd vss tc0 tc1 tc2 tc3 th0 th1 th2 th3 tap_cold tap_hot nbias

* beta multiplier pair, K = 8
* 48u x 6u units in weak inversion. M1 runs at 72 nA/sq (IC 0.09, gm/ID 30)
* and each M2 unit at I/8 (IC 0.012, gm/ID 32), sizing tables, sections 2 and
* 4. A unit's threshold sigma is 0.23 mV for 288 um2 by the A_VT of the sizing
* tables, section 8, against 59 mV on R1 at 27 C. Each unit is one 48u finger,
* for which the kit's model may give less current per micron than the 1 um
* wide devices of the tables (design failures, section 1.5).
* Sources sit on src (1.4 V_R1, 81 mV at 27 C) so that the follower sink keeps
* its drain above 0.1 V when the long NMOS threshold falls near zero (ff,
* 125 C).
xm1  c1 ng src   vss sg13_lv_nmos w=48u l=6u
xm2a c2 ng r1top vss sg13_lv_nmos w=48u l=6u
xm2b c2 ng r1top vss sg13_lv_nmos w=48u l=6u
xm2c c2 ng r1top vss sg13_lv_nmos w=48u l=6u
xm2d c2 ng r1top vss sg13_lv_nmos w=48u l=6u
xm2e c2 ng r1top vss sg13_lv_nmos w=48u l=6u
xm2f c2 ng r1top vss sg13_lv_nmos w=48u l=6u
xm2g c2 ng r1top vss sg13_lv_nmos w=48u l=6u
xm2h c2 ng r1top vss sg13_lv_nmos w=48u l=6u

* cascodes
* Both drains are held near 0.3 V, 6.3 UT or more at every corner. Without
* them M2 follows vdd, and its output conductance (gds/ID near 0.5 /V at
* L = 6u in weak inversion, sizing tables, section 2) moves V_R1 by 4.6 % over
* the supply range.
xc1 dr1 vcas c1 vss sg13_lv_nmos w=5u l=10u    ; half of xc2, IC 1.5 and gm/ID 18, so M1's drain sits 46 mV lower, 7.2 UT or more at tt
xc2 pg  vcas c2 vss sg13_lv_nmos w=10u l=10u   ; moderate inversion, IC 0.75 and gm/ID 22 (sizing tables, sections 2 and 4), M2 drain 6.3 UT or more

* R1, 13 units, and the source resistor, 6 units
* R1 sets I = V_R1 / R1. The source resistor carries 3I (both branches and
* the cascode bias).
xr1a r1top r1m   vss lastemp_rseg8
xr1b r1m   r1u1  vss rhigh w=2u l=11u
xr1c r1u1  r1u2  vss rhigh w=2u l=11u
xr1d r1u2  r1u3  vss rhigh w=2u l=11u
xr1e r1u3  r1u4  vss rhigh w=2u l=11u
xr1f r1u4  src   vss rhigh w=2u l=11u
xrs1 src   rs1   vss rhigh w=2u l=11u
xrs2 rs1   rs2   vss rhigh w=2u l=11u
xrs3 rs2   rs3   vss rhigh w=2u l=11u
xrs4 rs3   rs4   vss rhigh w=2u l=11u
xrs5 rs4   rs5   vss rhigh w=2u l=11u
xrs6 rs5   vss   vss rhigh w=2u l=11u

* PMOS mirrors, 1:1
* L = 20u for matching at fixed current. A 5u x 20u pair has 0.31 mV of
* threshold sigma (sizing tables, section 8), 0.25 % of the current at gm/ID
* 7.9 (2.3 uA/sq, IC 11, sizing tables, sections 3 and 5). W = 5u keeps pg
* light, so the core settles within 1 % in 6.5 us at tt and 10.1 us at ss,
* 125 C and 1.08 V (design failures, section 1.4).
xm3 pg   pg vdd vdd sg13_lv_pmos w=5u l=20u
xm4 dr1  pg vdd vdd sg13_lv_pmos w=5u l=20u
xm5 s132 pg vdd vdd sg13_lv_pmos w=5u l=20u

* level shift for the M1 gate
* A 0.15u x 4u follower in strong inversion (IC 15, gm/ID 7, sizing tables,
* section 4) drops 0.35 to 0.5 V, 0.48 V at tt and 27 C, which keeps the
* cascode on M1 saturated at 125 C on the fast corner.
xsf vdd dr1 ng  vss sg13_lv_nmos w=0.15u l=4u
xsk ng  vcas vss vss sg13_lv_nmos w=0.5u l=20u   ; follower sink, 0.37 to 0.44 uA at tt, in triode at VDS 0.13 to 0.21 V

* follower bypass
* The follower drives 10 pF of pair gates, a pole inside the M1 loop, and the
* core rang at 80 mV on the taps without it. 0.3 pF stops the ringing but
* leaves M1's loop 16 to 40 degrees of margin (loop bench, every corner).
xcf dr1 ng cap_cmim w=14u l=14u

* cascode bias
xm6 vcas pg vdd vdd sg13_lv_pmos w=5u l=20u
xcb vcas vcas src vss sg13_lv_nmos w=0.5u l=10u  ; strong inversion at I (IC 15, gm/ID 7.3, sizing tables, section 4), VGS 0.47 V

* bias output
* xm7 is a quarter of a mirror and carries 0.16 uA at 27 C, 0.28 I. xnb takes
* it at 160 nA/sq with its source on vss (IC 0.21, gm/ID 27, sizing tables,
* section 4), and every nbias copy runs near that density.
xm7 nbias pg vdd vdd sg13_lv_pmos w=1.25u l=20u
xnb nbias nbias vss vss sg13_lv_nmos w=6u l=6u

* start-up
* The injector pulls pg towards ng until the mirrors carry current, which
* vcas senses. Running, its gate is near 0 V and its source at ng (0.13 V or
* more), so its off current stays far below 0.1 % of I at 80 C even at the
* off-current limit (0.013 % at tt, core bench). Sensing ng instead let the
* injected charge end the kick.
* The pull-up runs in strong inversion at full VGS, so its long channel sets
* the current.
xpu sense vss vdd vdd sg13_lv_pmos w=0.15u l=40u    ; 0.14 uA at 27 C, 0.11 to 0.19 uA over temperature at tt
xsn sense vcas vss vss sg13_lv_nmos w=1u l=1u       ; vcas 0.49 V or more at tt once running, microamps at that VGS (sizing tables, section 2)
xinj pg sense ng vss sg13_lv_nmos w=1u l=0.13u      ; short channel, VT 0.41 V (sizing tables, section 4)

* tap string, 132 units from vss
xsa01 s008 vss  vss lastemp_rseg8
xsa02 s016 s008 vss lastemp_rseg8
xsa03 s024 s016 vss lastemp_rseg8
xsa04 s032 s024 vss lastemp_rseg8
xsa05 s040 s032 vss lastemp_rseg8
xsa06 s048 s040 vss lastemp_rseg8
xsa07 s056 s048 vss lastemp_rseg8
xsa08 s064 s056 vss lastemp_rseg8
xsa09 s072 s064 vss lastemp_rseg8
xsa10 s080 s072 vss lastemp_rseg8
xr081 s080 s081 vss rhigh w=2u l=11u
xr082 s081 s082 vss rhigh w=2u l=11u
xr083 s082 s083 vss rhigh w=2u l=11u
xr084 s083 s084 vss rhigh w=2u l=11u
xr085 s084 s085 vss rhigh w=2u l=11u
xr086 s085 s086 vss rhigh w=2u l=11u
xr087 s086 s087 vss rhigh w=2u l=11u

* hot taps, s087 to s102
xr088 s087 s088 vss rhigh w=2u l=11u
xr089 s088 s089 vss rhigh w=2u l=11u
xr090 s089 s090 vss rhigh w=2u l=11u
xr091 s090 s091 vss rhigh w=2u l=11u
xr092 s091 s092 vss rhigh w=2u l=11u
xr093 s092 s093 vss rhigh w=2u l=11u
xr094 s093 s094 vss rhigh w=2u l=11u
xr095 s094 s095 vss rhigh w=2u l=11u
xr096 s095 s096 vss rhigh w=2u l=11u
xr097 s096 s097 vss rhigh w=2u l=11u
xr098 s097 s098 vss rhigh w=2u l=11u
xr099 s098 s099 vss rhigh w=2u l=11u
xr100 s099 s100 vss rhigh w=2u l=11u
xr101 s100 s101 vss rhigh w=2u l=11u
xr102 s101 s102 vss rhigh w=2u l=11u

xsb01 s110 s102 vss lastemp_rseg8
xr111 s110 s111 vss rhigh w=2u l=11u
xr112 s111 s112 vss rhigh w=2u l=11u
xr113 s112 s113 vss rhigh w=2u l=11u
xr114 s113 s114 vss rhigh w=2u l=11u
xr115 s114 s115 vss rhigh w=2u l=11u
xr116 s115 s116 vss rhigh w=2u l=11u
xr117 s116 s117 vss rhigh w=2u l=11u

* cold taps, s117 to s132
xr118 s117 s118 vss rhigh w=2u l=11u
xr119 s118 s119 vss rhigh w=2u l=11u
xr120 s119 s120 vss rhigh w=2u l=11u
xr121 s120 s121 vss rhigh w=2u l=11u
xr122 s121 s122 vss rhigh w=2u l=11u
xr123 s122 s123 vss rhigh w=2u l=11u
xr124 s123 s124 vss rhigh w=2u l=11u
xr125 s124 s125 vss rhigh w=2u l=11u
xr126 s125 s126 vss rhigh w=2u l=11u
xr127 s126 s127 vss rhigh w=2u l=11u
xr128 s127 s128 vss rhigh w=2u l=11u
xr129 s128 s129 vss rhigh w=2u l=11u
xr130 s129 s130 vss rhigh w=2u l=11u
xr131 s130 s131 vss rhigh w=2u l=11u
xr132 s131 s132 vss rhigh w=2u l=11u

* trim bits
xbc0 vdd vss tc0 bc0 bc0n nbias lastemp_trimbuf
xbc1 vdd vss tc1 bc1 bc1n nbias lastemp_trimbuf
xbc2 vdd vss tc2 bc2 bc2n nbias lastemp_trimbuf
xbc3 vdd vss tc3 bc3 bc3n nbias lastemp_trimbuf
xbh0 vdd vss th0 bh0 bh0n nbias lastemp_trimbuf
xbh1 vdd vss th1 bh1 bh1n nbias lastemp_trimbuf
xbh2 vdd vss th2 bh2 bh2n nbias lastemp_trimbuf
xbh3 vdd vss th3 bh3 bh3n nbias lastemp_trimbuf

* cold multiplexer, code k selects s117 + k (k - 8 steps from s125)
xmc vdd vss bc0 bc0n bc1 bc1n bc2 bc2n bc3 bc3n
+ s117 s118 s119 s120 s121 s122 s123 s124 s125 s126 s127 s128 s129 s130 s131 s132
+ tap_cold lastemp_mux16

* hot multiplexer, code k selects s102 - k (8 - k steps from s094)
xmh vdd vss bh0 bh0n bh1 bh1n bh2 bh2n bh3 bh3n
+ s102 s101 s100 s099 s098 s097 s096 s095 s094 s093 s092 s091 s090 s089 s088 s087
+ tap_hot lastemp_mux16
.ends lastemp_core
