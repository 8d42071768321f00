AMACC datasheet
===============

AMACC is a latched over-voltage guard for the CC pin of a USB Type-C
power-delivery controller in SKY130. A wide nfet_g5v0d10v5 pass switch joins
the CC bond pad to the controller's CC node. When the pad rises through a
trimmed trip level of 8.5 V, a trigger path of a current-limiting resistor,
three diode-connected pfet_g5v0d10v5 devices and a tapped res_high_po ladder
sets a resistor-coupled cross-coupled latch, and a two-inverter gate driver
pulls the pass gate low within 1 us. The switch stays off through a 1.2/50 us
surge until a reset timer on sky130_fd_sc_hd releases the latch a programmed
number of 1 MHz clock periods after the trip. The latch rearms once the pad
is below the trip level again. A supply monitor in the driver holds the
switch off while vdd5 is too low for the latch to work.

The latch follows the resistor-coupled scheme of Ke and Ker, "On-Chip
Over-Voltage Protection Design Against Surge Events on the CC Pin of USB
Type-C Interface", IEEE Transactions on Electron Devices, 2020 (Section III-A),
with the Zener diode replaced by the pfet stack and the sense resistor by a
ladder whose tap is chosen by a 3-bit trim code.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - pad
     - inout
     - 0 to 10.5 V
     - CC bond pad
   * - cc
     - inout
     - 0 to 5.5 V
     - CC node of the controller, joined to pad through the pass switch
   * - trim0, trim1, trim2
     - in
     - vdd5
     - trim code, trim0 the least significant bit; static after production trim
   * - release_lv
     - in
     - vlogic
     - high releases the latch; from the reset timer
   * - trip_n_lv
     - out
     - vlogic
     - low while the latch holds a trip; to the reset timer
   * - vdd5
     - supply
     - 4.5 to 5.5 V
     - supply of the trigger path, latch, driver and level shifter up
   * - vlogic
     - supply
     - 1.62 to 1.98 V
     - logic supply of the level shifters
   * - vss
     - ground
     -
     - substrate and ground

The reset timer (``rtl/reset_timer.sv``) is a separate logic block:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 1 MHz clock
   * - rst_n
     - in
     - asynchronous reset, active low, holds released low
   * - trip_n
     - in
     - trip flag from trip_n_lv, asynchronous, through a two-stage synchronizer
   * - count[7:0]
     - in
     - release delay in clock periods, 0 meaning 256
   * - released
     - out
     - to release_lv; high from count periods after the synchronized trip until trip_n returns high

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Unit
   * - vdd5
     - 4.5
     - 5.5
     - V
   * - vlogic
     - 1.62
     - 1.98
     - V
   * - Temperature
     - -40
     - 85
     - C
   * - Pad voltage, steady
     - -0.3
     - 10.5
     - V
   * - Pad surge, 1.2/50 us open circuit
     - -10
     - 10
     - V
   * - Load on cc (Rd)
     - 5.1
     -
     - kohm
   * - Timer clock
     -
     - 1
     - MHz
   * - Trim pins, input low (VIL)
     -
     - 1.0
     - V
   * - Trim pins, input high (VIH)
     - vdd5 - 1.0
     -
     - V

The signed-off corners are tt (typical devices and passives, 5 V, 27 C,
vlogic 1.8 V), ss_cold (slow devices, high resistance and capacitance, 4.5 V,
-40 C, vlogic 1.62 V) and ff_hot (fast devices, low resistance and
capacitance, 5.5 V, 85 C, vlogic 1.98 V). Every bench drives the pad through
42 ohm with 2 pF of bond pad, ramps both supplies from 0 V in 10 us and loads
cc with 5.1 kohm. The drain rating of the 5 V devices is 10.5 V, so code 7
must trip below it at every corner.

