# AMACC

AMACC is a latched over-voltage guard for the CC pin of a USB Type-C power-
delivery controller, built in SKY130. A wide nfet_g5v0d10v5 pass switch joins
the CC pad to the internal CC node and passes normal signalling. When the pad
rises through a trimmed trip level of 8.5 V, a trigger path of three diode-
connected pfet_g5v0d10v5 devices and a tapped res_high_po ladder sets a cross-
coupled latch, and a gate driver holds the switch off through a 1.2/50 us
surge. A reset timer in SystemVerilog releases the latch a programmed number
of 1 MHz clock periods after the trip. While the release lasts, a pad that is
still above the trip level keeps the switch off, and the guard lets go and
rearms once the pad falls below its let-go level, 7.75 to 7.90 V over the
corners, about 0.5 V under the trip level. A supply monitor in the driver
holds the switch off while vdd5 is too low for the latch to work, so a pad
that is already high at power-up never finds the switch half on.

```
 pad ──┬──────────────── pass switch ─────────────── cc ── Rd, PHY
       │                      │ gate
       │                driver (two inverters, power-up hold)
       │                      │ trip_n
 trigger path ── sense ──> latch (Mn0, Mp0, Mpr, R_b) <── reset_hv ── ls_up <── release_lv ──┐
 R_lim, 3 pfet diodes,        │                                                             │
 ladder, tap selector <── trim[2:0]                                                    reset timer
                       trip (driver first stage) ── ls_down ── trip_n_lv ─────────────────> (1.8 V)
```

The latch follows the resistor-coupled scheme of Ke and Ker, "On-Chip
Over-Voltage Protection Design Against Surge Events on the CC Pin of USB
Type-C Interface", IEEE Transactions on Electron Devices, 2020 (Section III-A).
Here the Zener diode is replaced by the pfet stack, and the sense resistor by
a ladder whose tap is chosen by a 3-bit trim code.

A companion cell on the same pad, `amacc_vconn`, switches the VCONN supply
onto the CC pin that the cable's CC wire does not reach (USB Type-C Cable and
Connector Specification, section 4.4.3 and Table 4-4), up to 1 W at 5 V. Two
pfet_g5v0d10v5 of 13,000 um each sit back to back on a common source and
well (mid). A hold keeps the off switch at mid through every pad edge, a
pad-sense junction slews the turn-on, a current limit holds the
switch at 0.3 to 0.6 A, and a reverse comparator opens it while the pad is
above vconn. A VCONN controller in the logic, beside the reset timer, turns
the switch on while vconn_en is high and the guard is not tripped, and
latches a fault when the limit has held for 50 clock periods.

```
 vconn ──┬── Mv1 ──┬── Mv2 ──┬── pad (shared with the guard)
         │      mid (wells)  │
         │        gv         │
         │  gate driver: hold, release, edge kick, sink     enable (no memory) <── on_lv ──┐
         │  reverse comparator (mid above vconn) ── opens                                  │
         │  current limit (Mv1 against its replica) ── regulates gv, raises limit          │
         │                                  limit ── ls_down ── limit_n_lv ──────> VCONN controller (1.8 V)
         └─────────────────────────────────────────────── vconn_en, trip_n_lv ──> on = en AND trip_n AND NOT fault
```

## Results

The datasheet (`doc/datasheet.rst`) gives the characteristics at each corner,
the model, the trim procedure, the timer and the area.

