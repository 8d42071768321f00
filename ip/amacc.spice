.subckt amacc pad cc trim0 trim1 trim2 release_lv trip_n_lv vdd5 vlogic vss

xtrigger pad sense trim0 trim1 trim2 stack0 stack1 stack2 ladder vdd5 vss amacc_trigger
xlatch sense trip_n reset_hv vdd5 vss amacc_latch
xdriver trip_n trip drive ladder vdd5 vss amacc_driver
xpass pad cc gate drive vdd5 vss amacc_pass
xls_up release_lv reset_hv vlogic vdd5 vss amacc_ls_up
xls_down trip trip_n_lv vlogic vss amacc_ls_down

* not drawn
* the wire loads and well junctions below are not devices of the layout, so the macro's LVS netlist
* is this file with every line from here to .ends left out

* wire loads
* each is the macro's own wiring on that net, from the extraction of the drawn macro amacc (signoff
* extract of amacc_macro) less what the leaves' own extractions carry there
cwire_sense sense vss 3.3f
cwire_trip_n trip_n vss 4.8f
cwire_trip trip vss 1.8f
cwire_drive drive vss 7.6f
cwire_gate gate vss 0.2f
cwire_reset reset_hv vss 9.2f
cwire_flag trip_n_lv vss 2.0f
cwire_ladder ladder vss 12.2f

* n-well junctions of the trigger's diodes, each well drawn 22.58 um by 3.97 um
* a drawn well extracts as no device, so the junctions sit here and not in the trigger.
dwell1 vss stack0 sky130_fd_pr__model__parasitic__diode_ps2nw area=89.64 pj=53.1
dwell2 vss stack1 sky130_fd_pr__model__parasitic__diode_ps2nw area=89.64 pj=53.1
dwell3 vss stack2 sky130_fd_pr__model__parasitic__diode_ps2nw area=89.64 pj=53.1

.ends amacc
