.subckt amacc_fixture pad cc trip_n_lv vlogic vss

* bond pad and cc load
cpad pad vss 2p
rd cc vss 5.1k

* flag loaded by the timer's input cell
xflag trip_n_lv vss vss vlogic vlogic flag_out sky130_fd_sc_hd__buf_1
cflag flag_out vss 5f

.ends amacc_fixture

.subckt amacc_vconn_idle pad vdd5 vlogic vss

* the VCONN switch on the same pad, held off by the logic, with its supply on vdd5
xon vlogic vss vss vlogic vlogic on_lv sky130_fd_sc_hd__inv_1
xvconn vdd5 pad on_lv limit_n_lv vdd5 vlogic vss amacc_vconn
xlimit limit_n_lv vss vss vlogic vlogic limit_out sky130_fd_sc_hd__buf_1
climit limit_out vss 5f

.ends amacc_vconn_idle
