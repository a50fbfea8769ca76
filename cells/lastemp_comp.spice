* ==============================================================================
* lastemp_comp.spice : self-biased hysteresis comparator
* ==============================================================================

.subckt lastemp_comp vdd vss inp inn out ok
* Densities are read at tt, 1.2 V and 27 C. IC is taken against the Ispec of
* the sizing tables, section 4 (NMOS) and section 5 (PMOS).

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* beta multiplier
XMB1 nbias   nbias   vss     vss sg13_lv_nmos w=2u    l=4u   $ 93 nA at 187 nA/sq, IC 0.25, gm/ID 26.5 (sizing tables, section 2)
XMB2 pbias   nbias   degen   vss sg13_lv_nmos w=8u    l=4u   $ K = 4 against MB1, IC 0.06, gm/ID 31 (sizing tables, section 2)
XRB  degen   vss     vss         rhigh        w=0.5u  l=240u $ 0.78 MOhm, 72 mV at 93 nA
XMB3 nbias   pbias   vdd     vdd sg13_lv_pmos w=1u    l=10u  $ IC 4.3, gm/ID 12 (sizing tables, section 3), overdrive 0.13 V
XMB4 pbias   pbias   vdd     vdd sg13_lv_pmos w=1u    l=10u  $ matches MB3

* start-up
* The node between MS3 and MS4 has no capacitance of its own but the two long
* channels' partitioned charge. Without XCPU it swung to -6 V during a 1 us
* supply ramp, and whole-circuit transients stopped with a timestep too small
* (design failures, section 2.6).
XMS3 pullup  vss     vdd     vdd sg13_lv_pmos w=0.15u l=200u $ 14 nA pull-up at 1.2 V
XMS4 startup vss     pullup  vdd sg13_lv_pmos w=0.15u l=200u $ stacked with MS3, 14 nA
XCPU vdd     pullup              cap_cmim     w=10u   l=10u  $ 0.15 pF keeps pullup inside the rails, 3u and 5u squares left it at -5.0 and -1.4 V (power-up, fast, -40 C)
XMS2 startup nbias   vss     vss sg13_lv_nmos w=1u    l=4u   $ half of MB1's W/L, 47 nA at its density against the 14 nA pull-up
XMS1 pbias   startup vss     vss sg13_lv_nmos w=0.15u l=20u  $ W/L 0.0075 bounds the kick into pbias
XCS  vdd     startup             cap_cmim     w=12u   l=12u  $ 0.22 pF, lifts startup with the supply ramp

* cascode bias, one diode above the tail
XMB5 vcasc   pbias   vdd     vdd sg13_lv_pmos w=1u    l=20u  $ half of MB3, about 45 nA into the tail
XMD  vcasc   vcasc   tail    vss sg13_lv_nmos w=1.2u  l=1u   $ 38 nA/sq, 8x the cascodes at balance, pair VDS 0.08 V (4 UT) at slow to 0.14 V at fast

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------

* tail and input pair
* The pair and its cascodes are drawn in four 10u fingers (ng=4). A single 40u
* finger gave 2.3 times the current of four 10u fingers at equal bias in the
* kit's model (design failures, section 1.5).
XMT  tail    nbias   vss     vss sg13_lv_nmos w=5u    l=4u        $ 2.5x MB1's W/L carries 4.1x its current, 0.38 uA at 27 C, IC 0.4 (sizing tables, section 4)
XM1  dl      inp     tail    vss sg13_lv_nmos w=40u   l=12u  ng=4 $ 480 um2, 0.25 mV pair sigma (sizing tables, section 8), IC 0.07, gm/ID 30 at half the tail (sizing tables, section 2)
XM2  dr      inn     tail    vss sg13_lv_nmos w=40u   l=12u  ng=4 $ matches M1

* cascodes
* They hold the pair's drains off vdd. Without them the pair's output
* conductance moved the hysteresis by 1.3 mV over the supply range.
XMC1 left    vcasc   dl      vss sg13_lv_nmos w=40u   l=1u   ng=4 $ 4.8 nA/sq at balance, IC 0.006, leaves 0.07 V or more of VDS at 1.08 V
XMC2 right   vcasc   dr      vss sg13_lv_nmos w=40u   l=1u   ng=4 $ matches MC1

