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
* Eight pairs of rhigh units in series
* ------------------------------------------------------------------------------
* The strings run at twice the unit current through two units in parallel,
* so a tap's source resistance into the comparator gate is halved.
.subckt lastemp_rpair8 top bot sub
xr1a bot n1  sub rhigh w=2u l=11u
xr1b bot n1  sub rhigh w=2u l=11u
xr2a n1  n2  sub rhigh w=2u l=11u
xr2b n1  n2  sub rhigh w=2u l=11u
xr3a n2  n3  sub rhigh w=2u l=11u
xr3b n2  n3  sub rhigh w=2u l=11u
xr4a n3  n4  sub rhigh w=2u l=11u
xr4b n3  n4  sub rhigh w=2u l=11u
xr5a n4  n5  sub rhigh w=2u l=11u
xr5b n4  n5  sub rhigh w=2u l=11u
xr6a n5  n6  sub rhigh w=2u l=11u
xr6b n5  n6  sub rhigh w=2u l=11u
xr7a n6  n7  sub rhigh w=2u l=11u
xr7b n6  n7  sub rhigh w=2u l=11u
xr8a n7  top sub rhigh w=2u l=11u
xr8b n7  top sub rhigh w=2u l=11u
.ends lastemp_rpair8

* ------------------------------------------------------------------------------
* Trim bit buffer
* ------------------------------------------------------------------------------
* The pin drives one small gate and the multiplexer sees only local levels.
* The inverters are half of inv_x1 (3.0 fF of input, sizing tables, section 7)
* and carry static levels only.
.subckt lastemp_trimbuf vdd vss pin bit bitn bias
* The pull-down copies pdbias, which runs at nbias density, at a twelfth
* of xnb's W/L. Driven high it sinks 16 to 55 nA, and it holds an open pin
* leaking 1 GOhm to vdd at 2.7 mV or less (core bench, every corner).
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

* gate holds on the inner nodes
* With every switch off while the supply ramps, the inner nodes carry only
* about 0.1 fF of junction, and power-up transients stopped on them with a
* timestep too small (design failures, section 3.11). A minimum-length gate
* of 0.6 um on each, to vss or vdd, gives them about 1 fF.
xkm0a vss m0a vss vss sg13_lv_nmos w=0.6u l=0.13u
xkm0b vdd m0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xkm0c vss m0c vss vss sg13_lv_nmos w=0.6u l=0.13u
xkm0d vdd m0d vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xkm0e vss m0e vss vss sg13_lv_nmos w=0.6u l=0.13u
xkm0f vdd m0f vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xkm0g vss m0g vss vss sg13_lv_nmos w=0.6u l=0.13u
xkm0h vdd m0h vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xkm1a vss m1a vss vss sg13_lv_nmos w=0.6u l=0.13u
xkm1b vdd m1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xkm1c vss m1c vss vss sg13_lv_nmos w=0.6u l=0.13u
xkm1d vdd m1d vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xkm2a vss m2a vss vss sg13_lv_nmos w=0.6u l=0.13u
xkm2b vdd m2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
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

* PMOS mirrors, 1:1 into the pair, 2:1 into each string
* 112 um2 a unit for 0.21 mV of threshold sigma (sizing tables, section 8).
* 0.50 uA a unit at tt and 27 C gives gm/ID 17.5 and 58 mV of overdrive, and
* at cross, 1.02 V and 90 C 103 mV (core bench, cross). The string outputs
* are two units each, so that each string runs at 2 I and a tap's source
* resistance into the comparator gate is halved (design failures, section
* 1.13). The diode has a cascode of its own, so every mirror device sees
* the drain voltage that pcas sets and the ratio holds over the supply
* (design failures, section 1.9).
xm3  d3   pg   vdd vdd sg13_lv_pmos w=14u l=8u ng=2
xm4  d4   pg   vdd vdd sg13_lv_pmos w=14u l=8u ng=2
xm5h dh   pg   vdd vdd sg13_lv_pmos w=28u l=8u ng=4
xm5c dc   pg   vdd vdd sg13_lv_pmos w=28u l=8u ng=4

