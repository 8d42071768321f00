Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification, the plan and the locked limits. They worked concrete cases by
hand from the SKY130 models and ran no simulation. Each finding below is kept
with its fix and the bench that shows the fix. A bench named under "covered
by" ran in CI from the first landing of the whole circuit, unless the row says
that it comes later.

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
