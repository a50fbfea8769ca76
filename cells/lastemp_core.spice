* ==============================================================================
* lastemp_core.spice : PTAT core, tap string and trim multiplexers
* ==============================================================================
* Sizes cite the sizing tables at the typical operating point of the core at
* 27 C and 1.2 V, where the PTAT unit current I is 0.50 uA. IC is taken
* against the Ispec of the sizing tables, section 4 (NMOS) and section 5 (PMOS).
* Headroom is set at cross, 1.02 V and 90 C (core bench, cross).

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
* The inverters are half of inv_x1 (3.0 fF of input, sizing tables, section 7)
* and carry static levels only.
.subckt lastemp_trimbuf vdd vss pin bit bitn bias
* The pull-down copies nbias at a twelfth of xnb's W/L. Driven high it sinks
* 6.5 to 40 nA, and it holds an open pin leaking 1 GOhm to vdd at 7 mV or
* less (core bench, every corner).
xpd pin  bias vss vss sg13_lv_nmos w=1u l=12u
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
* M1 at 31 nA/sq at tt and 27 C (IC 0.04, gm/ID 31, sizing tables, sections 2
* and 4), IC 0.06 at cross. W/L 16 keeps the hot tap ratio within 0.26 % of
* tt at every corner (design failures, section 1.10). 8 um fingers, because
* the kit's model gives wide single fingers less current per micron. A unit's
* threshold sigma is 0.24 mV for 256 um2 (sizing tables, section 8).
xm1  c1 ng src   vss sg13_lv_nmos w=64u l=4u ng=8
xm2a c2 ng r1top vss sg13_lv_nmos w=64u l=4u ng=8
xm2b c2 ng r1top vss sg13_lv_nmos w=64u l=4u ng=8
xm2c c2 ng r1top vss sg13_lv_nmos w=64u l=4u ng=8
xm2d c2 ng r1top vss sg13_lv_nmos w=64u l=4u ng=8
xm2e c2 ng r1top vss sg13_lv_nmos w=64u l=4u ng=8
xm2f c2 ng r1top vss sg13_lv_nmos w=64u l=4u ng=8
xm2g c2 ng r1top vss sg13_lv_nmos w=64u l=4u ng=8
xm2h c2 ng r1top vss sg13_lv_nmos w=64u l=4u ng=8

* NMOS cascodes
* Both in weak inversion (gm/ID 31, core bench, tt), so they need only 4 UT.
* xc2's gain in the kit is near 22, so c2 moves 8 mV over the supply range.
* xc1's gate follows c2 through xcb1, so c1 moves with it and the pair's
* drain terms cancel (design failures, section 1.9).
xc1 dr1 vcas1 c1 vss sg13_lv_nmos w=20u l=2u ng=2
xc2 pg  vcas  c2 vss sg13_lv_nmos w=20u l=2u ng=2

* R1, 13 units
xr1a r1top r1m   vss lastemp_rseg8
xr1b r1m   r1u1  vss rhigh w=2u l=11u
xr1c r1u1  r1u2  vss rhigh w=2u l=11u
xr1d r1u2  r1u3  vss rhigh w=2u l=11u
xr1e r1u3  r1u4  vss rhigh w=2u l=11u
xr1f r1u4  src   vss rhigh w=2u l=11u

* source resistor, 6 units
* It lifts the pair's sources so that the follower sink keeps its drain
* above 0.1 V when the long NMOS threshold falls near zero (ff, 125 C).
xrs1 src   rs1   vss rhigh w=2u l=11u
xrs2 rs1   rs2   vss rhigh w=2u l=11u
xrs3 rs2   rs3   vss rhigh w=2u l=11u
xrs4 rs3   rs4   vss rhigh w=2u l=11u
xrs5 rs4   rs5   vss rhigh w=2u l=11u
xrs6 rs5   vss   vss rhigh w=2u l=11u

* PMOS mirrors, 1:1
* 112 um2 a device for 0.21 mV of threshold sigma (sizing tables, section 8).
* 0.50 uA at tt and 27 C gives gm/ID 17.5 and 58 mV of overdrive, and at
* cross, 1.02 V and 90 C 103 mV (core bench, cross). The diode has a cascode
* of its own, so every mirror device sees the drain voltage that pcas sets
* and the ratio holds over the supply (design failures, section 1.9).
xm3  d3   pg   vdd vdd sg13_lv_pmos w=14u l=8u ng=2
xm4  d4   pg   vdd vdd sg13_lv_pmos w=14u l=8u ng=2
xm5h dh   pg   vdd vdd sg13_lv_pmos w=14u l=8u ng=2
xm5c dc   pg   vdd vdd sg13_lv_pmos w=14u l=8u ng=2

