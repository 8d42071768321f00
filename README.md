# AMACC

AMACC is a latched over-voltage guard for the CC pin of a USB Type-C
power-delivery controller, built in SKY130. A wide nfet_g5v0d10v5 pass switch
joins the CC pad to the internal CC node and passes normal signalling. When
the pad rises through a trimmed trip level of 8.5 V, a trigger path of four
diode-connected pfet_g5v0d10v5 devices and a tapped res_high_po ladder sets a
cross-coupled latch, and a gate driver holds the switch off through a
1.2/50 us surge. A reset timer in SystemVerilog releases the latch a
programmed number of 1 MHz clock periods after the trip, and the latch rearms
once the pad is below the trip level.

```
 pad ──┬──────────────── pass switch ─────────────── cc ── Rd, PHY
       │                      │ gate
       │                driver (two inverters)
       │                      │ trip_n
 trigger path ── sense ──> latch (Mn0, Mp0, Mpr, R_b) <── reset_hv ── ls_up <── release_lv ──┐
 R_lim, 4 pfet diodes,        │                                                             │
 ladder, tap selector <── trim[2:0]                                                    reset timer
                       trip (driver first stage) ── ls_down ── trip_n_lv ─────────────────> (1.8 V)
```

The latch follows the resistor-coupled scheme of Ke and Ker, "On-Chip
Over-Voltage Protection Design Against Surge Events on the CC Pin of USB
Type-C Interface", IEEE Transactions on Electron Devices, 2020 (Section III-A).
Here the Zener diode is replaced by the pfet stack, and the sense resistor by
a ladder whose tap is chosen by a 3-bit trim code.

## Results

The table is `spec/table.md` of `signoff run signoff/amacc.toml` (signoff
1.6c), as run by `.ci/run` in a clean clone of commit 8da701b, at the corners tt (5 V, 27 C),
ss_cold (4.5 V, -40 C, resistance and capacitance high) and ff_hot (5.5 V,
85 C, low), with 30 mismatch samples where a row asks for them. Every figure
comes from the schematic, since no block is drawn yet. The verdict of that
run is SIGNOFF OPEN.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| 5 V peak sine at the pad, peak voltage at Rd | at most 5 | 4.2338 | V | ff_hot | met on the schematic |
| 5 V peak sine, pad minus Rd while the pad is at most 2.5 V | at most 0.2 | 0.001962 | V | ss_cold | met on the schematic |
| 7 V surge, pass gate below the 5 V supply | at most 0.2 | 6.1121e-05 | V | ff_hot | met on the schematic |
| 10 V surge, from the pad crossing the trip level to the pass gate below 0.3 V | at most 1 | 0.1502 | us | tt | met on the schematic |
| 10 V surge, peak voltage at Rd | at most 5 | 4.3367 | V | ff_hot | met on the schematic |
| no reset, highest pass gate voltage in the 100 us after a trip | at most 0.3 | 1.1753e-05 | V | ff_hot | met on the schematic |
| whole circuit at typical, timer set to 200 periods, trip to release | at least 180, at most 220 | 201.74 | us | tt | met on the schematic |
| whole circuit, timer set to 200 periods, trip to release | at least 180, at most 220 | 201.82 | us | ff_hot | met on the schematic |
| trip level after production trim at 27 C and 5 V, every mismatch sample | at least 8.25, at most 8.75 | 8.572 | V | tt sample 13 | met on the schematic |
| trip level after production trim at 27 C and 5 V, measured at the corner | at least 7.5, at most 9.5 | 8.109 | V | ff_hot | met on the schematic |
| trip level after production trim, measured at the corner (stretch) | at least 7.8, at most 9.2 | 8.109 | V | ff_hot | met on the schematic (stretch) |
| untrimmed trip level at 27 C and 5 V, recorded | no limit | 8.5109 | V | tt | measured on the schematic (stretch) |
| untrimmed trip level at 27 C and 5 V, one sigma of mismatch, recorded | no limit | 0.015391 | V | tt, sigma of 30 samples | measured on the schematic (stretch) |
| trip level span over the eight trim codes | at least 1.4 | 1.5395 | V | ss_cold | met on the schematic |
| smallest trip level step between adjacent trim codes | at least 0.15 | 0.21323 | V | ss_cold | met on the schematic |
| largest trip level step between adjacent trim codes | at most 0.25 | 0.23337 | V | ff_hot | met on the schematic |
| quiescent current from the 5 V supply | at most 20 | 9.0118e-05 | uA | tt | met on the schematic |
| current from a 5.5 V pad into the trigger path and latch at 85 C | at most 1 | 0.40521 | uA | ff_hot temp=85 | met on the schematic |
| pass gate below the 5 V supply after power-up with the pad low | at most 0.2 | 7.6856e-07 | V | ff_hot | met on the schematic |
| largest difference between model and transistor trip levels over the trim codes | at most 0.15 |  | V |  | not measured |
| self-checking timer bench, failed checks | at most 0 |  |  |  | not measured |
| timer reset test, outputs unknown after reset | at most 0 |  |  |  | not measured |
| timer setup slack, slow corner | at least 0 |  | ns |  | not measured |
| timer hold slack, slow corner | at least 0 |  | ns |  | not measured |
| timer setup slack, fast corner | at least 0 |  | ns |  | not measured |
| timer hold slack, fast corner | at least 0 |  | ns |  | not measured |
| timer detailed-route violations | at most 0 |  |  |  | not measured |

