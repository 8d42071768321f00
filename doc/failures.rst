Design failures
===============

Each failure met while the circuit was designed, with its cause and fix.
Figures come from ngspice runs of the named bench at the named corner.

Trip level set by the solver tolerance
--------------------------------------

With reltol at 1e-4, the code-4 trip level at tt read 8.56 V against 8.51 V,
and the codes bench at ss_cold gave steps from 0.17 to 0.28 V. A shorter
time step made it worse, not better. The latch sets at a fold, where the armed
state stops existing, and near the fold the armed state moves fast with the
pad. A loose tolerance lets the solver carry the armed state past the fold,
so the trip comes late by up to 60 mV, by a different amount at each code.
Every bench now runs with reltol at 1e-6 (``[spice]`` in
``signoff/amacc.toml``). The codes bench at ss_cold then gives steps of 0.213
to 0.224 V, and single ramps at codes 3, 5 and 7 at tt agree within 0.2 mV between 1e-5
and 1e-6. The cost is about a third more run time.

Trim steps grew with the code
-----------------------------

Taps spaced geometrically by 7 % gave steps from 0.19 V at code 0 to 0.27 V
at code 7 at tt, and 0.27 V at ss_cold. The resistive share of the trip level
is the trip current times the fixed resistance above ground, and the trip
current rises with the code, so each step in ln R_tap moves the level more at
high codes. The taps were solved from simulated levels for equal steps and
rounded to whole units of one 5.8 um resistor, with a worst rounding error of
2.4 % of a step. The codes bench then gives 0.220 to 0.229 V at tt.

Set level drifted through the set device
----------------------------------------

With Mn0 at W 4 um, L 2 um, the latch set at a sense voltage of 0.85 V with a
drift of -1.3 mV/K, because Mn0 was deep in weak inversion. The code-4 trip
level at tt moved by +0.37 V at -40 C and -0.45 V at 85 C, outside the 0.4 V
drift budget. Mn0 is now W 1 um, L 8 um, which sets near its own
zero-temperature-coefficient current of about 1 to 1.5 uA, at a sense voltage
of 1.21 V. The drift became +0.22 V and -0.32 V.

Level shifter powered up released
---------------------------------

With vdd5 ramping and vlogic at 0 V, neither pull-down of ls_up conducts. A
symmetric pair powered up in the wrong state (reset_hv at vdd5) with a 1 us
ramp at ff_hot, and without a load capacitor the gate of the reset device
coupled reset_hv up to 0.48 to 0.83 V during the ramp. The pull-down on the
latch side is now twice as wide as the other, and a MOS gate capacitor holds
reset_hv. In power-up runs of ls_up alone, at seven process and temperature corners
with ramps of 1, 10 and 100 us, reset_hv now stays at or below 0.12 V.

Interim trim law off at the end codes
-------------------------------------

A trim law with a constant diode slope (dV_SG / d ln I) missed the simulated
code levels at tt by up to 27 mV at code 7. The diodes run in strong
inversion at about 0.8 V of overdrive, where the overdrive grows with the
square root of the current. The law now uses that form, and it matches the
codes bench at tt within 3 mV.

Early release through an unknown clock
--------------------------------------

With separate low and high thresholds on the timer's input bridges, the clock
passed through the unknown state on each edge, and Verilog counted both
0 to X and X to 1 as rising edges, so the release came 8 us early. Every
input bridge now has one threshold at 0.9 V.

Switch half on at power-up with the pad high
--------------------------------------------

With the pad held at 9.5 V through 42 ohm while vdd5 ramped from 0 V over
100 us, the pass gate followed vdd5 up to 2.0 V at tt and cc reached 1.18 V.
The tap selector's gates are the trim pins in the vdd5 domain, so below
about 2 V the selector cannot pass sense to Mn0, the latch cannot set, and
the gate inverter pulls the pass gate up with vdd5. A supply monitor in the
driver now cuts the gate inverter's pull-up with a series pfet and holds the
pass gate low with an nfet until vdd5 passes about 3.2 V at tt. The latch and
trip_n are left alone, because holding trip_n low sets the latch through Mp0
and Mpr at every power-up. cc now stays below 4 mV at tt, ss_cold and
ff_hot (startup bench, third case).

Monitor latched by its own hysteresis
-------------------------------------

The first monitor had an nfet from its detector node to vss, driven from a
buffered copy of that node, to add hysteresis. At power-up both nodes start
at 0 V, the buffer's output follows vdd5 before the weak load can raise the
detector, and the feedback nfet then holds the detector low for good. The
hold let go at vdd5 of 0.7 V and cc reached 1.18 V. The feedback and the
buffer were removed, and the detector node drives the hold devices directly.
The monitor has no hysteresis. Its falling threshold is lower than its rising
one only because its stack discharges slowly.

Trip levels not converged at a 0.2 us step
------------------------------------------

