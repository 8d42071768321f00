Crossings
=========

The three corners of the specification (tt, ss_cold and ff_hot) move
process, supply, temperature and passives together. The benches were run
once more, outside CI, at the crossings that the specification's ranges
allow, where passives go against transistors or the supply goes against
temperature. Every figure below comes from the whole circuit with the trigger
path, latch and driver extracted (capacitance only) and the pass switch and
level shifters as schematics, with every trip ramp at a maximum step of
0.05 us. The trim and most other benches ran on the circuit of commit
4f2e122. The driver then gained the capacitor on hold and a weaker hold nfet,
so startup, surge7 and the driver's own bench ran again on commit 827314d, and
the table gives those figures.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd5 (V)
     - Temperature (C)
     - Passives
     - vlogic (V)
   * - ss_cold_low
     - ss
     - 4.5
     - -40
     - low
     - 1.62
   * - ff_hot_low_supply
     - ff
     - 4.5
     - 85
     - low
     - 1.62
   * - ff_hot_high
     - ff
     - 5.5
     - 85
     - high
     - 1.98
   * - ss_27_high
     - ss
     - 5.0
     - 27
     - high
     - 1.8
   * - ss_27_low
     - ss
     - 5.0
     - 27
     - low
     - 1.8
   * - ff_27_high
     - ff
     - 5.0
     - 27
     - high
     - 1.8
   * - ff_27_low
     - ff
     - 5.0
     - 27
     - low
     - 1.8

The last four are the production trim at 27 C and 5 V, where the trimmed
level is held to 8.5 V plus or minus 0.25 V.

The runs used a scratch configuration that is not part of the project: a copy
of ``signoff/amacc.toml`` and of each block's configuration whose limits
include a corners file with the crossings above. The whole circuit was run by
``signoff sim CONFIG codes trim startup surge10 hold sine surge7 leak iq cycle
--corner CROSSINGS --samples 0``, and each block by ``signoff sim CONFIG BENCH
--corner CROSSINGS`` with its own bench (trigger, latch, driver).

Trim
----

.. list-table::
   :header-rows: 1

   * - Crossing
     - Untrimmed at 27 C, 5 V (V)
     - Code
     - Trimmed (V)
     - Span (V)
     - Smallest step (V)
     - Largest step (V)
     - Code 7 (V)
   * - ss_cold_low
     - 9.376
     - 0
     - 8.495
     - 1.717
     - 0.238
     - 0.249
     - 10.212
   * - ff_hot_low_supply
     - 8.410
     - 4
     - 8.143
     - 1.610
     - 0.224
     - 0.234
     - 8.833
   * - ff_hot_high
     - 7.800
     - 7
     - 8.043
     - 1.406
     - 0.196
     - 0.204
     - 8.043
   * - ss_27_high
     - 8.663
     - 3
     - 8.436
     - 1.589
     - 0.221
     - 0.230
     - 9.346
   * - ss_27_low
     - 9.376
     - 0
     - 8.350
     - 1.800
     - 0.250
     - **0.261**
     - 10.150
   * - ff_27_high
     - 7.800
     - 7
     - 8.405
     - 1.408
     - 0.196
     - 0.204
     - 8.405
   * - ff_27_low
     - 8.410
     - 4
     - 8.410
     - 1.583
     - 0.220
     - 0.229
     - 9.089

Every trimmed level lies within 8.25 to 8.75 V at the four production
crossings and within the 7.8 to 9.2 V stretch at the others. Code 7 stays
below the 10.5 V drain rating. The span meets its 1.4 V at every crossing,
with 6 mV to spare at ff with passives high.

