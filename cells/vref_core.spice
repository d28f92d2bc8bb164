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
xr1 B E2 VSSA sky130_fd_pr__res_high_po w=0.69 l=243               $ R1 115k, PTAT part of I0

* CTAT LEGS, TAPPED AT ALPHA
xr2at A TC VSSA sky130_fd_pr__res_high_po w=0.69 l=950.1         $ R2A top 448k, R2 1.12M for a flat slope
xr2am TC TA VSSA sky130_fd_pr__res_high_po w=0.69 l=474.5        $ R2A middle 224k, curvature tap at 0.6
xr2ab TA VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=950.1      $ R2A bottom 448k, alpha 0.4 for pair headroom
xr2bt B TCB VSSA sky130_fd_pr__res_high_po w=0.69 l=950.1        $ R2B, same segments as R2A
xr2bm TCB TB VSSA sky130_fd_pr__res_high_po w=0.69 l=474.5
xr2bb TB VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=950.1
xc2a A TA sky130_fd_pr__cap_mim_m3_1 w=28 l=28                     $ divider compensation, 1.6 pF for the pair's 1.8 to 2.5 pF
xc2b B TB sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* OUTPUT RESISTOR, TAPPED AT BETA
xr4t VREF VRT VSSA sky130_fd_pr__res_high_po w=0.69 l=213.9      $ R4 upper, 187.5k sets 0.6 V with 3 I0
xr4b VRT VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=182.0      $ R4 lower, beta 0.46 sets curvature onset

* INPUT PAIR, WELL ON SOURCE
xmpa DA TA S S sky130_fd_pr__pfet_01v8 w=240 l=3.33 as=69.60 ad=69.60 ps=480.58 pd=480.58   $ 800 um2 for offset; L 3.33 balances tail and pair headroom
xmpb X TB S S sky130_fd_pr__pfet_01v8 w=240 l=3.33 as=69.60 ad=69.60 ps=480.58 pd=480.58
xmpd1 S S S S sky130_fd_pr__pfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.6 pd=40.6    $ end dummies
xmpd2 S S S S sky130_fd_pr__pfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.6 pd=40.6

.ends vref_core
