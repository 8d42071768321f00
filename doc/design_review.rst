Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification, the plan and the locked limits. They worked concrete cases by
hand from the SKY130 models and ran no simulation. Each finding below is kept
with its fix and the bench that shows the fix. A bench named under "covered
by" ran in CI from the first landing of the whole circuit, unless the row says
that it comes later.

Rows 15 to 19 came from a reading of the first whole circuit, netlist by
netlist, with runs at the three corners of the specification and at five
crossings. Rows 20 to 22 came from a review of the power-up hold as first
planned, a monitor that pulled trip_n low, made with three short power-up runs.
Rows 23 to 26 came from one more reviewer, who had only the specification, the
plan and the netlists, and simulated the power-up hold as first built, a
monitor in the driver without the capacitor on hold. Rows 27 to 31 came from a
reading of the signed-off guard, netlist by netlist, with runs at the three
corners of cases that the benches did not visit. Row 28 was fixed when the
pass switch was drawn, and its bench was added then. Rows 32 to 40 came from
one reviewer who read the plan of the VCONN path against the specification,
the netlists and the datasheet before any of it was built, working cases by
hand from the kit's pfet_g5v0d10v5 model card, with the R_on spread of row 40
run as single-device operating points. Rows 41 to 50 came from a review of the landed
VCONN path, read against the plan, its netlists, the surge and hold benches,
the pending list and the waves of the surge bench at ff_hot, with the
device ranges as the kit states them; rows 47 to 50 came from one more
reviewer of the fixed plan, who worked by hand from the kit's model cards.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 30 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The trip flag reached the timer inverted, so at rest the timer counted
       200 periods and released the latch before any surge. The hold bench,
       with release held low, could not show it.
     - serious
     - ls_down turns trip into trip_n_lv, low while tripped, and the timer's
       input is active low. With vdd5 off, trip is low and trip_n_lv reads
       idle.
     - cycle, which holds release low for 225 clock periods before the first
       surge; the timer's own bench comes later
   * - 2
     - The resistive term drifts with the set device's threshold and each
       diode adds about -2 mV/K, so the trimmed level reached about 9.6 V at
       ss_cold and 7.4 V at ff_hot.
     - serious
     - Long diodes (W/L 0.15) near their zero-temperature-coefficient current
       at 1 to 1.5 uA, a resistive share of at most 1.7 V, and a set device
       that also sets near its own zero-coefficient current.
     - trim at every corner
   * - 3
     - Equal ladder segments give steps that grow with the code, 0.16 to
       0.29 V, and the span fell to about 1.3 V at ff_hot.
     - serious
     - Taps spaced for equal steps in whole units of one drawn resistor.
     - codes at every corner
   * - 4
     - A large resistive share raises the pad current at 5.5 V, about 0.8 uA
       at 2 uA of trip current and 2 uA at 5 uA.
     - serious
     - Trip current of 1 to 1.5 uA with a resistive share of at most 1.7 V.
     - leak at every process corner at 85 C
   * - 5
     - A linear trim law of 0.21 V a step misplaced codes 0 and 7 by up to
       0.16 V, which with half a step breaks 8.25 to 8.75 V at 27 C.
     - serious
     - The interim law is the design equation with the drawn tap ratios,
       offset by the one untrimmed measurement.
     - trim with 30 mismatch samples at tt
   * - 6
     - A DC operating point has two solutions, armed and latched, so a bench
       could start latched.
     - moderate
     - Every bench starts with both supplies at 0 V and ramps them in 10 us.
     - startup, and the first microseconds of every bench
   * - 7
     - With vdd5 up and vlogic down, ls_up may settle with reset_hv high, so
       a 10 V surge holds the gate low only while the pad is above the trip
       level.
     - moderate
     - ls_up is skewed to power up with reset_hv low, and a gate capacitor
       holds reset_hv while its drivers are below threshold.
     - hold (vlogic at 0 V), startup (both supply orders)
   * - 8
     - With the trip at 9.3 V, a 10 V surge gives little overdrive at the
       sense node, whose RC was not budgeted, so the chain reached about
       1.4 us.
     - moderate
     - Sense lag, latch set and driver each budgeted, with the n-well
       junctions of the diodes in the netlist.
     - surge10 at every corner; the crossing run at ss_cold with capacitance
       high at code 7 comes later
   * - 9
     - No bench showed that the latch rearms after a release.
     - moderate
     - The cycle bench applies a second surge after the release and prints
       release_us only when it trips again.
     - cycle
   * - 10
     - Count 0 left the latch tripped for good, because this latch has no
       self-reset path.
     - minor
     - Count 0 means 256 periods.
     - the timer's own bench, which comes later
   * - 11
     - The error terms added to 0.85 V, and the model's 0.15 V agreement with
       0.12 V of quantization can exceed 0.25 V at 27 C.
     - minor
     - Budget restated at 0.65 V, and the model prints its error relative to
       code 4, held to 0.08 V at tt.
     - the model bench, which comes later
   * - 12
     - The pass gate needs about 9 pC at 5.5 V, not 5 pC, so a driver sized
       to the plan would be twice as slow.
     - minor
     - Gate charge budget of about 10 pC, and the second inverter sized for it.
     - surge10
   * - 13
     - While tripped the latch draws vdd5 over the tap and the pull-up, about
       25 uA at 2 uA of trip current.
     - minor
     - Pull-up of at least 0.6 Mohm and a trip current near 1 uA, with the
       tripped current printed.
     - hold (tripped_current_ua)
   * - 14
     - The plan counted about 60 ngspice runs for CI, not about 250.
     - minor
     - CPU estimate restated, inside the 30-minute aim.
     - CI wall time, printed by ``.ci/run``
   * - 15
     - With the pad held at 9.5 V while vdd5 ramps over 100 us, the pass
       gate follows vdd5 up to about 2 V and cc reaches 1.0 to 1.3 V,
       because the tap selector cannot pass sense to Mn0 below about 2 V.
     - serious
     - A supply monitor in the driver cuts the gate inverter's pull-up with
       a series pfet and holds the pass gate low with an nfet until vdd5
       passes its threshold.
     - startup, third case, with the row startup_pad_high at every corner
       in CI
   * - 16
     - At ss, -40 C, 4.5 V with passives low, a 0.2 us maximum step put a
       trim step at 0.292 V against 0.250 V when converged.
     - serious
     - Every trip ramp runs with a maximum step of 0.05 us. Halving it moves
       no trip level by more than 0.1 mV at tt and at that corner.
     - codes and trim at every corner in CI; the convergence run is recorded
       in the design failures and ran once outside CI
   * - 17
     - At the crossings of passives against transistors the trim rows sit
       at their limits.
     - moderate
     - The crossings were run once with converged benches and are kept in
       their own table.
     - the crossing table, run once outside CI
   * - 18
     - The diodes' n-well junctions used the deep n-well model, and a drawn
       well extracts as no device, so LVS of the drawn trigger path would
       fail.
     - minor
     - The kit's ps2nw diode with the drawn wells' area and perimeter, in the
       top's load section on four well ports of the trigger path.
     - LVS of the trigger path and leak, both in CI
   * - 19
     - The timer bench's sources sat at a fixed 1.8 V and its bridges
       switched at 0.9 V while vlogic runs from 1.62 to 1.98 V.
     - minor
     - Sources at vlogic, bridge thresholds at half of it.
     - cycle at every corner in CI
   * - 20
     - A hold on trip_n sets the latch at every power-up through Mp0 and
       Mpr, and the pass gate stays at 0 V.
     - serious
     - The hold acts on the gate inverter only, and trip_n is left alone.
     - startup (both orders), sine, surge7 and iq in CI
   * - 21
     - A divider onto one nfet set for 3.5 V at tt trips at 4.33 V at
       ss_cold and 2.67 V at ff_hot.
     - moderate
     - The detector is biased from a stack of three long nfet diodes, so its
       threshold tracks the nfet threshold as the latch's set point does. It
       lets go at 3.16 V at tt, 3.65 V at ss_cold and 2.68 V at ff_hot on
       the schematic.
     - the row startup_hold_threshold (2.2 to 4.1 V) at every corner in CI
   * - 22
     - A hold on trip_n reports a trip to the timer for about half of every
       power-up with vlogic up first.
     - minor
     - The hold leaves trip low, so trip_n_lv stays high.
     - the row startup_flag at every corner in CI
   * - 23
     - After vdd5 falls and returns within milliseconds, the monitor's stack
       keeps its charge and the detector starts half on. With the pad at
       9.5 V, cc reached 1.34 V at tt after 20 us off.
     - serious
     - A MIM capacitor of about 300 fF from hold to vdd5.
     - the row startup_power_cycle in CI; power cycles of 20 us and 2 ms at
       the three corners, run once in scratch decks
   * - 24
     - On a vdd5 ramp faster than about 12 us, hold lags vdd5 behind its
       weak load. With the pad at 9.5 V, a 1 us ramp gave cc of 1.19 V.
     - serious
     - The same capacitor.
     - the row startup_fast_ramp (1 us) in CI; ramps of 1 us to 1 ms run
       once in scratch decks
   * - 25
     - At 85 C with vdd5 parked below about 1.1 V the detector's leakage
       beats the load, and cc reached 0.476 V at sf, 0.26 V at ff_hot.
     - minor
     - None. It stays within 0.5 V. The same weakness, with the latch
       losing its state below about 1.1 V, lets cc reach 0.54 V on a slow
       power-down at ff_hot, which is listed as a miss.
     - the row startup_power_cycle, listed in ``signoff/pending``
   * - 26
     - The monitor has no hysteresis. With vdd5 parked at the threshold the
       hold nfet fought the gate pull-up, 81 to 135 uA.
     - minor
     - The hold nfet is now W 0.42 um, L 4 um, which limits that current to
       5 to 16 uA. Hysteresis was tried first and latched the monitor at
       power-up.
     - a scratch run with vdd5 ramped over 1 ms, run once
   * - 27
     - While the latch held a trip, Mp0 drove sense to vdd5, the tap selector
       passed it to the ladder, and tap0 rose to 3.4 V at tt and 3.8 V at
       ff_hot at code 0 with the pad back at 0 V. The diodes' drain
       junctions were forward biased for the whole hold, with 1.2 to 4.5 uA
       out of the pad at ff_hot and up to 16 uA from vdd5.
     - moderate
     - Mn0's gate has its own node, driven by Mp0 and joined to sense by an
       nfet gated by trip_n and one gated by reset_hv, so the held latch
       leaves the ladder alone.
     - the rows latched_supply_current and latched_pad_current (hold bench,
       pad back at 0 V, codes 0 and 7 and the production code) at every
       corner in CI, and the fault joined_set
   * - 28
     - A surge of the other polarity is clamped only by the pass switch's
       drain junction. A -10 V surge takes the pad to about -3.7 V and puts
       8.2 to 9.1 V across the switch's gate oxide.
     - serious, outside the specification's rows
     - Four n+ to p-well diodes of 25 um square clamp the pad at about
       -0.75 V, and a gate tracker, biased by a replica just under its
       threshold, takes the pass gate down to the pad through a 40 kohm gate
       resistor while the pad is below vss. The oxide stays within 5.5 V at
       every corner. cc still dips to -0.53 to -0.67 V for a few nanoseconds,
       against the project's -0.5 V, and that row is on the pending list.
     - the rows neg_surge_oxide, neg_surge_cc, neg_surge_no_trip and
       neg_surge_recovery (neg_surge bench, pass switch extracted) at every
       corner in CI, and the fault untracked_gate
   * - 29
     - The trimmed level drifted -3.7 mV/K on average, from 8.69 V at -40 C
       to 8.22 V at 85 C at tt, so temperature undid the 27 C trim.
     - margin
     - Three diodes of W 1 um, L 20 um at about 1.5 V of overdrive, where V_SG
       rises with temperature and cancels the fall of V_set and of the
       resistive term, and taps re-spaced for equal steps. A res_generic_po
       segment made the drift worse and was not kept.
     - the row trip_trimmed_temperature (8.25 to 8.75 V at -40 and 85 C) at
       every corner in CI; the crossings of process and passives, run once
       outside CI
   * - 30
     - The datasheet left unstated the trim pins' input levels, that the
       timer's clock must run whenever vdd5 is up, and the pad's negative
       limit.
     - minor
     - VIL and VIH of the trim pins against vdd5, the clock requirement and
       the pad's limit of -0.3 V are in the datasheet's operating
       conditions.
     - the datasheet; the trim pins' levels come from DC sweeps of the trim
       inverter at seven corners, run once outside CI
   * - 31
     - The ps2nw well junctions keep their corner multipliers at one, so the
       wells' capacitance and leakage do not follow the corner.
     - minor
     - Stated in the datasheet. The multipliers stay at the typical value.
     - the datasheet
   * - 32
     - Turn-on into 25 ohm and 1 uF tripped the over-current fault every
       time. A bare sink on Mv2's gate-drain capacitance slews the pad at 3
       to 5 V/us and draws amperes into 1 uF, and a limit that opens the
       switch within 1 us never lets VCONN come up.
     - serious
     - A Miller integrator (a 46 pF capacitor from gv to the pad against a
       sink of about 2 uA) slews the pad at 0.02 to 0.05 V/us, and the logic
       sets the fault only after the limit has held for 50 clock periods.
     - the vconn bench (vconn_turn_on, vconn_inrush, vconn_limit_free) and
       vconn_short (vconn_fault_time) at every corner in CI
   * - 33
     - A sense pfet that shares gv and mid with Mv2 saturates while Mv2 is in
       triode, so it reads amperes at any load. The limit is a feedback loop.
     - serious
     - The limit senses Mv1, whose both ends (vconn and mid) never reach the
       pad, against a replica of 64 of Mv1's own fingers in series on the
       same gate and source. The replica stays in triode with Mv1 at every
       gate voltage, and a common-gate pair holds the replica's end at mid's
       level within its mismatch (about 1.6 mV sigma, estimated) against
       Mv1's 120 to 220 mV at the limit. This takes the place of the plan's
       sense pfet with an equalising amplifier at the pad.
     - vconn_short (vconn_limit, vconn_short_peak, vconn_phase_margin) at
       every corner in CI
   * - 34
     - A common-gate reverse comparator puts the pad on a device's source,
       which sees up to 7.6 V of V_SG in a surge, and its source junction
       joins a 9 V pad to vconn.
     - serious
     - The comparator compares mid with vconn (a reverse current through Mv1
       lifts mid above vconn), so the pad reaches no device of the
       comparator or the limit, and no junction joins the pad to vconn.
     - vconn_surge (vconn_reverse_off, vconn_reverse_charge, vconn_oxide) at
       every corner in CI
   * - 35
     - A second cross-coupled ls_up keeps its state when vlogic falls first,
       so VCONN stays on through a detach. The guard's own ls_up keeps its
       state the same way.
     - serious
     - The enable is an nfet gated by on_lv against a pull-up, with no
       memory. The guard's case is stated in the datasheet's operating
       conditions.
     - the vconn bench (vconn_vlogic_loss) at every corner in CI; the
       datasheet
   * - 36
     - An active-low fault flag through the inverting ls_down reads "fault"
       whenever vconn is absent.
     - serious
     - limit is active high in the 5 V domain and limit_n_lv active low after
       ls_down, and the fault itself is held in the controller, whose output
       resets high.
     - the vconn_startup bench (vconn_startup_flags) over every power-up order,
       vconn at 0 V included, at every corner in CI
   * - 37
     - A 1 uA off-state budget for the VCONN cell with the guard's 0.432 uA
       overran the pad's 1 uA row.
     - minor
     - The cell's own pad current is at most 0.4 uA at 5.5 V and 85 C, with
       no bias drawn from the pad while off, and the guard's leak bench now
       carries both cells.
     - the vconn_leak bench (vconn_off_leak) and the leak bench, at 85 C at every
       corner in CI
   * - 38
     - A trip of the guard cleared a latched VCONN fault.
     - minor
     - The fault lives in the controller and is cleared only by vconn_en
       low.
     - the controller's self-checking bench (vconn_ctl_failures)
   * - 39
     - In a short to 9 V through 2 ohm, Mv2 saw 5.6 to 5.8 V from pad to
       gate for up to 1 us before the comparator opened.
     - minor
     - The comparator opens within 0.5 us. gv is not clamped to the pad, and
       the remaining overshoot at ff is listed in the pending list with the
       oxide row.
     - vconn_surge (vconn_oxide) at every corner in CI
   * - 40
     - The worst R_on lies at ss, 85 C and 4.5 V, outside the corner set.
     - minor
     - The drop row is measured with vconn at 4.5 V at every corner, the
       switch is 13,000 um each, and ss at 85 C and 4.5 V is a crossing.
     - the vconn bench (vconn_drop) at every corner in CI; the crossings
       table
   * - 41
     - The off switch turned on after a pad fall. With VCONN off and the
       guard holding a trip, the hold bench's 10.5 V pad falling in 2 us
       pulled gv 1.1 V under mid through the 46 pF Miller capacitor, and the
       switch carried 50 to 60 mA from vconn into the pad; a +10 V surge's
       tail carried 2.5 to 7.9 mA.
     - serious
     - A static hold of gv at mid while on_hv is low, a pfet from mid that
       conducts both ways, and no Miller capacitor.
     - vconn_surge (vconn_off_hold, the hold pulse and both surges with
       VCONN off) and the hold bench with both cells on the pad, at every
       corner in CI
   * - 42
     - The plan's oxide figure read a blocking drain as gate oxide, and no
       gv kept Mv2 both off and within 5.5 V of its drain in a -10 V surge.
     - serious
     - The kit's ratings: 5.5 V from gate to electrical source and to body,
       10.5 V from gate to drain, drain to source and drain or source to
       body, 5.0 V across a MIM, over every device of both cells.
     - vconn_surge (stress_gate, stress_drain, stress_mim) at every corner
       in CI
   * - 43
     - The gate driver's MIMs sat far outside 5.0 V (10.3 V on the mid
       capacitor), and the reverse comparator's bias chain reached 5.63 V.
     - serious
     - No MIM from mid or gv to the pad or vss. The gate driver keeps one
       MIM, the turn-off edge's, which a cascode and a clamp hold within
       about 3 V, and the bias chains of the limit and the comparator run
       unswitched from vdd5 to vss, so no node of them is lifted above its
       rail.
     - vconn_surge (stress_mim, stress_gate) at every corner in CI; the
       planted fault that ties the edge's MIM to the hold's gate
   * - 44
     - The limit's level had never run under mismatch.
     - minor
     - A regulation-only bench at tt with 30 fixed-seed samples.
     - vconn_limit (vconn_limit_mismatch) at tt in CI
   * - 45
     - CI outgrew the 30 minute aim, 2051 s on a clean clone.
     - minor
     - The trip ramps run slowly only around the model's expected level and
       stop at the trip, the codes bench runs as such ramps with the VCONN
       cell on each pad, and the off-state leakage has its own short bench
       at 85 C. The surge bench steps finely only over each edge, where a
       grid of breakpoints holds its step at 0.05 us (0.01 us for a
       negative surge), and at up to 0.5 us between the edges: its figures
       moved by at most 0.1 mV and 2 % of the off-hold current, and its
       runs took a third of the time. The VCONN power-up orders run as a
       bench of their own, vconn_startup, beside the guard's power-up cases
       rather than after them in one worker.
     - the CI wall time, printed by ``.ci/run``
   * - 46
     - The VCONN cell had no planted fault that one of its own rows
       catches, and joined_set caught nothing.
     - minor
     - A fault that ties the gate driver's turn-off MIM to the hold's gate,
       and joined_set aimed at the guard's own pad-pin current.
     - the faults of the whole-circuit configuration
   * - 47
     - Each switch drain is the emitter of a vertical pnp, so every nA that
       mid draws while the pad feeds it costs about 18 nA at the pad.
     - serious
     - Both drains' pnps in the parent from the kit's pnp_05v5, 163 emitters
       each, the drains' bottom junction left out of the switch, and the
       hold's sink from mid held to 12 to 20 nA.
     - vconn_leak (vconn_off_leak at vconn 0, 4.5 and 5.5 V, 85 C) at every
       corner in CI
   * - 48
     - Nothing released the hold, so VCONN would not turn on.
     - serious
     - A 0.5 uA mirror pulls the hold's gate back to mid while on, and
       on_hv shorts the hold's reference.
     - vconn (vconn_turn_on) at every corner in CI
   * - 49
     - Without vdd5 the hold has no bias, and R_gs alone cannot hold the
       switch as vconn ramps, nor open it when vdd5 collapses while on.
     - serious
     - An edge kick beside the hold: the mirror of 80 from mid answers a
       rising mid, and the turn-off edge's cascode keeps its gate on a
       charged node.
     - vconn_startup (vconn_startup, vconn ramps of 10 and 100 us) and vconn
       (vconn_vdd5_loss) at every corner in CI
   * - 50
     - Series capacitors do not make the gate driver's capacitors safe, and
       a capacitor from mid to vss follows the pad to 10.5 V.
     - serious
     - No capacitor from mid to vss. The soft start comes from a 3000 um2
       p+ plate in the pad's n-well, about 1.6 pF, into the sink's mirror,
       and the limit loop's compensation is a pfet capacitor from gv to mid,
       which holds no more than Mv1's own gate.
     - vconn_surge (stress rows) and vconn (vconn_turn_on, vconn_inrush) at
       every corner in CI; the drawn macro's guard rings come with the
       VCONN cell's layout
   * - 51
     - A pad held above the trip level through the release turned the
       switch back on: Mn0 alone, its feedback cut, could not hold trip_n low.
     - serious
     - A release pull-down switched in by reset_hv, and a snap; let-go 0.5 V
       under the trip level.
     - sustained at every corner in CI