With reltol at 1e-6 and a maximum step of 0.2 us, the codes bench at ss,
-40 C, 4.5 V with passives low put code 6 at 10.003 V and one step at
0.292 V, against 9.953 V and 0.249 V when converged. At tt the single ramp
of the trim bench read 8.512 V at code 4 while the codes bench read 8.493 V.
The codes bench was run at that corner and at tt with maximum steps of 0.1,
0.05 and 0.025 us. From 0.1 us down no trip level moved by more than 0.1 mV,
and the trim bench at 0.05 us reads 8.4932 V at tt, within 0.2 mV of the
codes bench. Every trip ramp (trim, codes and the ramp of surge10) now runs
with a maximum step of 0.05 us. A codes run took about 41 s at 0.2 us and
120 to 130 s at 0.05 us on a loaded machine. The whole ``signoff run`` of
``signoff/amacc.toml`` took 317 s on 8 cores at commit 827314d, with the drawn
blocks extracted and the new power-up cases, against 64 s for the schematic at
a 0.2 us step.

Driver fall time read negative
------------------------------

The first driver testbench let trip_n fall in 100 ns. The trip inverter
switches above mid-supply, so the pass gate was already below 0.3 V 2 to
3 ns before trip_n crossed half of vdd5, and the figure came out negative at
tt and ff_hot. trip_n now falls in 1 ns, as it does when the latch
regenerates, and the fall time reads 1.1 ns at tt.

High-voltage implant spacing between 5 V nfets
----------------------------------------------

Neighbouring nfet_g5v0d10v5 devices whose guard rings share one strip put
their high-voltage implants 0.68 um apart, under the 0.7 um of rule hvntm.2,
in both KLayout's and Magic's decks. In the driver the rings are offset by
20 nm so that they overlap, and in the latch Mn0 and its dummies are stacked
in a column instead of a row.

Power-up hold too slow on fast ramps and after a power cycle
-------------------------------------------------------------

The hold node is pulled up only by the monitor's load of about 1 uA, so on a
vdd5 ramp faster than about 12 us the pass gate followed vdd5 part of the
way. With the pad at 9.5 V, a 1 us ramp gave cc of 0.32 V at tt and 0.52 V at
ff_hot, and a 10 us ramp 48 mV at ff_hot. After a short power cycle the
stack's nodes kept their charge (mon1 at 0.36 to 0.50 V after 0.2 to 2 ms
off), so the detector started half on and cc reached 1.27 V at tt after
20 us off. A MIM capacitor of about 300 fF from hold to vdd5 now carries hold
up with the supply. With it, cc stays below 3 mV at tt, ss_cold and ff_hot on
ramps of 1 us to 1 ms and after 20 us or 2 ms off, except for the
power-down described below (scratch decks on the schematic driver with the
other drawn blocks extracted). With vdd5 parked at
the threshold, the hold nfet fought the gate pull-up and the driver drew 53 to
128 uA, so the hold nfet is now W 0.42 um, L 4 um, which limits that current
to 5 to 16 uA.

Slow power-down with the pad high at ff_hot
-------------------------------------------

With the pad at 9.5 V and vdd5 falling over 100 us at ff_hot, the latch loses
its state once vdd5 drops below its set voltage (about 1.1 V), and the monitor
has not re-asserted hold, because at 85 C the detector still conducts against
the weak load and the new capacitor pulls hold down with the falling supply.
The pass gate then follows vdd5 below 1.1 V and cc reaches 0.54 V, against
the project's 0.5 V. Three changes were tried. The capacitor above, at 300 fF and at
1 pF, fixes every power-up case but not this one. An nfet from mon1 to vss driven by mon2, meant
to empty the stack after power-down, and the bottom diode of the stack driven
from mon2 instead of its own drain both kept the detector off, so the hold
never let go. A fourth change mended it. Whatever vdd5 does, the pad alone
biases the trigger path, and with the pad at 9.5 V its second tap (tap1) sits
near 2.3 V. An nfet of W 1 um, L 1 um from the pass gate to vss, driven from
tap1, now holds the gate low whenever the pad is well above the trip level.
Below about 1.1 V of vdd5 the gate pull-up has too little drive to fight it.
In the startup bench at ff_hot cc then stays below 5 mV on the power cycle
(schematic, 0.532 V before). While vdd5 is up the pull-down only loads the
pull-up, because tap1 is under 1.5 V below the trip level. The trigger gained
the port tap1 and the driver the port ladder, both drawn, and the top wires
them together. The row startup_power_cycle stays in the startup bench.

Held latch drove the ladder backwards
-------------------------------------

