=============================
lastemp-guard design failures
=============================

Each note gives the failure as it was met, its cause and its fix. Notes marked
open have no fix yet and are listed in ``signoff/pending``.

The figures of sections 1 and 4 come from runs made while designing: the core
block bench (``make core``, which runs ``benches/core.sp`` at tt, slow and
fast), power-up and trip runs with ``signoff sim`` at the corner named in the
note, and scratch decks of the beta multiplier alone that were not kept. The
figures of sections 2 and 3 come from the block benches ``benches/comp.sp``,
``benches/ready.sp`` and ``benches/xor.sp`` with ``signoff sim`` at tt, slow,
fast and cross and at the range crossings, from whole-circuit runs at the
corner named in the note, from the table run ``make tables``, and from
scratch decks of the comparator alone on the kit's mismatch models that were
not kept.

1. Core
=======

1.1 Supply moved V_R1 by 4.6 %
------------------------------

The first beta multiplier left M2's drain on the PMOS diode, so it followed
vdd. In weak inversion the long sg13_lv_nmos has an output conductance near
0.4 /V (0.56 /V in the gm/ID tables at L = 4 um), and V_R1 at 80 C moved from
73.3 to 76.7 mV between 1.08 and 1.32 V. NMOS cascodes on both M1 and M2,
biased from a diode on ``src``, now hold both drains; the same run moves V_R1
by 0.33 %.

1.2 M1 lost its drain voltage at ff and 125 C
---------------------------------------------

The long NMOS threshold falls near zero at ff and 125 C, so the pair's gate sat
14 mV above ground. The follower's diode sink then ran in triode and M1's
drain fell to 1.6 UT. The pair's sources now sit on ``src``, six rhigh units
that carry both branches, and the follower sink is biased from ``vcas``. M1 and
M2 keep 6.3 UT or more at every corner (``benches/core.sp``).

1.3 The core rang on its taps
-----------------------------

The first whole-circuit power-up showed the taps ringing by 80 mV. The source
follower that drives 10 pF of pair gates put a pole inside M1's diode loop. A
0.3 pF kit capacitor (cap_cmim) from ``dr1`` to ``ng`` bypasses the follower,
and the ringing is gone at tt, ss and ff at -40 and 125 C.

1.4 The start-up ended its own kick
-----------------------------------

The start-up sensed ``ng``, which the injected charge itself raised, so the
injector turned off after 1 us and the core took 13 us to settle. The sense
device now watches ``vcas``, which rises only when the mirrors carry current,
and the injector is 1 um wide. The core settles within 1 % in 6.5 us at tt and
10.1 us at ss, 125 C, 1.08 V.

1.5 Reworked core not landed
----------------------------

A reworked core was designed against R3.1 and simulated with its own block
benches (``signoff sim`` of its core and start-up benches at tt, slow and
fast). It has regulated NMOS cascodes with 0.6 pF on each cascode gate,
self-biased PMOS cascode mirrors of 40u x 20u in four fingers, a three-unit
source resistor, trim pull-downs and a 134-unit string. It met the hot tap
ratio within 0.3 % at every corner, 7.2 UT or more on M1 and M2 at 125 C, an
injection of 0.034 % or less at 80 C, both taps within 0.1 % from 1.08 to
1.32 V at every corner, and a hot tap sigma of 0.60 % over 30 samples at tt.

Its power-up failed. After a 1 us ramp the taps settled in 38 us at tt and
24 us at fast, and at ss, -40 C and 1.08 V the core was in a wrong state at
40 us. The injector overcharges ng to about 0.6 V, M1 drops into deep
triode, and the I/4 follower sink needs tens of microseconds to discharge
about 20 pF of pair gates. Five start-up variants (sensing nbias, injecting
into dr1, also sensing ng, a narrower injector, an extra sink gated by the
cascode bias) did not mend it. The whole-circuit trip bench also read a trim
tap drifting 0.3 mV/us with it at the slow corner.

A second attempt mended the wrong state. At ss, -40 C the cascode gates had
charged from I/8 into their 0.6 pF and sat near 0.1 V while the injector
lifted ng to 0.5 V. Two switches now tie each cascode gate to its drain while
the start-up senses, the injector sources into nbias instead of ng, and the
PMOS cascodes shrank to 8u x 2u. The taps then settle in 15.7 us at tt,
23.2 us at slow and 15.5 us at fast (``signoff sim signoff/lastemp_core.toml
core_startup`` on that core), against 10 us, with up to 31 % overshoot at
fast and -40 C. The cause is a slow mode of the core loop itself. The mirror
gates put about 18 pF on pg, driven by about 10 uS, and the beta
multiplier's positive feedback stretches that by about 1.6, a time constant
of 2.2 to 3.6 us. Less gate area on pg breaks the mirror sigma, and more
core current needs a shorter string or R1.

A third attempt kept the first-cut core and moved its cascode bias instead
(``xcb`` from 0.5 to 2.2 um wide, ``signoff sim benches/blocks.toml core
--corner slow --at temp=80 --at vdd=1.08,1.32``). M2 and its cascode share
about 9.7 UT at 80 C and 1.08 V, so one of them stays under 4.5 UT at every
width, and the hot tap at 80 C still moves 0.7 to 1.0 % from 1.08 to 1.32 V
against 0.1 %. The first-cut core stays in the circuit.

The same work found that the kit's PSP model gives several times less
current per micron for a single finger wider than about 10 um than for the
same width in 10 um fingers (an 80 um PMOS finger carried 4.9 nA/um against
30.7 nA/um in eight fingers, at equal bias, in an operating-point run at tt).
The first-cut core's 48 um pair and the comparator's 40 um input pair are
single fingers, so their sizes rest on suspect figures.

The revised core of section 1.9 replaces the first-cut core.

1.6 M1's loop had 16 degrees of phase margin
--------------------------------------------

The loop bench (``signoff sim signoff/lastemp_guard.toml loop``, tt, slow and
fast at -40, 27 and 125 C) finds M1's loop at 16.4 to 39.9 degrees, worst at
fast and -40 C, and the pair cut at 22.5 to 55.5 degrees. The follower into
10 pF of pair gates makes the second pole. The 0.3 pF capacitor from ``dr1``
to ``ng`` puts its zero about 34 times above that pole, too far to help, so
the note of section 1.3 held for the ringing but not for the margin.

Two attempts are recorded. At 1.2 pF the smallest margin was 43.4 degrees
(loop bench on a copy of the cell). At 2.4 pF (40 um square) it was 57.8
degrees at every corner, but the clean-clone CI run with it found the slow
corner broken elsewhere: the trim readings moved 0.117 % late in their slot,
the code law read 0.385 %, start-up took 27.2 us at 0 C, four trip runs of
30 gave no value, and the flag read high at 86 C after power-up and through
supply steps at tt and slow. The larger capacitor slows the core's recovery
from each disturbance. The core is back at 0.3 pF and the row stays open.

A third attempt gave the follower four times the current (``xsk`` 2u x 20u,
``xsf`` 0.6u x 4u) with 0.3 pF, to move the pole at ``ng`` up without
slowing the core. It made the margin worse at every corner: -139 to 17.9
degrees at tt, -2.1 to 16.3 at slow and -158 to 30.4 at fast (loop bench on
a copy of the cell). The crossover is set by M1's transconductance into
``dr1``, and the faster follower raised the loop gain there as much as it
raised the pole. The best margin met without breaking the slow corner stays
43.4 degrees at 1.2 pF, whose slow-corner trim and start-up were not run.

The revised core of section 1.9 closes this note. Its M1 loop has a 2.2 pF
kit capacitor from ``dr1`` to vss as the dominant pole and a follower at
about 1.6 times M1's transconductance. The loop bench (``signoff sim
signoff/lastemp_guard.toml loop``) finds 58.97 to 61.10 degrees at tt, 58.61
to 59.10 at cross, 61.91 to 62.55 at slow and 56.38 to 63.01 at fast, at -40,
27 and 125 C (56.39 to 63.04 at fast with the start-up of section 1.11 in
place). With 4.4 pF the margin was 64.0 to 69.5 degrees, but the core then
took twice as long to settle at power-up. 1.1 pF gave 44.3 degrees at fast
and -40 C, and 57.2 to 64.0 degrees with the follower at twice the current,
which the power-up of section 1.11 could not use.

1.7 Trim pull-downs and power-up transients
-------------------------------------------

Each trim pin was given a pull-down from nbias (1u x 12u, 15 nA at 27 C and
28 nA at 125 C driven high, an open pin at 33 uV, core bench at tt), drawn in
the core with DRC and LVS clean. In the clean-clone CI run of b743e1c two
whole-circuit transients then stopped with a timestep too small on ``vref``:
the power-up at fast and -40 C, at 3.33 us where the hot comparator flips
during the start-up, and the supply step at tt and 0 C. Both ran to the end
without the pull-downs, and the power-up ran with 20 ns steps instead of
50 ns. The flip's kick onto ``vref`` is the open cause of section 4.8, and the
pull-downs only moved the flip in time. A deck bench cannot retry a
transient, because any ngspice error voids its run. The pull-downs were
taken out again (branch pulldown holds them) until that cause is mended.
The cause was a floating node in the comparator's start-up, not the flip's
kick onto vref, and with it mended both runs pass with the pull-downs in
(section 2.6).

The revised core has the pull-downs again (1u x 12u from ``nbias``). The
core bench reads 14.6 nA per pin driven high at tt, 6.5 nA at slow, 39.6 nA
at fast and 31.5 nA at cross, and an open pin with 1 GOhm to vdd at 4.0 mV
(tt), 6.8 mV (slow), 2.3 mV (fast) and 2.2 mV (cross), with both taps within
0.0002 % of their 0000 values. Every power-up run of section 1.11, fast and
-40 C included, ran to the end. The comparator's flip on ``vref`` was not met
in those runs.

1.8 Operating points against the sizing tables (open)
-----------------------------------------------------

The size comments were checked against the sizing tables with the whole
circuit's operating point at tt (a 150 us power-up transient at -40, 27 and
125 C). The core carries I = 0.575 uA at 27 C, not the 0.45 uA its header
gave. M2's cascode ``xc2`` runs at IC 0.75 (gm/ID 21.8) at 27 C and in
triode at 125 C (VDS 0.099 V against VDSAT 0.175 V), which is the headroom
loss of section 1.5. The PMOS mirrors run at about 0.23 V of overdrive at
27 C and 0.35 V at 125 C, above the plan's 0.2 V. M1 against M2's eight units
gives 0.244 mV of threshold sigma, 0.41 % of V_R1 at 27 C against the 0.35 %
of the budget. The sizing tables have no off-current row for the 0.3u PMOS
that every gate uses; the comments cite 2.40 nA/um, measured at ff and 125 C.
No device was changed.

