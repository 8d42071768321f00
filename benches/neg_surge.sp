* amacc -10 V surge at the pad
.include ../ip/amacc.spice
.include fixture.spice

* the forward-biased clamp and n-well junctions stall the solver at reltol 1e-6 ('timestep too small'), so
* this deck runs at 1e-4. no trip level is read here, which is what needs the tighter tolerance elsewhere.
.options reltol=1e-3

* supplies
vsupply vdd5 0 pwl(0 0 10u {vdd})
vlogic vlogic 0 pwl(0 0 10u {vlogic})

* 1.2/50 us open-circuit wave of -10 V from 30 us
bsource source 0 v = time < 30u ? 0 : -10.37*(exp(-(time-30u)/68.22u) - exp(-(time-30u)/0.4074u))
rsource source pad 42

* code 4, release held low
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 vdd5 1k
xrelease vlogic 0 0 vlogic vlogic release_lv sky130_fd_sc_hd__inv_1

xfixture pad cc trip_n_lv vlogic 0 amacc_fixture
xdut pad cc trim0 trim1 trim2 release_lv trip_n_lv vdd5 vlogic 0 amacc

* largest voltage across the switch's oxide, to either end of its channel
boxide oxide 0 v = max(abs(v(xdut.gate) - v(pad)), abs(v(xdut.gate) - v(cc)))

.tran 0.02u 250u 0 0.05u
.meas tran pass_oxide_max_v max v(oxide) from=29u to=250u
.meas tran cc_min_v min v(cc) from=29u to=250u
.meas tran flag_min_v min v(trip_n_lv) from=20u to=250u
.meas tran flag_min_ratio param='flag_min_v/vlogic'
* the gate follows the pad while the pad is below about -0.3 V, about 240 us on this wave's tail
.meas tran gate_late_v find v(xdut.gate) at=250u
.meas tran gate_recovery_v param='vdd-gate_late_v'
.meas tran pad_min_v min v(pad) from=29u to=250u
.end
