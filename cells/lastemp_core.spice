* ==============================================================================
* lastemp_core.spice : PTAT core, tap string and trim multiplexers
* ==============================================================================
* Sizes cite the sizing tables and the core block run (benches/core.sp). I is
* the PTAT unit current, 0.57 uA at 27 C typical. Every device wider than 10 um
* is split into fingers of 10 um or less, because the kit's PSP model scales
* wrongly past 10 um a finger (a 80 um PMOS finger carries a sixth of eight
* 10 um fingers at the same bias).

* ------------------------------------------------------------------------------
* Eight rhigh units in series
* ------------------------------------------------------------------------------
* R1, the source resistor and the string use this 2u x 11u unit (7.6 kOhm),
* so they match: 22 um2 gives 1.1 % per unit, 0.3 % for R1 against a tap.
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
* The pin drives one small gate. An open pin is pulled to 0 by a copy of nbias.
.subckt lastemp_trimbuf vdd vss pin bit bitn bias
xpd pin  bias vss vss sg13_lv_nmos w=1u l=12u      ; weak pull-down, I/48 from nbias, 3 to 12 nA
xn1 bitn pin vss vss sg13_lv_nmos w=0.3u l=0.13u   ; static levels only, minimum size
xp1 bitn pin vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn2 bit  bitn vss vss sg13_lv_nmos w=0.3u l=0.13u
xp2 bit  bitn vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends lastemp_trimbuf

* ------------------------------------------------------------------------------
* Two-way transmission-gate multiplexer
* ------------------------------------------------------------------------------
* No DC current flows through a switch, so only leakage matters: the taps
* lie between 0.3 and 0.8 V, where the pair conducts at 1.08 V.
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
* 48u x 6u units in 8u fingers: IC 0.1 for M1 at I (the sizing tables,
* section 4), sigma(dVT) 0.23 mV a unit (section 8) against 58 mV on R1.
xm1  c1 ng src   vss sg13_lv_nmos w=48u l=6u ng=6
xm2a c2 ng r1top vss sg13_lv_nmos w=48u l=6u ng=6
xm2b c2 ng r1top vss sg13_lv_nmos w=48u l=6u ng=6
xm2c c2 ng r1top vss sg13_lv_nmos w=48u l=6u ng=6
xm2d c2 ng r1top vss sg13_lv_nmos w=48u l=6u ng=6
xm2e c2 ng r1top vss sg13_lv_nmos w=48u l=6u ng=6
xm2f c2 ng r1top vss sg13_lv_nmos w=48u l=6u ng=6
xm2g c2 ng r1top vss sg13_lv_nmos w=48u l=6u ng=6
xm2h c2 ng r1top vss sg13_lv_nmos w=48u l=6u ng=6

* R1, 13 units
xr1a r1top r1m   vss lastemp_rseg8
xr1b r1m   r1u1  vss rhigh w=2u l=11u
xr1c r1u1  r1u2  vss rhigh w=2u l=11u
xr1d r1u2  r1u3  vss rhigh w=2u l=11u
xr1e r1u3  r1u4  vss rhigh w=2u l=11u
xr1f r1u4  src   vss rhigh w=2u l=11u

* source resistor, 3 units
* Lifts src to about 40 mV so that the follower sink keeps some drain voltage
* at ff and 125 C. Three units, not six, leave the cascodes their headroom at
* 1.0 V.
xrs1 src   rs1   vss rhigh w=2u l=11u
xrs2 rs1   rs2   vss rhigh w=2u l=11u
xrs3 rs2   vss   vss rhigh w=2u l=11u

* regulated NMOS cascodes
* Each cascode gate is driven by a long NMOS whose gate senses the cascode
* source, so c1 and c2 sit one VGS above src whatever vdd does. That VGS is
* near its zero-TC point: M1 and M2 keep 7 UT or more at 125 C and c2 moves
* 0.3 mV between 1.0 and 1.32 V. A plain diode bias let c2 follow vdd by
* 6 mV, which moved V_R1 by 0.2 %.
xc1  dr1   vcas1 c1  vss sg13_lv_nmos w=20u l=2u ng=2   ; weak inversion, 5 UT or less of VGS headroom
xc2  pcas  vcas  c2  vss sg13_lv_nmos w=20u l=2u ng=2   ; as xc1
xa1  vcas1 c1    src vss sg13_lv_nmos w=1u l=40u        ; I/8, VGS 0.30 to 0.33 V over T and corners
xa   vcas  c2    src vss sg13_lv_nmos w=1u l=40u        ; as xa1