1.9 The taps followed the supply through M2's cascode
-----------------------------------------------------

The first draft of the revised core moved both taps by 0.54 to 0.59 % from
1.02 to 1.32 V at the cross corner (core bench, cross), against 0.1 %. V_R1
moved by 0.52 %. M2's drain ``c2`` moved by 8 mV, because its NMOS cascode
(``xc2``, 40u x 2u) has an intrinsic gain near 22 in the kit and its drain
is the mirror gate, which follows vdd. M2 has an output conductance of
0.84 /V of its current at L = 4 um, so its current moved by about 0.7 %.
A second NMOS cascode does not fit under the mirror at 1.02 V. The M1
cascode's gate is now a diode (``xcb1``) on ``c2``, fed by a one-fourteenth
copy of the mirror current, so that ``c1`` follows ``c2`` and both pair
devices see the same drain movement. V_R1 then moved by 0.1 % and the taps
by 0.21 to 0.23 %. The rest came from the PMOS cascode bias: the sink of
``pcas`` (``xsb``) sees the whole supply swing, so ``pcas`` moved 21 mV and
with it the drains of the uncascoded outputs. The mirror diode now has a
cascode of its own (``xp3``), so every mirror device sees the same drain
voltage, and the taps move by 0.051 % (cross), 0.060 % (tt), 0.060 % (slow)
and 0.094 % (fast).

1.10 The hot tap ratio at cross
-------------------------------

With 48u x 4u pair units the hot tap ratio (80 C over 27 C) read 1.1808 at
cross against 1.1771 at tt, 0.31 % apart (core bench). The bcs passives run
a third more current, so M1 sits deeper in moderate inversion there. Units
of 64u x 4u in 8 um fingers (W/L 16) give 1.1750 (tt), 1.1781 (cross,
+0.26 %), 1.1743 (slow, -0.06 %) and 1.1774 (fast, +0.20 %).

1.11 Power-up overshoot and settling of the revised core (open)
---------------------------------------------------------------

The core must rise to its final taps from below with at most 0.3 %
overshoot and settle within 1 % by 5 us at every corner. The first start-up of the revised core (injector from ``pg``
to ``ng``, sense on ``vcas``, 4.4 pF on ``dr1``) overshot by 63 % at tt and
74 C and settled in 11.4 us (``signoff sim signoff/lastemp_guard.toml
powerup``). In the trim transient of the trip bench the taps were still
moving 20 us after the ramp, so the code law read 2.09 % at tt and 1.28 %
at cross and the trim readings moved 0.67 % (tt) and 0.38 % (cross) late in
their slots.

During the ramp ``pg`` lagged vdd and ``pcas`` sat near vdd, so the mirrors
were on while their cascodes were off. When ``nbias`` pulled ``pcas`` down,
the charge on the mirror drains and a low ``pg`` drove the strings at twice
their final current. The sense on ``vcas`` released the injector at a few
per cent of the final current, and the core then grew back slowly, because
M4 alone charges ``dr1``.

Core-only transients at tt and 74 C tried the following (overshoot, 1 %
settling from the start of the ramp):

=========================================================  =========  ========
Variant                                                    Overshoot  Settling
=========================================================  =========  ========
first start-up                                             102 %      11.1 us
1 pF from ``pg`` to vdd, sense on ``nbias``                111 %      6.6 us
the same with 2.2 pF on ``dr1``                            111 %      6.0 us
weaker injector (0.15u x 3u)                               108 %      6.2 us
1 pF from ``pcas`` to vss as well                          100 %      6.0 us
injector from ``pg`` to vss                                32 %       7.6 us
no source resistor                                         37 %       6.2 us
sense on a copy of M1's current                            79 %       6.4 us
1.1 pF on ``dr1``, follower at twice the current           100 %      5.1 us
injector from ``pg`` into ``dr1`` (0.15u x 10u), 2.2 pF    0.02 %     4.7 us
=========================================================  =========  ========

Injecting into ``ng`` drove the pair ahead of ``dr1``, so ``pg`` went far
below its final value before the M1 loop could act. Injecting into ``dr1``
lets the M1 loop carry the pair up with the mirrors. The last variant is in
the core. With 1.1 pF on ``dr1`` and the faster follower the core settled
sooner at slow and -40 C (6.4 us), but the hot tap overshot at cross and
74 C, ``hot_ok`` latched and the flag never became valid in 40 us, so that
variant was dropped. A larger ``xsn`` or a longer injector did not lower the
overshoot at -40 C. With that core the power-up bench gave the following.

=========  ======  ==========  ==========  =======
Corner     Temp    Overshoot   Settling    t_valid
=========  ======  ==========  ==========  =======
tt         -40 C   19.4 %      8.2 us      8.2 us
tt         27 C    7.0 %       6.8 us      10.6 us
tt         74 C    0.03 %      5.8 us      10.1 us
tt         86 C    0.07 %      6.5 us      7.6 us
tt         125 C   0.0003 %    8.7 us      8.7 us
cross      -40 C   0.88 %      9.2 us      9.2 us
cross      74 C    0.23 %      7.5 us      9.8 us
cross      86 C    0.17 %      8.3 us      8.3 us
cross      125 C   0.0004 %    13.0 us     13.0 us
slow       -40 C   0.002 %     14.0 us     14.0 us
slow       74 C    0.02 %      10.3 us     16.4 us
slow       125 C   0.0008 %    15.2 us     15.2 us
fast       -40 C   62.3 %      6.9 us      6.9 us
fast       74 C    0.04 %      4.2 us      7.5 us
fast       125 C   0.005 %     5.7 us      5.7 us
=========  ======  ==========  ==========  =======

The overshoot left below 65 C came from ``dr1`` overcharging while the
injector ran. The sense node released late, when the pair was already past
its final current, and the injector's own current, drawn from ``pg``, drove
the mirrors above their final current while it ran. The slow settling at
slow and 125 C was the final approach from below, stretched by the beta
multiplier's own loop gain (0.60 in the loop bench). That gain comes from
the source resistor, which both branches share: by hand calculation it is
(1 + r_s)/(1 + r_s + ln K) with r_s the source resistor's drop over UT,
0.65 with six units and 0.32 without them.

The tap's source resistance into the comparator also filtered the taps.
An AC run of the whole circuit at slow and 125 C gives 1.19 MOhm and a
45 kHz corner at the cold tap (3.0 pF), so a tail of 3.5 us. With the
strings at twice the current (section 1.13) the taps follow the core
current more closely, and the core's own overshoot showed in full: 41.6 %
at tt and -40 C, 106 % at fast and -40 C, and 4.6 % at cross and 74 C,
where ``hot_ok`` latched and the flag never became valid in 40 us.

Core-only transients (100 fF on each tap) then tried the following, with
the strings at twice the current. Each figure is the worst overshoot of
the two taps and the 1 % settling from the start of the ramp.

================================================  ============  ============  ============  ============
Variant                                           tt, -40 C     fast, -40 C   cross, 74 C   slow, 125 C
================================================  ============  ============  ============  ============
injector released by the nbias copy only          46 %          118 %         4.7 %         0.01 %
                                                  8.8 us        6.8 us        8.6 us        11.0 us
ng sense (xdet) 4u x 1u added                     29 %          53 %          3.5 %         0.01 %
the same, 13u x 13u on ``pg``                     18 %          53 %          3.0 %         0.02 %
the same, 13u x 13u on ``pcas``                   109 %         206 %         1.3 %         0.00 %
the same, 46u x 46u on ``pcas``                   24 %          56 %          0.23 %        0.06 %
                                                  5.1 us        5.1 us        7.1 us        11.9 us
injector from vdd instead of ``pg``               core off      240 %         3.7 %         0.07 %
ng sense 16u x 1u                                 16 %          27 %          0.47 %        0.07 %
injector 0.15u x 40u                              0.04 %        0.00 %        1.2 %         0.07 %
                                                  10.1 us       6.7 us        12.6 us       12.7 us
ng sense 8u x 4u, injector 0.15u x 20u,           0.00 %        23 %          0.34 %        0.05 %
pull-up 0.15u x 20u (core off at slow, -40 C)
ng sense 8u x 4u, injector 0.15u x 40u,           0.02 %        9.0 %         0.56 %        0.04 %
pull-up 0.3u x 20u                                8.9 us        3.7 us        8.6 us        10.5 us
no ng sense, injector 0.15u x 40u                 0.03 %        27 %          0.75 %        0.07 %
                                                  9.3 us        6.0 us        9.4 us        12.1 us
no ng sense, injector 0.15u x 20u                 0.00 %        58 %          0.40 %        0.06 %
                                                  6.7 us        5.6 us        8.0 us        11.5 us
================================================  ============  ============  ============  ============

A smaller hold capacitor on ``pcas`` let ``pcas`` rise above its final
value as the core came up, so the mirrors neared triode and ``pg`` went
low. The ng sense with a 1 um channel leaked enough at 125 C to keep the
sense node below 0.25 V, so the injector never ran there and the core rose
only on the hold capacitors. The pull-up and the injector length also
decide whether the core starts at all at slow and -40 C.

The ng sense (8u x 4u, with a 0.3u x 20u pull-up and a 0.15u x 40u
injector) gave the best power-up: on the power-up bench 0.02 % (tt,
-40 C), 4.9 % (fast, -40 C), 2.1 % (cross, -40 C) and 0.50 % (cross, 74 C),
with t_valid from 4.1 to 18.4 us. But its loop through the injector made
the core bench's operating point fail at cross and slow (gmin stepping
failed and source stepping ran for minutes), and a nodeset on the sense
node mended cross only, so it was dropped. The loop bench gave 56.1 to
63.2 degrees with it. The core without it stalled in the same way at cross
and in the loop bench at slow, and there the nodeset (a released injector)
solves every corner, so the core and loop benches now carry it.

Without the ng sense the power-up bench gave, with a 0.15u x 40u injector,
0.64 % (cross, 74 C), 2.2 % (cross, -40 C), 25 % (fast, -40 C) and a t_valid
of 19.0 us at slow and -40 C, close to the 20 us limit. The core uses a
0.15u x 20u injector, for which the power-up bench gives the following.
Every point becomes valid within 20 us (17.3 us at worst), but the
overshoot is still above 0.3 % at tt and -40 C, at fast up to 27 C and on
the cross corner up to 86 C, and only fast at 27 C settles by 5 us. Against
the core before these changes the overshoot fell from 19.4 to 3.2 % (tt,
-40 C), 62 to 48 % (fast, -40 C) and 7.0 to 0.03 % (tt, 27 C), and the
settling at slow and 125 C from 15.2 to 13.8 us. Reaching 5 us needs both a faster approach of the beta multiplier (a
shorter source resistor with a separate sink bias for the follower) and a
release of the injector that tracks the final current, without a DC loop
that the operating point cannot solve.