One row is missed. At ss, 27 C, 5 V with passives low the largest trim step
is 0.261 V, against the 0.25 V of trim_step_max. The step is the sum of the
resistive term, which scales with the latch's set voltage, and the diodes'
term, which grows with the square root of the trip current. Both are highest
there: low sheet resistance raises the trip current through the lower tap
resistance, and low R_b raises the set voltage that Mn0 needs. The step at
ff with passives high is 0.196 V, so the average step varies by a factor of
1.28 over the crossings, while 0.25 V of largest step and 1.4 V of span allow
about 1.23. Mending it needs a smaller diode share in the step or a set
voltage that does not follow R_b, and either moves the drift and the pad
current that the trigger path was sized for. It is listed in
``signoff/pending`` with its figure. At that crossing the interim trim law,
whose parameters are typical, also picks code 0 (8.350 V) where code 1 would
give about 8.61 V.

Other benches
-------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst over the crossings
     - Where
   * - sine rd_peak_v
     - at most 5 V
     - 4.234 V
     - ff_hot_high
   * - sine follow_error_v
     - at most 0.2 V
     - 2.5 mV
     - ff_hot_low_supply
   * - surge7 gate_droop_v
     - at most 0.2 V
     - 0.12 mV
     - ff_hot_high
   * - surge10 trip_delay_us
     - at most 1 us
     - 0.260 us
     - ff_hot_high
   * - surge10 rd_peak_v
     - at most 5 V
     - 4.343 V
     - ff_hot_high
   * - hold gate_max_v
     - at most 0.3 V
     - 8.9 uV
     - ff_hot_low_supply
   * - cycle release_us
     - 180 to 220 us
     - 201.76 to 201.84 us
     - every crossing
   * - iq vdd5_current_ua
     - at most 20 uA
     - 1.37 uA
     - ff_hot_high
   * - leak pad_current_ua, at 85 C
     - at most 1 uA
     - 0.408 uA
     - ff_hot_low_supply
   * - startup gate_droop_v
     - at most 0.2 V
     - 1.5 uV
     - ff_hot_high
   * - startup cc_max_v, pad at 9.5 V, 100 us ramp
     - at most 0.5 V
     - 2.3 mV
     - ss_cold_low
   * - startup cc_fast_max_v, pad at 9.5 V, 1 us ramp
     - at most 0.5 V
     - 3.0 mV
     - ff_hot_low_supply
   * - startup cc_cycle_max_v, pad at 9.5 V, power cycle
     - at most 0.5 V
     - **0.540 V** (0.450 V at ff_hot_high, at most 2.7 mV elsewhere)
     - ff_hot_low_supply
   * - startup hold_release_v
     - 2.2 to 4.1 V
     - 2.762 to 3.709 V
     - ff_hot_low_supply, ss_cold_low
   * - startup flag_min_ratio
     - at least 0.9
     - 0.99998
     - ss_cold_low
   * - trigger pad_current_ua, at 85 C
     - at most 0.5 uA
     - 0.415 uA
     - ff_hot_low_supply
   * - latch tripped_current_ua
     - at most 20 uA
     - 13.1 uA
     - ss_27_low
   * - driver fall_us
     - at most 0.2 us
     - 1.3 ns
     - ff_hot_low_supply

The latch sets at a sense voltage of 1.07 V (ff_hot_high) to 1.37 V
(ss_cold_low) in its own testbench, and releases at every crossing. The power
cycle misses at ff, 85 C, as it does at ff_hot, because the latch lets go
below about 1.1 V on the falling supply before the power-up hold returns. It
is the listed miss of the row startup_power_cycle.

Mismatch of the power-up state
------------------------------