With Mp0 feeding sense directly, a held trip pulled sense to vdd5, and the
tap selector passed about vdd5 minus a threshold down to the selected tap. The
ladder then lifted tap0, the drain of the last diode, and forward-biased the
diodes' drain junctions into their wells for the whole hold. With the pad
back at 0 V and release low, the hold bench read 0.25 and 0.13 uA out of the
pad at codes 0 and 7 at tt and 4.56 and 1.25 uA at ff_hot, with vdd5 drawing
up to 16.3 uA (commit 499dac7, trigger path, latch and driver extracted).
Mn0's gate now sits on its own node, set, which Mp0 drives. Two nfets join set
to sense, one gated by trip_n (on while armed) and one by reset_hv (on during
a release). While the latch holds, both are off. The pad current fell to
16 to 65 pA at the three corners and the held vdd5 current to 5.8 to 8.4 uA
(hold bench, latch extracted, commit 0e1907d).

The joins add capacitance to sense and to trip_n. On the schematic the 10 V
surge's trip delay at tt rose from 0.154 to 0.161 us with joins of W 0.42 um,
L 1 um. Joins of W 1 um, L 0.5 um gave 0.165 us, and W 0.42 um, L 0.5 um gave
0.159 us. The first size was kept, because the difference is 2 ns against a
limit of 1 us and the latch was already drawn with it.

Trimmed level drifted with temperature
--------------------------------------

With four diodes of W 1 um, L 6.5 um, the level trimmed at 27 C and 5 V read
8.678, 8.494 and 8.210 V at -40, 27 and 85 C at tt, code 4 (-2.7 mV/K below
27 C and -4.9 mV/K above it). From 27 to 85 C, V_set fell from 1.230 to
1.169 V, so the trip current fell by 0.13 %/K, the resistive term by about
1.5 mV/K and each diode by about 0.9 mV/K. At a fixed current the diode
drifts only -0.26 mV/K, so most of its drift is the falling current acting on
its slope of 0.40 V per unit of ln I. Figures come from model fits of the
trigger path and latch alone (scratch runs on commit 499dac7) and the trim
bench on the schematic. Five changes were tried.

Four longer diodes. At L 10 um, with the taps scaled so that I_t is 0.96 uA,
code 4 read 8.811, 8.665 and 8.403 V at tt (-2.2 and -4.5 mV/K). Four
diodes and a resistive share of about 1.5 V must fit under 8.5 V, which caps
the overdrive near 0.9 V, where a diode still drifts about -0.6 mV/K once the
falling current is counted.

A res_generic_po segment between the last diode and tap0. On three diodes of
L 20 um, 115 kohm and 345 kohm of res_generic_po made the drift above 27 C
worse, -1.68 and -1.82 mV/K against -1.61 mV/K without it. The segment
carries the trip current, which falls faster (-1.33e-3/K) than the segment's
coefficient rises (+0.89e-3/K), so its voltage falls too. Replacing
res_high_po that carries I_t gains only 0.4 mV/K for each volt moved, and at
48 ohm/sq a volt needs about 16,700 squares.

Three diodes of L 16, 18 and 20 um. At about 1.5 V of overdrive a diode's
V_SG rises with temperature by enough to cancel V_set and the resistive term.
Code 4 at tt drifted +0.9 / -1.8 mV/K at L 16 um, +1.1 / -1.7 mV/K at L 18 um
and +1.5 / -1.4 mV/K at L 20 um (below / above 27 C). L 20 um balances the two
ends, and the remaining sag of about 0.09 V at each end is the curvature of
V_set, which no linear term removes.

Taps for equal steps, first set. With
189, 177, 166, 156, 147, 139, 132 and 125 units below the taps, the trimmed
level held within 8.36 to 8.55 V at -40, 27 and 85 C at the three corners,
but the largest step at ff_hot was 0.241 V and the span at ff, 27 C, 5 V with
passives high fell to 1.390 V, under the 1.4 V of trim_range.

Taps for equal steps, second set. With 190, 178, 167, 157, 148, 140, 133 and
126 units every step lay within 0.20 to 0.24 V at the three corners, but the
span at ff, 27 C, 5 V with passives high fell to 1.377 V.

The kept taps are 190, 177, 166, 156, 147, 139, 132 and 125 units. The trimmed
level holds within 8.365 to 8.561 V from -40 to 85 C at tt, ss_cold and
ff_hot, the steps lie within 0.206 to 0.245 V, and code 4 at tt drifts
+1.4 mV/K below 27 C and -1.5 mV/K above it (schematic, latch of the old
circuit, commit 8ab2b6f of the trigger path). The diode term, three times
dV_SG / d ln I, now carries most of a step and grows with the overdrive, which
is highest with slow devices and low resistance and lowest with fast devices
and high resistance. At ss, 27 C, 5 V with passives low the largest step is
therefore 0.275 V, and at ff, 85 C, 5.5 V with passives high the trimmed level
is 8.167 V, both listed as misses. A span of 1.4 V at ff with passives high
needs a mean step of at least 0.20 V there, which puts the mean step at ss
with passives low at 0.26 V, so no spacing of this stack meets both.

