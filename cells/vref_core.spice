* vref_core: bandgap core with the op-amp input pair

.subckt vref_core VSSA A B TA TB TC VREF VRT S DA X

* PNP ARRAY
xq1 VSSA VSSA A sky130_fd_pr__pnp_05v5_W3p40L3p40       $ Q1, one unit
xq2a VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40      $ Q2, eight units for ln8
xq2b VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* dummy ring, shorted
xqd01 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd02 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd03 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd04 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd05 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd06 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd07 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd08 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd09 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd10 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd11 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd12 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd13 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd14 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd15 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd16 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40

* PTAT RESISTOR
* Strips in series as drawn, written by cells/core_strips.py. Each strip has its own head resistance, so l holds the value, not the length sum.
xr1_1 B R1_1 VSSA sky130_fd_pr__res_high_po_0p69 l=33.76   $ R1 115k, PTAT part of I0
xr1_2 R1_1 R1_2 VSSA sky130_fd_pr__res_high_po_0p69 l=33.76
xr1_3 R1_2 R1_3 VSSA sky130_fd_pr__res_high_po_0p69 l=33.76
xr1_4 R1_3 R1_4 VSSA sky130_fd_pr__res_high_po_0p69 l=33.76
xr1_5 R1_4 R1_5 VSSA sky130_fd_pr__res_high_po_0p69 l=33.76
xr1_6 R1_5 R1_6 VSSA sky130_fd_pr__res_high_po_0p69 l=33.76
xr1_7 R1_6 E2 VSSA sky130_fd_pr__res_high_po_0p69 l=33.76

