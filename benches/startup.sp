* amacc power-up in both supply orders with the pad low, and with the pad high
.include ../ip/amacc.spice
.include fixture.spice

* first: vdd5 ramps with vlogic at 0 V, vlogic follows at 40 us
vsupply_a vdd5_a 0 pwl(0 0 10u {vdd})
vlogic_a vlogic_a 0 pwl(0 0 40u 0 50u {vlogic})

* second: vlogic ramps first, vdd5 follows at 20 us
vsupply_b vdd5_b 0 pwl(0 0 20u 0 30u {vdd})
vlogic_b vlogic_b 0 pwl(0 0 10u {vlogic})

* third: vlogic first, vdd5 ramps slowly over 100 us while the pad sits at 9.5 V
vsupply_c vdd5_c 0 pwl(0 0 10u 0 110u {vdd})
vlogic_c vlogic_c 0 pwl(0 0 10u {vlogic})

* fourth: vlogic first, vdd5 ramps in 1 us with the pad at 9.5 V
vsupply_d vdd5_d 0 pwl(0 0 10u 0 11u {vdd})
vlogic_d vlogic_d 0 pwl(0 0 10u {vlogic})

* fifth: power cycle with the pad at 9.5 V, vdd5 falls over 100 us, stays off for 20 us and returns in 10 us
vsupply_e vdd5_e 0 pwl(0 0 10u 0 20u {vdd} 60u {vdd} 160u 0 180u 0 190u {vdd})
vlogic_e vlogic_e 0 pwl(0 0 10u {vlogic})

* pads held at 0 V
vsource source 0 0
rsource_a source pad_a 42
rsource_b source pad_b 42

* pad held at 9.5 V
vhigh high 0 9.5
rsource_c high pad_c 42
rsource_d high pad_d 42
rsource_e high pad_e 42

* code 4, release held low
rtrim0_a trim0_a 0 1k
rtrim1_a trim1_a 0 1k
rtrim2_a trim2_a vdd5_a 1k
rtrim0_b trim0_b 0 1k
rtrim1_b trim1_b 0 1k
rtrim2_b trim2_b vdd5_b 1k
xrelease_a vlogic_a 0 0 vlogic_a vlogic_a release_a sky130_fd_sc_hd__inv_1
xrelease_b vlogic_b 0 0 vlogic_b vlogic_b release_b sky130_fd_sc_hd__inv_1
rtrim0_c trim0_c 0 1k
rtrim1_c trim1_c 0 1k
rtrim2_c trim2_c vdd5_c 1k
xrelease_c vlogic_c 0 0 vlogic_c vlogic_c release_c sky130_fd_sc_hd__inv_1
rtrim0_d trim0_d 0 1k
rtrim1_d trim1_d 0 1k
rtrim2_d trim2_d vdd5_d 1k
xrelease_d vlogic_d 0 0 vlogic_d vlogic_d release_d sky130_fd_sc_hd__inv_1
rtrim0_e trim0_e 0 1k
rtrim1_e trim1_e 0 1k
rtrim2_e trim2_e vdd5_e 1k
xrelease_e vlogic_e 0 0 vlogic_e vlogic_e release_e sky130_fd_sc_hd__inv_1

xfixture_a pad_a cc_a flag_a vlogic_a 0 amacc_fixture
xfixture_b pad_b cc_b flag_b vlogic_b 0 amacc_fixture
xa pad_a cc_a trim0_a trim1_a trim2_a release_a flag_a vdd5_a vlogic_a 0 amacc
xb pad_b cc_b trim0_b trim1_b trim2_b release_b flag_b vdd5_b vlogic_b 0 amacc
xfixture_c pad_c cc_c flag_c vlogic_c 0 amacc_fixture
xc pad_c cc_c trim0_c trim1_c trim2_c release_c flag_c vdd5_c vlogic_c 0 amacc
xfixture_d pad_d cc_d flag_d vlogic_d 0 amacc_fixture
xd pad_d cc_d trim0_d trim1_d trim2_d release_d flag_d vdd5_d vlogic_d 0 amacc
xfixture_e pad_e cc_e flag_e vlogic_e 0 amacc_fixture
xe pad_e cc_e trim0_e trim1_e trim2_e release_e flag_e vdd5_e vlogic_e 0 amacc

bhalf_c half_c 0 v = v(vdd5_c)/2

.tran 0.1u 230u 0 0.2u
.meas tran gate_low_a min v(xa.gate) from=15u to=230u
.meas tran gate_low_b min v(xb.gate) from=35u to=230u
.meas tran gate_droop_v param='max(vdd-gate_low_a, vdd-gate_low_b)'

* no trip reported while vdd5 follows vlogic up
.meas tran flag_low_b min v(flag_b) from=10u to=230u
.meas tran flag_min_ratio param='flag_low_b/vlogic'

* pad high: the monitor's threshold, and cc while it holds the switch off
.meas tran hold_release_v find v(vdd5_c) when v(xc.xdriver.hold)=v(half_c) td=40u fall=1
.meas tran cc_max_v max v(cc_c) from=0 to=230u
.meas tran cc_fast_max_v max v(cc_d) from=0 to=230u
.meas tran cc_cycle_max_v max v(cc_e) from=0 to=230u
.end