Gate droop from the tracker's rest current
------------------------------------------

The first gate tracker (W 80 um, L 0.5 um, replica of the same size fed by
two long pfets, 20 kohm gate resistor) rested at about 10 uA at tt and
14 uA at ff_hot with the pad at 0 V, because its 5 V drain raises its current
well above the replica's. Across the gate resistor that left the gate
0.21 V under vdd5 at tt and 0.29 V at ff_hot (scratch bench of the switch
alone), and the whole circuit of commit c3bde0f read 0.304 V on surge7_gate
and the startup droop against 0.2 V. A smaller resistor alone cuts the droop
but not the current, which adds to the quiescent current. The tracker now
has L 1 um, which cuts the drain's effect, and twice the replica's width;
four long pfets feed the replica about 1 uA, and the gate resistor is about
38 kohm. The tracker rests at about 2.5 uA at tt, and with the gate clamp's
1 uA, added later, the gate rests 0.12 to 0.17 V under vdd5 over the corners
(run R of the datasheet). The rest of the droop is useful, because at ff_hot the
gate at a full 5.5 V would put the oxide over its rating as soon as the pad
moved below vss.

Negative surge at cc
--------------------

With the clamp diodes and the gate tracker in amacc_pass, a -10 V surge holds
the pass oxide within its rating, but cc dips below the pad for a few
nanoseconds as the tracker empties the gate, because the channel's charge
goes partly into cc, which only Rd and a junction load. Three attempts at tt
on the schematic (neg_surge bench, reltol 1e-4, window to 40 us): the tracker
and replica at W 80 um with a 20 kohm gate resistor gave -0.592 V, the tracker
at W 160 um gave -0.572 V, and a replica of W 20 um (four times the tracker's
bias density) with a 40 kohm resistor gave -0.564 V. None meets -0.5 V. A
faster tracker acts earlier but moves more charge, so the lever left is the
tracker's threshold against the pad, not its width. A fourth attempt, in a
scratch bench of the switch alone, added an nfet from vss to cc with its gate
on the tracker's bias, so that cc itself is caught at about -0.3 V. At W 40 um
it held cc at -0.51 V at tt and -0.43 V at ss_cold but not at ff_hot
(-0.52 V), where the tracker acts late, and at a 5.5 V cc it drew 0.7 to
0.9 uA, which the pad current's 1 uA cannot carry beside the trigger path.
The tracker that keeps the droop within its rows acts later still, and the
fall pfet across the gate resistor adds its own junction to the gate, so cc
reads -0.61 V at tt, -0.67 V at ss_cold and -0.53 V at ff_hot, and the row
stays on the pending list.

Solver stall at the trigger's well junctions
--------------------------------------------

