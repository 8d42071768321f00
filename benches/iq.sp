* amacc quiescent current
.include ../ip/amacc.spice
.include ../ip/amacc_vconn.spice
.include fixture.spice

* supplies
vsupply vdd5 0 pwl(0 0 10u {vdd})
vlogic vlogic 0 pwl(0 0 10u {vlogic})

* pad held at 0 V
vsource source 0 0
rsource source pad 42

* code 4, release held low
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 vdd5 1k
xrelease vlogic 0 0 vlogic vlogic release_lv sky130_fd_sc_hd__inv_1

xfixture pad cc trip_n_lv vlogic 0 amacc_fixture
xvconn pad vdd5 vlogic 0 amacc_vconn_idle
xdut pad cc trim0 trim1 trim2 release_lv trip_n_lv vdd5 vlogic 0 amacc

.tran 0.1u 40u 0 0.2u
.meas tran supply_avg avg i(vsupply) from=30u to=40u
.meas tran vdd5_current_ua param='-supply_avg*1e6'
.end
