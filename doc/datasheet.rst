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
number of 1 MHz clock periods after the trip. While the release lasts, a pad
that is still above the trip level keeps the switch off, and the guard lets
go and rearms once the pad falls below its let-go level, about 0.5 V under
the trip level. A supply monitor in the driver holds the switch off while
vdd5 is too low for the latch to work.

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
longer holds a trip once the pad has fallen. The guard then works as a
comparator with hysteresis: the switch turns off when the pad rises past
8.96 V at tt, 8.59 V at ss_cold and 9.18 V at ff_hot, and on again when it
falls below 7.90, 7.75 and 7.87 V (release_held bench, run H).

Below vss the pad is clamped by four n+ to p-well diodes in the pass
switch, and a gate tracker takes the pass gate down toward the pad, so a
-10 V 1.2/50 us surge through 42 ohm keeps the switch's oxide within its
5.5 V rating at every corner (Negative surge, below). cc dips a little past
-0.5 V for a few nanoseconds on the surge's edge. The pad may stay at -0.3 V
indefinitely, and the clamp diodes start to carry current below about
-0.5 V.

The release shifter (amacc_ls_up) is cross-coupled, so it keeps its last
state while vlogic is down. If vlogic falls while the timer holds release
high, reset_hv stays high, and until vlogic returns the guard works as the
same comparator with hysteresis as with a stopped clock.

The n-well junctions of the three diodes are simulated with the kit's
ps2nw model at its typical area and perimeter multipliers at every corner,
so the wells' capacitance and leakage do not follow the process corner.

Absolute maximum ratings
------------------------