* diode loads
* The loads are sized for the spread of the hysteresis, not only its mean.
* Its sigma is about 2 sigma(VT) gm/ID of a load over gm/ID of the pair, so
* the loads are both large and long (lower gm/ID). 3u x 8u put the sigma at
* 0.47 mV against 0.90 mV for 1.8u x 4u, and larger loads slowed the start-up
* past 20 us (design failures, sections 2.7 and 2.10).
XM3  left    left    vdd     vdd sg13_lv_pmos w=3u    l=8u   $ 24 um2, 0.45 mV a device (sizing tables, section 8), 0.51 uA/sq at half the tail, IC 2.3, gm/ID about 16 (sizing tables, section 3)
XM4  right   right   vdd     vdd sg13_lv_pmos w=3u    l=8u   $ matches M3

* cross-coupled loads
XM6  left    right   vdd     vdd sg13_lv_pmos w=3.39u l=8u   $ 1.13x M4, 6.0 to 8.5 mV hysteresis at the four corners (comp bench)
XM7  right   left    vdd     vdd sg13_lv_pmos w=3.39u l=8u   $ 1.13x M3

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------

* push-pull stage
XM8  stage   right   vdd     vdd sg13_lv_pmos w=0.94u l=8u   $ 1/3.2 of M4, light load on right
XM9  mirror  left    vdd     vdd sg13_lv_pmos w=0.94u l=8u   $ 1/3.2 of M3
XM10 mirror  mirror  vss     vss sg13_lv_nmos w=1u    l=4u   $ 0.11 uA at 27 C, IC 0.56, gm/ID 23 (sizing tables, section 2)
XM11 stage   mirror  vss     vss sg13_lv_nmos w=1u    l=4u   $ matches M10

* output NOR of stage and okb
* inv_x1 sizes, 39/35 ps into 5 fF at tt (sizing tables, section 7). The
* PMOS stack of two halves the pull-up.
XMN1 out     stage   vss     vss sg13_lv_nmos w=0.5u  l=0.13u $ drives one XOR input and 5 fF
XMN2 out     okb     vss     vss sg13_lv_nmos w=0.5u  l=0.13u $ as MN1
XMP1 norpull okb     vdd     vdd sg13_lv_pmos w=1u    l=0.13u $ 2x NMOS, as inv_x1
XMP2 out     stage   norpull vdd sg13_lv_pmos w=1u    l=0.13u $ as MP1

* ------------------------------------------------------------------------------
* Bias good
* ------------------------------------------------------------------------------

* The load copies carry the tail current in either latch state. They must beat
* a 0.8x copy of the tail held off, because with nbias pulled to vss the tail
* still leaks about a tenth of its current at ff and 125 C.
XMK1 alive   left    vdd     vdd sg13_lv_pmos w=0.94u l=8u   $ 1/3.2 of M3
XMK2 alive   right   vdd     vdd sg13_lv_pmos w=0.94u l=8u   $ as MK1
XMK3 alive   vss     vss     vss sg13_lv_nmos w=4u    l=4u   $ 0.8x the tail's W, 15.8 nA/um off at ff and 125 C (sizing tables, section 6)

* ok is NOR of dead and startup, okb holds out low
* The NMOS stay at 0.13u, where section 6 of the sizing tables gives the least
* off current (6.7 nA/um at ff and 125 C). The PMOS use l=0.3u, which leaks
* 2.4 nA/um there, near the table's 0.5u row (1.6 nA/um) and far below its
* 0.13u row (13.9 nA/um).
XMK4 dead    alive   vss     vss sg13_lv_nmos w=0.3u  l=0.13u $ minimum inverter
XMK5 dead    alive   vdd     vdd sg13_lv_pmos w=0.5u  l=0.3u  $ l=0.3u for low leakage
XMK6 ok      dead    vss     vss sg13_lv_nmos w=0.3u  l=0.13u $ minimum NOR
XMK7 ok      startup vss     vss sg13_lv_nmos w=0.3u  l=0.13u $ as MK6
XMK8 okpull  startup vdd     vdd sg13_lv_pmos w=0.5u  l=0.3u  $ stacked pull-up
XMK9 ok      dead    okpull  vdd sg13_lv_pmos w=0.5u  l=0.3u  $ as MK8
XMKA okb     ok      vss     vss sg13_lv_nmos w=0.3u  l=0.13u $ minimum inverter
XMKB okb     ok      vdd     vdd sg13_lv_pmos w=0.5u  l=0.3u  $ as MK5

.ends lastemp_comp
