* vref_opamp: NMOS load, second stage into MPD, Miller legs

.subckt vref_opamp VDDA VSSA VG X DA MFH MFL

* MIRROR LOAD
xnla DA DA VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58     $ load unit, 0.1 uA, strong inversion
xnlb X DA VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnlfa DA GF VSSA VSSA sky130_fd_pr__nfet_01v8 w=9 l=10 as=2.61 ad=2.61 ps=18.6 pd=18.6    $ nine units, with the fast tail
xnlfb X GF VSSA VSSA sky130_fd_pr__nfet_01v8 w=9 l=10 as=2.61 ad=2.61 ps=18.6 pd=18.6

* LOAD GATE SWITCH
xngl GF MFH DA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpgl GF MFL DA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xngd GF MFL VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ fast legs off

* SECOND STAGE
xn2 VG X VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58        $ 1 uA, load density
xn2f N2F X VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=2 as=1.74 ad=1.74 ps=12.6 pd=12.6      $ +3 uA fast, with MPD leg
xs2f VG MFH N2F VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58   $ drain switch, gate kept on X

* MILLER LEG
xrz VG Z VSSA sky130_fd_pr__res_high_po w=0.69 l=105                 $ 50k nulling, near 1/gm2
xcc Z X sky130_fd_pr__cap_mim_m3_1 w=22 l=22                          $ Cc, 1 pF
xccp VDDA DA sky130_fd_pr__cap_mim_m3_1 w=22 l=22                     $ equal to Cc, cancels supply current at X

* FAST MILLER LEG
* Only the plates on VG and VDDA are switched, so the idle leg floats on X and DA,
* keeps its charge for the next fast period, and never couples VG into DA.
xnzf ZT MFH VG VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpzf ZT MFL VG VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrzf ZT ZF VSSA sky130_fd_pr__res_high_po w=0.69 l=31                 $ 15k, fast gm2
xccf ZF X sky130_fd_pr__cap_mim_m3_1 w=16 l=16                        $ 0.5 pF more in fast mode
xpcf CT MFL VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xccpf CT DA sky130_fd_pr__cap_mim_m3_1 w=16 l=16                      $ its supply companion

.ends vref_opamp
