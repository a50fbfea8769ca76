================================
lastemp-guard design review table
================================

The plan was reviewed before any circuit was designed, by reading and hand
calculation, and a second set of cases was read against the plan later. The
table below keeps each failing case, its severity, the fix that the design
carries (or the reason for none) and the run or test that covers it. A case
whose run does not exist yet says so and stands in ``signoff/pending``.

1. First review
===============

The first review found eleven faults in the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Diode-connected M1 has 2 to 4 UT of drain voltage at 80 to 125 C, so
       the 80 C to 27 C tap ratio moves 1 to 3 % between corners.
     - serious
     - NMOS cascodes on M1 and M2 and a source follower on M1's gate; the
       pair's sources sit on ``src``. Both drains keep 6.3 UT or more at
       125 C at every corner. The hot ratio still moves +0.41 % (slow) and
       -0.29 % (fast) against typical.
     - ``benches/core.sp`` at tt, slow and fast (block run, not a
       sign-off row); the 0.3 % row on the ratio is not built yet
   * - DR2
     - Taps placed from UT ln K trip 12 to 24 C early untrimmed.
     - serious
     - Tap positions from the typical core run: hot s094, cold s125.
     - ``trip_untrimmed_cold``, ``trip_untrimmed_hot``; ``trim_code_margin``
   * - DR3
     - PMOS mirror mismatch at L = 10 um exceeds the budget.
     - serious
     - All mirrors at L = 20 um. The hot tap's sigma is 0.50 % of its mean
       over 30 samples on the extracted core at tt.
     - ``mirror_sigma`` (core configuration)
   * - DR4
     - A dead core reads as a valid low flag at -40 and 125 C.
     - serious
     - t_valid also needs both taps within 5 % of their trimmed values
       scaled by the typical law, and both comparator states; otherwise it
       is the run length.
     - ``startup``, ``function_corners``; fault
       ``startup_injector_removed``; ``tests/test_measure.py``
   * - DR5
     - The rising core current sweeps the window, so the flag pulses high at
       125 C during power-up and supply dips.
     - serious
     - ``flag = window AND supply_ok AND delayed``; the supply comparator
       watches an rhigh divider; the delay (4.3 to 7.7 us) restarts whenever
       window or supply_ok falls.
     - ``powerup_flag_low`` with a 1 us ramp, ``flag_low_slow_ramp``; the
       dips are not built yet
   * - DR6
     - A swapped pair of trim bits only renames the codes and passes every
       locked row.
     - serious
     - The trip bench prints the worst deviation of tap(code)/tap(8) from
       the one-unit steps.
     - ``code_law``; fault ``trim_bits_swapped``
   * - DR7
     - Per-corner biases treated as random put trimmed yield under 97 %.
     - serious
     - Biases held in the design (DR1, DR10, DR11) and offset sigma 0.41 mV.
     - the model is not built yet (``model_yield``)
   * - DR8
     - Unprogrammed trim pins widened the window to 13 to 111 C.
     - moderate
     - The hot code counts down, so 0000 on both buses narrows the window:
       5.3 to 10.6 C cold and 50.0 to 57.4 C hot over the corners.
     - ``trip_open_cold``, ``trip_open_hot`` (``trip_open`` bench)
   * - DR9
     - An open, late or off-nominal VREF reads as safe.
     - moderate
     - A 10 nA sink from nbias on vref (9.6 nA at tt); the trim target uses
       the chip's own VREF.
     - the open and late VREF power-up runs are not built yet
   * - DR10
     - The string mirror's overdrive grows 1.6 times by 90 C.
     - moderate
     - Mirrors at 5 um / 20 um. Not fixed: the hot tap at 90 C moves 2.4 to
       3.3 % from 1.02 to 1.32 V on the extracted core (core_headroom).
     - ``taps_over_supply`` (core configuration, open)
   * - DR11
     - Start-up leakage at the off-current limit adds 1.1 C at the hot trip.
     - moderate
     - The injector's source is ``ng`` (0.12 V or more) and its gate sits
       near 0 V, so it is driven below its source while the core runs.
     - ``startup_injection`` (core configuration): 0.0066 % or less on the
       extracted core at every corner

2. Second review
================