The first table is `spec/table.md` of `signoff run signoff/amacc.toml`
(signoff 1.6c), run on a clean clone of commit 2744752 (run R of the
datasheet), at the corners tt (5 V, 27 C), ss_cold (4.5 V, -40 C, resistance
and capacitance high) and ff_hot (5.5 V, 85 C, low), with 30 mismatch samples
where a row asks for them. Every whole-circuit bench simulates the guard's six
leaves extracted from their layout (capacitance only), with the VCONN cell,
off and with its vconn on vdd5, on the pad of every guard bench, the codes
bench's included. The VCONN cell's leaves and the fixture's kit logic cells
are simulated from their netlists, so signoff reports the rows as "on the
schematic". The timer and flow rows come from Icarus and OpenROAD. The rows
that are missed are listed in `signoff/pending` with their reasons.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 5 V peak sine at the pad, peak voltage at Rd | at most 5 | 4.124 | V | ff_hot | 3.0389 | 4.124 | met on the schematic |
| 5 V peak sine, pad minus Rd while the pad is at most 2.5 V | at most 0.2 | 0.0021892 | V | ss_cold | 0.0015231 | 0.0021892 | met on the schematic |
| 7 V surge, pass gate below the 5 V supply | at most 0.2 | 0.17108 | V | ff_hot | 0.12125 | 0.17108 | met on the schematic |
| 10 V surge, from the pad crossing the trip level to the pass gate below 0.3 V | at most 1 | 0.37397 | us | tt | 0.35842 | 0.37397 | met on the schematic |
| 10 V surge, peak voltage at Rd | at most 5 | 4.2196 | V | ff_hot | 3.0845 | 4.2196 | met on the schematic |
| no reset, highest pass gate voltage in the 100 us after a trip | at most 0.3 | 0.045397 | V | ff_hot | 0.036236 | 0.045397 | met on the schematic |
| whole circuit at typical, timer set to 200 periods, trip to release | at least 180, at most 220 | 201.63 | us | tt | 201.63 | 201.63 | met on the schematic |
| whole circuit, timer set to 200 periods, trip to release | at least 180, at most 220 | 201.69 | us | ff_hot | 201.63 | 201.69 | met on the schematic |
| trip level after production trim at 27 C and 5 V, every mismatch sample | at least 8.25, at most 8.75 | 8.3867 | V | tt sample 3 | 8.3867 | 8.609 | met on the schematic |
| trip level after production trim at 27 C and 5 V, measured at the corner | at least 7.5, at most 9.5 | 8.4039 | V | ss_cold | 8.4039 | 8.5933 | met on the schematic |
| trip level after production trim, measured at the corner (stretch) | at least 7.8, at most 9.2 | 8.4039 | V | ss_cold | 8.4039 | 8.5933 | met on the schematic (stretch) |
| untrimmed trip level at 27 C and 5 V, recorded | no limit | 8.5933 | V | tt | 8.5769 | 8.6971 | measured on the schematic (stretch) |
| untrimmed trip level at 27 C and 5 V, one sigma of mismatch, recorded | no limit | 0.012623 | V | tt, sigma of 30 samples | 0.012623 | 0.012623 | measured on the schematic (stretch) |
| trip level span over the eight trim codes | at least 1.4 | 1.5228 | V | ss_cold | 1.5228 | 1.6472 | met on the schematic |
| smallest trip level step between adjacent trim codes | at least 0.15 | 0.20747 | V | ss_cold | 0.20747 | 0.22281 | met on the schematic |
| largest trip level step between adjacent trim codes | at most 0.25 | 0.24467 | V | ff_hot | 0.22887 | 0.24467 | met on the schematic |
| quiescent current from the 5 V supply | at most 20 | 8.9785 | uA | tt | 8.9785 | 8.9785 | met on the schematic |
| current from a 5.5 V pad into the trigger path and latch at 85 C | at most 1 | 0.44379 | uA | ff_hot temp=85 | 0.35136 | 0.44379 | met on the schematic |
| pass gate below the 5 V supply after power-up with the pad low | at most 0.2 | 0.17132 | V | ff_hot | 0.12145 | 0.17132 | met on the schematic |
| largest difference between model and transistor trip levels over the trim codes | at most 0.15 | 0.029532 | V | ff_hot | 0.010045 | 0.029532 | met on the schematic |
| self-checking timer bench, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| timer reset test, outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| timer setup slack, slow corner | at least 0 | 9.1391 | ns | tt | 9.1391 | 9.1391 | met |
| timer hold slack, slow corner | at least 0 | 0.6293 | ns | tt | 0.6293 | 0.6293 | met |
| timer setup slack, fast corner | at least 0 | 9.6273 | ns | tt | 9.6273 | 9.6273 | met |
| timer hold slack, fast corner | at least 0 | 0.1611 | ns | tt | 0.1611 | 0.1611 | met |
| timer detailed-route violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| highest cc while vdd5 ramps from 0 V over 100 us with the pad held at 9.5 V | at most 0.5 | 0.0018534 | V | ff_hot | 0.00025647 | 0.0018534 | met on the schematic |
| highest cc while vdd5 ramps from 0 V in 1 us with the pad held at 9.5 V | at most 0.5 | 0.0019026 | V | ff_hot | 0.00065574 | 0.0019026 | met on the schematic |
| highest cc while vdd5 falls over 100 us, stays off for 20 us and returns in 10 us, pad held at 9.5 V | at most 0.5 | 0.0099548 | V | ff_hot | 0.00029038 | 0.0099548 | met on the schematic |
| lowest trip_n_lv as a share of vlogic while vdd5 powers up after vlogic, pad low | at least 0.9 | 0.99997 |  | ss_cold | 0.99997 | 0.99998 | met on the schematic |
| vdd5 at which the power-up hold lets the pass gate go | at least 2.2, at most 4.1 | 3.734 | V | ss_cold | 2.8363 | 3.734 | met on the schematic |
| trip level after production trim at 27 C and 5 V, measured at -40 and 85 C and the corner's supply | at least 8.25, at most 8.75 | 8.392 | V | ss_cold temp=85 | 8.392 | 8.5025 | met on the schematic |
| vdd5 current while the guard holds a trip with the pad back at 0 V, codes 0 and 7 and the production code | at most 20 | 13.356 | uA | ff_hot | 9.6191 | 13.356 | met on the schematic |
| current out of the trigger path into the pad while the guard holds a trip with the pad back at 0 V | at least -0.01, at most 0.01 | 0.033083 | uA | ff_hot | 0.029797 | 0.033083 | missed on the schematic |
| the same, read at the guard's own pad pin, without the off VCONN switch's own current into the pad | at least -0.01, at most 0.01 | 7.7252e-05 | uA | tt | 4.6816e-05 | 7.7252e-05 | met on the schematic |
| pad held at 9.0 V and at 9.5 V through 42 ohm past the release of the timer at 200 periods, highest pass gate from the trip until the pad starts to fall | at most 0.3 | 0.044433 | V | ff_hot | 0.035332 | 0.044433 | met on the schematic |
| the 9.0 V run, pad falling at 10 mV/us with release still high, pad level at which the pass gate rises through half the supply | at least 5.5, at most 8.25 | 7.8963 | V | tt | 7.7514 | 7.8963 | met on the schematic |
| the same runs, pass gate below the 5 V supply from 60 to 70 us after the pad falls to 0 V | at most 0.2 | 0.17108 | V | ff_hot | 0.12125 | 0.17108 | met on the schematic |
| the same runs, lowest trip_n_lv as a share of vlogic from 60 to 70 us after the pad falls to 0 V | at least 0.9 | 1 |  | tt | 1 | 1 | met on the schematic |
| -10 V surge, largest voltage from the pass gate to either end of the switch's channel | at most 5.5 | 5.3424 | V | ff_hot | 4.3859 | 5.3424 | met on the schematic |
| -10 V surge, lowest cc | at least -0.5 | -0.67074 | V | ss_cold | -0.67074 | -0.52896 | missed on the schematic |
| -10 V surge, lowest trip_n_lv as a share of vlogic | at least 0.9 | 1 |  | tt | 1 | 1 | met on the schematic |
| -10 V surge, pass gate below the 5 V supply 100 us after the surge | at most 0.2 | 0.17415 | V | ff_hot | 0.12549 | 0.17415 | met on the schematic |
| VCONN on, vconn minus pad at 200 mA with vconn at 4.5 V | at most 0.25 | 0.18738 | V | ff_hot | 0.14576 | 0.18738 | met on the schematic |
| on_lv rising to the pad at 90 % of vconn, into 25 ohm with 1 uF | at most 300 | 271.99 | us | ss_cold | 128.89 | 271.99 | met on the schematic |
| peak switch current during that turn-on | at most 0.3 | 0.22025 | A | ff_hot | 0.17413 | 0.22025 | met on the schematic |
| lowest limit_n_lv as a share of vlogic during that turn-on and with a steady 250 mA load | at least 0.9 | 1 |  | tt | 1 | 1 | met on the schematic |
| vconn current while on, load excluded | at most 50 | 21.862 | uA | ff_hot | 17.055 | 21.862 | met on the schematic |
| pad current with VCONN off, pad at 5.5 V, vconn at 0 V, 4.5 V and 5.5 V, with the switch drains' pnps | at most 0.4 | 0.061102 | uA | ff_hot temp=85 | 0.031741 | 0.061102 | met on the schematic |
| switch current 10 us after vlogic falls to 0 V with VCONN on | at most 0.01 | 0.0009485 | mA | ff_hot | 0.00070039 | 0.0009485 | met on the schematic |
| switch current 10 us after vdd5 falls to 0 V in 10 us with VCONN on and vconn still up | at most 0.01 | 0.00077709 | mA | ff_hot | 0.00070796 | 0.00077709 | met on the schematic |
| regulated current into 0.5 ohm to vss, lowest and highest from 10 to 40 us after the short | at least 0.3, at most 0.6 | 0.52528 | A | ff_hot | 0.4207 | 0.52528 | met on the schematic |
| peak switch current within 2 us of the short | at most 2 | 1.7832 | A | ff_hot | 0.99737 | 1.7832 | met on the schematic |
| limit loop while it regulates, into the 0.5 ohm short and into 5 ohm with 1 uF | at least 45 | 57.574 | deg | ss_cold | 57.574 | 62.841 | met on the schematic |
| short to switch current below 1 mA, controller co-simulated | at least 45, at most 60 | 56.773 | us | ss_cold | 53.739 | 56.773 | met on the schematic |
| largest switch current over the 200 us after the fault, vconn_en still high | at most 1 | 0.00082245 | mA | ff_hot | 0.00050077 | 0.00082245 | met on the schematic |
| the limit's regulated current into a 0.5 ohm short at tt, over 30 fixed-seed mismatch samples, on a bench that runs only the regulation | at least 0.3, at most 0.6 | 0.49302 | A | tt sample 2 | 0.43779 | 0.49302 | met on the schematic |
| pad driven to 9 V through 2 ohm with a 1 us rise, pad crossing vconn to reverse current below 1 mA | at most 1 | 0.46684 | us | ff_hot | 0.34828 | 0.46684 | met on the schematic |
| charge back into vconn over that event | at most 0.5 | 0.058885 | uC | ff_hot | 0.03962 | 0.058885 | met on the schematic |
| largest current from vconn into the off cell from 5 us after each pad edge, over the hold pulse and both surges with VCONN off | at most 0.01 | 0.00031039 | mA | ff_hot | 0.00029934 | 0.00031039 | met on the schematic |
| largest gate to electrical source or to body of any 5 V MOSFET of both cells, over the 9 V drive, both surges with VCONN on and off, and the hold pulse | at most 5.5 | 5.538 | V | ff_hot | 4.5432 | 5.538 | missed on the schematic |
| largest gate to drain, drain to source, or drain or source to body of any 5 V MOSFET of both cells, over the same runs | at most 10.5 | 10.505 | V | ss_cold | 10.499 | 10.505 | missed on the schematic |
| largest voltage across any MIM capacitor of both cells, over the same runs | at most 5 | 4.8319 | V | ss_cold | 4.5809 | 4.8319 | met on the schematic |
| largest voltage between any two terminals of a 1.8 V MOSFET of both cells, over the same runs | at most 1.98 | 1.98 | V | ff_hot | 1.62 | 1.98 | met on the schematic |
| largest switch current over every power-up order of vdd5, vlogic and vconn, with vconn ramps of 10 and 100 us, vconn_en low | at most 0.01 | 0.0029559 | mA | ff_hot | 0.0025744 | 0.0029559 | met on the schematic |
| lowest limit_n_lv and vconn_fault_n_lv as a share of vlogic over those orders, vconn at 0 V included | at least 0.9 | 0.98995 |  | ss_cold | 0.98995 | 0.99 | met on the schematic |
| self-checking VCONN controller bench, failed checks at RTL and on the routed netlist | at most 0 | 0 |  | tt | 0 | 0 | met |
| VCONN controller reset test, outputs unknown through and after reset | at most 0 | 0 |  | tt | 0 | 0 | met |

