* amacc macro 10 V surge trip delay
.include ../ip/amacc.spice
.include fixture.spice

* supplies
vsupply vdd5 0 pwl(0 0 10u {vdd})
vlogic vlogic 0 pwl(0 0 10u {vlogic})

* 1.2/50 us open-circuit wave of 10 V from 30 us
bsource source 0 v = time < 30u ? 0 : 10.37*(exp(-(time-30u)/68.22u) - exp(-(time-30u)/0.4074u))
rsource source pad 42

* code 4, release held low
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 vdd5 1k
xrelease vlogic 0 0 vlogic vlogic release_lv sky130_fd_sc_hd__inv_1

xfixture pad cc trip_n_lv vlogic 0 amacc_fixture
* the extraction has no n-well junctions of the trigger's diodes, which a positive surge keeps reverse biased
xdut pad cc trim0 trim1 trim2 release_lv trip_n_lv vdd5 vlogic 0 amacc

.tran 0.02u 45u 0 0.05u
.meas tran pad_cross when v(pad)=8.5 rise=1 from=29u
.meas tran gate_low when v(xdut.gate)=0.3 fall=1 from=29u
.meas tran trip_delay_us param='(gate_low-pad_cross)*1e6'
.end