The trim pins drive an inverter of 5 V devices and the gates of the tap
selector, both in the vdd5 domain. A pin between VIL and VIH turns on both
branches of its selector stage and shorts two taps, so the pins must be tied
to vdd5 or vss, for example by fuses or a register in the vdd5 domain. A
1.8 V logic high is not a valid high. The inverter's unity-gain points lie at
1.11 to 1.42 V and 2.05 to 2.54 V over tt, ss at -40 C and ff at 85 C at 4.5
and 5.5 V, and sf and fs at 27 C (DC sweeps of the trigger path alone, run
once outside CI on the circuit of commit bff7a9a).

The timer's clock must run whenever vdd5 is up. The timer holds release high
from the end of its count until trip_n_lv returns high, and a clock that
stops while release is high leaves the reset device off, so the latch no
longer holds and the guard works as a comparator.

Below vss the pad is clamped by four n+ to p-well diodes in the pass
switch, and a gate tracker takes the pass gate down toward the pad, so a
-10 V 1.2/50 us surge through 42 ohm keeps the switch's oxide within its
5.5 V rating at every corner (Negative surge, below). cc dips a little past
-0.5 V for a few nanoseconds on the surge's edge. The pad may stay at -0.3 V
indefinitely, and the clamp diodes start to carry current below about
-0.5 V.

The release shifter (amacc_ls_up) is cross-coupled, so it keeps its last
state while vlogic is down. If vlogic falls while the timer holds release
high, reset_hv stays high, and the guard still trips on an over-voltage but
does not hold the trip until vlogic returns. The pass switch then follows the
pad as a comparator would.

The n-well junctions of the three diodes are simulated with the kit's
ps2nw model at its typical area and perimeter multipliers at every corner,
so the wells' capacitance and leakage do not follow the process corner.

Sources of the figures
----------------------

Every figure below names its source and its run.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - What it simulates
   * - A
     - ``signoff run`` on ``signoff/amacc.toml`` and on the three block configurations, on the circuit and benches of commit b5aa684
     - the whole circuit at tt, ss_cold and ff_hot, with the trigger path, latch and driver extracted from their layout (capacitance only) and the pass switch and level shifters as schematics, 30 mismatch samples at tt where a row asks for them, and each drawn block alone
   * - N
     - ``signoff run`` on ``signoff/amacc.toml``, on the pass, level shifter and macro configurations, on the circuit and benches of commit 151d3b8, and ``signoff sim signoff/amacc.toml neg_surge --corner tt,ss_cold,ff_hot`` on the commit that carries this datasheet
     - the whole circuit at tt, ss_cold and ff_hot with all six leaves extracted from their layout (capacitance only), each drawn block alone, and the macro extracted whole
   * - S
     - ``make sweep`` on commit b5f63d6, whose circuit is that of run A
     - the trip-level model fitted from block simulations (trigger path and latch extracted) at -40, 0, 27, 50 and 85 C and 4.5, 5.0 and 5.5 V at each corner's process, and 30 mismatch samples of production trim at each corner
   * - P
     - ``make plots`` on the same commit as run S
     - the whole circuit as in run A, for the plots and the trimmed level at five temperatures
   * - O
     - ``signoff sim signoff/amacc.toml trim --at temp=-40,27,85`` on the circuit of commit 499dac7, before the three-diode trigger path and the latch's set node
     - the previous circuit, extracted as in run A, for the trimmed level before and after
   * - X
     - ``signoff sim`` of trim, codes, hold, startup, surge10 and leak on a scratch configuration with the crossings as corners, and of trim at 27 C at ss_cold and ff_hot, on the circuit of commit b5aa684
     - the crossings of process, passives, supply and temperature (``doc/crossings.rst``), and the 27 C level of the two extreme corners, extracted as in run A

Electrical characteristics
--------------------------