=========  ======  ==========  ==========  =======
Corner     Temp    Overshoot   Settling    t_valid
=========  ======  ==========  ==========  =======
tt         -40 C   3.15 %      5.4 us      5.4 us
tt         27 C    0.03 %      7.2 us      10.6 us
tt         74 C    0.03 %      7.9 us      10.1 us
tt         86 C    0.01 %      8.2 us      8.6 us
tt         125 C   0.02 %      8.9 us      8.9 us
cross      -40 C   0.87 %      11.2 us     11.2 us
cross      27 C    0.51 %      10.0 us     11.0 us
cross      74 C    0.35 %      8.7 us      9.8 us
cross      86 C    0.35 %      8.9 us      8.9 us
cross      125 C   0.21 %      11.1 us     11.1 us
slow       -40 C   0.13 %      15.8 us     15.8 us
slow       27 C    0.08 %      13.4 us     17.3 us
slow       74 C    0.07 %      11.7 us     16.4 us
slow       86 C    0.06 %      11.8 us     12.5 us
slow       125 C   0.05 %      13.8 us     13.8 us
fast       -40 C   47.8 %      6.2 us      6.2 us
fast       27 C    3.21 %      3.6 us      7.8 us
fast       74 C    0.02 %      6.4 us      8.3 us
fast       86 C    0.01 %      6.8 us      7.0 us
fast       125 C   0.01 %      6.1 us      6.1 us
=========  ======  ==========  ==========  =======

The start-up was reworked with the ``pcas`` bias in section 1.16.

1.12 Hot tap sigma above 0.7 % (open)
-------------------------------------

Over 30 mismatch samples at tt the hot tap at 27 C has a sigma of 0.88 % of
its mean (``signoff sim signoff/lastemp_core.toml core_sigma --corner tt
--samples 30 --schematic``), against 0.7 %. By hand, the pair gives 0.46 %
(0.26 mV against 56 mV of V_R1), the hot string mirror 0.52 % (two 112 um2
devices at gm/ID 17.5), M4 against M3 0.25 % and R1 against the string
0.3 %. Pair units of 64u x 6u and mirrors of 16u x 10u gave 0.77 %, but the
hot tap ratio at cross moved to 0.31 % from tt and the core settled later
at power-up, so the sizes were kept. More area on ``pg`` and ``ng`` slows
the power-up of section 1.11 in proportion.

With each string fed by two mirror units (section 1.13) the hot string
mirror counts for about 0.37 % by hand, and the same bench gives 0.818 %
as the core stands (0.822 % with the ng sense of section 1.11), still above
0.7 %. The pair and M4 against M3 are left, and both add gate area on
``ng`` or ``pg`` that the power-up cannot spare yet.

A third attempt doubled the pair alone (M1 two units, M2 sixteen) and read
0.847 % on the same bench. Turning the kit's mismatch off (mm_ok=0) on every
device outside one group (30 samples, tt) then split the 0.82 % of the core
as follows: pair 0.42 %, M3 against M4 0.48 %, hot string mirror 0.28 %,
resistors 0.29 % (R1 alone 0.20 %), cascodes and their bias 0.18 %, every
other device under 0.01 %. M3 is the diode of every mirror, so its threshold
error moves the string currents as well as the pair's current ratio, and M3
against M4 counts about twice the hand figure.

A fourth attempt ran both core branches at 2 I with the same current
densities (M1 two units, M2 sixteen, M3 and M4 two units each, R1 as 13 unit
pairs, the source resistor three units, and the cascodes, follower and
dominant pole doubled). It read 0.76 %, split as pair 0.38 %, M3 against M4
0.34 %, hot string mirror 0.28 %, resistors 0.22 % and cascodes 0.11 %. The
hot ratio was 1.1744 (tt) and 1.1780 (cross), the taps rose by 6 %, and the
power-up at slow and 0 C did not change (t_valid 25.5 us, settling 14.4 us).
It still missed 0.7 % and added about 2300 um2 of pair, so it was not taken.
With mismatch on the pair or the mirrors alone, one or two of the 30 samples
stopped in the operating point ("timestep too small" on a trim pin), while
every full mismatch sample solved.

1.13 Trip bench steps and trim settling after the tap re-centring
-----------------------------------------------------------------

The taps now sit at 143 units (cold, code 8) and 109 units (hot, code 8) of
their strings, so one code is 1/143 and 1/109 of the mid-scale tap. The trip
bench still held the code law to one unit at 125 and 94 units, so it
printed 1.21 % at tt and 1.19 % at cross. The same trim readings give 0.043 %
(tt) and 0.025 % (cross) against the new steps.

The trim readings moved 0.030 % (tt) and 0.022 % (cross) in the last fifth
of their 3 us slots, against 0.02 %. Every one-unit step moved by about the
same share (0.021 to 0.027 % cold, 0.015 to 0.022 % hot), which fits a
single time constant of about 0.83 us on the cold tap and 0.63 us on the
hot tap, in the ratio of their string resistances (143 and 109 units). That
is the tap's source resistance (1.13 MOhm at 27 C) into about 0.7 pF, most
of it the comparator's input pair. A separate bias leg for the trim
pull-downs (section 1.14) brought tt only to 0.027 %. Each string now runs
at 2 I through unit pairs from a mirror output of two units, which halves
the source resistance, and the trip bench reads 0.0055 % (tt) and 0.0023 %
(cross). The power at tt and 27 C rose from 6.90 to 8.16 uW (power-up
bench), and the taps follow the core current more closely at power-up
(section 1.11).

1.14 Pin edges kicked nbias through the trim pull-downs
-------------------------------------------------------

The eight pull-downs had their gates on ``nbias``. A pin edge couples about
0.1 pC through a pull-down's gate (12 um2, whose channel splits between
gate-drain and gate-source when the pin is low), and ``nbias`` also biases
the follower sink, so each edge moved ``ng`` and the taps for a core
settling time. The pull-downs now sit on a leg of their own (``xm9`` and
``xnpd``, a quarter of ``xm7`` and ``xnb``) at the same density, so the
pull-down current is unchanged (49 nA at cross, core bench). The trip
bench's trim settling moved from 0.030 % to 0.027 % at tt, so the coupling
was a small part of it (section 1.13).

1.15 The flag falls after a supply step down (open)
---------------------------------------------------

With the revised core the flag fell inside the window after the supply
stepped from 1.32 to 1.08 V in 100 ns, at 0 and 74 C at every corner
(``signoff sim signoff/lastemp_guard.toml failsafe_step``, lowest flag at
53 to 62 us against the step at 50 us). The landed core held the flag at
0.9986 vdd there. The PMOS cascodes' gate ``pcas`` was held to vss by
3.2 pF (``xcpc``) so that the cascodes conducted during the supply ramp,
and a falling supply then cut the cascodes off until ``xsb`` discharged
``pcas``, so the taps fell by 15 to 17 % (tt, 74 C) and cold_ok dropped.
Two attempts at tt and fast (failsafe_step and powerup) missed: the hold
from ``pcas`` to vdd kept the flag low at fast and 74 C and let the taps
overshoot by up to 207 % at power-up (fast, -40 C) with the flag never
valid at fast and 74 C, and the hold from ``pcas`` to ``pg`` also missed at
fast and 74 C and stopped three power-up transients with "timestep too
small".

The third attempt biases ``pcas`` from the start-up instead of holding it.
A weak sink (``xpcs``, 0.15u x 10u) from ``pcas`` to vss, gated by the
start-up's sense node, draws current through the ``pcas`` diode while the
core is off, so the cascodes conduct during the ramp, and releases once the
core runs. The hold shrank to 18u x 18u (about 0.5 pF). Whole-circuit
transients at mid-scale codes, with a step from 1.32 to 1.08 V after a
power-up at 1.32 V, gave the following at the worst corners (largest tap
dip after the step, overshoot and 1 % settling after the power-up).

=============================================  ==============  ================  ===============
Variant                                        Step, tt 74 C   Power-up,         Power-up,
                                                               fast -40 C        other
=============================================  ==============  ================  ===============
3.2 pF hold to vss (before)                    flag falls,     48.7 %, 6.3 us    slow -40 C
                                               taps -17 %                        15.7 us
switch 0.3u x 1u to vss on sense, no hold      flag held,      38 %, 18.7 us     slow -40 C
                                               taps -2.5 %     (oscillates)      19.1 us
the same, ``xsb`` and ``xpb`` four times                       39 %, 10.2 us
wider
sink 0.15u x 40u, no hold                                      53 %, 6.6 us      fast 74 C
                                                                                 hot_ok latched
sink 0.15u x 10u, no hold                      flag held,      39 %, 5.5 us      tt 125 C 4.2 %,
                                               taps -2.5 %                       fast 125 C 24 %
sink 0.15u x 10u, 18u x 18u hold               flag held,      39 %, 5.8 us      tt 125 C 0.0 %,
                                               taps -3.2 %                       fast 125 C 0.01 %
sink 0.15u x 10u, 22u x 22u hold (landed)      flag held       39 %, 5.9 us      tt 125 C 0.00 %,
                                                                                 fast 125 C 0.01 %
=============================================  ==============  ================  ===============

The switch to vss held ``pcas`` 0.8 V below its final value at fast and
-40 C, and its release coupled through the cascodes' gates into ``pg``, so
the mirrors switched off, the sense node rose again and the start-up ran
in a relaxation loop. The weak sink only lets the ``pcas`` diode conduct,
so ``pcas`` starts near its final value. At 125 C the sense node hardly
rises, because the core starts from leakage, and without a hold ``pcas``
sat near vdd while the mirrors came up. The small hold covers that case
and is under a quarter of the old one.

The step bench now holds the flag inside the window at tt, fast and cross
at 0 and 74 C (0.9986 vdd at the lowest). At slow and 0 C it still reads
the flag low, because the flag becomes valid only 25.8 us after the ramp at
1.08 V, later than the 25 us from which the bench reads it (section 1.16).
With a hold of 18u x 18u the same benches passed at tt, fast and cross, but
the step bench at fast and 86 C stopped at 5.14 us and the bias bench at
cross and -40 C at 0.43 us, both with a timestep too small on ``vref`` (the
failure of section 2.6), so those rows had no value. With 22u x 22u both
ran to the end.

1.16 Start-up and cascode bias as one design (open)
---------------------------------------------------