* PMOS cascodes
* Near weak inversion (gm/ID 25, core bench, tt), so they take little of
* the 1.02 V supply.
xp3  pg   pcas d3  vdd sg13_lv_pmos w=28u l=4u ng=4
xp4  dr1  pcas d4  vdd sg13_lv_pmos w=28u l=4u ng=4
xp5h h117 pcas dh  vdd sg13_lv_pmos w=56u l=4u ng=8
xp5c c150 pcas dc  vdd sg13_lv_pmos w=56u l=4u ng=8

* level shift for the M1 gate
* A short follower, for its 0.4 V threshold (sizing tables, section 4),
* lifts dr1 so that xc1 stays saturated at fast, 1.02 V and 90 C. It runs at
* 1.8 I in weak inversion (gm/ID 26), 1.6 times M1's transconductance.
xsf vdd dr1   ng  vss sg13_lv_nmos w=2u l=0.13u
xsk ng  nbias vss vss sg13_lv_nmos w=36u l=6u ng=6

* dominant pole of M1's loop
* 2.2 pF gives 57.6 to 64.0 degrees at every corner (loop bench). 4.4 pF
* gave 64 to 69 degrees but doubled the settling at power-up (design
* failures, section 1.11).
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

* pcas sink while the core is off
* A weak sink on the start-up's sense node biases the pcas diode before
* nbias exists, so the cascodes conduct while the supply ramps. Holding
* pcas at vss instead (0.3u x 1u switch) kicked the mirrors off at release
* and the start-up oscillated at fast and -40 C, and 0.15u x 40u let the
* hot tap overshoot at fast and 74 C until hot_ok latched. At 125 C the
* sense node hardly rises, so the hold keeps pcas low there. It is under a
* quarter of the old 3.2 pF hold, so pcas follows a supply step. 18u x 18u
* did as well, but two whole-circuit transients stopped on vref with it
* (design failures, section 1.15).
xpcs pcas sense vss vss sg13_lv_nmos w=0.15u l=10u
xcpc pcas vss   cap_cmim w=22u l=22u

* bias output
* 0.30 I into a diode at 150 nA/sq (IC 0.2, gm/ID 27, sizing tables,
* section 4), and every nbias copy runs near that density.
xm7 nbias pg    vdd vdd sg13_lv_pmos w=4u l=8u
xnb nbias nbias vss vss sg13_lv_nmos w=6u l=6u

* trim pull-down bias
* A leg of its own at nbias density, so that a pin edge, which couples
* about 0.1 pC through the pull-down gates, cannot kick nbias and with it
* the follower sink, ng and the taps (design failures, section 1.14).
xm9  pdbias pg     vdd vdd sg13_lv_pmos w=1u   l=8u    ; a quarter of xm7
xnpd pdbias pdbias vss vss sg13_lv_nmos w=1.5u l=6u    ; a quarter of xnb

* supply-ramp hold
* pg follows vdd, so the mirrors stay off until the injector turns them on.
* 13u x 13u is enough to hold the mirrors off and lets pg follow the pair
* sooner (design failures, section 1.11).
xcpg pg   vdd cap_cmim w=13u l=13u

* start-up
* The injector moves charge from pg to dr1 until the nbias copy (xsn, twice
* xnb) outruns the pull-up, so the mirrors turn on and dr1 rises with them.
* Its current flows through the mirror diode, so a long injector keeps pg
* from falling below its final value while it runs (design failures,
* section 1.11). Injecting into ng instead drove the pair ahead of dr1, and
* injecting from vdd left the core off at tt and -40 C. Running, its source
* sits at dr1, so it injects 0.0002 % of I or less at 80 C at the
* off-current limit (core bench, every corner).
xpu  sense vss   vdd vdd sg13_lv_pmos w=0.15u l=40u       ; 0.14 uA at 27 C in strong inversion
xsn  sense nbias vss vss sg13_lv_nmos w=12u   l=6u ng=2   ; twice xnb, holds sense low once running
xinj pg    sense dr1 vss sg13_lv_nmos w=0.15u l=20u       ; 40u gave 0.64 % at cross and 74 C and 19 us at slow and -40 C