A negative pad forward-biases the n-wells of the trigger's diodes through
R_lim, and the ps2nw junction model stalls ngspice ('timestep too small' at
the internal node of the second well's diode). At reltol 1e-6 it stops on
the surge's edge at every corner. At 1e-4 it stops on the edge at ss_cold
and, at tt, 277 us into the run as the pad comes back through -0.27 V. trtol
1, gear integration, gmin 1e-10, rshunt 1e10, abstol 1e-9, chgtol 1e-13, a
maximum step of 0.01 us and a wave cut to zero after 200 us all stalled the
same way. The run passes when the first well's diode is taken out, which
shows where it sticks. At reltol 1e-3 with a maximum step of 0.05 us the
edge passes at every corner, but the run crawls from about 270 us. With a
maximum step of 0.5 us and trapezoidal steps it passed outside signoff's
set-up but stalled in it, and with 5 us it rang to a false 6 V across the
oxide. The bench therefore runs the surge twice at reltol 1e-3 with gear
steps: at 0.01 us to 40 us for the edge, and at 1 us to 610 us for the tail
and the recovery. A 0.05 us step over the edge stalled at ss_cold once the
fall pfet was added, and trapezoidal steps at 0.05 us read the dip at tt as
-0.45 V where 0.002 us reads -0.60 to -0.61 V; gear at 0.01 us reads -0.612 V. With the first tracker, cc at tt read -0.575 V at 1e-3
against -0.592 V at 1e-4, so the looser tolerance reads the dip about 3 %
shallow.

Latch bench stalled by the pad clamp
------------------------------------

With the clamp diodes in the pass switch, the latch bench, which loads the
driver with the pass switch and fed its pad at 0 V through 42 ohm, stopped
at ff_hot on the trip ('timestep too small' at a clamp diode's internal
node). The driver's faster fall kicks the pad below vss through the switch's
overlap capacitance, and the diodes' forward knee stalls the solver at
reltol 1e-6. A 2 pF pad capacitor did not help. The bench now holds the pad
at 0 V with the source alone, which the latch's figures do not depend on.

VCONN gate driver
-----------------

The first fast turn-off, a kick of 4 pF into a mirror of 25, took 2 us to
open the switch. A mirror of 80 opens it in 67 to 141 ns. A timed pull-up
pulse could not hold gv while the load discharged, because the falling pad
pulls gv down through the Miller capacitor, so the pull-up's mirror is also
driven by a small capacitor from the pad. The kick node then rested 0.6 V
above mid after a turn-on, which gave the pull-up about 6 V of gate-drain
voltage at 5.5 V, and a weak pfet gated by gv now ties it to mid while the
switch is on. With the switch off, a fast pad rise pumped gv and mid above
the pad through the Miller capacitor, and Mv1 saw 8 V from gate to drain in
a +10 V surge. A 40 pF capacitor from mid to vss holds that lift under the
pad's own level. The sink's first mirror, of L 4 um, stopped gv at 0.15 V
from its triode resistance, and L 1 um takes gv to about 0.1 V.

With the switch off and its Miller capacitor on gv, the tail of a +10 V
surge pulls gv below mid and the switch conducts up to 7.9 mA from vconn
into the pad at ff_hot (2.5 to 4 mA elsewhere), with no row to catch it. A
junction diode in series with the Miller capacitor, to let the pad's rise
push gv up and keep its fall from pulling gv down, with the capacitor's inner
node reset to mid by two small mirrors, held the tail's current to 5.9 uA in
a scratch bench at ff_hot. In the vconn bench the same driver failed its
transient operating point at tt and crawled at the other corners, so it was
not kept, and the surge-tail current stays in the pending list.

In a -10 V surge with VCONN off, the guard's clamp holds the pad at -0.7 to
-0.78 V, and with gv at mid near 5.5 V Mv2 sees 6.0 V from gate to drain at
ff_hot. With vconn at 5.5 V and the pad at -0.78 V, no level of gv is both
within 5.5 V of the pad and off: the switch alone draws about 3 mA at gv
4.72 V and 28 mA at 4.5 V (a DC sweep at ff_hot). A tracker that pulls gv
toward the pad through two junction diodes and a cascode, stopped about a
threshold under mid, reached 5.65 V with a 2.8 mA peak through the switch,
so it was not kept. The row stays open.

VCONN current limit
-------------------

The first self-biased reference, on a device near its zero-temperature
current, spread the limit by -11 % hot and +21 % at ff, to 0.60 A at ff,
-40 C and 5.5 V. At a higher current density (W 0.5 um, L 8 um) the spread
is flat over temperature. A flag compared at 0.25 uA dropped out during
regulation at ss, 85 C, and it now compares eight times the sense current
above a dead zone against 0.11 uA. The replica's clamp of W 1 um, L 1 um
held the replica's end only 6.6 V below mid and gave the replica 6.6 V of
gate-source voltage, and W 10 um, L 0.5 um fixed it. Without the dead zone
the exponential pull-up sourced 0.7 to 1.9 uA at 250 mA and lifted gv,
because at L 0.5 um the sense device's drain-induced barrier lowering
quadrupled its current, and L 1 um with a 0.12 uA dead-zone sink fixed it.
A reverse event's gv step couples the replica above mid for 0.6 us and
raised the flag at ff_hot, and a current-limited pull-down into 0.24 pF now
delays the flag by about 1.5 us. Long pfet bias chains with switched gates
went to -30 to -42 V at the enable edge in the solver, an artefact of the
models' charge at a node with nothing else on it, and the chains now keep
their gates on vss with a pfet switch at the bottom and a capacitor on the
last node but one.

VCONN benches
-------------

d_cosim runs one Icarus simulation a process, so the startup bench's seven
VCONN power-up orders, first written as one deck with seven controllers,
stopped with 'This VVP simulation has already run'. Each order is now its
own run. The short at ff_hot stopped with 'timestep too small' inside Mv1 at
reltol 1e-6, and runs at 1e-5 with gear steps. The -10 V surge with VCONN
off stalled at ss_cold at the guard's well diode ('timestep too small'),
with a 0.05 us and a 0.01 us step, at reltol 1e-3 and 1e-4, with rshunt and
with the run cut to 40 us. It passes once the cell sits as on the guard's own
benches, with its vconn on vdd5 and without the 0 V ammeters at its vconn and
pad pins, so the VCONN-off cases are wired that way. The VCONN power-up
orders first ramped each supply over 50 us, and at ff_hot the switch's
Miller and junction capacitance carried 11.4 uA into the pad, which the row
reads as switch current. The ramps are now 100 us, as a supply's soft start
gives at least, and the same current reads 5.8 uA. The
drop was first read at 400 us, where at ss, 85 C and 4.5 V gv was still
falling toward vss at 1.5 V and the drop read 0.294 V, and it is now read at
900 us, after gv has settled.

VCONN flag at power-up
----------------------

With vlogic and vconn up and vdd5 still rising through about 1 V, limit_n_lv
fell for about 1.5 us at ss, 27 C, 5 V with passives low. Nothing drives
on_hv while vdd5 is down, and the gate driver's kick capacitor lifted it to
0.6 to 0.7 V as mid rose with vconn, which half-opened the limit flag's nand.
A weak nfet gated by vconn now holds on_hv at vss, and the lowest flag over
every power-up order reads 0.99 of vlogic.

VCONN limit loop's operating point
----------------------------------

The phase margin's ac run found its operating point with the switch off (gv
at mid, held there by the kick mirror, the pad at 0 V) at tt once the enable
had its off hold, and read no loop gain. Both states are dc solutions of the
broken loop. A nodeset of gv at 1 V starts the operating point from an on
switch, and it then regulates as the transient does (the pad at 0.225 V,
0.45 A into 0.5 ohm at tt).