A second reading of the plan found three more cases. Nothing was simulated
for them before this table was written.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - Trimming at the supply that is then tested hides the drift of the trip
       points with supply.
     - serious
     - Every bench trims at 27 C and 1.2 V, then runs at the row's supply with
       the code kept. The trimmed budget has no supply term yet.
     - ``flag_trimmed_mismatch`` and ``trim_code_margin`` at 1.08 V;
       ``trip_trimmed`` at each corner's own supply
   * - R2.2
     - During a sag to 0.70 V at 95 C the delay could expire, so the flag
       pulses high on recovery.
     - serious
     - The delay starts from ``window AND supply_ok`` and either one falling
       resets it at once.
     - ``benches/ready.sp`` (pulse_ok); the whole-circuit dip to 0.70 V for
       50 us at 95 C is not built yet
   * - R2.3
     - A slowly rising VREF lies between the taps at -25 C for about 24 us,
       so the flag reads safe.
     - moderate
     - None yet; the port table must give the longest VREF rise that the
       delay covers.
     - the late VREF run at -25 C is not built yet

3. Review of the first cut and of revision 3
============================================

The first cut was reviewed by reading its netlists and benches and by block
and whole-circuit runs, and the changes of revision 3 were read against the
specification. The table below lists each case. The reworked comparator
and ready block are in the circuit (design failures, section 2.5). A
reworked core was designed and simulated against R3.1 and R3.6 but is not in
the circuit yet, for the reasons given in the design failures (section 1.5),
so its cases stay open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3.1
     - At 80 C and 1.08 V the cascode on M2 has under 4 UT, and the hot trip
       moves 3 to 4 C across the supply range.
     - serious
     - Not fixed in the landed core after three attempts. The reworked core
       holds both taps within 0.1 % from 1.08 to 1.32 V at every corner, but
       settles too slowly at power-up (design failures, section 1.5).
     - project rows ``trip_trimmed_supply`` and ``hysteresis_supply`` (met);
       ``taps_over_supply`` in the core configuration (open, 2.4 to 3.3 %)
   * - R3.2
     - A comparator without bias makes the XOR read safe.
     - serious
     - The comparator has a bias-good output, and the flag is the AND of the
       window, supply_ok, both bias-good signals and the delay.
     - ``flag_low_bias_off`` at -40 and 125 C
   * - R3.3
     - Trimmed trips are never checked away from each corner's own supply.
     - serious
     - Trip rows at 1.08 and 1.32 V at every corner, trimmed at 1.2 V.
     - ``trip_trimmed_supply``, ``hysteresis_supply``
   * - R3.4
     - Edges read in 1 C steps, and a DC sweep after gmin and source stepping
       read the cold rising edge 2.5 C high.
     - serious
     - Each branch is followed from a nodeset, and its edge is refined in
       0.1 C steps from the exact solution of its last coarse point, with no
       fallback inside a hysteresis band (design failures, section 4.3). At tt the cold
       rising edge moved from -4.5 C to -7.2 C.
       ``make trip-edge-check`` sweeps each trimmed edge again in 0.05 C
       steps and finds every edge within 0.025 C of the 0.1 C one (tt). The
       1 to 2 mV low tap_cold came from the transient operating point
       fallback (design failures, section 4.9).
     - ``trip_trimmed``, ``hysteresis``; ``make trip-edge-check``;
       ``tests/test_spice.py``, ``tests/test_trip.py``
   * - R3.5
     - One trip run in eight gives no value.
     - serious
     - Trip operating points come from solutions of a power-up transient,
       sweeps run with no fallback, and the trim readings are checked for
       settling instead of being taken blindly. A transient that aborts on
       its timestep is run again with 50 ns steps (design failures, section
       4.8). Stack nodes that only leakage drives are brought to their DC
       values by a transient at rest before the supply continuation, and
       before the outside branch where its first start fails (design
       failures, section 4.11); all 30 samples at slow and 1.08 V then gave
       values.
     - ``flag_trimmed_mismatch``, ``trim_code_margin``,
       ``trip_untrimmed_cold``, ``trip_untrimmed_hot``
   * - R3.6
     - A 0.24 V supply step moves the flag both ways next to the trips.
     - serious
     - The ready block latches its delay, so a step up cannot restart it,
       and the cascoded comparator holds its hysteresis over the supply.
       The PMOS cascodes' gate is biased by a weak sink from the start-up
       instead of a large hold to vss, so it follows a supply step (design
       failures, section 1.15). The flag holds at 0.9986 vdd or more at tt,
       fast and cross; at slow and 0 C it is not yet valid when the step
       bench reads it (R5.1).
     - ``supply_step_outside`` at -16 and 86 C, ``supply_step_inside`` at
       0 and 74 C
   * - R3.7
     - Slow ramps and power-up next to a trip raise the flag.
     - serious
     - A low-voltage lock-out that relies on no comparator holds the flag
       low until the supply and the core are up.
     - ``powerup_flag_low`` at -40, -25, -16, 86, 95 and 125 C;
       ``flag_low_slow_ramp`` and ``slow_ramp_end_state`` at -16, 86 and
       125 C
   * - R3.8
     - Start-up takes longer next to the hot trip.
     - serious
     - The comparator's loads were shortened for three times less node
       capacitance. The flag was valid within 7.5 to 19.6 us, latest at slow
       and 74 C (``signoff sim signoff/lastemp_guard.toml powerup``, each
       corner, before the last CI run). The taps still overshoot at
       power-up.
     - ``startup`` at -40, -16, 0, 27, 74, 86 and 125 C
   * - R3.9
     - Open trim pins float, VREF draws more than planned, the start-up
       pull-up comment is wrong, wire loads are missing and the ready bench
       uses an ideal bias.
     - moderate
     - Partly fixed. The ready bench drives nbias from the real core and
       loads vref with the real comparators, the top level carries estimated
       wire loads on nbias and vdiv, and the drawn core gives real wire loads
       on its own nets in ``signoff/lastemp_core.toml``. Trim pull-downs
       from nbias met their current but were taken out again, because two
       power-up transients then stopped on a comparator flip at vref (design
       failures, section 1.7).
     - ``trim_pulldowns`` and ``wire_loads`` are listed as open
   * - R3.10
     - supply_ok cannot see a VREF that rises with the supply.
     - serious
     - VREF is an input condition of the port table, not yet written.
     - ``vref_conditions`` is listed as not built
   * - R3.11
     - The lowest supply with the flag high is about 1.02 V.
     - serious
     - The supply monitor falls at 1.024 V at 3 sigma in the worst corner
       (ready block bench), with the lock-out below it.
     - ``supply_threshold`` (rising threshold at 3 sigma with VREF 1 % high,
       at most 1.08 V)
   * - R3.12
     - Power-up inside the cold hysteresis band reads outside.
     - serious
     - By design. The startup row runs at 0 C, outside the band.
     - ``startup`` at 0 C
   * - R3.13
     - The step criterion allowed a false alarm inside the window.
     - moderate
     - The step rows hold the flag above 0.9 vdd inside the window, and
       the core's cascode bias follows the step (see R3.6).
     - ``supply_step_inside`` at 0 and 74 C
   * - R3.14
     - The CI budget does not close at 80 s a trip run.
     - moderate
     - A trip run takes 33 to 36 s of CPU at tt and 45 to 54 s at slow and
       fast when run alone (design failures, section 4.7), but 68 s on
       average with eight runs sharing the machine, and the clean-clone
       ``.ci/run`` of 0c8d379 took 1915 s. The case stays open.
     - the wall time of ``.ci/run``, recorded in the README (Results)