* hot string, 117 unit pairs
xsh01 h008 vss vss lastemp_rpair8
xsh02 h016 h008 vss lastemp_rpair8
xsh03 h024 h016 vss lastemp_rpair8
xsh04 h032 h024 vss lastemp_rpair8
xsh05 h040 h032 vss lastemp_rpair8
xsh06 h048 h040 vss lastemp_rpair8
xsh07 h056 h048 vss lastemp_rpair8
xsh08 h064 h056 vss lastemp_rpair8
xsh09 h072 h064 vss lastemp_rpair8
xsh10 h080 h072 vss lastemp_rpair8
xsh11 h088 h080 vss lastemp_rpair8
xsh12 h096 h088 vss lastemp_rpair8
xrh097a h097 h096 vss rhigh w=2u l=11u
xrh097b h097 h096 vss rhigh w=2u l=11u
xrh098a h098 h097 vss rhigh w=2u l=11u
xrh098b h098 h097 vss rhigh w=2u l=11u
xrh099a h099 h098 vss rhigh w=2u l=11u
xrh099b h099 h098 vss rhigh w=2u l=11u
xrh100a h100 h099 vss rhigh w=2u l=11u
xrh100b h100 h099 vss rhigh w=2u l=11u
xrh101a h101 h100 vss rhigh w=2u l=11u
xrh101b h101 h100 vss rhigh w=2u l=11u
xrh102a h102 h101 vss rhigh w=2u l=11u
xrh102b h102 h101 vss rhigh w=2u l=11u
xrh103a h103 h102 vss rhigh w=2u l=11u
xrh103b h103 h102 vss rhigh w=2u l=11u
xrh104a h104 h103 vss rhigh w=2u l=11u
xrh104b h104 h103 vss rhigh w=2u l=11u
xrh105a h105 h104 vss rhigh w=2u l=11u
xrh105b h105 h104 vss rhigh w=2u l=11u
xrh106a h106 h105 vss rhigh w=2u l=11u
xrh106b h106 h105 vss rhigh w=2u l=11u
xrh107a h107 h106 vss rhigh w=2u l=11u
xrh107b h107 h106 vss rhigh w=2u l=11u
xrh108a h108 h107 vss rhigh w=2u l=11u
xrh108b h108 h107 vss rhigh w=2u l=11u
xrh109a h109 h108 vss rhigh w=2u l=11u
xrh109b h109 h108 vss rhigh w=2u l=11u
xrh110a h110 h109 vss rhigh w=2u l=11u
xrh110b h110 h109 vss rhigh w=2u l=11u
xrh111a h111 h110 vss rhigh w=2u l=11u
xrh111b h111 h110 vss rhigh w=2u l=11u
xrh112a h112 h111 vss rhigh w=2u l=11u
xrh112b h112 h111 vss rhigh w=2u l=11u
xrh113a h113 h112 vss rhigh w=2u l=11u
xrh113b h113 h112 vss rhigh w=2u l=11u
xrh114a h114 h113 vss rhigh w=2u l=11u
xrh114b h114 h113 vss rhigh w=2u l=11u
xrh115a h115 h114 vss rhigh w=2u l=11u
xrh115b h115 h114 vss rhigh w=2u l=11u
xrh116a h116 h115 vss rhigh w=2u l=11u
xrh116b h116 h115 vss rhigh w=2u l=11u
xrh117a h117 h116 vss rhigh w=2u l=11u
xrh117b h117 h116 vss rhigh w=2u l=11u