Four rows are missed and listed in `signoff/pending` with the attempts made
(`doc/failures.rst`):

- -10 V surge, lowest cc: -0.671 V at ss_cold against -0.5 V.
- The latched pad current with the idle VCONN cell on the pad: 30 to 33 nA
  against 10 nA, the off switch's own gate-induced drain leakage into the
  grounded pad after the 10.5 V pulse. The guard's own pad pin carries at
  most 0.08 nA.
- The 5 V devices' gate rating: 5.538 V at ff_hot, where vdd5 is 5.5 V,
  the rating itself, and a gate at vdd5 reads a few mV over it once its
  source dips below vss.
- The 5 V devices' drain rating: 10.505 V at tt and ss_cold, the pass
  switch from drain to source as the hold bench's pulse, itself at the
  10.5 V rating, reaches the pad.

`signoff/pending` also holds the misses at the crossings that were run once
outside CI (`doc/crossings.rst`). At ss, 27 C, 5 V with passives low the
largest trim step is 0.275 V against the 0.25 V of trim_step_max. At ff,
85 C, 5.5 V with passives high the trimmed level is 8.173 V against the
project's 8.25 V. The VCONN path holds every row at ss, 85 C, 4.5 V and at
ff, -40 C, 5.5 V, the short's peak 1.933 A there among them.