* CTAT LEGS, TAPPED AT ALPHA
xr2at_1 A R2AT_1 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47   $ R2A top 448k, R2 1.12M for a flat slope
xr2at_2 R2AT_1 R2AT_2 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2at_3 R2AT_2 R2AT_3 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2at_4 R2AT_3 R2AT_4 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2at_5 R2AT_4 R2AT_5 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2at_6 R2AT_5 R2AT_6 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2at_7 R2AT_6 R2AT_7 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2at_8 R2AT_7 R2AT_8 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2at_9 R2AT_8 R2AT_9 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2at_10 R2AT_9 R2AT_10 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2at_11 R2AT_10 R2AT_11 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2at_12 R2AT_11 R2AT_12 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2at_13 R2AT_12 R2AT_13 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2at_14 R2AT_13 R2AT_14 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2at_15 R2AT_14 R2AT_15 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2at_16 R2AT_15 R2AT_16 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2at_17 R2AT_16 R2AT_17 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2at_18 R2AT_17 R2AT_18 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2at_19 R2AT_18 R2AT_19 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2at_20 R2AT_19 R2AT_20 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2at_21 R2AT_20 R2AT_21 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2at_22 R2AT_21 R2AT_22 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2at_23 R2AT_22 R2AT_23 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2at_24 R2AT_23 R2AT_24 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2at_25 R2AT_24 R2AT_25 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2at_26 R2AT_25 TC VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2am_1 TC R2AM_1 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47   $ R2A middle 224k, curvature tap at 0.6
xr2am_2 R2AM_1 R2AM_2 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2am_3 R2AM_2 R2AM_3 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2am_4 R2AM_3 R2AM_4 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2am_5 R2AM_4 R2AM_5 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2am_6 R2AM_5 R2AM_6 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2am_7 R2AM_6 R2AM_7 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2am_8 R2AM_7 R2AM_8 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2am_9 R2AM_8 R2AM_9 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2am_10 R2AM_9 R2AM_10 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2am_11 R2AM_10 R2AM_11 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2am_12 R2AM_11 R2AM_12 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2am_13 R2AM_12 TA VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2ab_1 TA R2AB_1 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47   $ R2A bottom 448k, alpha 0.4 for pair headroom
xr2ab_2 R2AB_1 R2AB_2 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2ab_3 R2AB_2 R2AB_3 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2ab_4 R2AB_3 R2AB_4 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2ab_5 R2AB_4 R2AB_5 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2ab_6 R2AB_5 R2AB_6 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2ab_7 R2AB_6 R2AB_7 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2ab_8 R2AB_7 R2AB_8 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2ab_9 R2AB_8 R2AB_9 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2ab_10 R2AB_9 R2AB_10 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2ab_11 R2AB_10 R2AB_11 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2ab_12 R2AB_11 R2AB_12 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2ab_13 R2AB_12 R2AB_13 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2ab_14 R2AB_13 R2AB_14 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2ab_15 R2AB_14 R2AB_15 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2ab_16 R2AB_15 R2AB_16 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2ab_17 R2AB_16 R2AB_17 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2ab_18 R2AB_17 R2AB_18 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2ab_19 R2AB_18 R2AB_19 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2ab_20 R2AB_19 R2AB_20 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2ab_21 R2AB_20 R2AB_21 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2ab_22 R2AB_21 R2AB_22 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2ab_23 R2AB_22 R2AB_23 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2ab_24 R2AB_23 R2AB_24 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2ab_25 R2AB_24 R2AB_25 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2ab_26 R2AB_25 VSSA VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bt_1 B R2BT_1 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47   $ R2B, same segments as R2A
xr2bt_2 R2BT_1 R2BT_2 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bt_3 R2BT_2 R2BT_3 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bt_4 R2BT_3 R2BT_4 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bt_5 R2BT_4 R2BT_5 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bt_6 R2BT_5 R2BT_6 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bt_7 R2BT_6 R2BT_7 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bt_8 R2BT_7 R2BT_8 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bt_9 R2BT_8 R2BT_9 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bt_10 R2BT_9 R2BT_10 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bt_11 R2BT_10 R2BT_11 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bt_12 R2BT_11 R2BT_12 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bt_13 R2BT_12 R2BT_13 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bt_14 R2BT_13 R2BT_14 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bt_15 R2BT_14 R2BT_15 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bt_16 R2BT_15 R2BT_16 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bt_17 R2BT_16 R2BT_17 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bt_18 R2BT_17 R2BT_18 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bt_19 R2BT_18 R2BT_19 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bt_20 R2BT_19 R2BT_20 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bt_21 R2BT_20 R2BT_21 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bt_22 R2BT_21 R2BT_22 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bt_23 R2BT_22 R2BT_23 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bt_24 R2BT_23 R2BT_24 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bt_25 R2BT_24 R2BT_25 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bt_26 R2BT_25 TCB VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bm_1 TCB R2BM_1 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bm_2 R2BM_1 R2BM_2 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bm_3 R2BM_2 R2BM_3 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bm_4 R2BM_3 R2BM_4 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bm_5 R2BM_4 R2BM_5 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bm_6 R2BM_5 R2BM_6 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bm_7 R2BM_6 R2BM_7 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bm_8 R2BM_7 R2BM_8 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bm_9 R2BM_8 R2BM_9 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bm_10 R2BM_9 R2BM_10 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bm_11 R2BM_10 R2BM_11 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bm_12 R2BM_11 R2BM_12 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bm_13 R2BM_12 TB VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bb_1 TB R2BB_1 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bb_2 R2BB_1 R2BB_2 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bb_3 R2BB_2 R2BB_3 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bb_4 R2BB_3 R2BB_4 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bb_5 R2BB_4 R2BB_5 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bb_6 R2BB_5 R2BB_6 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bb_7 R2BB_6 R2BB_7 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bb_8 R2BB_7 R2BB_8 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bb_9 R2BB_8 R2BB_9 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bb_10 R2BB_9 R2BB_10 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bb_11 R2BB_10 R2BB_11 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bb_12 R2BB_11 R2BB_12 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bb_13 R2BB_12 R2BB_13 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bb_14 R2BB_13 R2BB_14 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bb_15 R2BB_14 R2BB_15 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bb_16 R2BB_15 R2BB_16 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bb_17 R2BB_16 R2BB_17 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bb_18 R2BB_17 R2BB_18 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bb_19 R2BB_18 R2BB_19 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bb_20 R2BB_19 R2BB_20 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bb_21 R2BB_20 R2BB_21 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bb_22 R2BB_21 R2BB_22 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bb_23 R2BB_22 R2BB_23 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bb_24 R2BB_23 R2BB_24 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bb_25 R2BB_24 R2BB_25 VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xr2bb_26 R2BB_25 VSSA VSSA sky130_fd_pr__res_high_po_0p69 l=35.47
xc2a A TA sky130_fd_pr__cap_mim_m3_1 w=26 l=26                     $ divider compensation, 1.4 pF: fast margin at ss_cold with nothing else on A
xc2b B TB sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* OUTPUT RESISTOR, TAPPED AT BETA
xr4t_1 VREF R4T_1 VSSA sky130_fd_pr__res_high_po_0p69 l=34.72   $ R4 upper, 187.5k sets 0.6 V with 3 I0
xr4t_2 R4T_1 R4T_2 VSSA sky130_fd_pr__res_high_po_0p69 l=34.72
xr4t_3 R4T_2 R4T_3 VSSA sky130_fd_pr__res_high_po_0p69 l=34.72
xr4t_4 R4T_3 R4T_4 VSSA sky130_fd_pr__res_high_po_0p69 l=34.72
xr4t_5 R4T_4 R4T_5 VSSA sky130_fd_pr__res_high_po_0p69 l=34.72
xr4t_6 R4T_5 VRT VSSA sky130_fd_pr__res_high_po_0p69 l=34.72
xr4b_1 VRT R4B_1 VSSA sky130_fd_pr__res_high_po_0p69 l=35.51   $ R4 lower, beta 0.46 sets curvature onset
xr4b_2 R4B_1 R4B_2 VSSA sky130_fd_pr__res_high_po_0p69 l=35.51
xr4b_3 R4B_2 R4B_3 VSSA sky130_fd_pr__res_high_po_0p69 l=35.51
xr4b_4 R4B_3 R4B_4 VSSA sky130_fd_pr__res_high_po_0p69 l=35.51
xr4b_5 R4B_4 VSSA VSSA sky130_fd_pr__res_high_po_0p69 l=35.51

* INPUT PAIR, WELL ON SOURCE
xmpa DA TA S S sky130_fd_pr__pfet_01v8 w=240 l=3.33 as=69.60 ad=69.60 ps=480.58 pd=480.58   $ 800 um2 for offset; L 3.33 balances tail and pair headroom
xmpb X TB S S sky130_fd_pr__pfet_01v8 w=240 l=3.33 as=69.60 ad=69.60 ps=480.58 pd=480.58
xmpd1 S S S S sky130_fd_pr__pfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.6 pd=40.6    $ end dummies
xmpd2 S S S S sky130_fd_pr__pfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.6 pd=40.6

.ends vref_core