* PMOS cascodes
* Near weak inversion (gm/ID 25, core bench, tt), so they take little of
* the 1.02 V supply.
xp3  pg   pcas d3  vdd sg13_lv_pmos w=28u l=4u ng=4
xp4  dr1  pcas d4  vdd sg13_lv_pmos w=28u l=4u ng=4
xp5h h117 pcas dh  vdd sg13_lv_pmos w=28u l=4u ng=4
xp5c c150 pcas dc  vdd sg13_lv_pmos w=28u l=4u ng=4

* level shift for the M1 gate
* A short follower, for its 0.4 V threshold (sizing tables, section 4),
* lifts dr1 so that xc1 stays saturated at fast, 1.02 V and 90 C. It runs at
* 1.8 I in weak inversion (gm/ID 26), 1.6 times M1's transconductance.
xsf vdd dr1   ng  vss sg13_lv_nmos w=2u l=0.13u
xsk ng  nbias vss vss sg13_lv_nmos w=36u l=6u ng=6

* dominant pole of M1's loop
* 2.2 pF gives 56 to 63 degrees at every corner (loop bench). 4.4 pF gave 64
* to 69 degrees but doubled the settling at power-up (design failures,
* section 1.11).
xcd1 dr1 vss cap_cmim w=27u l=27u
xcd2 dr1 vss cap_cmim w=27u l=27u

* NMOS cascode bias
xm6  vcas pg   vdd vdd sg13_lv_pmos w=4u l=8u
xcb  vcas vcas src vss sg13_lv_nmos w=0.75u l=20u   ; strong inversion (gm/ID 11, core bench, tt)

* M1 cascode bias, from M2's drain
* A one-fourteenth copy of the mirror current into a diode on c2 at a
* sixth of xc1's density, which gives M1 about one UT more drain voltage
* than M2 (core bench, every corner).
xm8  d8    pg    vdd vdd sg13_lv_pmos w=1u l=8u
xp8  vcas1 pcas  d8  vdd sg13_lv_pmos w=2u l=4u
xcb1 vcas1 vcas1 c2  vss sg13_lv_nmos w=16u l=2u ng=2

* PMOS cascode bias
* The diode runs in strong inversion (gm/ID 10, core bench, tt) and leaves
* the mirrors 15 to 33 mV over VDSAT at 1.02 V and 90 C on every corner.
xpb  pcas pcas  vdd vdd sg13_lv_pmos w=1.7u l=12u
xsb  pcas nbias vss vss sg13_lv_nmos w=6u l=6u

* bias output
* 0.30 I into a diode at 150 nA/sq (IC 0.2, gm/ID 27, sizing tables,
* section 4), and every nbias copy runs near that density.
xm7 nbias pg    vdd vdd sg13_lv_pmos w=4u l=8u
xnb nbias nbias vss vss sg13_lv_nmos w=6u l=6u

* supply-ramp holds
* pcas starts low, so the cascodes conduct while the supply ramps, and pg
* follows vdd, so the mirrors stay off until the injector turns them on.
xcpc pcas vss cap_cmim w=26u l=26u
xcpg pg   vdd cap_cmim w=26u l=26u

* start-up
* The injector moves charge from pg to dr1 until the nbias copy (xsn, twice
* xnb) outruns the pull-up, so the mirrors turn on and dr1 rises with them.
* Injecting into ng instead drove the pair ahead of dr1, and the taps
* overshot by 100 to 180 % (design failures, section 1.11). Running, its
* source sits at dr1, so it injects 0.0002 % of I or less at 80 C at the
* off-current limit (core bench, every corner).
xpu  sense vss   vdd vdd sg13_lv_pmos w=0.15u l=40u   ; 0.14 uA at 27 C in strong inversion
xsn  sense nbias vss vss sg13_lv_nmos w=12u l=6u ng=2
xinj pg    sense dr1 vss sg13_lv_nmos w=0.15u l=10u

* wire loads
cw_pg    pg       vss 10f
cw_pcas  pcas     vss 10f
cw_ng    ng       vss 10f
cw_dr1   dr1      vss 5f
cw_vcas  vcas     vss 5f
cw_vcas1 vcas1    vss 5f
cw_th    tap_hot  vss 10f
cw_tc    tap_cold vss 10f
cw_h117  h117     vss 5f
cw_c150  c150     vss 5f

