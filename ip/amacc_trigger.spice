.subckt amacc_trigger pad sense trim0 trim1 trim2 stack0 stack1 stack2 tap1 vdd5 vss

* current limit at the pad, 15 units
xrlim1 pad lim1 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xrlim2 lim1 lim2 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xrlim3 lim2 lim3 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xrlim4 lim3 lim4 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xrlim5 lim4 lim5 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xrlim6 lim5 lim6 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xrlim7 lim6 lim7 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xrlim8 lim7 lim8 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xrlim9 lim8 lim9 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xrlim10 lim9 lim10 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xrlim11 lim10 lim11 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xrlim12 lim11 lim12 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xrlim13 lim12 lim13 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xrlim14 lim13 lim14 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xrlim15 lim14 stack0 vss sky130_fd_pr__res_high_po_0p35 l=5.8

* diode stack
* three diodes of w/l 0.05 run at about 1.5 V of overdrive, far above their zero-tc current, so v_sg rises with
* temperature and cancels the fall of the set level and of the trip current. l of 20 um balances the drift at -40
* and 85 C. a fourth diode at this overdrive would not fit under the trip level.
* each body sits on its own source in its own n-well, whose junction to the substrate is in the top.
xd1 stack1 stack1 stack0 stack0 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2 stack2 stack2 stack1 stack1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3 tap0 tap0 stack2 stack2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ladder of 5.8 um units, 6.75 kohm at tt
* the taps are spaced for equal trim steps of about 0.22 V over the corners, not equal ratios, because the resistive
* share of the trip level grows with the code.
* codes 0 to 7 have 190, 177, 166, 156, 147, 139, 132 and 125 units below their tap.
* tap 0 to tap 1, 13 units
xr0_1 tap0 lad0_1 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr0_2 lad0_1 lad0_2 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr0_3 lad0_2 lad0_3 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr0_4 lad0_3 lad0_4 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr0_5 lad0_4 lad0_5 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr0_6 lad0_5 lad0_6 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr0_7 lad0_6 lad0_7 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr0_8 lad0_7 lad0_8 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr0_9 lad0_8 lad0_9 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr0_10 lad0_9 lad0_10 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr0_11 lad0_10 lad0_11 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr0_12 lad0_11 lad0_12 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr0_13 lad0_12 tap1 vss sky130_fd_pr__res_high_po_0p35 l=5.8
* tap 1 to tap 2, 11 units
xr1_1 tap1 lad1_1 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr1_2 lad1_1 lad1_2 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr1_3 lad1_2 lad1_3 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr1_4 lad1_3 lad1_4 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr1_5 lad1_4 lad1_5 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr1_6 lad1_5 lad1_6 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr1_7 lad1_6 lad1_7 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr1_8 lad1_7 lad1_8 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr1_9 lad1_8 lad1_9 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr1_10 lad1_9 lad1_10 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr1_11 lad1_10 tap2 vss sky130_fd_pr__res_high_po_0p35 l=5.8
* tap 2 to tap 3, 10 units
xr2_1 tap2 lad2_1 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr2_2 lad2_1 lad2_2 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr2_3 lad2_2 lad2_3 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr2_4 lad2_3 lad2_4 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr2_5 lad2_4 lad2_5 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr2_6 lad2_5 lad2_6 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr2_7 lad2_6 lad2_7 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr2_8 lad2_7 lad2_8 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr2_9 lad2_8 lad2_9 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr2_10 lad2_9 tap3 vss sky130_fd_pr__res_high_po_0p35 l=5.8
* tap 3 to tap 4, 9 units
xr3_1 tap3 lad3_1 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr3_2 lad3_1 lad3_2 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr3_3 lad3_2 lad3_3 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr3_4 lad3_3 lad3_4 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr3_5 lad3_4 lad3_5 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr3_6 lad3_5 lad3_6 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr3_7 lad3_6 lad3_7 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr3_8 lad3_7 lad3_8 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr3_9 lad3_8 tap4 vss sky130_fd_pr__res_high_po_0p35 l=5.8
* tap 4 to tap 5, 8 units
xr4_1 tap4 lad4_1 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr4_2 lad4_1 lad4_2 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr4_3 lad4_2 lad4_3 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr4_4 lad4_3 lad4_4 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr4_5 lad4_4 lad4_5 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr4_6 lad4_5 lad4_6 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr4_7 lad4_6 lad4_7 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr4_8 lad4_7 tap5 vss sky130_fd_pr__res_high_po_0p35 l=5.8
* tap 5 to tap 6, 7 units
xr5_1 tap5 lad5_1 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr5_2 lad5_1 lad5_2 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr5_3 lad5_2 lad5_3 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr5_4 lad5_3 lad5_4 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr5_5 lad5_4 lad5_5 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr5_6 lad5_5 lad5_6 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr5_7 lad5_6 tap6 vss sky130_fd_pr__res_high_po_0p35 l=5.8
* tap 6 to tap 7, 7 units
xr6_1 tap6 lad6_1 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr6_2 lad6_1 lad6_2 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr6_3 lad6_2 lad6_3 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr6_4 lad6_3 lad6_4 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr6_5 lad6_4 lad6_5 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr6_6 lad6_5 lad6_6 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr6_7 lad6_6 tap7 vss sky130_fd_pr__res_high_po_0p35 l=5.8
* tap 7 to ground, 125 units
xr7_1 tap7 lad7_1 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_2 lad7_1 lad7_2 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_3 lad7_2 lad7_3 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_4 lad7_3 lad7_4 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_5 lad7_4 lad7_5 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_6 lad7_5 lad7_6 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_7 lad7_6 lad7_7 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_8 lad7_7 lad7_8 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_9 lad7_8 lad7_9 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_10 lad7_9 lad7_10 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_11 lad7_10 lad7_11 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_12 lad7_11 lad7_12 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_13 lad7_12 lad7_13 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_14 lad7_13 lad7_14 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_15 lad7_14 lad7_15 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_16 lad7_15 lad7_16 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_17 lad7_16 lad7_17 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_18 lad7_17 lad7_18 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_19 lad7_18 lad7_19 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_20 lad7_19 lad7_20 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_21 lad7_20 lad7_21 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_22 lad7_21 lad7_22 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_23 lad7_22 lad7_23 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_24 lad7_23 lad7_24 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_25 lad7_24 lad7_25 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_26 lad7_25 lad7_26 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_27 lad7_26 lad7_27 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_28 lad7_27 lad7_28 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_29 lad7_28 lad7_29 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_30 lad7_29 lad7_30 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_31 lad7_30 lad7_31 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_32 lad7_31 lad7_32 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_33 lad7_32 lad7_33 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_34 lad7_33 lad7_34 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_35 lad7_34 lad7_35 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_36 lad7_35 lad7_36 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_37 lad7_36 lad7_37 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_38 lad7_37 lad7_38 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_39 lad7_38 lad7_39 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_40 lad7_39 lad7_40 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_41 lad7_40 lad7_41 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_42 lad7_41 lad7_42 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_43 lad7_42 lad7_43 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_44 lad7_43 lad7_44 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_45 lad7_44 lad7_45 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_46 lad7_45 lad7_46 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_47 lad7_46 lad7_47 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_48 lad7_47 lad7_48 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_49 lad7_48 lad7_49 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_50 lad7_49 lad7_50 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_51 lad7_50 lad7_51 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_52 lad7_51 lad7_52 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_53 lad7_52 lad7_53 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_54 lad7_53 lad7_54 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_55 lad7_54 lad7_55 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_56 lad7_55 lad7_56 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_57 lad7_56 lad7_57 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_58 lad7_57 lad7_58 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_59 lad7_58 lad7_59 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_60 lad7_59 lad7_60 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_61 lad7_60 lad7_61 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_62 lad7_61 lad7_62 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_63 lad7_62 lad7_63 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_64 lad7_63 lad7_64 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_65 lad7_64 lad7_65 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_66 lad7_65 lad7_66 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_67 lad7_66 lad7_67 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_68 lad7_67 lad7_68 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_69 lad7_68 lad7_69 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_70 lad7_69 lad7_70 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_71 lad7_70 lad7_71 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_72 lad7_71 lad7_72 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_73 lad7_72 lad7_73 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_74 lad7_73 lad7_74 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_75 lad7_74 lad7_75 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_76 lad7_75 lad7_76 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_77 lad7_76 lad7_77 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_78 lad7_77 lad7_78 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_79 lad7_78 lad7_79 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_80 lad7_79 lad7_80 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_81 lad7_80 lad7_81 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_82 lad7_81 lad7_82 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_83 lad7_82 lad7_83 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_84 lad7_83 lad7_84 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_85 lad7_84 lad7_85 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_86 lad7_85 lad7_86 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_87 lad7_86 lad7_87 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_88 lad7_87 lad7_88 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_89 lad7_88 lad7_89 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_90 lad7_89 lad7_90 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_91 lad7_90 lad7_91 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_92 lad7_91 lad7_92 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_93 lad7_92 lad7_93 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_94 lad7_93 lad7_94 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_95 lad7_94 lad7_95 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_96 lad7_95 lad7_96 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_97 lad7_96 lad7_97 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_98 lad7_97 lad7_98 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_99 lad7_98 lad7_99 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_100 lad7_99 lad7_100 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_101 lad7_100 lad7_101 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_102 lad7_101 lad7_102 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_103 lad7_102 lad7_103 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_104 lad7_103 lad7_104 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_105 lad7_104 lad7_105 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_106 lad7_105 lad7_106 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_107 lad7_106 lad7_107 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_108 lad7_107 lad7_108 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_109 lad7_108 lad7_109 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_110 lad7_109 lad7_110 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_111 lad7_110 lad7_111 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_112 lad7_111 lad7_112 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_113 lad7_112 lad7_113 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_114 lad7_113 lad7_114 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_115 lad7_114 lad7_115 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_116 lad7_115 lad7_116 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_117 lad7_116 lad7_117 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_118 lad7_117 lad7_118 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_119 lad7_118 lad7_119 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_120 lad7_119 lad7_120 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_121 lad7_120 lad7_121 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_122 lad7_121 lad7_122 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_123 lad7_122 lad7_123 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_124 lad7_123 lad7_124 vss sky130_fd_pr__res_high_po_0p35 l=5.8
xr7_125 lad7_124 vss vss sky130_fd_pr__res_high_po_0p35 l=5.8
* trim bit complements, minimum 5 V devices for static pins
xinvp0 trim0_b trim0 vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn0 trim0_b trim0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp1 trim1_b trim1 vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn1 trim1_b trim1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp2 trim2_b trim2 vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn2 trim2_b trim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tap selector
* the taps sit below 1.5 V before a trip, so single nmos switches pass them. no dc current flows through the tree.
xsel0a tap0 trim0_b pair0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel0b tap1 trim0 pair0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel1a tap2 trim0_b pair1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel1b tap3 trim0 pair1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel2a tap4 trim0_b pair2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel2b tap5 trim0 pair2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel3a tap6 trim0_b pair3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel3b tap7 trim0 pair3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel4a pair0 trim1_b quad0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel4b pair1 trim1 quad0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel5a pair2 trim1_b quad1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel5b pair3 trim1 quad1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel6a quad0 trim2_b sense vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel6b quad1 trim2 sense vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends amacc_trigger
