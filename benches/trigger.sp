* amacc trigger path pad current
.include ../ip/amacc_trigger.spice
.include ../ip/amacc_latch.spice

* supplies
vsupply vdd5 0 pwl(0 0 10u {vdd})

* pad at 5.5 V once the supplies are up
vsource source 0 pwl(0 0 20u 0 30u 5.5)
rsource source pad 42

* code 4
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 vdd5 1k

* n-well junctions of the diode wells, each drawn 22.58 um by 3.97 um
dwell1 0 stack0 sky130_fd_pr__model__parasitic__diode_ps2nw area=89.64 pj=53.1
dwell2 0 stack1 sky130_fd_pr__model__parasitic__diode_ps2nw area=89.64 pj=53.1
dwell3 0 stack2 sky130_fd_pr__model__parasitic__diode_ps2nw area=89.64 pj=53.1

* latch as the sense load, reset held low
rreset reset_hv 0 1k
xlatch sense trip_n reset_hv vdd5 0 amacc_latch

xdut pad sense trim0 trim1 trim2 stack0 stack1 stack2 ladder vdd5 0 amacc_trigger

.tran 0.1u 60u 0 0.2u
.meas tran pad_current_ua avg par('-i(vsource)*1e6') from=50u to=60u
.meas tran sense_v avg v(sense) from=50u to=60u
.end