Unless stated otherwise each figure is measured at the corner's own supply and
temperature, after production trim, from run A (extracted trigger path, latch
and driver).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Limit
   * - Untrimmed trip level
     - code 4, 27 C, 5 V
     - 8.565
     - 8.669
     - 8.544
     - V
     -
   * - Untrimmed trip level, mismatch
     - code 4, 27 C, 5 V, one sigma of 30 samples
     - 19.3
     -
     -
     - mV
     -
   * - Production code
     - chosen at 27 C, 5 V
     - 4
     - 3
     - 4
     -
     -
   * - Trimmed trip level
     - 27 C, 5 V, 30 mismatch samples
     - 8.534 to 8.609
     -
     -
     - V
     - 8.25 to 8.75
   * - Trimmed trip level
     - corner's supply and temperature
     - 8.565
     - 8.372
     - 8.432
     - V
     - 7.5 to 9.5 (7.8 to 9.2 stretch)
   * - Trimmed trip level
     - -40 C / 85 C at the corner's supply
     - 8.471 / 8.477
     - 8.372 / 8.367
     - 8.418 / 8.432
     - V
     - 8.25 to 8.75 (project)
   * - Trimmed trip level, model
     - -40 to 85 C, 4.5 to 5.5 V (run S)
     - 8.449 to 8.574
     - 8.329 to 8.449
     - 8.428 to 8.554
     - V
     - 8.25 to 8.75 (project)
   * - Trip level span
     - code 0 to code 7
     - 1.590
     - 1.514
     - 1.635
     - V
     - at least 1.4
   * - Trim step
     - adjacent codes, smallest to largest
     - 0.215 to 0.237
     - 0.206 to 0.227
     - 0.221 to 0.244
     - V
     - 0.15 to 0.25
   * - Trip level at code 7
     - highest code
     - 9.241
     - 9.235
     - 9.124
     - V
     - below 10.5
   * - Surge response
     - 10 V surge, pad at the trip level to pass gate below 0.3 V (run N)
     - 0.348
     - 0.333
     - 0.341
     - us
     - at most 1
   * - Rd peak, 10 V surge
     - 5.1 kohm on cc (run N)
     - 4.246
     - 3.804
     - 4.708
     - V
     - at most 5
   * - Rd peak, 5 V sine
     - 5 V peak at the pad (run N)
     - 3.685
     - 3.120
     - 4.237
     - V
     - at most 5
   * - Follow error, 5 V sine
     - pad minus Rd while the pad is at most 2.5 V (run N)
     - 1.7
     - 2.2
     - 1.5
     - mV
     - at most 200
   * - Pass gate droop, 7 V surge
     - below vdd5 (run N)
     - 106.8
     - 97.4
     - 124.9
     - mV
     - at most 200
   * - Pass gate, held
     - no reset, highest in the 100 us after a trip (run N)
     - 40.9
     - 36.3
     - 45.4
     - mV
     - at most 300 mV
   * - Release time
     - timer at 200 periods of 1 MHz, trip to release
     - 201.53
     - 201.60
     - 201.56
     - us
     - 180 to 220
   * - Supply current, tripped
     - vdd5, latch holding a trip during a 10 V surge
     - 6.92
     - 5.79
     - 8.42
     - uA
     -
   * - Supply current, held
     - vdd5, pad back at 0 V, release low, codes 0 and 7 and the production code (run N)
     - 7.95
     - 6.73
     - 9.61
     - uA
     - at most 20 (project)
   * - Pad current, held
     - out of the trigger path into the pad at 0 V, same cases (run N)
     - 39
     - 32
     - 44
     - pA
     - at most 10 nA (project)
   * - Quiescent current
     - vdd5, armed, pad low (run N)
     - 4.81
     -
     -
     - uA
     - at most 20
   * - Pad current
     - 5.5 V pad, 85 C, Rd's current excluded (run N)
     - 0.382
     - 0.341
     - 0.433
     - uA
     - at most 1
   * - Power-up hold threshold
     - vdd5 at which the hold lets the pass gate go
     - 3.253
     - 3.716
     - 2.795
     - V
     - 2.2 to 4.1
   * - cc during power-up, pad at 9.5 V
     - vdd5 ramp of 100 us / 1 us
     - 2.7 / 3.4
     - 3.3 / 3.7
     - 3.0 / 3.9
     - mV
     - at most 500
   * - cc during a power cycle, pad at 9.5 V
     - vdd5 falls over 100 us, 20 us off, 10 us rise
     - 3.1
     - 3.6
     - 8.6
     - mV
     - at most 500