The rows that read "not measured" have no bench yet and stand in
`signoff/pending`, with every other part of the specification that is not
built yet.

## Set-up and use

The project needs the `signoff` command that is installed on this machine.
It is the project's sign-off, and only its last line SIGNOFF PASS means
signed off. It also needs ngspice with d_cosim and its Icarus shim, Icarus
Verilog and the SKY130 kit under `$PDK_ROOT`, and Python 3 with the packages
of `requirements.txt`, which the two commands install.

| Command | What it does |
|---|---|
| `make main` | builds the timer and runs the whole-circuit bench (cycle) at tt |
| `make check` | builds everything, runs `signoff run` on each configuration in `signoff/`, prints `signoff/pending` and runs the tests; CI runs exactly this |

`signoff sim signoff/amacc.toml BENCH --corner tt` runs one bench while the
design is worked on.

## Blocks

| Block | Ports | Content |
|---|---|---|
| amacc_pass | pad cc gate vss | nfet_g5v0d10v5, 1000 um in 100 fingers, L 0.5 um |
| amacc_trigger | pad sense trim0 trim1 trim2 vdd5 vss | R_lim of 15 units, four pfet diodes of W 1 um and L 6.5 um in their own n-wells, a ladder of 191 units of 6.75 kohm, a tree of nmos tap switches |
| amacc_latch | sense trip_n reset_hv vdd5 vss | Mn0 (W 1 um, L 8 um), Mp0 in series with the reset device Mpr, R_b of 0.8 Mohm |
| amacc_driver | trip_n trip gate vdd5 vss | two inverters of 5 V devices, the second sized for the pass gate |
| amacc_ls_up | release_lv reset_hv vlogic vdd5 vss | 1.8 V input inverter, cross-coupled 5 V pair that powers up with reset_hv low |
| amacc_ls_down | trip trip_n_lv vlogic vss | one inverter of 5 V devices supplied from vlogic |
| amacc | pad cc trim0 trim1 trim2 release_lv trip_n_lv vdd5 vlogic vss | the top, which wires the blocks and carries estimated wire loads |
| reset_timer | clk rst_n trip_n count[7:0] released | two-stage synchronizer on trip_n, release after count periods (0 means 256) |

Each block is one SPICE subcircuit in `ip/`, and the timer is in `rtl/`.

## Trip level and trim

The trip current is I_t = V_set / R_tap(code), where V_set is the sense
voltage at which Mn0 sets the latch and R_tap is the ladder below the chosen
tap. The trip level is

    V_trip = I_t (R_lim + R_ladder) + 4 V_SG(I_t)

Code 4 is the untrimmed code, code 0 gives the lowest level and code 7 the
highest, in steps near 0.225 V. Production trim measures the untrimmed level
once at 27 C and 5 V and picks the code whose predicted level is nearest
8.5 V, from the design equation with the drawn tap ratios
(`amacc/trim.py`). That code is then kept at every temperature and supply.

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
| hold | command | gate_max_v, tripped_current_ua (vlogic held at 0 V) |
| cycle | command | release_us, printed only when release stays low for 225 clock periods before the surge and a second surge trips again |
| trim | command | trip_untrimmed_v, trim_code, trip_trimmed_v |
| codes | deck | range_v, step_min_v, step_max_v |
| iq | deck | vdd5_current_ua |
| leak | command | pad_current_ua |
| startup | deck | gate_droop_v, the worse of the two supply orders |

Every bench runs with reltol at 1e-6, because the latch sets at a fold and a
looser tolerance moves the trip level by tens of millivolts
(`doc/failures.rst`).

## Documents

| File | Content |
|---|---|
| `doc/design_review.rst` | the findings of the plan's review, with their fixes and benches |
| `doc/failures.rst` | design failures met so far, with cause and fix |