The start-up and the ``pcas`` bias of section 1.15 were reworked together
against the four power-up rows. The whole-circuit power-up transients below
ran at mid-scale codes (8 and 8) with the ramp of the power-up bench. Each
figure is the overshoot of the taps and their 1 % settling from the start
of the ramp. All variants carry the ``pcas`` sink of section 1.15 (0.15u x
10u) without or with its small hold.

=====================================================  ================  ================  ================
Variant                                                fast, -40 C       slow, -40 C       other
=====================================================  ================  ================  ================
injector 0.3u x 20u                                    87 %, 5.9 us      13.5 us           cross 74 C 8.0 us
injector 0.3u x 10u                                    114 %, 6.0 us     12.1 us           cross 74 C 7.0 us
injector 0.3u x 10u, ``xsn`` four times wider          109 %, 7.6 us     12.6 us
``xsn`` on a small copy leg of its own (0.5u x 2u      0.00 %, 8.4 us    29 us             cross 74 C 11 us
diode from a 1u x 8u mirror, ``xsn`` 4u x 2u)
the same, ``xsn`` 8u x 2u                              0.00 %, 10.2 us   not settled       cross 74 C 13 us
the copy leg, injector 0.3u x 20u                      0.00 %, 6.4 us    24 us
the copy leg, injector 0.3u x 10u                      1.8 %, 4.7 us     21 us
the copy leg, injector 0.6u x 10u                      21 %, 5.2 us      15.1 us
the copy leg, a second injector from vdd into          103 %, 7.2 us     12.9 us
``dr1`` (0.15u x 10u)
1.1 pF on ``dr1``, follower sink twice as wide         128 %, 9.6 us     25 %, 15.5 us     cross 74 C 7.7 us
=====================================================  ================  ================  ================

Every start-up that brought the slow corner in sooner overshot at fast and
-40 C, and every one that ended the overshoot settled later at slow. The
release point is where the nbias copy outruns the pull-up ``xpu``, a
strong-inversion PMOS whose current changes, by the square law, about three
times from ss at 1.08 V to ff at 1.32 V, while the final core current
changes by 1.67 (rhigh wcs to bcs). The injector therefore ran until about
40 % of the final current at slow and -40 C and until the full current at
fast and -40 C, where the lag of ``nbias`` (360 um2 of gates) held it on
past that point. A copy leg without the lag ended the overshoot but
released the slow corner still earlier. After an early release the core
decayed again, because ``dr1`` was still far below its final value (1.6 pC
into 2.2 pF at slow and -40 C) and the mirrors ran ahead of the pair.

The pair sense compares the mirror current with M1's current at the same
``ng``. A copy of M1 (``xsd``) sinks from the sense node against a copy of
the mirror (``xsp``), beside the nbias copy. M2 carries K times M1's
current at zero current and the same current once settled, so the sense
releases at a fixed distance from balance at every corner. With the
mirror copy at 0.5 of a unit, the following was found (power-up transients
as above, and the loop bench at tt).

=====================================================  ================  ================  ================
Pair sense                                             fast, -40 C       fast, 0 C         slow, 0 C
=====================================================  ================  ================  ================
none (the core of section 1.15)                        39 %, 5.8 us      15 %, 5.7 us      14.8 us
copy of M1 at 3/4, on src                              5.0 %, 6.8 us                       15.4 us
the same, injector 0.3u x 10u                          62 %, 5.4 us      35 %, 5.4 us      11.4 us
copy of M1 at 1, on src                                0.35 %, 7.0 us    0.06 %, 6.7 us    15.6 us
the same, injector 0.3u x 10u                          57 %, 5.3 us      29 %, 5.3 us      11.5 us
the same, injector 0.3u x 20u                          28 %, 4.3 us      12 %, 4.3 us      13.2 us
copy of M1 at 1.5, on src, injector 0.3u x 20u         23 %, 5.3 us      6.1 %, 3.6 us     13.5 us
copy of M1 at 1, on src, three units of source         0.00 %, 7.5 us                      14.7 us
resistor
mirror copy and M1 copy alone, ``xsn`` and ``xpu``     sense rose only   sense rose only   18.0 us
removed, pull-up three 0.15u x 40u in series           after 3 to 5 us   after 3 to 5 us
=====================================================  ================  ================  ================

With the copy of M1 on ``src`` the loop bench read the M1 loop's DC gain
as 40 dB instead of 66 dB at tt and -40 C, because the sensed current
flowed into ``src``. On vss at a sixth of M1's W/L the copy carries 1.15
times M1's current when settled (src is 1.9 UT above vss), and with 4/7 of
a mirror unit against it the loop bench read 57.1 to 63.4 degrees at every
corner. Three units of source resistor left ``ng`` at 51 mV at fast and
125 C, below the 0.1 V that the follower sink needs, and gained little.

That pair sense was drawn (DRC and LVS clean) and run on the power-up
bench at every corner and ten temperatures. The overshoot was 0.084 % or
less everywhere (fast -40 C 0.000 %, fast 0 C 0.084 %), but the window
pulse at 86 C grew from 5.73 to 6.25 us at tt and from 5.62 to 6.10 us at
slow, against 5.8 us, because the final approach through the last 25 % of
the tap voltage, which the window pulse at 86 C spans, ran later. Its
operating point in the loop bench at slow and -40 C needed source stepping
and 2.5 minutes. Moving the release on the same bench gave the following.

=====================================================  ================  ================  ================
Pair sense variant (power-up bench)                    window pulse,     fast, -40 C       tt, -40 C
                                                       tt, 86 C
=====================================================  ================  ================  ================
copy of M1 at 1.15, mirror copy 4/7                    6.25 us           0.000 %           0.000 %
copy of M1 at 0.86                                     6.19 us
injector 0.15u x 14u                                   5.43 us           17.3 %            2.3 %
injector 0.15u x 14u, copy of M1 at 1.7                5.97 us           12.8 %            0.000 %
=====================================================  ================  ================  ================

The pair sense was therefore not kept. The core keeps the start-up of
section 1.11 with the ``pcas`` sink and the 22u x 22u hold of section 1.15,
for which the power-up bench (``signoff sim signoff/lastemp_guard.toml
powerup``) gives the following. The overshoot at tt and -40 C fell from 5.5
to 0.0001 %, on the cross corner from up to 1.02 % to 0.10 % or less, at
fast and 27 C to 0.076 %, and at fast and -40 C from 48.7 to 39.2 %. Fast
up to 0 C still overshoots and no corner settles by 5 us. The flag becomes
valid about 0.6 us later than before at slow and 0 C (25.8 us) and 1 us
later on the cross corner at 0 C (18.9 us), so the slow corner stays above
the specification's 20 us at 0 and 27 C. The power at tt and 27 C is
unchanged at 8.50 uW.

=========  ======  ==========  ==========  =======  ============
Corner     Temp    Overshoot   Settling    t_valid  Window pulse
=========  ======  ==========  ==========  =======  ============
tt         -40 C   0.0000 %    8.6 us      8.6 us   none
tt         -16 C   0.0000 %    8.3 us      8.3 us   none
tt         0 C     0.087 %     8.2 us      17.1 us  none
tt         27 C    0.077 %     8.0 us      13.5 us  none
tt         74 C    0.066 %     8.0 us      12.7 us  none
tt         86 C    0.048 %     8.1 us      11.1 us  5.75 us
tt         125 C   0.002 %     8.6 us      8.6 us   1.73 us
slow       -40 C   0.001 %     16.6 us     16.6 us  none
slow       -16 C   0.0006 %    15.2 us     15.2 us  none
slow       0 C     0.073 %     14.8 us     25.8 us  none
slow       27 C    0.065 %     14.0 us     20.3 us  none
slow       74 C    0.052 %     11.9 us     17.7 us  none
slow       86 C    0.065 %     11.8 us     14.1 us  5.64 us
slow       125 C   0.004 %     13.4 us     13.4 us  1.95 us
fast       -40 C   39.23 %     5.9 us      5.9 us   none
fast       -16 C   24.11 %     5.8 us      5.8 us   none
fast       0 C     14.77 %     5.8 us      13.1 us  none
fast       27 C    0.076 %     5.8 us      9.7 us   none
fast       74 C    0.065 %     6.0 us      9.8 us   none
fast       86 C    0.021 %     6.2 us      7.4 us   3.32 us
fast       125 C   0.014 %     5.6 us      5.6 us   1.33 us
cross      -40 C   0.001 %     12.5 us     12.5 us  none
cross      -16 C   0.003 %     11.7 us     11.7 us  none
cross      0 C     0.060 %     11.7 us     18.9 us  none
cross      27 C    0.053 %     11.1 us     15.1 us  none
cross      74 C    0.041 %     9.2 us      13.2 us  none
cross      86 C    0.10 %      9.2 us      10.2 us  3.32 us
cross      125 C   0.040 %     11.0 us     11.0 us  1.12 us
=========  ======  ==========  ==========  =======  ============

Reaching 5 us needs a faster approach through the last quarter of the tap
voltage at slow and at 86 C, which neither a stronger injector nor an
earlier or later release gave without overshoot at fast and -40 C. The
slow mode is the charge of ``dr1`` (2.2 pF) and of ``pg`` through a diode
conductance of a few uS, stretched by the beta multiplier's loop gain of
0.60 (loop bench, every corner).

1.17 Pre-charge clamp on ``dr1`` (not kept)
-------------------------------------------

A clamp was tried that charges ``dr1`` from vdd to just below its settled
value and then turns off. An NMOS follower (drain vdd, source ``dr1``) has
its gate on a replica stack fed from vdd by a 0.15u x 40u PMOS with its
gate at vss. The stack copies ``ng``'s path in weak inversion: a diode like
M1 (l = 4u), a diode like the follower ``xsf`` (l = 0.13u) and a wide diode
like the clamp (l = 2u), whose width sets how much the clamp leaks once the
core runs. With the 20u x 2u replica diode (second clamp row below) and
without the source lift, the replica of ``dr1`` sat 44 mV below its settled
value at fast and -40 C and 97 mV below at slow and -40 C (1.08 V). Once
the core had settled at 80 C and 1.32 V, that clamp carried 43 pA at tt and
4 pA at ss with bcs passives (operating point), under 0.01 % of I. The
settled values of ``dr1`` are 0.73, 0.63 and 0.55 V at -40 C at slow, tt
and fast.

Core-only transients (mid-scale codes, 100 fF on each tap, a 1 us supply
ramp) gave the following. Each figure is the worst overshoot of the two
taps and their 1 % settling from the start of the ramp.