The limits marked project and those of the power-up rows and of the hold
threshold are the project's own, and the others are the specification's. The
quiescent current is held at tt alone, and the 30 mismatch samples of the
trimmed level at 27 C are run at tt. The model row gives the lowest and
highest trimmed level over the sweep's grid at the corner's process. The
surge response is slower than before (0.214 to 0.226 us in the previous
circuit). On the schematic the tt figure rose from 0.154 to 0.184 us with
the long diodes and the latch's joins, and the drawn routes of the larger
trigger path add the rest.

Negative surge
--------------

A -10 V 1.2/50 us open-circuit surge is applied through 42 ohm at the pad,
with the guard armed at code 4 and release low. The figures come from run N
(neg_surge bench, every leaf extracted).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Limit
   * - Pass oxide
     - largest voltage from the gate to either end of the channel
     - 4.901
     - 4.407
     - 5.383
     - V
     - at most 5.5 (project)
   * - cc, lowest
     - on the surge's edge, for a few ns
     - -0.612
     - -0.672
     - -0.533
     - V
     - at least -0.5 (project, not met)
   * - trip_n_lv, lowest
     - share of vlogic, no false trip
     - 1.000
     - 1.000
     - 1.000
     - 
     - at least 0.9 (project)
   * - Pass gate recovery
     - vdd5 minus the gate, 100 us after the wave is within 10 mV of zero
     - 0.113
     - 0.105
     - 0.131
     - V
     - at most 0.2 (project)

