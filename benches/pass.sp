* amacc pass switch drop and pad leakage
.include ../ip/amacc_pass.spice

* supply and gate drive
vsupply vdd5 0 pwl(0 0 10u {vdd})
vdrive drive_source 0 pwl(0 0 10u 4.5)
rdrive drive_source drive 100

* pad at 2.5 V, cc sinking 0.5 mA
vpad pad_source 0 pwl(0 0 10u 2.5)
rpad pad_source pad 42
xdut pad cc gate drive vdd5 0 amacc_pass
isink cc 0 0.5m

* second switch with the pad at 5.5 V and cc open
vhigh high 0 pwl(0 0 10u 5.5)
xhigh high high_cc high_gate drive vdd5 0 amacc_pass

.tran 0.1u 60u
.meas tran pad_v find v(pad) at=55u
.meas tran cc_v find v(cc) at=55u
.meas tran drop_v param='pad_v-cc_v'
.meas tran high_current avg i(vhigh) from=50u to=60u
.meas tran pad_current_ua param='-high_current*1e6'
.end