* PMOS mirrors, 1:1, self-biased cascode
* 40u x 20u in 10u fingers: moderate inversion at I, VSG 0.39 to 0.45 V at
* 1.0 V, 0.2 % a pair at 800 um2 (the sizing tables, section 8). The cascode
* gate pcas sits I x rsb below pg, so all mirror drains share one VSD of
* about 5 UT and the string current follows M2's to within the supply row.
xm3  d3    pg    vdd vdd sg13_lv_pmos w=40u l=20u ng=4
xm4  d4    pg    vdd vdd sg13_lv_pmos w=40u l=20u ng=4
xm5  d5    pg    vdd vdd sg13_lv_pmos w=40u l=20u ng=4
xp3  pg    pcas  d3  vdd sg13_lv_pmos w=40u l=10u ng=4
xp4  dr1   pcas  d4  vdd sg13_lv_pmos w=40u l=10u ng=4
xp5  s134  pcas  d5  vdd sg13_lv_pmos w=40u l=10u ng=4
xrsb pg    pcas  vss rhigh w=0.5u l=64u                ; about 4 UT at I

* bias copies, I/8 and I/4
xm6  d6    pg    vdd vdd sg13_lv_pmos w=5u l=20u
xp6  vcas  pcas  d6  vdd sg13_lv_pmos w=5u l=10u
xm6b d6b   pg    vdd vdd sg13_lv_pmos w=5u l=20u
xp6b vcas1 pcas  d6b vdd sg13_lv_pmos w=5u l=10u
xm7  d7    pg    vdd vdd sg13_lv_pmos w=10u l=20u
xp7  nbias pcas  d7  vdd sg13_lv_pmos w=10u l=10u

* level shift for the M1 gate
* A 0.15u x 20u follower drops 0.44 to 0.51 V, which keeps xc1 saturated at
* ff and 125 C, where ng falls to 80 mV.
xsf  vdd   dr1   ng  vss sg13_lv_nmos w=0.15u l=20u
xsk  ng    nbias vss vss sg13_lv_nmos w=6u l=6u         ; follower sink, I/4

* follower bypass
* The follower drives the pair gates, a pole inside M1's loop. 0.3 pF from
* dr1 to ng holds it at every corner.
xcf  dr1   ng    cap_cmim w=14u l=14u

* regulator compensation
* 0.6 pF on each cascode gate makes it the dominant pole of its regulator.
* Without it the M2 regulator wandered by 0.4 V for 60 us after power-up at
* ff and 125 C.
xcv  vcas  vss   cap_cmim w=25u l=25u
xcv1 vcas1 vss   cap_cmim w=25u l=25u

* bias output
* I/4 per square, 0.14 uA per square at 27 C, with its source on vss.
xnb  nbias nbias vss vss sg13_lv_nmos w=6u l=6u

* start-up
* The injector pulls pcas, and with it pg, towards ng until the bias copy
* into vcas1 carries current. Running, its gate is near 0 V and its source at
* ng (80 mV or more), so its off current stays far below 0.1 % of I at 80 C
* even at the off-current limit (the sizing tables, section 6).
xpu1 pu    vss   vdd vdd sg13_lv_pmos w=0.15u l=100u   ; stacked pull-up, 28 nA at tt, 27 C
xpu2 sense vss   pu  vdd sg13_lv_pmos w=0.15u l=100u
xsn  sense vcas1 vss vss sg13_lv_nmos w=1u l=1u        ; vcas1 0.45 V or more once running
xinj pcas  sense ng  vss sg13_lv_nmos w=1u l=0.13u     ; short channel, VT 0.4 V

