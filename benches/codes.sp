* amacc trip level at every trim code
.include ../ip/amacc.spice
.include fixture.spice

* supplies
vsupply vdd5 0 pwl(0 0 10u {vdd})
vlogic vlogic 0 pwl(0 0 10u {vlogic})

* pad ramp of 10 mV/us from 6 V, one source a code so that no trip disturbs another
vsource source 0 pwl(0 0 30u 0 50u 6 500u 10.5)
bhalf half 0 v = {vdd}/2

* code 0
rsource0 source pad0 42
rtrim0_0 trim0_0 0 1k
rtrim1_0 trim1_0 0 1k
rtrim2_0 trim2_0 0 1k
xrelease0 vlogic 0 0 vlogic vlogic release0 sky130_fd_sc_hd__inv_1
xfixture0 pad0 cc0 flag0 vlogic 0 amacc_fixture
x0 pad0 cc0 trim0_0 trim1_0 trim2_0 release0 flag0 vdd5 vlogic 0 amacc

* code 1
rsource1 source pad1 42
rtrim0_1 trim0_1 vdd5 1k
rtrim1_1 trim1_1 0 1k
rtrim2_1 trim2_1 0 1k
xrelease1 vlogic 0 0 vlogic vlogic release1 sky130_fd_sc_hd__inv_1
xfixture1 pad1 cc1 flag1 vlogic 0 amacc_fixture
x1 pad1 cc1 trim0_1 trim1_1 trim2_1 release1 flag1 vdd5 vlogic 0 amacc

* code 2
rsource2 source pad2 42
rtrim0_2 trim0_2 0 1k
rtrim1_2 trim1_2 vdd5 1k
rtrim2_2 trim2_2 0 1k
xrelease2 vlogic 0 0 vlogic vlogic release2 sky130_fd_sc_hd__inv_1
xfixture2 pad2 cc2 flag2 vlogic 0 amacc_fixture
x2 pad2 cc2 trim0_2 trim1_2 trim2_2 release2 flag2 vdd5 vlogic 0 amacc

* code 3
rsource3 source pad3 42
rtrim0_3 trim0_3 vdd5 1k
rtrim1_3 trim1_3 vdd5 1k
rtrim2_3 trim2_3 0 1k
xrelease3 vlogic 0 0 vlogic vlogic release3 sky130_fd_sc_hd__inv_1
xfixture3 pad3 cc3 flag3 vlogic 0 amacc_fixture
x3 pad3 cc3 trim0_3 trim1_3 trim2_3 release3 flag3 vdd5 vlogic 0 amacc

* code 4
rsource4 source pad4 42
rtrim0_4 trim0_4 0 1k
rtrim1_4 trim1_4 0 1k
rtrim2_4 trim2_4 vdd5 1k
xrelease4 vlogic 0 0 vlogic vlogic release4 sky130_fd_sc_hd__inv_1
xfixture4 pad4 cc4 flag4 vlogic 0 amacc_fixture
x4 pad4 cc4 trim0_4 trim1_4 trim2_4 release4 flag4 vdd5 vlogic 0 amacc

* code 5
rsource5 source pad5 42
rtrim0_5 trim0_5 vdd5 1k
rtrim1_5 trim1_5 0 1k
rtrim2_5 trim2_5 vdd5 1k
xrelease5 vlogic 0 0 vlogic vlogic release5 sky130_fd_sc_hd__inv_1
xfixture5 pad5 cc5 flag5 vlogic 0 amacc_fixture
x5 pad5 cc5 trim0_5 trim1_5 trim2_5 release5 flag5 vdd5 vlogic 0 amacc

* code 6
rsource6 source pad6 42
rtrim0_6 trim0_6 0 1k
rtrim1_6 trim1_6 vdd5 1k
rtrim2_6 trim2_6 vdd5 1k
xrelease6 vlogic 0 0 vlogic vlogic release6 sky130_fd_sc_hd__inv_1
xfixture6 pad6 cc6 flag6 vlogic 0 amacc_fixture
x6 pad6 cc6 trim0_6 trim1_6 trim2_6 release6 flag6 vdd5 vlogic 0 amacc

* code 7
rsource7 source pad7 42
rtrim0_7 trim0_7 vdd5 1k
rtrim1_7 trim1_7 vdd5 1k
rtrim2_7 trim2_7 vdd5 1k
xrelease7 vlogic 0 0 vlogic vlogic release7 sky130_fd_sc_hd__inv_1
xfixture7 pad7 cc7 flag7 vlogic 0 amacc_fixture
x7 pad7 cc7 trim0_7 trim1_7 trim2_7 release7 flag7 vdd5 vlogic 0 amacc

* the latch sets at a fold, so the ramp needs a fine step to be converged
.tran 0.1u 500u 0 0.05u
.meas tran trip0 find v(pad0) when v(x0.gate)=v(half) fall=1
.meas tran trip1 find v(pad1) when v(x1.gate)=v(half) fall=1
.meas tran trip2 find v(pad2) when v(x2.gate)=v(half) fall=1
.meas tran trip3 find v(pad3) when v(x3.gate)=v(half) fall=1
.meas tran trip4 find v(pad4) when v(x4.gate)=v(half) fall=1
.meas tran trip5 find v(pad5) when v(x5.gate)=v(half) fall=1
.meas tran trip6 find v(pad6) when v(x6.gate)=v(half) fall=1
.meas tran trip7 find v(pad7) when v(x7.gate)=v(half) fall=1
.meas tran step0 param='trip1-trip0'
.meas tran step1 param='trip2-trip1'
.meas tran step2 param='trip3-trip2'
.meas tran step3 param='trip4-trip3'
.meas tran step4 param='trip5-trip4'
.meas tran step5 param='trip6-trip5'
.meas tran step6 param='trip7-trip6'
.meas tran range_v param='trip7-trip0'
.meas tran step_min_v param='min(min(min(step0,step1),min(step2,step3)),min(min(step4,step5),step6))'
.meas tran step_max_v param='max(max(max(step0,step1),max(step2,step3)),max(max(step4,step5),step6))'
.end
