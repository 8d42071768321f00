* one power-up order of vdd5, vlogic and vconn, each rising from its own start, given as vdd5_at,
* vlogic_at and vconn_at. vdd5 and vlogic rise over 100 us and vconn over vconn_ramp to vconn_level.
* vconn_en stays low, the controller runs, and the pad carries the cable's load.
vsupply vdd5 0 pwl(0 0 {vdd5_at} 0 {vdd5_at + 100u} {vdd})
vlogic vlogic 0 pwl(0 0 {vlogic_at} 0 {vlogic_at + 100u} {vlogic})
vvconn vconn_source 0 pwl(0 0 {vconn_at} 0 {vconn_at + vconn_ramp} {vconn_level})
rvconn vconn_source vconn 0.1
cvconn vconn 0 10u

xctl 0 vlogic limit_n on_lv fault_n vlogic 0 amacc_vconn_ctl_bench
xvconn vconn pad_cell on_lv limit_n vdd5 vlogic 0 amacc_vconn
vpad pad_cell pad 0
rload pad 0 25
cload pad 0 1u