* ------------------------------------------------------------------------------
* Tap string, 134 units from vss
* ------------------------------------------------------------------------------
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
xr088 s087 s088 vss rhigh w=2u l=11u

* hot taps, s089 to s104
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
xr103 s102 s103 vss rhigh w=2u l=11u
xr104 s103 s104 vss rhigh w=2u l=11u

xsb01 s112 s104 vss lastemp_rseg8
xr113 s112 s113 vss rhigh w=2u l=11u
xr114 s113 s114 vss rhigh w=2u l=11u
xr115 s114 s115 vss rhigh w=2u l=11u
xr116 s115 s116 vss rhigh w=2u l=11u
xr117 s116 s117 vss rhigh w=2u l=11u
xr118 s117 s118 vss rhigh w=2u l=11u

* cold taps, s119 to s134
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
xr133 s132 s133 vss rhigh w=2u l=11u
xr134 s133 s134 vss rhigh w=2u l=11u

* ------------------------------------------------------------------------------
* Trim bits and multiplexers
* ------------------------------------------------------------------------------
xbc0 vdd vss tc0 bc0 bc0n nbias lastemp_trimbuf
xbc1 vdd vss tc1 bc1 bc1n nbias lastemp_trimbuf
xbc2 vdd vss tc2 bc2 bc2n nbias lastemp_trimbuf
xbc3 vdd vss tc3 bc3 bc3n nbias lastemp_trimbuf
xbh0 vdd vss th0 bh0 bh0n nbias lastemp_trimbuf
xbh1 vdd vss th1 bh1 bh1n nbias lastemp_trimbuf
xbh2 vdd vss th2 bh2 bh2n nbias lastemp_trimbuf
xbh3 vdd vss th3 bh3 bh3n nbias lastemp_trimbuf

* cold multiplexer, code k selects s119 + k (k - 8 steps from s127)
xmc vdd vss bc0 bc0n bc1 bc1n bc2 bc2n bc3 bc3n
+ s119 s120 s121 s122 s123 s124 s125 s126 s127 s128 s129 s130 s131 s132 s133 s134
+ tap_cold lastemp_mux16

* hot multiplexer, code k selects s104 - k (8 - k steps from s096)
xmh vdd vss bh0 bh0n bh1 bh1n bh2 bh2n bh3 bh3n
+ s104 s103 s102 s101 s100 s099 s098 s097 s096 s095 s094 s093 s092 s091 s090 s089
+ tap_hot lastemp_mux16

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Metal2 at about 0.1 fF/um over a floorplan of the mirrors beside the pair
* and the resistor array below them. Remove this group once the core is drawn.
cw_pg   pg   vss 25f     ; 250 um across five mirror rows
cw_pcas pcas vss 25f     ; 250 um
cw_ng   ng   vss 15f     ; 150 um across the pair
cw_s089 s089 vss 10f     ; string to multiplexer, 100 um
cw_s090 s090 vss 10f
cw_s091 s091 vss 10f
cw_s092 s092 vss 10f
cw_s093 s093 vss 10f
cw_s094 s094 vss 10f
cw_s095 s095 vss 10f
cw_s096 s096 vss 10f
cw_s097 s097 vss 10f
cw_s098 s098 vss 10f
cw_s099 s099 vss 10f
cw_s100 s100 vss 10f
cw_s101 s101 vss 10f
cw_s102 s102 vss 10f
cw_s103 s103 vss 10f
cw_s104 s104 vss 10f
cw_s119 s119 vss 10f
cw_s120 s120 vss 10f
cw_s121 s121 vss 10f
cw_s122 s122 vss 10f
cw_s123 s123 vss 10f
cw_s124 s124 vss 10f
cw_s125 s125 vss 10f
cw_s126 s126 vss 10f
cw_s127 s127 vss 10f
cw_s128 s128 vss 10f
cw_s129 s129 vss 10f
cw_s130 s130 vss 10f
cw_s131 s131 vss 10f
cw_s132 s132 vss 10f
cw_s133 s133 vss 10f
cw_s134 s134 vss 10f
.ends lastemp_core