The level shifter powers up by a skew and the power-up hold by a threshold,
so startup and hold were run with 30 fixed-seed mismatch samples at ss_cold
and at ff_hot, on commit 827314d, through a scratch configuration whose limits
give those rows ``samples = 30`` at the two corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold, 30 samples
     - ff_hot, 30 samples
   * - startup gate_droop_v
     - at most 0.2 V
     - 23 to 32 nV
     - 1.43 to 1.71 uV
   * - startup cc_max_v
     - at most 0.5 V
     - 1.6 to 2.2 mV
     - 1.9 to 2.2 mV
   * - startup cc_fast_max_v
     - at most 0.5 V
     - 2.5 to 2.8 mV
     - 2.8 to 3.1 mV
   * - startup cc_cycle_max_v
     - at most 0.5 V
     - 2.1 to 2.5 mV
     - **0.517 to 0.548 V**
   * - startup hold_release_v
     - 2.2 to 4.1 V
     - 3.697 to 3.751 V (sigma 10.6 mV)
     - 2.774 to 2.832 V (sigma 11.5 mV)
   * - startup flag_min_ratio
     - at least 0.9
     - 0.99998
     - 0.99998
   * - hold gate_max_v
     - at most 0.3 V
     - 2.6 to 3.0 uV
     - 6.4 to 8.6 uV
   * - hold tripped_current_ua
     - printed
     - 8.40 to 8.44 uA
     - 12.92 to 13.24 uA

Every sample powers up with reset_hv low, so the latch holds in every sample
of the hold bench. The worst sample of the hold threshold, 3.751 V at
ss_cold, stays 0.35 V under the 4.1 V ceiling. The power cycle misses in every
sample at ff_hot, as it does without mismatch.

After the ladder pull-down and the model's trim
-----------------------------------------------

The driver then gained the pull-down from the pass gate to vss driven by the
ladder's second tap (see the design failures), and production trim moved from
the interim law to the trip-level model. The startup, surge7, hold and trim
benches ran once more at the seven crossings above on commit 30e4145, with
the trigger path, latch and driver extracted, and startup with 30 mismatch
samples at ss_cold and ff_hot.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Crossings, worst
     - Mismatch, worst of 60 samples
   * - startup cc_cycle_max_v, pad at 9.5 V, power cycle
     - at most 0.5 V
     - 5.9 mV (ff_hot_low_supply)
     - 7.6 mV (ff_hot)
   * - startup cc_max_v and cc_fast_max_v
     - at most 0.5 V
     - 2.8 mV
     - 3.0 mV
   * - startup hold_release_v
     - 2.2 to 4.1 V
     - 2.762 to 3.709 V
     - 2.780 to 3.735 V
   * - surge7 gate_droop_v
     - at most 0.2 V
     - 14.0 mV (ff_hot_high)
     -
   * - hold gate_max_v
     - at most 0.3 V
     - 7.8 uV
     -

The power cycle is now met at every crossing and in every sample. The
pull-down raises the surge7 droop from microvolts to at most 14 mV, at
ff_hot_high, well inside its 0.2 V. With the model the production
codes change at two crossings. At ss, 27 C, 5 V with passives low the code is
now 1 and the trimmed level 8.613 V (code 0 and 8.350 V before). At
ss_cold_low the code is also 1, and the level at -40 C and 4.5 V is 8.744 V.
The trimmed levels at the four production crossings are 8.405 to 8.613 V.
The largest trim step at ss, 27 C, 5 V with passives low was not run again,
because neither change touches the ladder or the latch, and stays listed.

After the three-diode trigger path and the latch's set node
-----------------------------------------------------------

