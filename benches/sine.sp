* amacc 5 V peak sine at the pad
.include ../ip/amacc.spice
.include ../ip/amacc_vconn.spice
.include fixture.spice

* supplies
vsupply vdd5 0 pwl(0 0 10u {vdd})
vlogic vlogic 0 pwl(0 0 10u {vlogic})

* 0 to 5 V at 100 kHz, two periods from 30 us
vsource source 0 sin(2.5 2.5 100k 30u 0 -90)
rsource source pad 42

* code 4, release held low
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 vdd5 1k
xrelease vlogic 0 0 vlogic vlogic release_lv sky130_fd_sc_hd__inv_1

xfixture pad cc trip_n_lv vlogic 0 amacc_fixture
xvconn pad vdd5 vlogic 0 amacc_vconn_idle
xdut pad cc trim0 trim1 trim2 release_lv trip_n_lv vdd5 vlogic 0 amacc

* pad minus cc while the pad is at most 2.5 V
berror error 0 v = v(pad) <= 2.5 ? v(pad) - v(cc) : 0

.tran 0.02u 50u 0 0.05u
.meas tran rd_peak_v max v(cc) from=30u to=50u
.meas tran follow_error_v max v(error) from=30u to=50u
.end