* hot string, 117 units
xsh01 h008 vss vss lastemp_rseg8
xsh02 h016 h008 vss lastemp_rseg8
xsh03 h024 h016 vss lastemp_rseg8
xsh04 h032 h024 vss lastemp_rseg8
xsh05 h040 h032 vss lastemp_rseg8
xsh06 h048 h040 vss lastemp_rseg8
xsh07 h056 h048 vss lastemp_rseg8
xsh08 h064 h056 vss lastemp_rseg8
xsh09 h072 h064 vss lastemp_rseg8
xsh10 h080 h072 vss lastemp_rseg8
xsh11 h088 h080 vss lastemp_rseg8
xsh12 h096 h088 vss lastemp_rseg8
xrh097 h097 h096 vss rhigh w=2u l=11u
xrh098 h098 h097 vss rhigh w=2u l=11u
xrh099 h099 h098 vss rhigh w=2u l=11u
xrh100 h100 h099 vss rhigh w=2u l=11u
xrh101 h101 h100 vss rhigh w=2u l=11u
xrh102 h102 h101 vss rhigh w=2u l=11u
xrh103 h103 h102 vss rhigh w=2u l=11u
xrh104 h104 h103 vss rhigh w=2u l=11u
xrh105 h105 h104 vss rhigh w=2u l=11u
xrh106 h106 h105 vss rhigh w=2u l=11u
xrh107 h107 h106 vss rhigh w=2u l=11u
xrh108 h108 h107 vss rhigh w=2u l=11u
xrh109 h109 h108 vss rhigh w=2u l=11u
xrh110 h110 h109 vss rhigh w=2u l=11u
xrh111 h111 h110 vss rhigh w=2u l=11u
xrh112 h112 h111 vss rhigh w=2u l=11u
xrh113 h113 h112 vss rhigh w=2u l=11u
xrh114 h114 h113 vss rhigh w=2u l=11u
xrh115 h115 h114 vss rhigh w=2u l=11u
xrh116 h116 h115 vss rhigh w=2u l=11u
xrh117 h117 h116 vss rhigh w=2u l=11u

* cold string, 150 units
xsc01 c008 vss vss lastemp_rseg8
xsc02 c016 c008 vss lastemp_rseg8
xsc03 c024 c016 vss lastemp_rseg8
xsc04 c032 c024 vss lastemp_rseg8
xsc05 c040 c032 vss lastemp_rseg8
xsc06 c048 c040 vss lastemp_rseg8
xsc07 c056 c048 vss lastemp_rseg8
xsc08 c064 c056 vss lastemp_rseg8
xsc09 c072 c064 vss lastemp_rseg8
xsc10 c080 c072 vss lastemp_rseg8
xsc11 c088 c080 vss lastemp_rseg8
xsc12 c096 c088 vss lastemp_rseg8
xsc13 c104 c096 vss lastemp_rseg8
xsc14 c112 c104 vss lastemp_rseg8
xsc15 c120 c112 vss lastemp_rseg8
xsc16 c128 c120 vss lastemp_rseg8
xrc129 c129 c128 vss rhigh w=2u l=11u
xrc130 c130 c129 vss rhigh w=2u l=11u
xrc131 c131 c130 vss rhigh w=2u l=11u
xrc132 c132 c131 vss rhigh w=2u l=11u
xrc133 c133 c132 vss rhigh w=2u l=11u
xrc134 c134 c133 vss rhigh w=2u l=11u
xrc135 c135 c134 vss rhigh w=2u l=11u
xrc136 c136 c135 vss rhigh w=2u l=11u
xrc137 c137 c136 vss rhigh w=2u l=11u
xrc138 c138 c137 vss rhigh w=2u l=11u
xrc139 c139 c138 vss rhigh w=2u l=11u
xrc140 c140 c139 vss rhigh w=2u l=11u
xrc141 c141 c140 vss rhigh w=2u l=11u
xrc142 c142 c141 vss rhigh w=2u l=11u
xrc143 c143 c142 vss rhigh w=2u l=11u
xrc144 c144 c143 vss rhigh w=2u l=11u
xrc145 c145 c144 vss rhigh w=2u l=11u
xrc146 c146 c145 vss rhigh w=2u l=11u
xrc147 c147 c146 vss rhigh w=2u l=11u
xrc148 c148 c147 vss rhigh w=2u l=11u
xrc149 c149 c148 vss rhigh w=2u l=11u
xrc150 c150 c149 vss rhigh w=2u l=11u

* trim bits
xbc0 vdd vss tc0 bc0 bc0n nbias lastemp_trimbuf
xbc1 vdd vss tc1 bc1 bc1n nbias lastemp_trimbuf
xbc2 vdd vss tc2 bc2 bc2n nbias lastemp_trimbuf
xbc3 vdd vss tc3 bc3 bc3n nbias lastemp_trimbuf
xbh0 vdd vss th0 bh0 bh0n nbias lastemp_trimbuf
xbh1 vdd vss th1 bh1 bh1n nbias lastemp_trimbuf
xbh2 vdd vss th2 bh2 bh2n nbias lastemp_trimbuf
xbh3 vdd vss th3 bh3 bh3n nbias lastemp_trimbuf

* cold multiplexer, code k selects c135 + k
xmc vdd vss bc0 bc0n bc1 bc1n bc2 bc2n bc3 bc3n
+ c135 c136 c137 c138 c139 c140 c141 c142 c143 c144 c145 c146 c147 c148 c149 c150
+ tap_cold lastemp_mux16

* hot multiplexer, code k selects h117 - k
xmh vdd vss bh0 bh0n bh1 bh1n bh2 bh2n bh3 bh3n
+ h117 h116 h115 h114 h113 h112 h111 h110 h109 h108 h107 h106 h105 h104 h103 h102
+ tap_hot lastemp_mux16
.ends lastemp_core
