* amacc -10 V surge at the pad
.include ../ip/amacc.spice
.include ../ip/amacc_vconn.spice
.include fixture.spice

* a forward-biased n-well junction of the trigger stalls the solver at reltol 1e-6 ('timestep too small'),
* and with trapezoidal steps at 1e-3 once the pad returns through about -0.27 V. the surge therefore runs
* at 1e-3 with gear steps, twice: at 0.01 us to 40 us for the edge, where the cc dip is within 13 mV of
* its value at 0.002 us, and at 1 us to the end.
* no trip level is read here, which is what needs the tighter tolerance elsewhere.
.options reltol=1e-3 method=gear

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
xvconn pad vdd5 vlogic 0 amacc_vconn_idle
xdut pad cc trim0 trim1 trim2 release_lv trip_n_lv vdd5 vlogic 0 amacc

* largest voltage across the switch's oxide, to either end of its channel
boxide oxide 0 v = max(abs(v(xdut.gate) - v(pad)), abs(v(xdut.gate) - v(cc)))

.control
tran 0.002u 40u 0 0.01u
meas tran edge_oxide_max_v max v(oxide) from=29u to=40u
meas tran edge_cc_min_v min v(cc) from=29u to=40u
tran 0.02u 610u 0 1u
meas tran late_oxide_max_v max v(oxide) from=40u to=610u
meas tran late_cc_min_v min v(cc) from=40u to=610u
let pass_oxide_max_v = (tran1.edge_oxide_max_v + late_oxide_max_v + abs(tran1.edge_oxide_max_v - late_oxide_max_v)) / 2
let cc_min_v = (tran1.edge_cc_min_v + late_cc_min_v - abs(tran1.edge_cc_min_v - late_cc_min_v)) / 2
print pass_oxide_max_v cc_min_v
meas tran flag_min_v min v(trip_n_lv) from=20u to=610u
meas tran vlogic_v find v(vlogic) at=603u
let flag_min_ratio = flag_min_v / vlogic_v
print flag_min_ratio
* the wave is within 10 mV of zero from 503 us, so the gate is read 100 us later
meas tran gate_late_v find v(xdut.gate) at=603u
meas tran vdd_late_v find v(vdd5) at=603u
let gate_recovery_v = vdd_late_v - gate_late_v
print gate_recovery_v
meas tran pad_min_v min v(pad) from=29u to=610u
.endc
.end