Gate driver's junctions in the solver
-------------------------------------

The pad-sense junction of the new gate driver was first the kit's
sky130_fd_pr__diode_pd2nw_11v0, and the kick's and the limit flag's
capacitors were sky130_fd_pr__diode_pw2nd_11v0. The kit gives both diodes a
series resistance of about 1e-13 ohm at these areas, and on a node that only
a mirror drives, its inner node is lost in the solver's rounding. ngspice
then took 1e-13 s steps wherever the pad moved: the hold bench's first trip
ramp ran for more than 10 minutes, and the sense junction alone on its
mirror took 2 million steps for 30 us. The same junction on a node driven
by a source ran in 2,600 steps. Each plate is now drawn as the drain of a
MOSFET whose gate, source and body sit on the plate's other side, whose
junction BSIM models with no inner node, and a 60 us ramp of the hold bench
runs in 5.5 s.

VCONN enable at power-up
------------------------

With vlogic up and vdd5 rising over 100 us before vconn (the startup bench's
order vlogic, vdd5, vconn), limit_n_lv fell to 0 V at 155 us at tt, while
vdd5 passed 1.25 V. The enable's shift node then had a 0.3 pF MOS capacitor
to vss, so it lagged the long pull-up pfet and on_hv rose to 0.6 V, half of
vdd5, which set the limit flag. The capacitor now returns to vdd5, shift
follows the ramp, and on_hv stays below 5 mV.

Latched pad current with the VCONN cell
---------------------------------------

With the new gate driver the off switch stays off after the hold bench's
pulse (0.11 uA from vconn at tt), but the pad still reads 25.9 nA at tt,
24.8 nA at ss_cold and 29.4 nA at ff_hot against 10 nA, 120 to 140 us after
the pulse. The pulse lifts mid to 10.2 V through Mv2's drain, and when the
pad falls mid is left high and drains into the pad through Mv2's
gate-induced drain leakage, which the kit's model gives as 57 uA at 10 V
from gate to drain, 0.13 uA at 6 V, 31 nA at 5.5 V and 5.5 nA at 5 V (DC
operating points of Mv2 alone at tt, gate on mid, pad at 0 V). At the
window mid is still at 5.6 V. At ff_hot the switch leaks 18 to 49 nA at
5.0 to 5.5 V even with mid settled at vconn. The guard's own pad pin
carries 25 pA there. Attempts, each at tt on the hold bench's latched runs:

- the hold's sink cut from about 16 nA to 4 nA, so that less bias drains
  mid through the pad: 33 nA, worse, because mid then stays higher and the
  leakage rises with it;
- gv held below mid instead of at it, read as DC operating points of Mv2
  alone at 5.5 V: the least current is 20 nA with gv 0.2 V under mid, where
  the channel's own current takes over from the gate-induced leakage, still
  twice the limit;
- the hold's sink raised to about 64 nA, so that mid returns sooner:
  -16.4 nA, with mid at 5.22 V and falling fast enough that its
  displacement current through Mv2's drain now flows from the pad, and a
  sink of that size would draw about 1.2 uA from a 5.5 V pad through the
  drain's pnp against the off-state row's 0.4 uA.

A path that returns mid to vconn once the pad falls would have to be gated
by the pad, because with the pad at 5.5 V and vconn at 0 V mid sits at the
pad and any other such path conducts from the pad into vconn. A pfet from
mid to vconn gated by the pad sees 10.2 V from gate to source as the hold
bench's pad falls, and 6.2 V in the -10 V surge at ff_hot.

The row stays listed in ``signoff/pending``. The guard's own current is read
at its pad pin by the latched_trigger_current row.

VCONN limit loop without the Miller capacitor
---------------------------------------------