Each drawn block also passes its own configuration (`signoff run
signoff/amacc_pass.toml` and so on, in run Y, and the latch's and the macro's
again in run R), with DRC, LVS and
extraction passed and one or two rows on the block alone, and the macro
passes `signoff/amacc_macro.toml` with DRC, LVS, extraction and the LEF
check. All seven end in SIGNOFF PASS.

| Block | Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|---|
| amacc_pass | pad minus cc with 0.5 mA at 2.5 V and the gate at 4.5 V | at most 0.05 | 0.002519 | V | ff_hot | met, extracted |
| amacc_trigger | current from a 5.5 V pad into the trigger path at 85 C, code 4 | at most 0.5 | 0.43997 | uA | ff_hot temp=85 | met, extracted |
| amacc_latch | current from the 5 V supply while the latch holds a trip, sense loaded by the code-4 tap | at most 20 | 10.360 | uA | ff_hot | met, extracted |
| amacc_driver | from trip_n falling through half of vdd5 to the pass gate below 0.3 V, pass switch as the load | at most 0.2 | 0.078223 | us | ss_cold | met, extracted |
| amacc_ls_up | from release_lv rising through half of vlogic to reset_hv through half of vdd5 | at most 1 | 0.003737 | us | ss_cold | met, extracted |
| amacc_ls_up | reset_hv after power-up with release_lv low | at most 0.5 | 0.1064 | V | ss_cold | met, extracted |
| amacc_ls_down | trip_n_lv while tripped, as a share of vlogic | at most 0.1 | 7.3e-09 |  | ss_cold | met, extracted |
| amacc_ls_down | trip_n_lv while idle, as a share of vlogic | at least 0.9 | 0.999998 |  | ff_hot | met, extracted |
| amacc (macro) | whole extracted macro, 10 V surge, pad crossing 8.5 V to the pass gate below 0.3 V | at most 1 | 0.37108 | us | ss_cold | met, extracted |