Beyond these figures a device of either cell leaves the kit's rating. Within
them and outside the operating conditions the part is not specified to work,
only not to be harmed. The pad's figures hold with the VCONN cell on the pad,
switched on or off, and every device of both cells is read against the kit's
ratings in the stress rows below (run Z, the vconn_surge bench: the 9 V
reverse drive, the +10 V and -10 V surges with VCONN on and off, and the hold
bench's 10.5 V pulse).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Unit
     - Note
   * - Pad voltage, steady
     - -0.3
     - 10.5
     - V
     - 10.5 V is the 5 V devices' drain rating, on which the pass switch rests with its gate at 0 V
   * - Pad surge, 1.2/50 us open circuit through 42 ohm
     - -10
     - 10
     - V
     - both polarities, VCONN on and off
   * - vdd5
     - 0
     - 5.5
     - V
     - the gate rating itself: gates at vdd5 have no headroom above 5.5 V (stress_gate, below)
   * - vconn
     - 0
     - 5.5
     - V
     - Mv1's gate rests at mid, so vconn reaches its gate only through the switch's drop
   * - vlogic
     - 0
     - 1.98
     - V
     - the 1.8 V devices' rating
   * - Temperature
     - -40
     - 85
     - C
     - the simulated range; no figure is given beyond it

.. list-table:: Device ratings and the largest stress on any device of both cells (run Z, the drain row from run R)
   :header-rows: 1

   * - Rating
     - Max
     - tt
     - ss_cold
     - ff_hot
     - Worst device and case
   * - 5 V MOSFET, gate to electrical source or to body (stress_gate)
     - 5.5 V
     - 5.041
     - 4.543
     - 5.538 (not met)
     - the trigger's tap switch x28 in the hold bench's pulse, whose gate is at vdd5 while a tap dips below vss; the VCONN cell's worst 5.505 V at ff_hot, the limit flag's inverter nfet with its gate at vdd5, in the 9 V drive
   * - 5 V MOSFET, gate to drain, drain to source, drain or source to body (stress_drain)
     - 10.5 V
     - 10.505 (not met)
     - 10.505 (not met)
     - 10.499
     - the pass switch from drain to source as the hold bench's pulse reaches 10.5 V at the pad; the VCONN cell's worst 10.33 V at ff_hot, the gate driver's sink cascode from gv to its source in that pulse
   * - MIM capacitor, across it (stress_mim)
     - 5.0 V
     - 4.678
     - 4.832
     - 4.581
     - the limit's sense capacitor, at ss_cold in the 9 V drive and at tt and ff_hot in the hold bench's pulse
   * - 1.8 V MOSFET, between any two terminals (stress_thin)
     - 1.98 V
     - 1.80
     - 1.62
     - 1.98
     - the release shifter's 1.8 V devices at vlogic, whose own value is the worst

At ff_hot vdd5 sits at 5.5 V, the gate rating itself, so every nfet whose
gate rests at vdd5 reads a few mV over it once its source dips below vss or
its gate is coupled above vdd5; the pass gate reads 5.508 V on a +10 V
surge's front with VCONN off. The hold bench's pulse holds the pad at
10.5 V, the drain rating itself, and the pass switch reads 4 mV over it at tt
and ss_cold as cc dips below vss. Both rows stay open in ``signoff/pending``
with their recorded attempts (``doc/failures.rst``). The MIM capacitors of
both cells stay within 5.0 V at every corner.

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
     - ``signoff run`` on ``signoff/amacc.toml``, on the pass, level shifter and macro configurations, on the circuit and benches of commit 151d3b8, and ``signoff sim signoff/amacc.toml neg_surge --corner tt,ss_cold,ff_hot`` on commit 87c66b7
     - the whole circuit at tt, ss_cold and ff_hot with all six leaves extracted from their layout (capacitance only), each drawn block alone, and the macro extracted whole
   * - V
     - ``signoff run`` on ``signoff/amacc.toml`` on the circuit and benches of commit f77e396
     - the whole circuit at tt, ss_cold and ff_hot with the guard's six leaves extracted and the VCONN cell, off, on every guard bench's pad but the codes bench's, the VCONN cell's leaves as schematics, the controller co-simulated where a bench needs it, and the logic routed as amacc_logic
   * - W
     - ``signoff sim signoff/amacc.toml vconn_surge`` and ``startup`` at tt, ss_cold and ff_hot, on the circuit and benches of commit f04d7c5
     - as run V, after the VCONN-off surges moved to the guard's own wiring of the idle cell and the VCONN power-up ramps to 100 us
   * - Y
     - ``.ci/run`` on a clean clone of commit 2170f23, which runs ``signoff run`` on ``signoff/amacc.toml`` and on every block configuration
     - as run V, with the VCONN gate driver's hold, release, edge kick and pad-sense soft start, the limit loop's capacitor on gv, the switch drains' pnps, the VCONN cell on every guard bench's pad, the codes bench's windowed ramps included, and the stress of every device of both cells; the driver and pass leaves as redrawn there
   * - Z
     - ``signoff sim signoff/amacc.toml vconn_surge`` at tt and at ss_cold and ff_hot, on the circuit and benches of the commit that carries this datasheet
     - as run Y, after the surge bench's steps were held fine only over each pad edge; the stress, off-hold and reverse rows
   * - S
     - ``make sweep`` on commit b5f63d6, whose circuit is that of run A
     - the trip-level model fitted from block simulations (trigger path and latch extracted) at -40, 0, 27, 50 and 85 C and 4.5, 5.0 and 5.5 V at each corner's process, and 30 mismatch samples of production trim at each corner
   * - P
     - ``make plots`` on the same commit as run S
     - the whole circuit as in run A, for the plots and the trimmed level at five temperatures
   * - O
     - ``signoff sim signoff/amacc.toml trim --at temp=-40,27,85`` on the circuit of commit 499dac7, before the three-diode trigger path and the latch's set node
     - the previous circuit, extracted as in run A, for the trimmed level before and after
   * - R
     - ``signoff run`` on ``signoff/amacc.toml``, ``signoff/amacc_latch.toml`` and ``signoff/amacc_macro.toml`` on a clean clone of commit 2744752; the per-corner figures are read from ``spec/values.csv`` and the benches' logs of the same ``signoff run`` on ``signoff/amacc.toml`` repeated on a clean clone of commit bbbc4a7, whose circuit and benches are those of 2744752 and whose table equals run R's digit for digit
     - as run Y, with the latch's release pull-down and snap drawn, the macro redrawn around it, and the sustained bench: the pad held at 9.0 V and 9.5 V through the timer's release
   * - T
     - ``signoff sim signoff/amacc.toml trim --at temp=27 --samples 0`` at ss_cold and at ff_hot, each alone, on the same clean clone of commit bbbc4a7
     - as run R, the trimmed level at 27 C and the corner's supply at the two extreme corners
   * - H
     - ``signoff sim signoff/amacc.toml sustained release_held --corner tt,ss_cold,ff_hot`` on the circuit and benches of commit 2744752
     - as run R, and the release_held bench, with release held high while the pad rises to 10.5 V and falls back at 10 mV/us
   * - X
     - ``signoff sim`` of trim, codes, hold, startup, surge10 and leak on a scratch configuration with the crossings as corners, and of trim at 27 C at ss_cold and ff_hot, on the circuit of commit b5aa684
     - the crossings of process, passives, supply and temperature (``doc/crossings.rst``), and the 27 C level of the two extreme corners, extracted as in run A

Electrical characteristics
--------------------------

Unless stated otherwise each figure is measured at the corner's own supply and
temperature, after production trim, from run R (every leaf of the guard
extracted, the idle VCONN cell on the pad with its vconn on vdd5).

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
     - 8.593
     - 8.697
     - 8.577
     - V
     -
   * - Untrimmed trip level, mismatch
     - code 4, 27 C, 5 V, one sigma of 30 samples
     - 12.6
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
     - 8.387 to 8.609
     -
     -
     - V
     - 8.25 to 8.75
   * - Trimmed trip level
     - corner's supply and temperature
     - 8.593
     - 8.404
     - 8.457
     - V
     - 7.5 to 9.5 (7.8 to 9.2 stretch)
   * - Trimmed trip level
     - -40 C / 85 C at the corner's supply
     - 8.503 / 8.502
     - 8.404 / 8.392
     - 8.451 / 8.457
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
     - 1.602
     - 1.523
     - 1.647
     - V
     - at least 1.4
   * - Trim step
     - adjacent codes, smallest to largest
     - 0.218 to 0.239
     - 0.207 to 0.229
     - 0.223 to 0.245
     - V
     - 0.15 to 0.25
   * - Trip level at code 7
     - highest code
     - 9.276
     - 9.273
     - 9.157
     - V
     - below 10.5
   * - Surge response
     - 10 V surge, pad at the trip level to pass gate below 0.3 V
     - 0.374
     - 0.358
     - 0.366
     - us
     - at most 1
   * - Rd peak, 10 V surge
     - 5.1 kohm on cc
     - 3.655
     - 3.085
     - 4.220
     - V
     - at most 5
   * - Rd peak, 5 V sine
     - 5 V peak at the pad
     - 3.589
     - 3.039
     - 4.124
     - V
     - at most 5
   * - Follow error, 5 V sine
     - pad minus Rd while the pad is at most 2.5 V
     - 1.7
     - 2.2
     - 1.5
     - mV
     - at most 200
   * - Pass gate droop, 7 V surge
     - below vdd5
     - 143.8
     - 121.3
     - 171.1
     - mV
     - at most 200
   * - Pass gate, held
     - no reset, highest in the 100 us after a trip
     - 40.9
     - 36.2
     - 45.4
     - mV
     - at most 300 mV
   * - Pass gate through the release
     - pad held at 9.0 V and 9.5 V, timer at 200 periods, highest from the trip until the pad falls
     - 40.0
     - 35.3
     - 44.4
     - mV
     - at most 300 (project)
   * - Let-go level
     - release high, pad falling at 10 mV/us, pad level at which the switch turns on again
     - 7.896
     - 7.751
     - 7.868
     - V
     - 5.5 to 8.25 (project)
   * - Release time
     - timer at 200 periods of 1 MHz, trip to release
     - 201.63
     - 201.66
     - 201.69
     - us
     - 180 to 220
   * - Supply current, tripped
     - vdd5, latch holding a trip during a 10 V surge
     - 11.20
     - 9.66
     - 13.40
     - uA
     -
   * - Supply current, held
     - vdd5, pad back at 0 V, release low, codes 0 and 7 and the production code
     - 11.15
     - 9.62
     - 13.36
     - uA
     - at most 20 (project)
   * - Pad current, held
     - out of the guard's own pad pin into the pad at 0 V, same cases
     - 77
     - 74
     - 47
     - pA
     - at most 10 nA (project)
   * - Pad current, held, both cells
     - the same, with the off VCONN switch's own current into the pad
     - 30.7 (not met)
     - 29.8 (not met)
     - 33.1 (not met)
     - nA
     - at most 10 (project)
   * - Quiescent current
     - vdd5, armed, pad low, idle VCONN cell on the pad, its vconn on vdd5
     - 8.98
     -
     -
     - uA
     - at most 20
   * - Pad current
     - 5.5 V pad, 85 C, Rd's current excluded
     - 0.391
     - 0.351
     - 0.444
     - uA
     - at most 1
   * - Power-up hold threshold
     - vdd5 at which the hold lets the pass gate go
     - 3.280
     - 3.734
     - 2.836
     - V
     - 2.2 to 4.1
   * - cc during power-up, pad at 9.5 V
     - vdd5 ramp of 100 us / 1 us
     - 0.3 / 0.8
     - 0.3 / 0.7
     - 1.9 / 1.9
     - mV
     - at most 500
   * - cc during a power cycle, pad at 9.5 V
     - vdd5 falls over 100 us, 20 us off, 10 us rise
     - 0.3
     - 0.3
     - 10.0
     - mV
     - at most 500

The limits marked project and those of the power-up rows and of the hold
threshold are the project's own, and the others are the specification's. The
quiescent current is held at tt alone, and the 30 mismatch samples of the
trimmed level at 27 C are run at tt. Two of those samples, untrimmed at
8.617 and 8.621 V, lie nearer 8.5 V one code down and trim to code 3, at
8.387 and 8.389 V; the other 28 keep code 4. The model row gives the lowest and
highest trimmed level over the sweep's grid at the corner's process. The
surge response is set mostly by the capacitance on sense, set and trip_n:
the long diodes, the latch's joins, its release pull-down and snap, and the
drawn routes of the trigger path.

Negative surge
--------------

A -10 V 1.2/50 us open-circuit surge is applied through 42 ohm at the pad,
with the guard armed at code 4 and release low. The figures come from run R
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
     - 4.869
     - 4.386
     - 5.342
     - V
     - at most 5.5 (project)
   * - cc, lowest
     - on the surge's edge, for a few ns
     - -0.617
     - -0.671
     - -0.529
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
     - 0.147
     - 0.125
     - 0.174
     - V
     - at most 0.2 (project)

The clamp diodes hold the pad at -0.736 V at tt, -0.783 V at ss_cold and
-0.689 V at ff_hot (the bench's pad_min_v, same run). Before the clamp and
the tracker, the pad reached about -3.7 V, cc about -3.6 V, and the oxide
8.7 V at tt, 8.2 V at ss_cold and 9.1 V at ff_hot (design review row 28).
The gate rests about 0.12 to 0.17 V under vdd5, which is also the 7 V
surge's gate droop in the electrical characteristics. At tt the driver's
output sits 5 mV under vdd5, and the tracker's rest current of about 2.5 uA,
the gate clamp's (below) of about 1 uA and about 0.2 uA more cross the gate
resistor of about 38 kohm (a copy of run R's iq bench at tt with zero-volt
sources in series with the tracker and the clamp, and the resistor alone,
each run once outside CI).

While the switch conducts, a fast pad edge lifts the pass gate through the
channel faster than the gate resistor returns it to the driver. A one-way
clamp, a 160 um pfet from the gate to vss whose own gate sits one threshold
under vdd5 on a diode-connected reference of a 0.5 uA sink, with a 0.7 pF
MIM that holds that level to vdd5 through the edge, sinks the charge once the
gate passes about vdd5, and below it draws only the 1 uA that its reference
sets, so the gate still rests under vdd5. On a +10 V surge's front with VCONN off
the gate reaches 5.508 V from cc at ff_hot, where vdd5 is 5.5 V (run Z,
stress rows under Absolute maximum ratings).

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
model with the whole circuit's converged trip ramps at every code. The
figures below are run R's.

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
     - 1.264
     - uA
   * - V_SG at that current
     - 2.296
     - 2.265
     - 2.297
     - V
   * - Largest model error over the codes (trip_error_v)
     - 16.6
     - 10.0
     - 29.5
     - mV
   * - Largest error relative to code 4 (step_error_v)
     - 8.3
     - 9.3
     - 9.4
     - mV

The model error limit is 0.15 V, and the project's goal for the error
relative to code 4 is 0.08 V at tt. From code 0 to code 7 the model reads
17 to 2 mV high at tt, 5 mV high to 10 mV low at ss_cold and 30 to 11 mV
high at ff_hot. Relative to code 4 the error moves by at most 9.4 mV, so
most of it is common to every code and cancels in trim.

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
4 at ff_hot (run R). At the crossings of process and passives the model picks
code 0 at ss with passives low (untrimmed 9.598 V, trimmed 8.543 V) and
code 7 at ff with passives high (untrimmed 7.752 V, trimmed 8.350 V), both at
27 C and 5 V (run X), so the codes' reach is used at both ends.

Trimmed level over temperature and supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The three diodes run at about 1.5 V of overdrive, well above their
zero-temperature-coefficient current, so their V_SG rises with temperature by
about as much as V_set and the resistive term fall. The trimmed level then
peaks near 27 C and sags by 0.08 to 0.10 V at each end of the range, the
curvature of V_set. Code 4 at tt drifts +1.36 mV/K from -40 to 27 C and
-1.58 mV/K from 27 to 85 C, against -2.75 and -4.90 mV/K in the previous
circuit of four diodes at 0.8 V of overdrive (runs R and O).

.. list-table:: Trimmed trip level in V on the whole circuit at the corner's supply, before (run O) and after (runs R and T)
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
     - 8.503
     - 8.641
     - 8.404
     - 8.566
     - 8.451
   * - 27
     - 8.506
     - 8.593
     - 8.448
     - 8.482
     - 8.390
     - 8.550
   * - 85
     - 8.222
     - 8.502
     - 8.166
     - 8.392
     - 8.105
     - 8.457

Run R measures ss_cold and ff_hot at their own temperature and at -40 and
85 C, so their 27 C levels come from run T. The project's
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

In runs S and P, on the circuit of run A, the model's own levels lie 34 to
49 mV above the transistors. Anchored to the measured untrimmed level, as in
the table above, the model agrees with these transistor points within 8 mV
at tt and ss_cold and 16 mV at ff_hot. Runs S and P were not repeated on the
present circuit, whose trimmed level lies 25 to 33 mV above run A's at the
points that runs R and T measure (the table before this one).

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



VCONN path
----------

The companion cell ``amacc_vconn`` sits on the guard's pad and switches the
VCONN supply onto it, up to 1 W at 5 V, for an electronically marked or
active cable (USB Type-C Cable and Connector Specification, section 4.4.3
and Table 4-4). Two pfet_g5v0d10v5 of 13,000 um each (26,000 um in all, in
fingers of 25 um, L 0.5 um) sit back to back, Mv1's drain at vconn and Mv2's
at the pad, with their common source and both wells on mid, so their body
diodes block in both directions while the switch is off. The common gate gv
carries about 35 pF (30 pF at ss_cold, 40 pF at ff_hot, from a gate charge
with the pad at vconn).

on_lv reaches the gate driver through a shifter with no memory, an nfet
gated by on_lv against a long pfet, so VCONN opens when vlogic falls first.

The gate driver has four parts, and no capacitor from mid to vss, because
mid follows the pad to 10.5 V while the switch is off.

- Hold. While on_hv is low, a 200 um pfet from mid to gv holds gv at mid. It
  conducts both ways, so neither a pad that falls from 10.5 V in 2 us nor the
  tail of a surge moves gv away from mid. Its gate sits about 1.7 V below
  mid, set by two pfet diodes from mid and a sink of 12 to 20 nA. The sink is
  a 1/33 mirror of a 0.5 uA reference from vdd5, because every nA drawn from
  mid while the pad is above vconn costs about 18 nA at the pad through the
  drain's vertical pnp.
- Release. While on, on_hv shorts the hold's reference, and a 0.5 uA mirror
  from mid pulls the hold's gate back to mid, so the hold lets go of gv.
- Edge kick. When on_hv falls, a 1 pF MIM pulls the source of a cascode
  down, and the cascode draws about 40 uA from the hold's gate, so the
  turn-off does not wait for the 20 nA sink. The cascode's gate is kept on a
  node charged from vdd5, so the edge also comes when vdd5 and on_hv fall
  together. With vdd5 absent the hold has no bias, and a pfet mirror of 80
  from mid pulls gv up whenever mid rises against the 0.4 pF junction on its
  diode, so a vconn that rises while vdd5 is down leaves the switch off.
  The mirror is tied back to mid while gv is low, and draws nothing once mid
  is still.
- Soft start. While on, a sink of about 2 uA, mirrored from a 5 uA bias fed
  by on_hv, pulls gv down through a cascode whose gate is on vdd5. A 3000 um2
  p+ plate in the pad's own n-well senses the pad: its displacement current
  as the pad rises is taken out of the sink's bias 100 times over, so the
  pad rises at about the bias current over 100 times the plate's junction
  capacitance (1.6 pF at 0 V, 0.9 pF at 5 V). Pad edges reach gv only
  through Mv2's own gate-drain capacitance. R_gs of 3.3 Mohm ties gv to mid
  at rest.

The current limit senses Mv1, whose both ends stay off the pad. A replica of
64 of Mv1's own fingers in series, on the same gate and source, carries a
reference current of about 12.8 uA, and a common-gate pair compares the
replica's end with mid. When Mv1's drop exceeds the replica's, the pair's
current is mirrored 40 times, 4 in an nfet mirror and 10 in a pfet mirror,
into a pfet that pulls gv up toward mid and so regulates the switch current.
A pfet MOS capacitor from gv to mid, about 44 pF while the switch conducts,
compensates the loop and brings its crossover down to about 200 to 250 kHz. A dead zone keeps the pull-up and the flag
off up to 250 mA. limit rises about 1.5 us after the limit starts and
reaches limit_n_lv through an amacc_ls_down, so the flag reads idle with
either supply down. The reverse comparator, a common-gate pair on mid and
vconn, pulls gv to mid once a reverse current through Mv1 lifts mid about
25 mV above vconn, and lets go once the pad falls back. Every bias is made
from vdd5 and on_hv, so the cell draws nothing from vconn or vdd5 while off
and takes no bias from the pad.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - vconn
     - supply
     - 4.5 to 5.5 V
     - VCONN supply, switched onto the pad
   * - pad
     - inout
     - -0.3 to 10.5 V
     - the CC bond pad, shared with the guard
   * - on_lv
     - in
     - vlogic
     - high turns the switch on; from the VCONN controller
   * - limit_n_lv
     - out
     - vlogic
     - low while the current limit regulates; to the VCONN controller
   * - vdd5
     - supply
     - 4.5 to 5.5 V
     - supply of the enable, the gate driver's sink and every bias
   * - vlogic
     - supply
     - 1.62 to 1.98 V
     - supply of the flag's level shifter
   * - vss
     - ground
     -
     - substrate and ground

The figures come from run Y, and the reverse and off-hold rows from run Z.
vconn is fed from the corner's supply through 0.1 ohm with 10 uF at the
pin, and the pad carries 25 ohm with 1 uF, unless a row says otherwise. The
turn-on peak lies below the limit's lowest level (0.421 A at ss_cold), so the
limit never acts in a turn-on, and the 50 periods of blanking only have to
ride out a load step. The stress of every device of both cells, the 5 V
devices' gate and drain, the MIM capacitors and the 1.8 V devices, is given
under Absolute maximum ratings.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Limit (project)
   * - Drop, vconn minus pad
     - 200 mA, vconn at 4.5 V
     - 0.170
     - 0.146
     - 0.187
     - V
     - at most 0.25
   * - Turn-on time
     - on_lv rising to the pad at 90 % of vconn, 25 ohm with 1 uF
     - 180.2
     - 272.0
     - 128.9
     - us
     - at most 300
   * - Inrush peak
     - switch current during that turn-on
     - 0.193
     - 0.174
     - 0.220
     - A
     - at most 0.3
   * - limit_n_lv, lowest
     - share of vlogic, the turn-on and a steady 250 mA
     - 1.000
     - 1.000
     - 1.000
     - 
     - at least 0.9
   * - Quiescent current
     - from vconn while on, load excluded
     - 18.9
     - 17.1
     - 21.9
     - uA
     - at most 50
   * - Off-state pad current
     - pad at 5.5 V, 85 C, with the drains' pnps, vconn at 0 / 4.5 / 5.5 V (vconn_leak bench)
     - 0.042 / 0.019 / 0.006
     - 0.032 / 0.014 / 0.005
     - 0.061 / 0.026 / 0.012
     - uA
     - at most 0.4
   * - Switch current after vlogic falls
     - 10 us after vlogic reaches 0 V, VCONN on
     - 0.0009
     - 0.0007
     - 0.0009
     - mA
     - at most 0.01
   * - Switch current after vdd5 falls
     - 10 us after vdd5 falls to 0 V in 10 us, VCONN on, vconn still up
     - 0.0008
     - 0.0007
     - 0.0008
     - mA
     - at most 0.01
   * - Limit
     - into 0.5 ohm, 10 to 40 us after the short
     - 0.460
     - 0.421
     - 0.525
     - A
     - 0.3 to 0.6
   * - Limit under mismatch
     - as above, 30 fixed-seed samples at tt, regulation only (vconn_limit bench): mean 0.463 A, sigma 0.0143 A
     - 0.438 to 0.493
     - 
     - 
     - A
     - 0.3 to 0.6
   * - Short peak
     - within 2 us of the short
     - 1.477
     - 0.997
     - 1.783
     - A
     - at most 2.0
   * - Phase margin
     - limit loop, 0.5 ohm short / 5 ohm with 1 uF
     - 58.2 / 62.8
     - 57.6 / 62.6
     - 57.6 / 61.9
     - deg
     - at least 45
   * - Crossover
     - limit loop, 0.5 ohm short / 5 ohm with 1 uF
     - 232 / 204
     - 215 / 189
     - 253 / 222
     - kHz
     - 
   * - Fault time
     - short to switch current below 1 mA, controller co-simulated
     - 54.76
     - 56.77
     - 53.74
     - us
     - 45 to 60
   * - No retry
     - largest switch current over the next 200 us, vconn_en high
     - 0.0007
     - 0.0005
     - 0.0008
     - mA
     - at most 1
   * - Reverse turn-off
     - pad to 9 V through 2 ohm, pad crossing vconn to reverse current below 1 mA (run Z)
     - 0.402
     - 0.348
     - 0.467
     - us
     - at most 1
   * - Reverse charge
     - back into vconn over that event (run Z)
     - 0.050
     - 0.040
     - 0.059
     - uC
     - at most 0.5
   * - Off hold
     - largest current from vconn into the off cell from 5 us after each pad edge: the hold pulse's 10.5 V falling in 2 us, the +10 V surge's tail and the -10 V surge (run Z)
     - 0.30
     - 0.30
     - 0.31
     - uA
     - at most 10
   * - Power-up
     - largest switch current over every order of vdd5, vlogic and vconn, vconn ramps of 10 and 100 us
     - 0.0028
     - 0.0026
     - 0.0030
     - mA
     - at most 0.01
   * - Power-up flags
     - lowest limit_n_lv and vconn_fault_n_lv over those orders, vconn at 0 V included
     - 0.990
     - 0.990
     - 0.990
     - 
     - at least 0.9

The limit loop is broken in ``.ac`` at the gate of the pull-up mirror, whose
diode is a low-impedance node and whose gate is a bare gate, so the break
loads neither side. A 1 MH inductor closes the loop at DC, so the operating
point is the regulating one, and a 1 F capacitor injects the test signal.
The operating point starts from an on switch, because the off switch is also
a DC solution of the broken loop. The return ratio has one crossover in every
case.

In the 9 V drive the reverse current peaks at 0.199 to 0.217 A (run Z). With
VCONN off, the hold keeps gv at mid through every pad edge: the -10 V surge,
in which the guard's clamp holds the pad at -0.69 to -0.78 V, the tail of
the +10 V surge, and the hold bench's 10.5 V pulse falling in 2 us, after
which the off switch carries at most 0.31 uA from vconn (off-hold row). A
gate driver with a Miller capacitor from the pad to gv and no hold let that
fall turn the switch on, and it carried 50 to 60 mA for hundreds of us
(``doc/failures.rst``). With the idle VCONN cell on the pad the guard's held
trip draws 9.6 to 13.4 uA from vdd5 (run Y), and the guard's own pad pin
carries at most 0.08 nA (run R); the off switch's own leakage into the grounded pad
is 30 to 33 nA, which the latched_pad_current row reads and
``signoff/pending`` lists.

.. figure:: figures/vconn_drop.png

   Drop against switch current with vconn at 4.5 V (the vconn_curves bench,
   ``make plots``, on the circuit of run Y).

.. figure:: figures/vconn_short.png

   Switch current and gv through a short of the pad to vss through 0.5 ohm
   and the fault 50 periods later (the vconn_short bench, ``make plots``, on
   the circuit of run Y).

The switch's area is estimated in the area table below. The VCONN cell is
not drawn yet.

Reset timer
-----------

The timer synchronizes trip_n through two flip-flops, counts count[7:0]
periods of clk from the synchronized trip (0 counts 256), then raises
released until the synchronized trip_n returns high. rst_n clears it
asynchronously and holds released low, so the latch stays armed. In the
whole-circuit benches it runs in Icarus through ngspice's d_cosim, fed through
kit cells at transistor level.

While release is high, Mpr cuts the latch's feedback, and a release
pull-down of 16 times Mn0's W/L, switched in by reset_hv, holds trip_n low as
long as the pad stays above the let-go level: 7.90 V at tt, 7.75 V at ss_cold
and 7.87 V at ff_hot (run R), about 0.5 V under the trimmed trip level. As the
pad falls through it, a diode from set in series with an nfet on trip_n sinks
part of the pull-down's current, so trip_n snaps high and the switch turns on
and trip_n_lv returns high together. The timer drops release two to three
clock periods later, and the latch is armed again. A CC wire shorted to a 9 V
VBUS therefore keeps the switch off for as long as the short lasts.

Its own testbench (``rtl/tb/reset_timer_tb.sv``) compares released with a
reference model cycle by cycle, over directed cases (counts 0, 1, 2, 200 and
255, a trip shorter than a clock period, trip_n returning high before and
after the release, a reset in the middle of a count, no trip at all) and 300
cases from a fixed seed. A reset test (``rtl/tb/reset_timer_reset_tb.sv``)
starts every input unknown and counts unknown outputs after rst_n falls. Both
run on the RTL and on the routed netlist with the kit's cell models.

The kit's stock OpenROAD flow (``flow/``) places and routes ``amacc_logic``,
which holds the timer and the VCONN controller (below), on sky130_fd_sc_hd at
a 1000 ns clock, repairing the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) corners together with a 5% derate. trip_n, rst_n, vconn_en and
limit_n_lv are asynchronous, bounded to 10 ns of wire and excluded from hold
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
     - 9.139 / 9.627 ns
     - at least 0
   * - Hold slack, slow / fast
     - 0.629 / 0.161 ns
     - at least 0
   * - Detailed-route violations
     - 0
     - 0
   * - Cells, cell area of amacc_logic
     - 137, 1285.0 um2
     -
   * - Die
     - 60 um by 60 um
     -

Figures from run V, with the slack, violations and cells of amacc_logic,
which holds the timer and the VCONN controller. The setup slack is set by the 10 ns bound on the
asynchronous inputs, not by the clock period.

VCONN controller
----------------

The controller (``rtl/vconn_ctl.sv``) sits beside the reset timer and runs on
the same 1 MHz clock. vconn_en, trip_n_lv and limit_n_lv each pass two
flip-flops. on_lv and vconn_fault_n_lv are registered, and rst_n clears both
asynchronously to on_lv low and vconn_fault_n_lv high.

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
     - asynchronous reset, active low
   * - vconn_en
     - in
     - high asks for VCONN, asynchronous
   * - trip_n_lv
     - in
     - the guard's trip flag, asynchronous
   * - limit_n_lv
     - in
     - the current limit's flag, asynchronous
   * - on_lv
     - out
     - to amacc_vconn; vconn_en AND trip_n_lv AND NOT fault, from the synchronized inputs
   * - vconn_fault_n_lv
     - out
     - low while the fault is latched

.. list-table::
   :header-rows: 1

   * - State
     - on_lv
     - vconn_fault_n_lv
     - Left when
   * - off
     - low
     - high
     - vconn_en is sampled high
   * - on
     - high
     - high
     - vconn_en low (off), trip_n_lv low (tripped), or 50 limit periods (fault)
   * - tripped
     - low
     - high
     - trip_n_lv returns high (on), or 50 limit periods (fault)
   * - fault
     - low
     - low
     - vconn_en is sampled low (off); a trip, its release or limit_n_lv returning high leave it latched

The fault sets, and on_lv falls, on the second rising edge after the 50th
consecutive edge that samples limit_n_lv low with vconn_en high. The count
restarts on a high sample, on vconn_en low and on reset, and it also runs
while a trip holds on_lv low. The timer and the controller share the
synchronizer of trip_n, which the synthesis merges.

Its testbench (``rtl/tb/vconn_ctl_tb.sv``) compares on_lv and
vconn_fault_n_lv with a reference model at every clock over directed cases
(turn-on, 49, 50 and 51 periods of limit, a short limit pulse then another,
a trip while on, a trip and release while faulted, vconn_en low clearing the
fault, no retry with vconn_en held high, a reset in mid-operation) and
seeded random cases. A reset test (``rtl/tb/vconn_ctl_reset_tb.sv``) starts
every input unknown. Both run on the RTL and on the routed netlist of
amacc_logic, and the whole-circuit benches that need the controller
co-simulate its RTL through d_cosim (``benches/vconn_ctl.spice``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Testbench cases, RTL and routed netlist
     - 438 (107484 checks)
     -
   * - Failed checks
     - 0
     - 0
   * - Unknown outputs after reset
     - 0
     - 0

Figures from run V.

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
     - 1440.3
     - drawn, signoff's area_um2 (run R)
   * - amacc_driver
     - 1402.3
     - drawn, signoff's area_um2 (run Y)
   * - amacc_ls_up
     - 348.6
     - drawn, signoff's area_um2 (run N)
   * - amacc_ls_down
     - 47.7
     - drawn, signoff's area_um2 (run N)
   * - amacc
     - 24725
     - the macro, 185.09 um by 133.585 um, signoff's area_um2 (run R)
   * - amacc_logic (reset_timer and vconn_ctl)
     - 3600
     - routed die of the stock flow, 60 um by 60 um, 137 cells of 1285 um2 (run V)
   * - amacc_vconn
     - about 72,000
     - estimate, not drawn: the switch's well of about 190 um by 230 um (43,700 um2), the limit's 44 pF pfet capacitor in the same well, about 100 um by 200 um (20,000 um2), the pad-sense plate's own well of about 60 um by 60 um (3,600 um2), and about 5,000 um2 of gate driver, limit and comparator; the gate driver's 1 pF turn-off MIM can sit over the switch

The six leaves take 14220.5 um2 (run N, the driver's from run Y and the latch's from run R). The macro adds the routes between them, the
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
     - y 106.85 to 116.85
   * - cc
     - right
     - metal3, 10 um wide
     - y 80.06 to 90.06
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
     - y 58.96 to 61.96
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
   switch's left end with the gate's one-way clamp to vdd5 and its
   reference to their right, and at the lower left the bias chain, gate
   resistor and fall pfet under the MIM capacitor.

.. figure:: figures/amacc_trigger.png

   Trigger path: R_lim and the ladder as one array of equal units with
   dummies, the three upright diodes in their own wells beside the tap tree.

.. figure:: figures/amacc_latch.png

   Latch: R_b, Mpr and Mp0 in one well, Mn0 between dummies, the two joins
   from sense to the set node, and in a row under the vss rail the snap
   diode, Mn2, the release switch and the release pull-down Mn1.

.. figure:: figures/amacc_driver.png

   Driver: the monitor's load and diode stacks, the hold capacitor, the gate
   inverter and the ladder pull-down.