The 46 pF Miller capacitor from gv to the pad had also compensated the
limit loop. Without it, at tt the 0.5 ohm short read a phase margin of 14
degrees at 399 kHz, the current fell to 0.112 A within 10 us of the short
as gv recovered from the limit's overshoot, the fault came after 83.7 us, and
the 5 ohm case's ac run found the off operating point. Attempts, in scratch
decks of the vconn_short bench:

- a 36 pF pfet capacitor from gv to mid alone: 40.6 and 45.7 degrees (short
  and 5 ohm) at tt, 35.3 and 39.9 at ff_hot, where the short's transient also
  stopped with 'timestep too small' 190 ns after the short;
- 56 pF and 73 pF alone, ac only at ff_hot: 43.7 and 48.4, and 49.2 and 54.0
  degrees, at a cost in turn-on time;
- the pull-up halved (w 80) with 36 pF: 71 and 76 degrees at ff_hot, but at
  half the pull-up's strength the short's current passed 2.08 A before the
  run stalled; a wider pull-up diode lost the same strength; a mirror of 8
  into a pull-up of 80 gave 48.9 and 53.2 degrees;
- a mirror of 16 into a pull-up of 40 with 56 pF: 60.9 and 65.3 degrees, but
  a turn-on of 281.4 us at ss_cold;
- for the 5 ohm operating point, nodesets on gv alone, gv and the pad, or gv
  and the replica's node all found the off point.

The kept loop splits the gain of 40 into an nfet mirror of 4 and a pfet
mirror of 10, so the pull node carries a tenth of the pull-up's current on a
small gate and its pole sits far above the crossover, with a pfet capacitor
of about 44 pF while the switch conducts. The 5 ohm case's operating point
starts from nodesets on gv, mid, the replica's node and the pad at their
expected levels, with 500 iterations. The capacitor drawn as 16 fingers, and
as 8 fingers of 10 or 20 um, stopped the vconn bench at ff_hot with 'timestep
too small' where vlogic falls and gv returns to mid; 32 fingers run.

Pass gate on a surge's front
----------------------------

With VCONN off, a +10 V surge through 42 ohm lifted the guard's pass gate to
5.79 V at tt and 6.19 V at ff_hot before the trip pulled it down, against
the 5.5 V rating from gate to body. The driver's own output stays within
0.04 V of vdd5: the gate rises above it across the pass leaf's 40 kohm gate
resistor while the switch conducts, so a stronger pull-up in the driver
cannot help. Attempts, as the pass gate's peak at tt and ff_hot:

- a two-way clamp from the gate to vdd5, biased a threshold under vdd5 and
  released while tripped: 5.071 and 5.572 V, but it pulled the resting gate
  up to vdd5 and the -10 V surge's oxide row read 5.527 V at ff_hot;
- a one-way clamp from the gate to vss, its gate a threshold under vdd5
  through a 1/40 replica: 5.072 and 5.563 V, but the negative surge at
  ss_cold stopped with 'timestep too small' at the trigger's well junction;
  a 1/80 replica reached 4.999 and 5.481 V but left the resting gate 0.21 V
  under vdd5 at ff_hot, beyond the 0.2 V that surge7, startup and
  neg_surge_recovery allow;
- kept: the one-way clamp with a 1/80 replica and a 0.7 pF capacitor that
  holds its bias against the edge, 5.021 and 5.508 V.

At ff_hot vdd5 is the rating itself, so the remaining 8 mV, and the few mV
by which other gates at vdd5 read over it, stay listed.

Driver's hold capacitor
-----------------------

The supply monitor's capacitor from hold to vdd5 was a MIM, which holds all
of vdd5 while the monitor is on: 5.01 V at tt and about 5.5 V at ff_hot,
against the MIM's 5.0 V. It is now a pfet capacitor of 15 um by 15 um with
its channel and well on vdd5, about 290 fF near zero bias against the MIM's
295 fF, and the driver grew from 25.7 um to 45.5 um in height.

Pass switch at the hold pulse's 10.5 V
--------------------------------------

The hold bench's pulse holds the pad at the 10.5 V drain rating itself, and
with the 42 ohm source's drop the pad sits at 10.4989 V. At tt the pass
switch read 10.504 V from drain to source at 32.01 us, the instant the pad
arrived there: the driver's fast-fall pfet takes the pass gate down to about
one threshold, and the last volt falls through the pass leaf's 40 kohm gate
resistor, still coupling cc 5.2 mV below vss through the channel's
capacitance once the pad's own rise, which had coupled cc upward, has
stopped. Attempts at tt in a scratch copy of the pulse run, as the largest
drain-to-source voltage:

- the driver's pull-down at a quarter and at four times its width: 10.5043
  and 10.5040 V, because the gate's tail is set by the resistor;
- the gate resistor halved: 10.5011 V;
- the gate resistor quartered: 10.4999 V, but cc then dips 25 mV below vss
  as the pad falls, and the tracker, which pulls the gate below vss against
  the driver through that resistor in a negative surge, would need four
  times its current, so it was not kept.