4. Review of the fail-safe landing and of revision 4
=====================================================

The fail-safe landing was reviewed by reading its netlists and runs and by
whole-circuit runs outside the project's rows, and revision 4 of the plan was
then read against those findings by hand calculation. The revised core,
comparator and ready block answer them as follows. The figures come from
``signoff sim`` runs of the benches named, on the schematic unless the drawn
core is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4.1
     - M1's loop had 16 degrees of phase margin, and the taps overshot by
       18 % at power-up.
     - serious
     - M1 in 64u x 4u units of 8 um fingers (IC under 0.1), a kit
       capacitor of 2.2 pF from ``dr1`` to vss as the dominant pole, and a
       follower at about 1.6 times M1's transconductance. The loop bench
       gives 57.6 to 64.0 degrees at every corner at -40, 27 and 125 C. The
       power-up overshoot is not yet within 0.3 % (see R5.1).
     - ``stability``; ``core_powerup_overshoot`` and
       ``core_powerup_settle``, open
   * - R4.2
     - The mirrors ran at 0.35 V of overdrive when hot, and the ss-bcs
       crossing tripped at 94 C.
     - serious
     - Mirrors near an inversion coefficient of 1.5 (14u x 8u units), a
       cascoded mirror diode and M1's cascode biased from a copy of M2's
       drain. At cross, 1.02 V and 90 C the mirrors keep 104 mV of
       overdrive and 26 mV of saturation margin (``core_margins`` bench),
       and the trimmed trips lie within 2.35 C at every corner, cross
       included (trip bench, every corner, 1.08, 1.2 and 1.32 V).
     - ``trip_trimmed``, ``trip_trimmed_supply`` and the other locked rows
       at cross; ``taps_over_supply`` and ``hot_ratio`` on the drawn core
   * - R4.3
     - One uncascoded string mirror carried both tap sets.
     - serious
     - A hot string of 117 unit pairs and a cold string of 150, each fed by
       a cascoded mirror. On the drawn core the taps move 0.051 to 0.080 %
       from 1.02 to 1.32 V at every corner. At the ff-wcs crossing the hot
       tap moves 0.123 % (range crossings), which stays listed after an
       attempt with longer NMOS cascodes.
     - ``taps_over_supply`` (drawn core, every corner);
       ``function_corners`` at 95 and 125 C; ``crossings``, open
   * - R4.4
     - The whole circuit is not simulated with its drawn core.
     - serious
     - Not yet fixed. The drawn core follows the revised core with DRC and
       LVS clean, and its own rows run on the extracted netlist.
     - ``extracted_core_rows``, open
   * - R4.5
     - An open trim bus floated to 1111 and widened the window.
     - serious
     - Pull-downs of 1u x 12u on a bias leg of their own (``pdbias``). With
       every pin leaking 1 GOhm to vdd the pins stay at 2.8 mV or less and
       the taps within 0.0001 % of 0000 on the drawn core. The timestep
       stops came from the comparator's start-up node, which swung to -6 V
       in every power-up; a kit capacitor holds it inside the rails. Most
       of the rarer stops left came from the ready block's busy node, now
       given a minimum MIM, and the trim multiplexers' inner nodes, which
       float during the supply ramp, carry a minimum-length gate each.
       About one trip run in eight still runs a transient again after a
       stop (design failures, section 3.11).
     - ``open_bus_taps``, ``open_bus_pin``, ``pulldown_current`` (drawn
       core, every corner); ``timestep_stops`` lists the rare stops left
   * - R4.6
     - Hysteresis fell under 2 C in mismatch samples.
     - moderate
     - Cross-coupled loads of 3u x 8u at a ratio of 1.13. The smaller
       hysteresis is 2.4 to 3.7 C over 30 mismatch samples at 1.08 V at
       each of the four corners (trip bench).
     - ``hysteresis_mismatch``, 30 samples at every corner
   * - R4.7
     - The slow corner's bias nearly spent the trimmed budget.
     - moderate
     - R4.2. The trimmed error is 0.85 C at slow and 2.35 C at cross.
     - ``trip_trimmed``, ``trip_trimmed_stretch`` (met)
   * - R4.8
     - The ready delay left its range at the crossings.
     - moderate
     - See R5.4.
     - ``ready_delay_min``, ``ready_delay_max``
   * - R5.1
     - An overshooting hot tap latches hot_ok at 74 C.
     - serious
     - The start-up injects from ``pg`` into ``dr1``, and the PMOS
       cascodes' gate is biased by a weak sink on the start-up's sense node
       with a 22u x 22u hold. The taps overshoot by 0.10 % or less at tt, slow
       and cross at every temperature and at fast from 27 C up, and no run
       latches hot_ok. At fast they overshoot by 38.8 % (-40 C) to 14.4 %
       (0 C), and every corner settles in 5.6 to 16.6 us against 5 us, so
       the flag is valid at 25.9 us at slow and 0 C (power-up bench, every
       corner; design failures, section 1.16). The longest window pulse
       (5.75 us, tt, 86 C) stays under the shortest delay.
     - ``core_powerup_overshoot``, ``core_powerup_settle``, ``startup`` and
       ``startup_spare``, open; ``window_pulse``, ``powerup_flag_low``
   * - R5.2
     - A denser pair bends the tap law differently at each corner.
     - serious
     - M1 at an inversion coefficient under 0.1 (64u x 4u units). The hot
       ratio lies within 0.26 % of typical at every corner on the
       schematic and from 1.1736 to 1.1775 on the drawn core.
     - ``hot_ratio`` (drawn core, every corner)
   * - R5.3
     - The M2 column overflowed at gm/ID 12, and M4 followed the supply.
     - serious
     - Mirrors near gm/ID 17, and M4 cascoded through the mirror diode's
       own cascode, so every mirror device sees the same drain voltage.
     - ``taps_over_supply`` (drawn core, every corner)
   * - R5.4
     - An rhigh RC delay cannot hold a 2:1 window.
     - moderate
     - rppd and three MIM capacitors against a fixed fraction of the
       supply: 5.92 to 9.17 us over every corner, the ff-wcs crossing and
       -40 to 125 C (ready bench). A delay of two thirds of that let window
       pulses through (design failures, section 3.10).
     - ``ready_delay_min``, ``ready_delay_max``, ``ready_pulse_rejected``,
       ``window_pulse``
   * - R5.5
     - The mismatch row left out the worst corner.
     - serious
     - The lock runs the row at all four corners.
     - ``flag_trimmed_mismatch`` and ``hysteresis_mismatch`` at cross