=====================================================  ================  ================  ================
Variant                                                slow, -40 C       fast, -40 C       other
=====================================================  ================  ================  ================
core of section 1.16                                   0.001 %, 16.3 us  46.8 %, 5.5 us    slow 0 C 13.5 us,
                                                                                           fast 0 C 20.6 %
clamp 4u x 2u on a 1u x 2u replica diode               core off,         192 %, 6.1 us
                                                       ``dr1`` held at
                                                       0.76 V
clamp 0.3u x 2u on a 20u x 2u replica diode            20.9 %, 12.9 us   80.9 %, 3.7 us    slow 0 C 11.8 us,
                                                                                           fast 0 C 36.7 %
the same, injector from ``pg`` to vss                  137 %, 5.9 us     163 %, 5.5 us
the same, injector from ``pg`` to vss, 0.15u x 80u     25 %, 9.4 us      51 %, 5.3 us
the same, injector from ``pg`` into ``ng``             133 %, 10.1 us    169 %, 4.9 us
the same, injector 0.15u x 40u into ``dr1``            64 %, 27.4 us     63 %, 6.4 us
the same, no injector                                  core off          0.000 %, 10.4 us
replica without the M1 copy (clamp to about            0.003 %, 15.5 us  57.6 %, 5.0 us    slow 0 C 12.9 us,
``dr1`` less ``ng``)                                                                       fast 0 C 25.6 %
clamp 0.3u x 2u, injector from ``pg`` into ``vcas``    0.000 %, 15.0 us  11.3 %, 7.5 us    slow 0 C 14.7 us,
                                                                                           fast 0 C 0.000 %
the same, injector 0.15u x 40u                         0.000 %, 16.6 us  2.6 %, 8.2 us
injector into ``vcas``, no clamp                       0.031 %, 33.2 us  0.000 %, 11.3 us
clamp 2u x 2u on 40u x 2u, injector into ``vcas``      14.8 %, 10.0 us   38.6 %, 6.2 us
(taps 0.45 % high once settled at fast, -40 C)
the same, injector 0.15u x 40u, M1 copy twice as wide  9.0 %, 12.2 us    25.2 %, 7.2 us
clamp gated off by the sense node until release,       timestep too      47.3 %, 5.8 us
injector of the core                                   small at 11.8 us
the same, injector 0.15u x 40u                         not finished      1.1 %, 8.1 us
                                                       in 14 minutes
=====================================================  ================  ================  ================

A second clamp on ``pg`` was added to the same stack: a PMOS follower from
``pg`` to vss on a replica of a mirror diode and of itself. Without the
injector it overshot by 0.001 % or less at slow and fast and -40 C, but
settled in 13.1 to 28.2 us at slow and 6.2 to 9.9 us at fast, and every
sizing that settled sooner than the core of section 1.16 also pulled ``pg``
below its settled value and moved the taps by 0.5 to 20 %. Widening the
``vcas1`` leg (``xm8``, ``xp8`` and ``xcb1`` four times) fed more current
into ``c2`` and lowered the taps by 24 %.

Two variants were run on the power-up bench (``signoff sim
signoff/lastemp_guard.toml powerup``) with the following result.

=====================================================  ================  ================  ================
Variant                                                Corner, temp      Overshoot,        t_valid
                                                                         settling
=====================================================  ================  ================  ================
clamp 0.3u x 2u, injector of the core                  slow, -40 C       13.7 %, 17.1 us   17.1 us
                                                       slow, 0 C         0.071 %, 13.8 us  24.7 us
                                                       slow, 27 C        0.063 %, 13.1 us  19.1 us
                                                       fast, -40 C       62.5 %, 6.8 us    6.8 us
clamp 0.3u x 2u, injector into ``vcas``                slow, 0 C         0.071 %, 16.1 us  27.2 us
                                                       fast, -40 C       14.5 %, 7.7 us    7.7 us
=====================================================  ================  ================  ================

The clamp removes most of the charge deficit of ``dr1`` but not the slow
start. At slow and -40 C the settled ``dr1`` (0.73 V) lies above the
settled ``pg`` (0.63 V), so once ``dr1`` is pre-charged the injector from
``pg`` into ``dr1`` can no longer pull ``pg`` down, and ``pg`` carries
about 750 um2 of mirror gates. Injecting into vss, ``ng`` or ``vcas``
instead has no end point of its own and overshot, or crawled when made
weaker. The M1 cascode bias ``vcas1`` comes from a one-fourteenth mirror
copy and reached its settled value only after 6 to 10 us at slow and -40 C
in every variant whose waveforms were read. Pre-charged ``dr1`` also
overfilled at fast and -40 C, because the injector still runs until the
``nbias`` copy releases it. The flag at slow and 0 C still follows the taps
about 11 us after their 1 % settling, so the clamp brought t_valid there
from 25.8 to 24.7 us only. With the injector into ``vcas`` the flag also
rose to 1.10 V before t_valid at slow and 0 C. No variant met the overshoot
row at fast and -40 C together with the slow rows, and the one nearest
(slow and 27 C at 19.1 us) broke the overshoot at slow and -40 C (13.7 %
against 0.001 %), so the core keeps the start-up of section 1.16. Bringing
the slow corner in needs ``pg``, ``dr1`` and ``vcas1`` pre-charged
together, with end points that do not pull the settled core.

2. Comparator
=============

2.1 Thresholds read wrong from a fast ramp
------------------------------------------

At 500 uV/us the regeneration lag added about 0.8 mV to each threshold, and
the flip kicked the input pin back through M1's Cgd and the 500 kOhm source.
The bench ramps at 10 uV/us and reads the input at the source side of the
resistor. This matched a DC up and down sweep within 0.05 mV.

2.2 Output glitch at power-up
-----------------------------

The first version raised its output to 0.82 V during power-up with the input
below the reference. The start-up node was released while the stage was still
undecided. A 0.22 pF capacitor on the start-up node, a weaker kicker and a NOR
output gate hold the output low until the bias has settled.

2.3 Offset above 0.5 mV
-----------------------

With 5 um2 PMOS loads the offset sigma was 0.571 mV. Loads of 8.4 um2 and a
larger input pair give 0.411 mV. Larger loads again slowed the decision at the
slow corner past 2 us.

2.4 Hysteresis depends on supply (open)
---------------------------------------

The input pair's drain conductance eats into the hysteresis, and the pair's
drain follows vdd, which moves d by about 3 mV/V. d_rise at 80 C spans -0.703 to
+0.552 mV around its typical value, against +-0.7 mV aimed for.

2.5 Comparator and ready block without fail-safety
--------------------------------------------------

The first-cut comparator had no bias-good output, and the ready block had no
low-voltage lock-out, so a dead window comparator or a power-up next to a
trip could read as inside the window (R3.2, R3.7). The reworked comparator
has NMOS cascodes on its input pair, a bias-good output ok, and its output
held low while ok is low. Its hysteresis is 5.8 to 7.2 mV at the three
corners, and between 5.3 and 7.9 mV at the trip temperatures, moving 0.2 mV
or less over 1.08 to 1.32 V, except 8.1 mV at slow, 86 C and 1.32 V. The
offset sigma is 0.405 mV over 30 samples at tt. The ready block takes both
bias-good signals and a lock-out that relies on no comparator, and latches
its delay (4.28 to 5.58 us). Its supply_ok thresholds are 1.074 V rising and
1.024 V falling at 3 sigma in the worst corner. These figures come from the
block benches (``signoff sim benches/blocks.toml comp`` and ``ready``, tt,
slow and fast).

Both are in the circuit now. The trim constant d_hot became 3.9 mV, the
comparator's rising threshold at 80 C (``signoff sim benches/blocks.toml
comp --corner tt --at temp=80``), and d_cold stays 3.1 mV (3.08 mV at
-10 C). With them a trip run takes about 240 s of CPU at tt against about
105 s before, most of it in its start states and coarse sweeps (section 4.7).

2.6 Power-up transients stopped on vref
---------------------------------------

With the trim pull-downs in the core, the power-up bench at fast and -40 C
stopped at 3.33 us and the supply-step bench at tt and 0 C at 4.54 us, both
with "timestep too small" and "trouble with node vref" (``signoff sim
signoff/lastemp_guard.toml powerup --corner fast --at temp=-40`` and
``failsafe_step --corner tt --at temp=0``). The timestep fell from about
20 ns to 6e-20 s in one point, so Newton failed at every step size, and not
only on a fast edge.

The node in the message is not the cause. ngspice names the first node in
netlist order that has not converged, and vref is the first node of the deck
that no source fixes. With the reference source and its resistor moved to
the end of the same deck, the same failure at the same time named ``tc0``.
The kick-back onto vref is real but small: the three input gates draw vref
6.6 mV above its source just after the 1 us ramp (fast, 27 C), and a decision with
10 mV of overdrive moves the inn pin by 39 to 77 uV through 10 kOhm (comp
bench, ``kick_uv``, four corners).

A full save of the failing runs showed one node outside the rails in every
comparator. ``pullup``, between the two 0.15u x 200u PMOS of the start-up
pull-up, swung to -6.0 V during the supply ramp (-5.4 V in the 27 C trim
transient). It has only two small junctions, and its charge comes from the
partitioned channel charge of two 30 um2 channels, which in the quasi-static
model does not hold a node between two long devices. A 10u x 10u cap_cmim
from pullup to vdd (XCPU) keeps it between 0 V and vdd; 3u and 5u squares
left it at -5.0 and -1.4 V.

Because the failure depends on the exact step sequence, it was counted over
small changes of the estimated vref wire load (two short decks at fast, the
first 8 us of the 27 C trim transient and a 12 us power-up at -40 C, each
with the load swept in 1 fF steps). The comparators with XCPU had the 3.6u x 10u loads of section
2.7. The results are listed in the next table.

=================================================  =============  ==========
Comparator                                         vref load      Stopped
=================================================  =============  ==========
first cut (40u single fingers)                     25 to 35 fF    3 of 22
pair and cascodes in 10u fingers                   25 to 35 fF    1 of 22
same, 4u x 4u cap_cmim on ``stage``                25 to 35 fF    2 of 22
same, input pair of 240 um2                        25 to 35 fF    2 of 22
fingers and XCPU                                   15 to 45 fF    1 of 62
fingers, XCPU and the 4u x 4u cap on ``stage``     15 to 45 fF    5 of 62
fingers, one 0.15u x 200u pull-up (no node)        25 to 35 fF    0 of 22
=================================================  =============  ==========