## Set-up and use

The project needs the `signoff` command that is installed on this machine.
It is the project's sign-off, and only its last line SIGNOFF PASS means
signed off. It also needs ngspice with d_cosim and its Icarus shim, Icarus
Verilog, Magic, Netgen, KLayout, OpenROAD and Yosys with the stock
OpenROAD flow under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, and
Python 3 with the packages of `requirements.txt`, which the two commands
install.

| Command | What it does |
|---|---|
| `make main` | builds the timer and the layouts and runs the whole-circuit bench (cycle) at tt |
| `make layout` | draws the six leaf blocks and the macro `amacc` with its LEF into `build/layout/`, and writes the macro's LVS netlist into `build/lvs/` |
| `make flow` | runs the kit's stock OpenROAD flow on amacc_logic (the timer and the VCONN controller) into `build/flow/` |
| `make pictures` | redraws the layout pictures in `doc/figures/` from the GDS |
| `make sweep` | outside CI: the model's trip levels over temperature and supply at each corner, 30 mismatch samples of trim at each, and the trim yield, in `build/sweep/summary.md` (about 25 minutes) |
| `make held` | outside CI: the release_held bench at the three corners, into `build/held/` (about 3 minutes) |
| `make plots` | outside CI: the datasheet's plots in `doc/figures/`, the VCONN path's among them, from runs in `build/plots/` (run `make sweep` first) |
| `make check` | builds everything, runs `signoff run` on each configuration in `signoff/`, prints `signoff/pending` and runs the tests; CI runs exactly this |

`signoff sim signoff/amacc.toml BENCH --corner tt` runs one bench while the
design is worked on.

## Blocks