The row stays listed in ``signoff/pending``.

VCONN short at ff_hot
---------------------

With the limit's compensation capacitor's well added to mid's junction, the
short bench at ff_hot stopped with 'timestep too small' 0.3 us after the
short at a largest step of 0.1 us (clean-clone ``.ci/run`` on commit
52ab746). The bench now runs at a largest step of 0.05 us, and ends at
every corner (peak 1.7832 A and limit 0.5253 A at ff_hot, run Y of the
datasheet).

CI time with the stress scan
----------------------------

The clean-clone ``.ci/run`` on commit 2170f23 took 2249 s against the
specification's 30 minute aim. The faults stage alone took 1170 s: a fault
aimed at a row simulates the row's bench at its corners one after the
other, and the surge bench, which records every device of both cells, took
about 390 s a corner, because its runs held a largest step of 0.05 us, and
0.01 us in the negative surges, over the whole 600 us (60,000 steps in the
negative surge with VCONN on, 150 s at tt). The edges now have a grid of
breakpoints at those steps over 10 us from their start, and the run's
largest step is 0.5 us between them: the bench takes about 116 s at tt, its
figures moved by at most 0.1 mV, and the off-hold current, read over the
surge's tail, by 2 %.

The next clean-clone ``.ci/run``, on commit e7112b9, took 1770 s: its faults
stage fell to 544 s, and the whole-circuit rows now waited on the startup
bench, which ran the guard's power-up cases and then the VCONN cell's 13
power-up orders in one worker, 600 to 756 s a corner while at most three
runs were left beside it. The VCONN orders, which need nothing of the
guard's trim, now run as their own bench, vconn_startup.

Switch back on through the release with the pad high
-----------------------------------------------------

With the timer at 200 periods and the pad held at 9.5 V through 42 ohm, the
pass gate rose to 4.54 V at tt and 5.35 V at ff_hot after the release, and to
4.88 V at tt with the pad at 9.0 V (sustained bench, ``signoff sim`` at the
three corners on commit 2d7f77f). While reset_hv is high, Mpr cuts Mp0's
feedback and Mn0, its gate joined to sense, is the only pull on trip_n. At
the set point Mn0 sinks about Mp0's threshold over R_b, but the driver reads
the guard as tripped only with trip_n 2 to 3 V under vdd5, which takes three
to four times that current and a pad 1 to 1.6 V over the trip level. In
between, ls_down and the gate inverter read the same trip_n differently, so
the switch could be on while release stayed high.

A release pull-down Mn1 of 16 times Mn0's W/L, switched in by reset_hv, holds
trip_n low down to a pad about 0.5 V under the trip level. Alone it leaves
trip_n to cross the driver's and ls_down's thresholds slowly as the pad
falls, with up to 1 mA through the driver over 0.2 to 0.4 V of pad, so a
snap was added that drains set once trip_n climbs past an nfet threshold.
Three attempts at the snap failed before the kept one.

- An nfet on trip_n from set to vss, sharing Mn1's switch. The set level on
  the model's latch ramp (a scratch copy of its deck) moved up by 1.8 mV at
  tt, because the nfet's gate on trip_n and its channel on set made a Miller
  capacitor across Mn0 (0.3 mV with the nfet at W 0.42 um, L 1 um and a
  switch of its own).
  With release held high from power-up the guard then never tripped below
  10.5 V at any corner (release_held bench, ``signoff sim`` at the three
  corners), because the nfet held sense down at any pad.
- A diode from set of W 0.42 um, L 2 um in series with the nfet, a sink that
  scales with Mn1's current. With release held high the guard turned off at
  8.13 to 8.27 V and on at 7.75 to 7.90 V, but at ff_hot trip_n rose only to
  3.97 V after the let-go. When release fell, Mpr turned on before Mn1's
  switch turned off, Mp0 conducted, and the latch set again with the pad at
  7.86 V, so the switch stayed off after the pad had fallen to 0 V (sustained
  bench at ff_hot).
- The same diode at L 0.5 um lifted trip_n to 5.23 V at ff_hot, but with
  release held high the guard then never tripped below 10.5 V at tt and
  ff_hot (scratch decks of the sustained and release_held benches).

The diode is kept at L 1 um. trip_n reaches 4.65 V at ff_hot before release
falls, and the latch rearms at every corner. With release held high the
guard turns off at 8.59 to 9.18 V and on again at 7.75 to 7.90 V (run H of
the datasheet).

Hvntm spacing, met again
------------------------

The release row was first drawn with shared guard rings, which put the
devices' hvntm 0.68 um apart against 0.7 um, as in the earlier case above,
and rings that overlapped by less than a ring's width split the tap
contacts into shapes that are not rectangles. The row's rings now stand
0.4 um apart.