The comparator keeps XCPU and the 10u fingers. Both benches that stopped now
run to the end with the pull-downs in, also with the final 3u x 8u loads:
the power-up at fast and -40 C gives t_valid 8.17 us and the flag at most
26 mV before it, and the supply step at tt and 0 C holds the flag at
0.999 vdd. The one run of 62 that still stopped
(27 C trim transient, 39 fF, 7.54 us) did so as the hot comparator's output
switched. Adding 1e15 Ohm probes to the circuit's nodes made that run go
through, so the node was not found, and about one whole-circuit transient in
60 at 50 ns steps may still stop this way.

The trip bench meets the same stops (``signoff sim signoff/lastemp_guard.toml
trip --corner slow --at vdd=1.08 --samples 30``). With the 3.6u x 10u loads,
nine of the 30 trim transients stopped once in their loose first pass
(300 ns steps) and went through on the bench's retry. In sample 15 that stop came at 0.75 us of the
supply ramp with no node outside the rails. The flip transient of sample 22
at 91 C stopped at both of its tolerances as the hot comparator's output
switched, so that sample gave no value. The same sample with the first-cut
comparator and the same core gave every figure, with stops in its trim and
cold fine transients that the retries mended. The comparator change moved
which runs stop rather than removing every stop. With the final 3u x 8u
loads every sample gave its figures, and six trim transients and four cold
fine sweeps stopped once and went through on the retries. Most of these
remaining stops came from the ready block's busy node and from the core's
trim multiplexer, not from the comparator (section 3.11).

2.7 Hysteresis spread under mismatch
------------------------------------

Over 90 mismatch samples at slow and 1.08 V the smaller hysteresis of the
landed comparator spanned 1.7 to 4.9 C, two samples under 2 C (R4.6). The
spread comes from the cross-coupled loads. The rising threshold is set by
the ratio of M7 to M3 and the falling one by M6 to M4, so the hysteresis
sigma is about 2 sigma(VT) (gm/ID of a load) / (gm/ID of the pair), which
for 1.8u x 4u loads at gm/ID 16 is about 1 mV. Larger and longer loads lower
both sigma(VT) and gm/ID.

The attempts were compared with a DC sweep deck of the comparator alone on
the kit's mismatch models (30 seeds, ss, -10 C, 1.08 V for the cold trip,
which needs 3.8 mV at 3 sigma) and at each corner without mismatch. The
results are listed in the next table.

==============  =====  =========  ========  ===========================================
Loads           Ratio  Mean (mV)  Sigma     Outcome
==============  =====  =========  ========  ===========================================
1.8u x 4u       1.14   6.03       0.90 mV   mean - 3 sigma 3.33 mV, under 3.8
2u x 16u        1.14   6.26       not run   2.1 mV at ss, 125 C, 1.08 V (no headroom)
2.4u x 12u      1.14   6.34       0.34 mV   4.5 mV at ss, bcs, 125 C, 1.08 V
3u x 8u         1.14   6.30       0.46 mV   8.3 mV at ss, bcs, 80 C, 1.08 V (above 8)
3u x 8u         1.13   5.80       0.47 mV   mean - 3 sigma 4.38 mV, kept
3.6u x 10u      1.13   5.93       0.37 mV   mean - 3 sigma 4.83 mV, start-up too slow
2.4u x 6u       1.13   5.67       0.63 mV   mean - 3 sigma 3.79 mV, under 3.8
==============  =====  =========  ========  ===========================================

The 3.6u x 10u loads were taken first and then given up for 3u x 8u,
because they put the start-up past 20 us (section 2.10). With 3u x 8u loads
at a ratio of 1.13 the comp bench reads 7.12 mV at tt, 5.97 mV at slow,
7.37 mV at fast and 8.49 mV at cross on its ramps, which read 0.3 to 0.8 mV
above a DC sweep (section 2.9). DC sweeps gave 6.46 mV at tt, 5.22 mV at
slow, 6.88 mV at fast and 7.90 mV at cross, and moved by 0.40 mV or less
from 1.08 to 1.32 V at -10 and 80 C. The offset sigma of the sweep deck is 0.34 mV
(0.45 mV before). The output and bias-good copies keep 1/3.2 of a load at
the same length. Copies of 0.47u x 4u were tried to take gate area off left
and right, and the fast corner then read a negative hysteresis, so they were
not kept.

Over the 30 samples of the whole-circuit trip bench at slow and 1.08 V the
smaller hysteresis spans 2.5 to 3.8 C (mean 3.18 C, sigma 0.30 C, mean less
3 sigma 2.28 C), against 1.7 to 4.9 C over 90 samples before (``signoff sim
signoff/lastemp_guard.toml trip --corner slow --at vdd=1.08 --samples 30``,
3u x 8u loads). The 3.6u x 10u loads gave 2.7 to 3.8 C over 29 samples.
The trim constants follow the thresholds at tt. d_cold (the falling
threshold at -10 C) reads 3.21 mV and d_hot (the rising threshold at 80 C)
3.97 mV on the comp bench's ramps (``signoff sim benches/blocks.toml comp
--corner tt --at temp=-10,80``), and 2.87 and 3.67 mV in DC sweeps of the
comparator alone.

2.8 Input pair in one 40 um finger
----------------------------------

The input pair and its cascodes were single 40u fingers (section 1.5). In an
operating-point run at tt and 27 C (VGS 0.2 V, VDS 0.5 V), a 40u x 12u single
finger carried 2.3 times the current of four 10u fingers, and a 40u x 1u one
2.8 times. Both are now drawn with ng=4. The pair runs in weak inversion, so
the hysteresis stayed at 6.54 mV at tt.

2.9 Threshold sweeps from DC
----------------------------

DC sweeps of inp through 500 kOhm, up and then down, were tried in place of
the ramps of section 2.1, so that the latch keeps its state as in the trip
bench's temperature sweeps. At slow every DC point fell back to a transient
operating point, 324 of them, and one run took more than 10 minutes. The
bench's dead copy, whose bias is held off through 1 kOhm, has nodes held by
leakage alone at ss and -40 C. With the copy released for the sweeps the
slow run took 13 s, but with 3u x 8u loads the first point at fast still
fell back and the rising threshold read -5.74 mV. The bench keeps the
10 uV/us ramps. They read the thresholds late by the regeneration lag, so
the hysteresis reads 0.66 mV above DC at tt, 0.75 mV at slow and 0.59 mV at
cross, on the safe side for the 2 C row and not for the 8 mV aim.

2.10 Start-up slower with the larger loads (open)
-------------------------------------------------

Larger loads put more gate area on left and right, and the comparator
decides more slowly. With 10 mV of overdrive it decided in 1.8 us at tt with
the first-cut loads, in 4.0 us (tt) and 4.6 us (slow) with 3.6u x 10u and
in 3.1 us (tt) and 3.4 us (slow) with 3u x 8u (comp bench, ``t_dec_us``).
The power-up bench at slow, with the trim pull-downs in the core, gives the
next start-up times (``signoff sim signoff/lastemp_guard.toml powerup
--corner slow --at temp=0,27,74``).

=====================================  =======  =======  =======
Comparator                             0 C      27 C     74 C
=====================================  =======  =======  =======
first cut, 1.8u x 4u loads             17.8 us  not run  19.6 us
first cut, pair in 10u fingers         18.4 us  not run  stopped
3.6u x 10u loads                       21.3 us  20.7 us  23.5 us
3u x 8u loads                          20.2 us  19.6 us  21.7 us
3u x 8u loads, tail 7u (1.4x)          20.0 us  not run  22.6 us
=====================================  =======  =======  =======

At 74 C the hot tap overshoots to 0.577 V at 4 us and sets hot_ok, which
clears at 16.3 us as the tap falls through the falling threshold, and the
ready delay then ends at 21.7 us. The overshoot is the core's (R5.1), and a
core that rises from below leaves hot_ok low. At 27 C with 3.6u x 10u loads
supply_ok rose last, at 15.3 us, because vdiv passes vref at about 9.7 us
and then rises only about 2 mV/us. A wider tail made the comparator faster
but widened the hysteresis, so hot_ok cleared later at 74 C. The start-up
row at slow stays missed by 0.2 us at 0 C and 1.7 us at 74 C. The first-cut
comparator with its pair in 10u fingers (and without XCPU) took 18.4 us at
0 C, and its 74 C run stopped with a timestep too small.

3. Ready block and XOR
======================

3.1 Narrow mirrors from nbias
-----------------------------

Mirrors narrower than the core's unit copied the bias with a ratio that moved
7 times between slow and fast, because of the narrow-width threshold shift in
the kit's model. The delay is now an RC, and the sink widths come from
simulation.

3.2 Flag rose at power-up
-------------------------

The detector's 1 um NMOS leaked at zero gate voltage and beat the weak PMOS
while vdd was about 0.26 V, so the flag reached 0.28 V at fast and 125 C. A
minimum-length NMOS, which has the lowest off current, holds it under 0.06 V.

3.3 Delay spread of 3 times over the passive corners
----------------------------------------------------

The first RC version used a long-channel detector, whose sink grew 15 times
from slow to fast. A minimum-length PMOS detector, whose threshold spread
offsets the RC spread, brought the spread to 1.35 times at tt, slow and fast.
The offset only held where slow devices came with slow passives. At the range
crossings the delay spanned 2.70 us (ss devices, bcs passives) to 8.38 us (ff
devices, wcs passives), and a short window pulse reached the flag at ss with
bcs passives (R4.8). An rhigh RC alone spreads about three times, 2.04 times
from bcs to wcs and 1.46 times more from -40 to 125 C (R5.4).

The ramp is now 1.1 MOhm of rppd (ten units of 0.5 um x 212 um) into 5.9 pF of
MIM, and a differential pair compares it with the divider tap at 14/21 of
vdd, so the delay is RC ln 3 at any supply. rppd spreads 234 to 286 ohm/sq
with a small positive temperature coefficient, and the MIM 0.9 to 1.1 times,
so the RC spans about 1.5 times over every corner and temperature. The pair's
offset (1.95 mV sigma) moves the delay by about 0.04 us.

A first cut with eight 210 um units and 7.9 pF gave 7.83 us at tt, 9.47 us at
slow and 6.38 us at cross. The capacitor was cut to three MIM units and the
resistor lengthened to centre the range between 6 and 9 us. The next table
gives the delay of the ready bench with the divider of section 3.9, at the
corner's own temperature and as the shortest and longest of -40, 27 and
125 C in the same run.

=======  ==================  =======  =======
Corner   Own temperature     Min      Max
=======  ==================  =======  =======
tt       7.43 us             7.39 us  7.46 us
slow     8.95 us             8.92 us  9.02 us
fast     6.07 us             5.94 us  6.07 us
cross    6.05 us             5.92 us  6.05 us
ff_wcs   9.10 us             8.92 us  9.10 us
ss_bcs   6.00 us             5.92 us  6.05 us
=======  ==================  =======  =======