| Block | Ports | Content |
|---|---|---|
| amacc_pass | pad cc gate drive vdd5 vss | the switch (nfet_g5v0d10v5, 1000 um in 100 fingers, L 0.5 um), four pad clamp diodes of 25 um square, a gate resistor of about 38 kohm from drive to gate with a pfet across it for the trip, the gate tracker with its replica and bias, and the gate's one-way clamp to vss with its reference |
| amacc_trigger | pad sense trim0 trim1 trim2 stack0 stack1 stack2 tap1 vdd5 vss | R_lim of 15 units, three pfet diodes of W 1 um and L 20 um in their own n-wells, a ladder of 190 units of 6.75 kohm, a tree of nmos tap switches; stack0 to stack2 are the wells, whose junctions to the substrate sit in the top, and tap1 is the ladder's second tap |
| amacc_latch | sense trip_n reset_hv vdd5 vss | Mn0 (W 1 um, L 8 um), Mp0 in series with the reset device Mpr, R_b of 32 units of 25 um (about 0.9 Mohm), the two joins from sense to Mn0's gate (set), and behind a switch on reset_hv the release pull-down Mn1 (W 2 um, L 1 um) and the snap, a diode from set in series with an nfet on trip_n |
| amacc_driver | trip_n trip gate ladder vdd5 vss (gate is the top's net drive) | two inverters of 5 V devices, the second sized for the pass gate, the power-up hold, and a pull-down on the pass gate driven from the ladder |
| amacc_ls_up | release_lv reset_hv vlogic vdd5 vss | 1.8 V input inverter, cross-coupled 5 V pair that powers up with reset_hv low |
| amacc_ls_down | trip trip_n_lv vlogic vss | one inverter of 5 V devices supplied from vlogic |
| amacc | pad cc trim0 trim1 trim2 release_lv trip_n_lv vdd5 vlogic vss | the top, which wires the blocks; after its `* not drawn` line it carries the loads of the macro's own wiring and the diodes' well junctions, which the layout has as no devices |
| reset_timer | clk rst_n trip_n count[7:0] released | two-stage synchronizer on trip_n, release after count periods (0 means 256) |
| amacc_vconn_switch | vconn pad mid gv vss | Mv1 and Mv2, pfet_g5v0d10v5 of 13,000 um in 520 fingers of 25 um each, L 0.5 um, drains at vconn and the pad, common source and wells on mid |
| amacc_vconn_enable | on_lv on_hv vconn vdd5 vss | an nfet gated by on_lv against a long pfet, and an inverter, with no memory, and a weak nfet gated by vconn that holds on_hv low while vdd5 is down |
| amacc_vconn_gate | gv mid pad on_hv vdd5 vss | R_gs of 3.3 Mohm; the hold, a 200 um pfet from mid to gv whose gate a 12 to 20 nA sink keeps 1.7 V below mid while on_hv is low, and its release while on; the turn-off edge from on_hv through a 1 pF MIM and a cascode; the kick mirror of 80 that pulls gv to mid while vdd5 is absent; a sink of about 2 uA from on_hv with a cascode on vdd5, slewed by a 3000 um2 pad-sense junction 100 times over |
| amacc_vconn_reverse | vconn pad mid gv on_hv vdd5 vss | a common-gate pair that compares mid with vconn and pulls gv to mid about 25 mV above vconn |
| amacc_vconn_limit | vconn pad mid gv on_hv limit vdd5 vss | a self-biased reference of about 2 uA, a replica of 64 of Mv1's fingers in series, a common-gate comparator, a pull-up of 40 times its current into gv, a 44 pF pfet capacitor from gv to mid that compensates the loop, and the delayed limit flag |
| amacc_vconn | vconn pad on_lv limit_n_lv vdd5 vlogic vss | the VCONN cell, which wires its leaves and one amacc_ls_down; after its `* not drawn` line it carries the switch's well junction, the pad-sense plate's well junction and the vertical pnps of both switch drains |
| vconn_ctl | clk rst_n vconn_en trip_n_lv limit_n_lv on_lv vconn_fault_n_lv | two-stage synchronizers, on_lv = vconn_en AND trip_n_lv AND NOT fault, the fault after 50 periods of limit, cleared by vconn_en low |
| amacc_logic | the timer's and the controller's ports | the top that the stock flow routes, holding reset_timer and vconn_ctl |

Each block is one SPICE subcircuit in `ip/`, and the timer is in `rtl/`.

## Power-up hold

While vdd5 rises, the tap selector cannot pass sense to Mn0 until vdd5 is
about 2.0 V at tt (1.7 V at ff_hot, 2.4 V at ss_cold), because its gates are
the trim pins in the vdd5 domain. Below that level the latch cannot set, and a
pad that is already high (a CC short to VBUS at plug-in) would find the switch
half on. The driver therefore contains a supply monitor. Three long
diode-connected nfets from vdd5 bias a wide detector nfet, whose load is a
chain of five long pfets. While the detector is off, its drain (hold) follows
vdd5, turns off a pfet in series with the gate inverter's pull-up and turns
on an nfet from the pass gate to vss. A MIM capacitor of about 300 fF from hold
to vdd5 carries hold up with fast ramps and after a short power cycle, when
the weak load alone would lag. The hold lets go near 3.2 V at tt, 3.7 V at
ss_cold and 2.7 V at ff_hot, so its threshold tracks the nfet threshold as the
latch's set point does. The monitor draws about 1.4 uA from vdd5 and has no
hysteresis. On a slow power-down the latch lets go below about 1.1 V, and at
ff_hot the monitor has not yet returned, so a pad that stays high would find
the switch half on. A small nfet from the pass gate to vss, driven from the
ladder's second tap (tap1), closes that gap. The pad alone biases the ladder,
so with the pad at 9.5 V tap1 holds this pull-down on whatever vdd5 does,
while below the trip level it only loads the fully driven gate pull-up. The
hold acts on the gate inverter only, because a low
trip_n would set the latch through Mp0 and Mpr at every power-up, and trip
stays low, so power-up reports no trip to the timer.

## Trip level and trim

The trip current is I_t = V_set / R_tap(code), where V_set is the sense
voltage at which Mn0 sets the latch and R_tap is the ladder below the chosen
tap. The trip level is

    V_trip = I_t (R_lim + R_ladder) + 3 V_SG(I_t)

Code 4 is the untrimmed code, code 0 gives the lowest level and code 7 the
highest, in steps near 0.225 V. `amacc/model.py` holds this equation as a
model whose parameters come from block simulations at the same corner: V_set
from the latch alone, R_lim and R_tap(code) from the trigger path alone, and
V_SG(I) from its first diode, all through signoff's header and netlists, so the
drawn blocks enter from their extraction. Production trim measures the
untrimmed level once at code 4, 27 C and 5 V, fits the model at the same
process corner, 27 C and 5 V without mismatch, and programs the code whose
predicted level (the measurement plus the model's change from code 4) is
nearest 8.5 V (`amacc/trim.py`, run by `amacc/circuit.py`, which also holds
the whole circuit's trip ramp for the benches and the model). That code is then
kept at every temperature and supply. The diodes run at about 1.5 V of
overdrive, well above their zero-temperature-coefficient current, so their
V_SG rises with temperature and cancels the fall of V_set and of the
resistive term. The datasheet (`doc/datasheet.rst`) gives the trimmed level over
temperature and supply.

## Benches

Every bench ramps both supplies from 0 V in 10 us, drives the pad through
42 ohm with 2 pF of bond pad, and loads cc with Rd of 5.1 kohm. The trip
level is the pad voltage at which the pass gate falls through vdd5/2 on a
ramp of 10 mV/us. The command benches run `python3 -m amacc.bench NAME`,
which trims first and then measures at the production code.

| Bench | Kind | Figures |
|---|---|---|
| sine | deck | rd_peak_v, follow_error_v |
| surge7 | command | gate_droop_v |
| surge10 | command | trip_delay_us, rd_peak_v |
| hold | command | a 10 V surge with vlogic held at 0 V, and a 10.5 V pulse with vlogic up and release low at codes 0 and 7 and the production code: gate_max_v, the highest pass gate in the 100 us after each trip; tripped_current_ua, during the surge; latched_supply_ua and latched_pad_ua, the vdd5 current and the current out of the trigger path into the pad once the pulse has passed and the pad is back at 0 V, printed only when every trip held |
| cycle | command | release_us, printed only when release stays low for 225 clock periods before the surge and a second surge trips again |
| sustained | command | the timer co-simulated at 200 periods and the pad held at 9.0 V and at 9.5 V from before the trip to past the release: gate_max_v, the highest pass gate from the trip until the pad starts to fall; release_level_v, the pad level at which the switch turns on again while release is high, as the 9.0 V pad falls at 10 mV/us; rearm_droop_v and rearm_flag_ratio, 60 to 70 us after the pad is back at 0 V |
| release_held | command, outside CI | release held high throughout, as with a stopped clock, while the pad rises to 10.5 V and falls back at 10 mV/us: rise_level_v and fall_level_v, where the switch turns off and on |
| trim | command | trip_untrimmed_v, trim_code, trip_trimmed_v |
| model | command | trip_error_v (largest model minus transistor trip level over the eight codes), step_error_v (the same relative to code 4), the fitted parameters and both levels at each code |
| sweep | command, outside CI | the model's levels over -40 to 85 C and 4.5 to 5.5 V at every code, in levels.csv |
| timer | command, no corners | failures of the self-checking timer bench on the RTL and the routed netlist, unknown_outputs of the reset test, cases |
| flow | command, no corners | setup and hold slack at the slow and fast corners with a 5% derate, route_violations |
| codes | command | the trip level at each of the eight codes from trip ramps run slowly only around the model's level, with the VCONN cell on each pad: range_v, step_min_v, step_max_v |
| iq | deck | vdd5_current_ua |
| leak | command | pad_current_ua |
| startup | command | at the corner's production code for the pad-high cases: gate_droop_v, the worse of the two supply orders with the pad low; cc_max_v, with the pad at 9.5 V while vdd5 ramps over 100 us; hold_release_v, the monitor's threshold; flag_min_ratio, the lowest trip_n_lv over vlogic while vdd5 follows vlogic up |
| vconn | command | the VCONN cell into 25 ohm with 1 uF: drop_v at 200 mA with vconn at 4.5 V, on_time_us, inrush_peak_a, limit_free_ratio, on_supply_ua, vlogic_loss_ma, vdd5_loss_ma |
| vconn_leak | command | the off cell at 85 C with the pad at 5.5 V and vconn at 0, 4.5 and 5.5 V: off_pad_ua |
| vconn_short | command | a short of the pad through 0.5 ohm, the controller co-simulated: peak_a, limit_a, fault_us, retry_ma, and the limit loop's phase_margin_deg in .ac |
| vconn_limit | command | the limit's regulation alone into the short, per mismatch sample: limit_a |
| vconn_surge | command | both cells on one pad in the 9 V reverse drive, both surges with VCONN on and off and the hold bench's pulse: reverse_off_us, reverse_charge_uc, off_hold_ma, and the stress of every device of both cells (stress_gate_v, stress_drain_v, stress_mim_v, stress_thin_v, each with its device and run, and every device in stress.csv) |
| vconn_startup | command | the VCONN cell and its controller over every power-up order, vconn ramps of 10 and 100 us: vconn_max_ma, vconn_flag_min_ratio |
| vconn_curves | command, outside CI | the drop against switch current, for the datasheet's plot |
| trigger | deck, trigger path alone | pad_current_ua at 5.5 V and 85 C, code 4, with the latch as the sense load |
| latch | deck, latch alone | tripped_current_ua, set_v, released_v, with the driver and pass switch as the load |
| driver | deck, driver alone | fall_us into the pass switch, gate_high_v, hold_release_v |
| neg_surge | deck | a -10 V 1.2/50 us surge through 42 ohm: pass_oxide_max_v, the largest voltage from the pass gate to either end of the channel; cc_min_v; flag_min_ratio; gate_recovery_v, vdd5 minus the gate 100 us after the wave is within 10 mV of zero; pad_min_v |
| pass | deck, pass switch alone | drop_v, pad minus cc at 0.5 mA with the pad at 2.5 V and drive at 4.5 V; pad_current_ua at 5.5 V |
| ls_up | deck, up-shifter alone | delay_us at vlogic 1.62 V, powerup_v |
| ls_down | deck, down-shifter alone | low_ratio and high_ratio, the output levels over vlogic |
| macro_surge | deck, whole macro extracted | trip_delay_us, from the pad crossing 8.5 V to the pass gate below 0.3 V in a 10 V surge |

The block benches belong to the configurations `signoff/amacc_pass.toml`,
`signoff/amacc_trigger.toml` and so on, which also run DRC, LVS and
extraction of their block. macro_surge belongs to `signoff/amacc_macro.toml`,
which runs DRC, LVS, extraction and the LEF check of the whole macro.

Every bench runs with reltol at 1e-6, and every trip ramp with a maximum step
of 0.05 us, because the latch sets at a fold and a looser tolerance or a
coarser step moves the trip level by tens of millivolts
(`doc/failures.rst`).

## Negative surges

Below vss the pad is clamped by four n+ to p-well diodes of 25 um square in
amacc_pass, at about -0.7 to -0.8 V for the 0.25 A of a -10 V surge through
42 ohm. The switch's gate would otherwise stay at vdd5 and its oxide would
see vdd5 plus the clamp voltage, so a gate tracker (nfet_g5v0d10v5, W 160 um,
L 1 um, source on the pad, drain on the gate) takes the gate down toward the
pad. Its gate sits on a replica of half its width fed about 1 uA by four long
pfets, so the tracker rests at about 2.5 uA and turns on hard as the pad goes
below vss. The driver reaches the gate through a resistor of about 38 kohm
that the tracker can overcome. The rest currents of the tracker and of the
gate's one-way clamp leave the gate about 0.12 to 0.17 V under vdd5 (run R
of the datasheet), which keeps the oxide within its rating on the surge's
edge at ff_hot. A pfet across the resistor, with its gate on the
driver's side, takes the gate down at full speed when the driver trips and is
off while the tracker holds the gate below the driver.

cc still dips 0.03 to 0.17 V past the project's -0.5 V for a few nanoseconds
on the surge's edge, because the switch's channel charge goes partly into
cc as the tracker empties the gate. That row is on the pending list, with
its attempts in `doc/failures.rst`.

## Layout

Every block is drawn by a Magic Tcl script in `layout/`, which places the
kit's device generators and wires them by explicit rectangles. `make layout`
writes their GDS under `build/layout/`. Each leaf block has its own
configuration of kind analog, which runs the kit's DRC in KLayout and Magic,
LVS with Magic and Netgen, extraction with capacitance only and the block's
own bench at the three corners. `signoff/amacc.toml` names the six leaves'
layouts, so every whole-circuit bench simulates their six extractions.

`layout/amacc.tcl` places the six leaves in the macro `amacc` and wires them
by explicit paths, with every port on metal at the macro's edge, and writes
its LEF. `signoff/amacc_macro.toml` judges the macro with DRC, LVS against
`build/lvs/amacc.spice` (the top without the lines after `* not drawn`, and
the leaves), extraction, the LEF check and a 10 V surge on the whole
extraction. The wire loads in the top are the macro's own wiring on each
net, from that extraction less what the leaves' extractions carry.

| Block | Area (um2) | Drawing |
|---|---|---|
| amacc_pass | 7290.2 | the switch's 100 fingers in one array inside a p+ ring on vss and an n-well ring on vdd5, the four clamp diodes in a row above it, the tracker and replica side by side on shared rings below the switch's left end, the bias pfets, gate resistor and fall pfet at the lower left under the MIM capacitor, pad and cc on plates of metal3 and metal4 |
| amacc_trigger | 3691.4 | R_lim and the ladder as one array of four rows of equal units with dummies at both ends, the three diodes upright and side by side in their own wells beside the tap tree, the tap tree in one row |
| amacc_latch | 1440.3 | R_b as one row of 34 units with end dummies, Mpr and Mp0 between dummies in one well, Mn0 between dummies in a column, the two joins in a column of their own, and the snap diode, Mn2, the release switch and Mn1 in a row under the vss rail |
| amacc_driver | 1402.3 | the hold capacitor at the top, the monitor's long load and diode stacks in two banks below it, and the gate inverter and the ladder pull-down at their right ends |
| amacc_ls_up | 348.6 | an nmos row and a pmos row in five columns, the 1.8 V inverter in its own n-well on vlogic |
| amacc_ls_down | 47.7 | one inverter, the pfet's n-well on vlogic |
| amacc | 24725 | 185.09 um by 133.585 um, the trigger on the left, the latch, driver and both level shifters in a band along the bottom, the pass switch above them, vss on a rail around three sides and vdd5 on metal4 across the middle |

The areas are signoff's figures (CELL.area_um2) from `signoff run` on each
block's configuration. The pictures in `doc/figures/` are made from the GDS
by `make pictures`, which runs `layout/picture.py` in KLayout's Python module.

## Documents

| File | Content |
|---|---|
| `doc/datasheet.rst` | the reference manual: pins, operating conditions, electrical characteristics, trim procedure and area |
| `doc/design_review.rst` | the findings of the plan's review, with their fixes and benches |
| `doc/failures.rst` | design failures met so far, with cause and fix |
| `doc/crossings.rst` | the benches run once at the crossings of the specification's ranges, and the mismatch runs of startup and hold |