The clamp diodes hold the pad at -0.737 V at tt, -0.783 V at ss_cold and
-0.692 V at ff_hot (the bench's pad_min_v, same run). Before the clamp and
the tracker, the pad reached about -3.7 V, cc about -3.6 V, and the oxide
8.7 V at tt, 8.2 V at ss_cold and 9.1 V at ff_hot (design review row 28).
The gate rests about 0.1 V under vdd5, from the tracker's rest current of
about 2 uA across the gate resistor, which is also the 7 V surge's gate droop
in the electrical characteristics.

Trip level and trim
-------------------

The latch sets when its sense input, the selected tap of the ladder, reaches
V_set. The trip current I_t = V_set / R_tap(code) then flows through the
current limit, the three diodes and the whole ladder, so the trip level is

    V_trip(code) = V_set (R_lim + R_ladder) / R_tap(code) + 3 V_SG(I_t)

where R_tap(code) is the ladder below the selected tap and R_ladder = R_tap(0).
Code 4 is the untrimmed code, code 0 gives the lowest level and code 7 the
highest. The taps lie 190, 177, 166, 156, 147, 139, 132 and 125 units of one
5.8 um res_high_po_0p35 resistor above vss for codes 0 to 7.

The model (``amacc/model.py``) takes every term from block simulations at one
corner: V_set from the latch alone on a slow ramp through the tap's source
resistance, R_lim and R_tap(code) from the trigger path alone with its pad
held by a DC sweep, and V_SG(I) from its first diode, interpolated in ln I.
The trigger path and the latch enter from their extraction. The number of
diodes is the drawn three and is not fitted. The model bench compares the
model with the whole circuit's converged trip ramps at every code (run A).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - V_set
     - 1.229
     - 1.308
     - 1.138
     - V
   * - R_lim
     - 101.0
     - 108.4
     - 91.9
     - kohm
   * - R_ladder
     - 1279
     - 1373
     - 1164
     - kohm
   * - R_tap(4)
     - 989.9
     - 1062
     - 900.7
     - kohm
   * - I_t at code 4
     - 1.242
     - 1.232
     - 1.263
     - uA
   * - V_SG at that current
     - 2.296
     - 2.265
     - 2.296
     - V
   * - Largest model error over the codes (trip_error_v)
     - 39
     - 34
     - 49
     - mV
   * - Largest error relative to code 4 (step_error_v)
     - 1.6
     - 4.6
     - 4.9
     - mV

The model error limit is 0.15 V, and the project's goal for the error
relative to code 4 is 0.08 V at tt. The model reads 34 to 49 mV high at every
code, because the pad dips through its 42 ohm source as the pass gate
discharges, so the whole circuit's level is read slightly below the pad
voltage at which the latch set. The offset is common to every code and
cancels in trim.

.. figure:: figures/amacc_trip_codes.png

   Trip level at each trim code at the three corners, at each corner's own
   supply and temperature, from the codes testbench on the whole circuit
   (run P, extracted trigger path, latch and driver). Crosses give the model.

Production trim
~~~~~~~~~~~~~~~

Trim is done once per part, at 27 C and vdd5 = 5 V:

1. Program code 4 and ramp the pad slowly (10 mV/us in the benches) until
   the pass gate falls through vdd5/2. The pad voltage there is the untrimmed
   level.
2. Take the model's levels at the part's process corner, 27 C and 5 V, with
   its parameters from block simulations without mismatch.
3. Predict each code's level as the untrimmed level plus the model's change
   from code 4 to that code.
4. Program the code whose prediction lies nearest 8.5 V. The same code is
   kept at every temperature and supply.

``amacc/trim.py`` holds steps 3 and 4, and ``amacc/circuit.py`` runs the whole
procedure in every bench that trims. The codes are 4 at tt, 3 at ss_cold and
4 at ff_hot (run A). At the crossings of process and passives the model picks
code 0 at ss with passives low (untrimmed 9.598 V, trimmed 8.543 V) and
code 7 at ff with passives high (untrimmed 7.752 V, trimmed 8.350 V), both at
27 C and 5 V (run X), so the codes' reach is used at both ends.

Trimmed level over temperature and supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The three diodes run at about 1.5 V of overdrive, well above their
zero-temperature-coefficient current, so their V_SG rises with temperature by
about as much as V_set and the resistive term fall. The trimmed level then
peaks near 27 C and sags by about 0.09 V at each end of the range, the
curvature of V_set. Code 4 at tt drifts +1.39 mV/K from -40 to 27 C and
-1.50 mV/K from 27 to 85 C, against -2.75 and -4.90 mV/K in the previous
circuit of four diodes at 0.8 V of overdrive (runs A and O).

.. list-table:: Trimmed trip level in V on the whole circuit at the corner's supply, before (run O) and after (run A)
   :header-rows: 1

   * - Temperature (C)
     - tt, before
     - tt, after
     - ss_cold, before
     - ss_cold, after
     - ff_hot, before
     - ff_hot, after
   * - -40
     - 8.690
     - 8.471
     - 8.641
     - 8.372
     - 8.566
     - 8.418
   * - 27
     - 8.506
     - 8.565
     - 8.448
     - 8.454
     - 8.390
     - 8.520
   * - 85
     - 8.222
     - 8.477
     - 8.166
     - 8.367
     - 8.105
     - 8.432

Run A measures ss_cold and ff_hot at their own temperature and at -40 and
85 C, so their 27 C levels after the change come from run X. The project's
row holds the level within 8.25 to 8.75 V at -40 and 85 C at every corner.

Run S applies the model at each point of its grid, at the production code
that the corner's own untrimmed level gives, and adds the model's change from
code 4 at 27 C and 5 V to the measured untrimmed level.

.. list-table:: Trimmed trip level in V from the model (run S), at 4.5 / 5.0 / 5.5 V
   :header-rows: 1

   * - Temperature (C)
     - tt, code 4
     - ss_cold, code 3
     - ff_hot, code 4
   * - -40
     - 8.486 / 8.479 / 8.467
     - 8.372 / 8.367 / 8.356
     - 8.454 / 8.447 / 8.434
   * - 0
     - 8.563 / 8.555 / 8.540
     - 8.442 / 8.435 / 8.421
     - 8.540 / 8.532 / 8.515
   * - 27
     - 8.574 / 8.565 / 8.548
     - 8.449 / 8.441 / 8.426
     - 8.554 / 8.544 / 8.526
   * - 50
     - 8.556 / 8.546 / 8.527
     - 8.430 / 8.421 / 8.405
     - 8.538 / 8.527 / 8.507
   * - 85
     - 8.483 / 8.471 / 8.449
     - 8.359 / 8.349 / 8.329
     - 8.465 / 8.452 / 8.428

The level moves by at most 0.13 V from 27 C to either end of the range at
every process corner and by at most 26 mV over the supply range. In the
previous circuit the same table ran from 8.704 V at -40 C to 8.195 V at 85 C
at tt, and from 8.642 to 8.099 V over the three corners. Transistor-level trip
ramps of the trimmed part at -40, 0, 27, 50 and 85 C (run P) are plotted
beside the model below.

.. figure:: figures/amacc_trip_temperature.png

   Trimmed trip level against temperature at each corner's supply. Dots are
   the whole circuit (trim testbench, run P) and dashed lines the model
   (run S) at the production code.

The model's own levels lie 34 to 49 mV above the transistors, as at 27 C.
Anchored to the measured untrimmed level, as in the table above, the model
agrees with these transistor points within 8 mV at tt and ss_cold and 16 mV
at ff_hot.

At the crossings of process and passives the trimmed level stays within 8.25
to 8.75 V at -40 and 85 C except at ff, 85 C with passives high, where it is
8.173 V at 5.5 V and 8.200 V at 5 V (run X). There the diodes' overdrive, and
with it their rise with temperature, is lowest, and code 7 is the top of the
codes' reach. This miss is listed in ``signoff/pending``.

The trim yield of run S takes the 30 untrimmed mismatch samples recorded at
each corner (27 C, 5 V), trims each as in production, and judges its
trimmed level over the whole grid, assuming that mismatch shifts every code
and every point alike.

.. list-table::
   :header-rows: 1

   * - Corner
     - Untrimmed samples (V)
     - Within 8.25 to 8.75 V at 27 C, 5 V
     - Within 7.5 to 9.5 V over the grid
     - Within 7.8 to 9.2 V over the grid
   * - tt
     - 8.534 to 8.609
     - 30 of 30
     - 30 of 30
     - 30 of 30
   * - ss_cold
     - 8.639 to 8.712
     - 30 of 30
     - 30 of 30
     - 30 of 30
   * - ff_hot
     - 8.512 to 8.591
     - 30 of 30
     - 30 of 30
     - 30 of 30

Mismatch at 27 C spans about 75 mV, a third of one trim step, so the
process corner, not mismatch, sets the production code.

Typical waveforms
-----------------

.. figure:: figures/amacc_surge10.png

   A 10 V, 1.2/50 us surge at tt (run P). The right panel widens the first
   2 us, where the pass gate falls after the pad crosses the trip level and
   cc is cut off.

.. figure:: figures/amacc_cycle.png

   The whole circuit with its reset timer at tt (run P): a trip, the release
   200 clock periods later once the pad is below the trip level, and a second
   surge that trips again.



Reset timer
-----------

The timer synchronizes trip_n through two flip-flops, counts count[7:0]
periods of clk from the synchronized trip (0 counts 256), then raises
released until the synchronized trip_n returns high. rst_n clears it
asynchronously and holds released low, so the latch stays armed. In the
whole-circuit benches it runs in Icarus through ngspice's d_cosim, fed through
kit cells at transistor level.

Its own testbench (``rtl/tb/reset_timer_tb.sv``) compares released with a
reference model cycle by cycle, over directed cases (counts 0, 1, 2, 200 and
255, a trip shorter than a clock period, trip_n returning high before and
after the release, a reset in the middle of a count, no trip at all) and 300
cases from a fixed seed. A reset test (``rtl/tb/reset_timer_reset_tb.sv``)
starts every input unknown and counts unknown outputs after rst_n falls. Both
run on the RTL and on the routed netlist with the kit's cell models.

The kit's stock OpenROAD flow (``flow/``) places and routes the timer on
sky130_fd_sc_hd at a 1000 ns clock, repairing the slow (ss, 100 C, 1.60 V)
and fast (ff, -40 C, 1.95 V) corners together with a 5% derate. trip_n and
rst_n are asynchronous, bounded to 10 ns of wire and excluded from hold
checks. The slacks are OpenSTA's on the final design with one corner loaded at
a time.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Testbench cases, RTL and routed netlist
     - 634 (18564 checks)
     -
   * - Failed checks
     - 0
     - 0
   * - Unknown outputs after reset
     - 0
     - 0
   * - Setup slack, slow / fast
     - 9.371 / 9.721 ns
     - at least 0
   * - Hold slack, slow / fast
     - 0.617 / 0.165 ns
     - at least 0
   * - Detailed-route violations
     - 0
     - 0
   * - Cells, cell area
     - 95, 794.5 um2
     -
   * - Die
     - 60 um by 60 um
     -

Figures from run A. The setup slack is set by the 10 ns bound on the
asynchronous inputs, not by the clock period.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Source
   * - amacc_pass
     - 7290.2
     - drawn, signoff's area_um2 (run N)
   * - amacc_trigger
     - 3691.4
     - drawn, signoff's area_um2 (run N)
   * - amacc_latch
     - 1257.9
     - drawn, signoff's area_um2 (run N)
   * - amacc_driver
     - 794.8
     - drawn, signoff's area_um2 (run N)
   * - amacc_ls_up
     - 348.6
     - drawn, signoff's area_um2 (run N)
   * - amacc_ls_down
     - 47.7
     - drawn, signoff's area_um2 (run N)
   * - amacc
     - 23577.7
     - the macro, 185.09 um by 127.385 um, signoff's area_um2 (run N)
   * - reset_timer
     - 3600
     - routed die of the stock flow (run A)

The six leaves take 13430.6 um2. The macro adds the routes between them, the
supply rails and room for the wide pad and cc metal.

The macro's pins lie on its edges, on the metal of the LEF
(``build/layout/amacc.lef``, written with the GDS by ``make layout``).
Positions are in um from the macro's lower left corner.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Metal
     - Position
   * - pad
     - left
     - metal3, 10 um wide
     - y 100.65 to 110.65
   * - cc
     - right
     - metal3, 10 um wide
     - y 73.86 to 83.86
   * - trim0, trim1, trim2
     - bottom
     - metal3
     - x 8.455, 10.455 and 12.455, each 0.5 um wide
   * - trip_n_lv
     - bottom
     - metal3
     - x 136.58 to 137.18
   * - vlogic
     - bottom
     - metal3
     - x 139.01 to 139.61
   * - release_lv
     - bottom
     - metal3
     - x 142.21 to 142.81
   * - vdd5
     - right
     - metal4
     - y 52.76 to 55.76
   * - vss
     - left
     - metal2
     - y 23 to 27, on the rail along the left, bottom and top edges

.. figure:: figures/amacc.png

   Macro: the trigger path on the left, the pass switch with its clamp
   diodes at the top right, and the latch, driver and both level shifters
   in a band along the bottom.

.. figure:: figures/amacc_pass.png

   Pass switch: the four clamp diodes above the switch's 100 fingers, inside
   a p+ ring on vss and an n-well ring on vdd5, the tracker pair below the
   switch's left end, and at the lower left the bias chain, gate resistor
   and fall pfet under the MIM capacitor.

.. figure:: figures/amacc_trigger.png

   Trigger path: R_lim and the ladder as one array of equal units with
   dummies, the three upright diodes in their own wells beside the tap tree.

.. figure:: figures/amacc_latch.png

   Latch: R_b, Mpr and Mp0 in one well, Mn0 between dummies, and the two
   joins from sense to the set node.

.. figure:: figures/amacc_driver.png

   Driver: the monitor's load and diode stacks, the hold capacitor, the gate
   inverter and the ladder pull-down.