The whole span is 5.92 to 9.10 us. The longest value leaves 1.9 us under the
11 us that the start-up allows. The shortest clears the window pulses of the
power-up runs made with the landed core (0.83 us at slow and 74 C, 0.78 us
at slow and 86 C, 0.71 us at cross and 86 C) and the 5.5 us tail of R5.1. The
ready bench sends three 5.5 us window pulses, and none reaches the flag at
any corner or crossing. The ratio of 1.54 is set by the kit's rppd and MIM
corners, so no centring puts both ends inside 6 to 9 us.

3.4 XOR leaked 82 nA at fast and 125 C
--------------------------------------

Minimum-length PMOS devices leaked. PMOS at 0.3 um and narrower devices bring
it to 10 nA.

3.5 Flag rises at power-up next to the cold trip
------------------------------------------------

At the slow corner and -16 C the flag reached 1.11 V before the circuit was
valid at 13.6 us (``signoff sim`` of the power-up bench, slow, temp=-16). The
ready block gates the flag with window, supply_ok and its delay only, and
window and supply_ok can both be high for a moment while the core current
rises. The low-voltage lock-out and bias-good inputs of R3.2 and R3.7 are
the fix. With them and the rppd delay the flag stays under 0.034 V and the
circuit is valid at 11.0 us in the same run.

3.6 A short drop skipped the delay at slow
------------------------------------------

With the differential detector, each 0.2 us drop of supply_ok, hot_bias or
cold_bias at the slow corner let the flag rise again 8 ns after the input
returned instead of after the delay (restart error 9.46 us, ready bench,
slow). The pair's tail node carries about 8 um2 of gate on each side and takes
about 1 us to follow charge down on the tail current of the slow corner, so
the detector still read the ramp as done, and the latch was set again as
soon as enable rose. A small NMOS now holds the detector output low while
enable is low. The restart error is 0.015 to 0.068 us at every corner and
crossing.

3.7 Lock-out released above the falling supply threshold at cross
-----------------------------------------------------------------

At the cross corner the lock-out released at 1.038 V, 15 mV above the worst
falling supply_ok threshold of 1.023 V (release_margin_v -0.015 V, ready
bench, cross). bcs passives raise the core current and with it the nbias
copy that loads the lock-out PMOS, so its VSG grows. Two attempts widened the
PMOS. At 0.3 um it released at 0.937 V at cross, and at 0.2 um at 0.989 V,
but with 0.2 um the trim transient of the power-up bench at slow stopped
with a timestep too small on vref at 7.37 us (power-up bench, slow,
temp=86), the open cause of section 4.8, while the same run at 0.15 um
passed. The PMOS is back at 0.15 um and its NMOS load is twice as long
(2.5 um x 16 um), which halves the current. The next table gives the
release and its margin below the worst falling threshold.

=======  =======  =======
Corner   Release  Margin
=======  =======  =======
tt       0.916 V  0.108 V
slow     0.988 V  0.038 V
fast     0.829 V  0.195 V
cross    0.989 V  0.034 V
ff_wcs   0.802 V  0.224 V
ss_bcs   1.007 V  0.018 V
=======  =======  =======

3.8 Flag valid late at slow and 74 C with the landed core (open)
----------------------------------------------------------------

With the rppd delay the power-up at slow and 74 C gives t_valid 23.2 us
against 20 us (power-up bench, slow, temp=74). The landed core's hot tap
overshoots, hot_ok stays high until 14.2 us (R5.1), and the flag follows
9.0 us later. The budget of 5 us for the core's settling and at most 11 us
for the delay needs the revised core. At cross and 86 C the landed core holds
the hot tap at 0.495 V, inside the window, so the flag rises at 29.9 us and
the run fails the same way with the earlier rhigh ready block (R4.2).

3.9 supply_ok rose 12.9 us after the supply at slow
---------------------------------------------------

With the rppd delay a power-up at slow and 0 C was valid at 21.95 us against
20 us (power-up bench, slow, temp=0). The window was high at 2.3 us, but
supply_ok rose only at 12.9 us (12.3 us with the earlier rhigh ready block),
and the 9.05 us delay followed. The divider's 0.5 um units (8.6 MOhm at
typical, more at wcs) drive the supply comparator's input gate, and vdiv
settled with a time constant near 2.7 us, while the rising threshold lies
only 2 % under its settled value at 1.08 V. The start-up budget of 5 us for
the core and 11 us for the delay had left this out.

The divider units are now three times as wide (1.5 um x 150 um), which cuts
the time constant three times for 0.28 uA more at tt. A first attempt at
1 um stopped the power-up's trim transient at slow with a timestep too small
on vref at 7.35 us, where the hot comparator flips (the open cause of section
4.8), while 0.75 um and 1.5 um ran through the same transient. With 1.5 um
the power-up is valid at 14.4 us at slow and 0 C and at 13.0 us at tt and
27 C.

3.10 A shorter delay let window pulses through
----------------------------------------------

With the revised core the flag was valid at 22.4 us at slow and 0 C
(power-up bench, slow, temp=0), because the taps reach 99 % of their final
values only at 14.2 us there. Two of the three MIM capacitors (a delay of
4.0 to 6.1 us) were tried to win back the start-up. The power-up bench at
tt, fast and cross then raised the flag to 1.22 V at tt and 86 C and to
1.35 V at fast and -16 C before t_valid, because the core's slow rise holds
window high for up to 5.75 us (tt, 86 C) and 4.33 us (fast, -16 C), longer
than those delays. The three capacitors are back, and the power-up bench
prints the longest window pulse so that a row holds it under the shortest
delay (5.92 us at cross). A flag that reads inside the window at 86 C is
the worse failure, so the start-up at slow stays open with the core's
power-up of section 1.11.

3.11 Transients stopped at the end of the ready delay
-----------------------------------------------------

The trip bench's trim transient stopped once in its loose first pass (300 ns
largest step, trtol=25) in about one sample in four at slow and went through
on the bench's retry. Its first 22 us were run alone for the 30 mismatch
samples at slow, with the vref wire load at 30 and 31 fF, and 14 of these 60
runs stopped. Eight stopped between 18.2 and 19.2 us, as the ready delay
ended, four between 0.83 and 0.95 us of the supply ramp, one at 2.7 us and
one at 10.3 us. Every message named vref (section 2.6).

At the end of the delay dout stood at 0.6 to 0.8 V and busy had just left
vdd. Only xnlim (59 nA) and xpdet in weak inversion hold busy there, so a
300 ns step sees almost no conductance and only a few fF on it, and Newton
lost the node. In a run with 50 ns steps the whole chain from busy through
the done latch to the flag switched within one 10 ns step. Because any
change of the circuit moves the step sequence, the node was found by
counting. Sample 5 was restarted from its state at 18 us with the largest
step swept from 200 to 390 ns in 10 ns steps, and small capacitors (ideal,
for the search only) were added to groups of nodes. The results are listed
in the next table.

===============================================================  ============
Added to the restarts of sample 5                                Stopped
===============================================================  ============
nothing                                                          6 of 20
0.1 fF on every node of the core, comparators, XOR or ready      6 to 8 of 20
1 fF on the done latch, its stack nodes and the flag gate        6 of 20
1 fF on dout, dmir and dtail                                     5 of 20
1 fF on ramp_done                                                6 of 20
1 fF on busy                                                     2 of 20
3 fF on busy and ramp_done                                       0 of 20
cap_cmim 1.2u x 1.2u on busy                                     0 of 20
===============================================================  ============

The same 60 runs were then counted with kit capacitors in the cells. The
next table lists the stops in all, in the supply ramp (before 3 us), near
10 us and at the end of the delay.

=========================================================  =====  =====  =====  =========
Capacitors added                                           All    Ramp   10 us  Delay end
=========================================================  =====  =====  =====  =========
none                                                       14     5      1      8
2u x 2u on lat1 and lat2                                   12     4      2      6
1.2u x 1.2u on every stack node of the XOR and ready       14     4      2      8
same, and on the 14 inner nodes of each trim multiplexer   12     0      3      9
1.2u x 1.2u on busy                                        4      3      1      0
=========================================================  =====  =====  =====  =========

The ready block now has the 1.2u x 1.2u MIM on busy (``xcbusy``, 2.2 fF).
Placed beside busy's devices it moves the mismatch draws of the devices
after it, and the 60 runs gave the same counts (4, 3, 1 and 0).
It slows the fall of busy, so the ready bench's delays grew by up to
0.12 us (``signoff sim benches/blocks.toml ready --corner
tt,slow,fast,cross``). The shortest delay went from 5.92 to 6.02 us at
cross, and the typical one from 7.41 to 7.42 us at tt and from 8.95 to
8.96 us at slow. Every other figure of the ready bench moved by less than
0.2 %, except the restart error, which stayed within 0.08 us. The trip
bench at tt gave the same trip points. The power-up bench at fast and -40 C
and the supply-step bench at tt and 0 C ran without a stop before and after,
and t_valid stayed at 6.30 us.

The stack nodes that only leakage drives (section 4.11) did not cause these
stops, so they keep no capacitor.

The whole trip bench at slow and 1.08 V over 30 samples (``signoff sim
signoff/lastemp_guard.toml trip --corner slow --at vdd=1.08 --samples 30``)
gives the counts in the next table. The bench prints them as
``tran_retries``, the transient attempts of a run that stopped and ran
again. Every trip figure and row stayed the same.

=====================================  ======  =====
Stopped transients                     Before  After
=====================================  ======  =====
trim, supply ramp                      3       2
trim, end of the delay                 3       0
trim, 10.3 us                          1       0
flip of a cold fine sweep              2       0
=====================================  ======  =====

The next clean-clone run of every row then stopped the power-up bench at tt
and -16 C 0.32 us into the supply ramp, in the power-up after the trim, and
signoff counts an aborted analysis in a deck's log as a failed run even where
the deck runs the transient again. The trim multiplexers' 14 inner nodes,
which float with every switch off while the supply ramps, now each carry a
minimum-length gate of 0.6 um (an NMOS to vss or a PMOS to vdd, about 1 fF,
``xkm0a`` to ``xkm2b``). The same deck then ran through, as it did with the
1.2u x 1.2u MIM of the search above, and the drawn core keeps DRC and LVS
clean with the gates placed in the multiplexer rows.

In the clean-clone run of every row that followed (commit 7fd53fc) every
deck bench ran through, and 20 of the 162 trip runs ran one transient again
after a stop (``tran_retries``): 13 trim transients, of which 3 stopped in
the supply ramp and 10 between 2.7 and 14.5 us, and 7 cold fine sweeps. The
cause of those is open.