The trigger path then moved to three diodes of L 20 um at about 1.5 V of
overdrive with new taps, and the latch gained its set node and the two joins.
Trim (at the crossing's own temperature and at -40 and 85 C), codes, hold,
startup, surge10 and leak ran once more at the seven crossings on the circuit
of commit b5aa684, with the trigger path, latch and driver extracted and no
mismatch (run X of the datasheet). sine, surge7, cycle, iq and the block
testbenches were not run again at the crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Untrimmed at 27 C, 5 V (V)
     - Code
     - Trimmed at the crossing (V)
     - Trimmed at -40 / 85 C (V)
     - Span (V)
     - Steps (V)
     - Code 7 (V)
   * - ss_cold_low
     - 9.598
     - 0
     - 8.396
     - 8.396 / 8.531
     - 1.724
     - 0.235 to 0.259
     - 10.120
   * - ff_hot_low_supply
     - 8.544
     - 4
     - 8.478
     - 8.454 / 8.478
     - 1.648
     - 0.223 to 0.245
     - 9.177
   * - ff_hot_high
     - 7.752
     - 7
     - 8.173
     - 8.313 / **8.173**
     - 1.426
     - 0.193 to 0.212
     - 8.173
   * - ss_27_high
     - 8.669
     - 3
     - 8.440
     - 8.360 / 8.353
     - 1.598
     - 0.217 to 0.238
     - 9.349
   * - ss_27_low
     - 9.598
     - 0
     - 8.543
     - 8.384 / 8.516
     - 1.839
     - 0.250 to **0.275**
     - 10.383
   * - ff_27_high
     - 7.752
     - 7
     - 8.350
     - 8.333 / 8.200
     - 1.409
     - 0.191 to 0.209
     - 8.350
   * - ff_27_low
     - 8.544
     - 4
     - 8.544
     - 8.438 / 8.460
     - 1.605
     - 0.217 to 0.239
     - 9.226

The untrimmed level now spreads from 7.752 to 9.598 V over the crossings
(7.800 to 9.376 V before), because the diode term, which follows the trip
current, carries more of the level, and the trip current follows the sheet
resistance. The production codes use the whole reach, 0 at ss with passives
low and 7 at ff with passives high. Code 7 stays below the 10.5 V drain
rating.

Three figures miss, and each is listed in ``signoff/pending``:

- The largest step at ss, 27 C, 5 V with passives low is 0.275 V, against
  the 0.25 V of trim_step_max (0.261 V before). The diodes' term of a step,
  three times dV_SG / d ln I, grows with their overdrive, which is highest
  with slow devices and low resistance. The span at ff with passives high,
  1.409 V, leaves no spacing that brings this step under 0.25 V.
- At ff, 85 C, 5.5 V with passives high the trimmed level is 8.173 V, and at
  ff, 85 C, 5 V with passives high 8.200 V, against the project's 8.25 V
  (8.043 V at 85 C before). Fast devices with high resistance give the
  lowest overdrive and so the least rise with temperature, and code 7 cannot
  go higher.
- At ss, 27 C, 5 V with passives low the startup bench's power cycle read
  cc at 3.66 V. That bench then ran at code 4, whose trip level there is
  9.598 V, above the bench's 9.5 V pad, so the switch rightly passed the pad
  once vdd5 returned. The bench now runs its pad-high cases at the corner's
  production code, and the crossing holds (below).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst over the crossings
     - Where
   * - surge10 trip_delay_us
     - at most 1 us
     - 0.337 us
     - ff_hot_high
   * - surge10 rd_peak_v
     - at most 5 V
     - 4.316 V
     - ff_hot_high
   * - hold gate_max_v
     - at most 0.3 V
     - 4.6 uV
     - ss_cold_low
   * - hold latched_supply_ua
     - at most 20 uA
     - 7.98 uA
     - ss_27_low
   * - hold latched_pad_ua
     - at most 10 nA
     - 28 pA
     - ff_hot_low_supply
   * - leak pad_current_ua, at 85 C
     - at most 1 uA
     - 0.434 uA
     - ff_hot_low_supply
   * - startup cc_max_v and cc_fast_max_v
     - at most 0.5 V
     - 3.9 mV
     - ff_hot_low_supply
   * - startup cc_cycle_max_v, power cycle
     - at most 0.5 V
     - **3.66 V** (at most 9.6 mV elsewhere)
     - ss_27_low
   * - startup hold_release_v
     - 2.2 to 4.1 V
     - 2.762 to 3.709 V
     - ff_hot_low_supply, ss_cold_low

Startup at the production code
------------------------------

The startup bench now runs its pad-high cases at the code that production
trim gives at the corner, as a shipped part carries, and places the idle
VCONN cell on every pad. It was run once more at the two crossings where the
untrimmed level lies highest, with ``signoff sim`` on a scratch configuration
(as above) on the circuit of commit 262659d, the guard's leaves extracted
and the VCONN cell as a schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_27_low
     - ss_cold_low
   * - untrimmed level, production code
     -
     - 9.629 V, code 0
     - 9.629 V, code 0
   * - startup cc_max_v / cc_fast_max_v
     - at most 0.5 V
     - 0.40 / 0.51 mV
     - 0.38 / 0.49 mV
   * - startup cc_cycle_max_v, power cycle
     - at most 0.5 V
     - 0.45 mV
     - 0.48 mV
   * - startup hold_release_v
     - 2.2 to 4.1 V
     - 3.359 V
     - 3.718 V
   * - startup vconn_max_ma, every power-up order
     - at most 0.01 mA
     - 0.0066 mA
     - 0.0058 mA
   * - startup vconn_flag_min_ratio, every order and vconn at 0 V
     - at least 0.9
     - 0.990
     - 0.990

A run before the enable had its off hold read limit_n_lv low for about
1.5 us at ss_27_low while vdd5 rose through 1 V with vconn already up
(doc/failures.rst).

VCONN path
----------

The vconn bench was run at ss, 85 C, 4.5 V with passives high
(ss_hot_low_supply), where the switch's resistance is highest, and at ff,
-40 C, 5.5 V with passives low (ff_cold_high_supply), where the slew and
inrush are highest, with ``signoff sim`` on the scratch configuration on the
circuit of commit 52ab746, with the hold, edge kick and pad-sense soft start
in the gate driver and the limit loop's capacitor on gv, the VCONN cell as a
schematic. The off-state pad current comes from its own bench, vconn_leak, at
85 C at both, with vconn at 0 V, 4.5 V and 5.5 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot_low_supply
     - ff_cold_high_supply
   * - vconn drop_v, 200 mA at 4.5 V
     - at most 0.25 V
     - 0.206 V
     - 0.133 V
   * - vconn on_time_us
     - at most 300 us
     - 274.7 us
     - 113.0 us
   * - vconn inrush_peak_a
     - at most 0.3 A
     - 0.172 A
     - 0.229 A
   * - vconn limit_free_ratio
     - at least 0.9
     - 1.000
     - 1.000
   * - vconn on_supply_ua
     - at most 50 uA
     - 16.01 uA
     - 23.61 uA
   * - vconn_leak off_pad_ua, at 85 C
     - at most 0.4 uA
     - 0.032 uA
     - 0.061 uA
   * - vconn vlogic_loss_ma
     - at most 0.01 mA
     - 0.0008 mA
     - 0.0009 mA
   * - vconn vdd5_loss_ma
     - at most 0.01 mA
     - 0.0007 mA
     - 0.0008 mA

The short bench was run at the same two crossings on the same circuit,
although the specification asks the crossings only of the vconn bench,
because the limit's peak is highest with fast devices at the cold supply.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot_low_supply
     - ff_cold_high_supply
   * - vconn_short limit_a, 10 to 40 us after the short
     - 0.3 to 0.6 A
     - 0.425 to 0.426 A
     - 0.510 A
   * - vconn_short peak_a, within 2 us
     - at most 2.0 A
     - 0.981 A
     - 1.933 A
   * - vconn_short phase_margin_deg, short and 5 ohm with 1 uF
     - at least 45
     - 50.1 and 57.1
     - 65.3 and 68.0
   * - vconn_short crossover, short and 5 ohm with 1 uF
     -
     - 165 and 143 kHz
     - 339 and 299 kHz
   * - vconn_short fault_us
     - 45 to 60 us
     - 56.89 us
     - 53.67 us
   * - vconn_short retry_ma
     - at most 1 mA
     - 0.0007 mA
     - 0.0007 mA

On the circuit of commit 262659d, before the gate driver had its hold and the
limit loop its capacitor on gv, the short's peak at ff_cold_high_supply was
2.008 A, 8 mA over its limit. The loop's pull-up now takes its gain of 40 in
two mirrors and carries the capacitor's charge, and the peak is 1.933 A.
