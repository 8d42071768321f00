.subckt amacc pad cc trim0 trim1 trim2 release_lv trip_n_lv vdd5 vlogic vss

xtrigger pad sense trim0 trim1 trim2 vdd5 vss amacc_trigger
xlatch sense trip_n reset_hv vdd5 vss amacc_latch
xdriver trip_n trip gate vdd5 vss amacc_driver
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

.ends amacc