The stops in the supply ramp come from the core's trim multiplexer. At
0.33 V the bit buffers have not resolved, every transmission gate is off,
and the multiplexer's inner nodes float on leakage at 0.17 to 0.20 V while
the taps sit at 6 mV. In sample 7, 0.1 fF on one inner node of the cold
multiplexer (m0a, m1a or m2a) let the run through its stop at 0.837 us with
the same 18 time points before it, while 1 fF on every node of either
comparator, of the XOR or of the 644 string nodes did not. In sample 13 the
same held for m2a of either multiplexer. The multiplexer is part of the core,
which is left unchanged here, so these stops stay open, as does the stop
near 10 us, whose node was not searched.

4. Benches
==========

4.1 Trim codes read wrong in DC
-------------------------------

Reading each trim code with its own operating point failed over to a
transient operating point for two codes in sixteen, and those readings were
5 to 8 % off. Stepping the code inside one DC sweep made the comparator
latches fight Newton at every step. The trim is now read in one power-up
transient at 27 C in which the code steps every 2 us.

4.2 DC sweeps replayed the trim staircase
-----------------------------------------

After the trim, a DC point that fell back to a transient operating point ran
the sources' transient waveforms, so the hot bus decoded code 15 for a few
points and the hot trip read 4 C late. The staircase now sits on its own
source, and every waveform is made flat before the DC sweeps.

4.3 Trip sweeps were slow, coarse and could settle in the wrong state
---------------------------------------------------------------------

Every ``dc`` command of the first trip bench began with a fresh operating
point. Newton failed from scratch on the whole circuit, and ngspice went on
through gmin stepping, source stepping and a 10 us transient operating point,
about 15 s each time. The same chain ran at every comparator flip inside a
sweep. A from-scratch operating point at 78 C, inside the hot hysteresis band,
settled in the hot state, although the in-window state also exists there, so
a fallback inside a band can read the wrong branch. This is the likely cause
of the cold rising edge that read 2.5 C high at tt.

The trip bench is now a command bench (``benches/trip.py``). Only its first
operating points come from scratch. Every later run starts from a full
nodeset of an earlier solution, with gmin stepping, source stepping and the
transient operating point switched off, so a failing point stops the sweep
instead of jumping to a guess. Each branch is swept in 2 C steps until the
sweep stops or its comparators leave the branch, and then in 0.1 C steps from
the exact solution of its last coarse point. At tt the cold rising edge moved
from -4.5 C to -7.2 C, which agrees with the finer run of the review.

4.4 Trim codes could not be stepped in DC
-----------------------------------------

A DC sweep of the trim code, and an operating point with a changed code
started from another code's nodeset, both failed where the bit buffers switch
rail to rail (NaN in the comparators' mirror nodes at tt). A Gray-code sweep
with 0.024 V steps at the buffer threshold passed at tt but failed at the slow
corner. The trim is read in a transient that starts from the mid-scale
operating point and steps both buses from 8 up to 15 and then from 7 down
to 0. The first order, which jumped from 15 to 0, left the code-0 reading
0.37 mV short of settled at the slow corner, so the one remaining jump (15 to
7) gets four slots. The project row ``trim_settled`` holds every reading to
a movement of 0.02 % or less over the last fifth of its slot. Slots of 2 us
left one mismatch sample in the first eight at the slow corner 0.080 mV
outside that bound at code 15, so a slot is 3 us. A first version voided the
run instead of printing the movement, which also hid the swapped-bit fault,
whose two-unit steps settle more slowly.

4.5 Trim readings settle slowly on the extracted core (open)
------------------------------------------------------------

With the extracted core, each trim code change disturbed both taps (cold
+23 mV, hot +10 mV at the 8 to 9 step, slow corner) and they recovered with
a time constant of about 1.5 us, so a reading 1.8 us into a 2 us slot was
still 9 mV from its final value. The trip bench's settling check caught it,
but the power-up bench, whose trim reads at the same point without a check,
would choose codes from such readings. The bit lines run beside the string
taps in the drawn core and couple into them. Until the trim waits long
enough or the bit lines are shielded, the whole-circuit rows simulate the
schematic core, and the drawn core is judged on its own (DRC, LVS and the
hot tap ratio on its extracted netlist).

4.6 Slow table sweeps from a tight abstol
-----------------------------------------

The first gm/ID decks used ``abstol=1e-16``, and PSP fell back to gmin stepping
at every 1 mV point, so a table took more than 10 minutes. ``reltol=1e-5`` with
the default abstol needs about 3 iterations a point.

4.7 Trip runs slower with the cascoded comparator
-------------------------------------------------

With the cascoded comparator a trip run at tt took 240 s of CPU
(``signoff sim signoff/lastemp_guard.toml trip --corner tt --samples 0``).
Its three start-state operating points at the trimmed code took 77 s and the
mid-scale one 29 s, because each started from scratch and fell through
dynamic and true gmin stepping. A non-converging point past each fold cost
about 19 s of gmin stepping before the coarse sweep stopped.

The bench now powers the circuit up in one transient that then steps the
trim codes, and the solution at the end of each slot (binary raw file)
seeds every later run, so no operating point starts from scratch. Sweeps run
with no fallback at all, so a point past a fold costs about 0.4 s. The
outside branches start from a short transient 5 C past the last coarse point
in which the comparator leaves the window. A run now takes 33 to 36 s at tt
and 45 to 54 s at slow and fast, against 50 s aimed for (R3.14), with every
trip figure the same as before where the old bench gave one. At slow and
1.08 V the old bench failed three mismatch samples out of three, and the new
one gives all three.

4.8 Trip bench transients
-------------------------

Four failures were met and mended while the trip bench was reworked.

* A flip 1 C past the cold edge had not regenerated after 8 us at slow,
  1.08 V, sample 1, and the outside operating point then failed. The flip
  now goes 5 C past the last coarse point and is retried further out.
* A supply change inside a transient left the ready block's delay capacitor
  at 1.09 V, above vdd, drifting 2 mV/us, and the next sweep failed. Other
  supplies are now reached by DC continuation in vdd at 27 C.
* The flip left floating stack nodes below vss (``xready.enc1`` at -0.12 V),
  and Newton failed from them. The nodeset is clipped to the rails.
* The open-bus power-up aborted with "timestep too small" on ``vref`` at
  slow, the failure of R3.5. A transient that aborts is run again with 50 ns
  steps. The cause was a floating node in the comparator's start-up pull-up,
  not the input gates on vref (section 2.6).

4.9 tap_cold read low before the cold flip
------------------------------------------

Whole-circuit sweeps read tap_cold 1 to 2 mV low just before the cold flip.
At tt and -10.4 C, inside the cold band, tap_cold is the same to 1 uV on the
inside and cold branches of the reworked bench, which rules out comparator
input current, kickback and shared nodes. The low readings came from
ngspice's transient operating point, reached after gmin and source stepping
failed. It is not a DC solution: tap_cold reads 0.495988 V there, and Newton
from it gives 0.496842 V. The trip bench no longer uses that fallback.

4.10 The loop bench read a regenerative return ratio
----------------------------------------------------

Cutting M1's gates alone with the beta multiplier's loop closed gave a
return ratio of -1.5 at DC, a right-half-plane pole in the cut loop, so its
margin meant nothing. M1's loop is now found from two cuts, all pair gates
and M2's gates alone, since the return differences of nested cuts multiply.
That rule matched a directly measured ratio to 2.5e-5 on a small two-loop
circuit of controlled sources.

4.11 Trip runs void at slow and 1.08 V
--------------------------------------

The clean-clone CI run of f7af187 found 3 of the 30 mismatch samples at slow
and 1.08 V without a value (first sample 4). The trip bench reaches the row's
supply by a DC continuation in vdd from 1.2 V at the chosen code, with gmin
stepping allowed, and that operating point failed. With 2.4 pF from dr1 to
ng (run of 5eb7c96) four samples failed instead, in the flip transient of the
hot edge.

Cause: nodes that only leakage drives. After the code step of sample 4 the
XOR's pull-up stack node ``xxor.pu3``, between two PMOS that are both off,
sat at 0.869 V and still rose 1.4 mV/us; its DC value is vdd. A nodeset
there stopped Newton, with gmin stepping and source stepping too, and the
same nodeset without that node converged. With the continuation mended,
samples 15 and 25 then failed at the start of the hot outside branch at 86 C,
after the flip: the ready block's enable stack node ``xready.enc1`` sat at
0.020 V against its DC 0.189 V (a PMOS in weak inversion against an off one),
with ``xxor.pu1`` and ``xready.fmid1`` also tens of mV off. Newton failed from
that nodeset at 85 to 88 C and from no nodeset at all, and converged from the
DC solution reached by a temperature sweep from 84 C.

Fix: a transient of 1 ms at rest from the state as .ic, clipped to the rails,
brings those nodes to their DC values in about 3 s (``settle`` in the trip
bench); its comparator states must match the start. The supply continuation
and the outside branch start as before and, where ngspice fails, once more
from the settled state, because that is rare and settling every start would
add about 6 s to each run. With the outside branch mended this way and the
continuation always settled, all 30 samples at
slow and 1.08 V give values (``signoff sim signoff/lastemp_guard.toml trip
--corner slow --samples 30 --at vdd=1.08``), 3 of them through the retry at
the hot outside branch, in 3 min 48 s on 8 cores. With the continuation
retried instead, samples 1, 4, 15 and 25 gave values too (the trip bench run
directly on their netlists), sample 4 through a retry of both continuations.

4.12 The core bench read device currents by name
------------------------------------------------

The revised core bench read the pull-down current and the saturation
margins from device parameters (``@n.xdut.xbc3.xpd.nsg13_lv_nmos[ids]``).
The extracted core has other device names, so ngspice stopped the run and
the core's rows got no value on the drawn core. The pull-down current is now
read from the pin's own source, and the margins moved to a block bench of
their own (``benches/core_margins.sp``), which runs on the schematic only.

4.13 The core bench took minutes an operating point on the extracted core
--------------------------------------------------------------------------

On the drawn core (about 1,000 devices and 7,000 coupling capacitors) each
operating point of the core bench fell back to dynamic gmin stepping and
took 88 s at tt with ngspice's default sparse solver, and a nodeset of
every bias net did not avoid it, so one corner ran for more than 15
minutes. The same operating point took 3.4 s with KLU. The core benches now
use KLU (``benches/core_drive.inc``), and the core bench at four corners
on the extracted core takes 17 s (``signoff sim signoff/lastemp_core.toml
core``). The comparator and whole-circuit benches keep the default solver,
because KLU breaks ``.noise``.

