.subckt amacc pad cc trim0 trim1 trim2 release_lv trip_n_lv vdd5 vlogic vss

xtrigger pad sense trim0 trim1 trim2 stack0 stack1 stack2 ladder vdd5 vss amacc_trigger
xlatch sense trip_n reset_hv vdd5 vss amacc_latch
xdriver trip_n trip gate ladder vdd5 vss amacc_driver
xpass pad cc gate vss amacc_pass
xls_up release_lv reset_hv vlogic vdd5 vss amacc_ls_up
xls_down trip trip_n_lv vlogic vss amacc_ls_down

* estimated wire loads
cwire_sense sense vss 5f
cwire_trip_n trip_n vss 5f
cwire_trip trip vss 10f
cwire_gate gate vss 60f
cwire_reset reset_hv vss 10f
cwire_flag trip_n_lv vss 20f
cwire_ladder ladder vss 10f

* n-well junctions of the trigger's diodes, each well drawn 22.58 um by 3.97 um
* a drawn well extracts as no device, so the junctions sit here and not in the trigger.
dwell1 vss stack0 sky130_fd_pr__model__parasitic__diode_ps2nw area=89.64 pj=53.1
dwell2 vss stack1 sky130_fd_pr__model__parasitic__diode_ps2nw area=89.64 pj=53.1
dwell3 vss stack2 sky130_fd_pr__model__parasitic__diode_ps2nw area=89.64 pj=53.1

.ends amacc