* cold string, 150 unit pairs
xsc01 c008 vss vss lastemp_rpair8
xsc02 c016 c008 vss lastemp_rpair8
xsc03 c024 c016 vss lastemp_rpair8
xsc04 c032 c024 vss lastemp_rpair8
xsc05 c040 c032 vss lastemp_rpair8
xsc06 c048 c040 vss lastemp_rpair8
xsc07 c056 c048 vss lastemp_rpair8
xsc08 c064 c056 vss lastemp_rpair8
xsc09 c072 c064 vss lastemp_rpair8
xsc10 c080 c072 vss lastemp_rpair8
xsc11 c088 c080 vss lastemp_rpair8
xsc12 c096 c088 vss lastemp_rpair8
xsc13 c104 c096 vss lastemp_rpair8
xsc14 c112 c104 vss lastemp_rpair8
xsc15 c120 c112 vss lastemp_rpair8
xsc16 c128 c120 vss lastemp_rpair8
xrc129a c129 c128 vss rhigh w=2u l=11u
xrc129b c129 c128 vss rhigh w=2u l=11u
xrc130a c130 c129 vss rhigh w=2u l=11u
xrc130b c130 c129 vss rhigh w=2u l=11u
xrc131a c131 c130 vss rhigh w=2u l=11u
xrc131b c131 c130 vss rhigh w=2u l=11u
xrc132a c132 c131 vss rhigh w=2u l=11u
xrc132b c132 c131 vss rhigh w=2u l=11u
xrc133a c133 c132 vss rhigh w=2u l=11u
xrc133b c133 c132 vss rhigh w=2u l=11u
xrc134a c134 c133 vss rhigh w=2u l=11u
xrc134b c134 c133 vss rhigh w=2u l=11u
xrc135a c135 c134 vss rhigh w=2u l=11u
xrc135b c135 c134 vss rhigh w=2u l=11u
xrc136a c136 c135 vss rhigh w=2u l=11u
xrc136b c136 c135 vss rhigh w=2u l=11u
xrc137a c137 c136 vss rhigh w=2u l=11u
xrc137b c137 c136 vss rhigh w=2u l=11u
xrc138a c138 c137 vss rhigh w=2u l=11u
xrc138b c138 c137 vss rhigh w=2u l=11u
xrc139a c139 c138 vss rhigh w=2u l=11u
xrc139b c139 c138 vss rhigh w=2u l=11u
xrc140a c140 c139 vss rhigh w=2u l=11u
xrc140b c140 c139 vss rhigh w=2u l=11u
xrc141a c141 c140 vss rhigh w=2u l=11u
xrc141b c141 c140 vss rhigh w=2u l=11u
xrc142a c142 c141 vss rhigh w=2u l=11u
xrc142b c142 c141 vss rhigh w=2u l=11u
xrc143a c143 c142 vss rhigh w=2u l=11u
xrc143b c143 c142 vss rhigh w=2u l=11u
xrc144a c144 c143 vss rhigh w=2u l=11u
xrc144b c144 c143 vss rhigh w=2u l=11u
xrc145a c145 c144 vss rhigh w=2u l=11u
xrc145b c145 c144 vss rhigh w=2u l=11u
xrc146a c146 c145 vss rhigh w=2u l=11u
xrc146b c146 c145 vss rhigh w=2u l=11u
xrc147a c147 c146 vss rhigh w=2u l=11u
xrc147b c147 c146 vss rhigh w=2u l=11u
xrc148a c148 c147 vss rhigh w=2u l=11u
xrc148b c148 c147 vss rhigh w=2u l=11u
xrc149a c149 c148 vss rhigh w=2u l=11u
xrc149b c149 c148 vss rhigh w=2u l=11u
xrc150a c150 c149 vss rhigh w=2u l=11u
xrc150b c150 c149 vss rhigh w=2u l=11u

* trim bits
xbc0 vdd vss tc0 bc0 bc0n pdbias lastemp_trimbuf
xbc1 vdd vss tc1 bc1 bc1n pdbias lastemp_trimbuf
xbc2 vdd vss tc2 bc2 bc2n pdbias lastemp_trimbuf
xbc3 vdd vss tc3 bc3 bc3n pdbias lastemp_trimbuf
xbh0 vdd vss th0 bh0 bh0n pdbias lastemp_trimbuf
xbh1 vdd vss th1 bh1 bh1n pdbias lastemp_trimbuf
xbh2 vdd vss th2 bh2 bh2n pdbias lastemp_trimbuf
xbh3 vdd vss th3 bh3 bh3n pdbias lastemp_trimbuf

* cold multiplexer, code k selects c135 + k
xmc vdd vss bc0 bc0n bc1 bc1n bc2 bc2n bc3 bc3n
+ c135 c136 c137 c138 c139 c140 c141 c142 c143 c144 c145 c146 c147 c148 c149 c150
+ tap_cold lastemp_mux16

* hot multiplexer, code k selects h117 - k
xmh vdd vss bh0 bh0n bh1 bh1n bh2 bh2n bh3 bh3n
+ h117 h116 h115 h114 h113 h112 h111 h110 h109 h108 h107 h106 h105 h104 h103 h102
+ tap_hot lastemp_mux16
.ends lastemp_core
