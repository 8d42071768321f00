* the pads held at 9.5 V charge the idle VCONN cells' wells through their switches' drains before any
* supply is up, and at ff, 85 C the operating point then fails at reltol 1e-6 with the kit's gmin. a gmin
* of 1e-10 passes 1 nA at 10 V, far below anything the bench reads
.options gmin=1e-10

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

* pads low at code 4 and pads high at the corner's production code, given as pad_code, release held low
.param pad_bit0 = {pad_code - 2*floor(pad_code/2)}
.param pad_bit1 = {floor(pad_code/2) - 2*floor(pad_code/4)}
.param pad_bit2 = {floor(pad_code/4) - 2*floor(pad_code/8)}
rtrim0_a trim0_a 0 1k
rtrim1_a trim1_a 0 1k
rtrim2_a trim2_a vdd5_a 1k
rtrim0_b trim0_b 0 1k
rtrim1_b trim1_b 0 1k
rtrim2_b trim2_b vdd5_b 1k
xrelease_a vlogic_a 0 0 vlogic_a vlogic_a release_a sky130_fd_sc_hd__inv_1
xrelease_b vlogic_b 0 0 vlogic_b vlogic_b release_b sky130_fd_sc_hd__inv_1
btrim0_c trim0_src_c 0 v = pad_bit0*v(vdd5_c)
rtrim0_c trim0_src_c trim0_c 1k
btrim1_c trim1_src_c 0 v = pad_bit1*v(vdd5_c)
rtrim1_c trim1_src_c trim1_c 1k
btrim2_c trim2_src_c 0 v = pad_bit2*v(vdd5_c)
rtrim2_c trim2_src_c trim2_c 1k
xrelease_c vlogic_c 0 0 vlogic_c vlogic_c release_c sky130_fd_sc_hd__inv_1
btrim0_d trim0_src_d 0 v = pad_bit0*v(vdd5_d)
rtrim0_d trim0_src_d trim0_d 1k
btrim1_d trim1_src_d 0 v = pad_bit1*v(vdd5_d)
rtrim1_d trim1_src_d trim1_d 1k
btrim2_d trim2_src_d 0 v = pad_bit2*v(vdd5_d)
rtrim2_d trim2_src_d trim2_d 1k
xrelease_d vlogic_d 0 0 vlogic_d vlogic_d release_d sky130_fd_sc_hd__inv_1
btrim0_e trim0_src_e 0 v = pad_bit0*v(vdd5_e)
rtrim0_e trim0_src_e trim0_e 1k
btrim1_e trim1_src_e 0 v = pad_bit1*v(vdd5_e)
rtrim1_e trim1_src_e trim1_e 1k
btrim2_e trim2_src_e 0 v = pad_bit2*v(vdd5_e)
rtrim2_e trim2_src_e trim2_e 1k
xrelease_e vlogic_e 0 0 vlogic_e vlogic_e release_e sky130_fd_sc_hd__inv_1

xfixture_a pad_a cc_a flag_a vlogic_a 0 amacc_fixture
xvconn_a pad_a vdd5_a vlogic_a 0 amacc_vconn_idle
xfixture_b pad_b cc_b flag_b vlogic_b 0 amacc_fixture
xvconn_b pad_b vdd5_b vlogic_b 0 amacc_vconn_idle
xa pad_a cc_a trim0_a trim1_a trim2_a release_a flag_a vdd5_a vlogic_a 0 amacc
xb pad_b cc_b trim0_b trim1_b trim2_b release_b flag_b vdd5_b vlogic_b 0 amacc
xfixture_c pad_c cc_c flag_c vlogic_c 0 amacc_fixture
xvconn_c pad_c vdd5_c vlogic_c 0 amacc_vconn_idle
xc pad_c cc_c trim0_c trim1_c trim2_c release_c flag_c vdd5_c vlogic_c 0 amacc
xfixture_d pad_d cc_d flag_d vlogic_d 0 amacc_fixture
xvconn_d pad_d vdd5_d vlogic_d 0 amacc_vconn_idle
xd pad_d cc_d trim0_d trim1_d trim2_d release_d flag_d vdd5_d vlogic_d 0 amacc
xfixture_e pad_e cc_e flag_e vlogic_e 0 amacc_fixture
xvconn_e pad_e vdd5_e vlogic_e 0 amacc_vconn_idle
xe pad_e cc_e trim0_e trim1_e trim2_e release_e flag_e vdd5_e vlogic_e 0 amacc
