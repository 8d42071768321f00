.subckt amacc_fixture pad cc trip_n_lv vlogic vss

* bond pad and cc load
cpad pad vss 2p
rd cc vss 5.1k

* flag loaded by the timer's input cell
xflag trip_n_lv vss vss vlogic vlogic flag_out sky130_fd_sc_hd__buf_1
cflag flag_out vss 5f

.ends amacc_fixture
