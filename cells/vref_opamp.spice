* vref_opamp: NMOS load with mode legs, second stage into MPD, Miller compensation

.subckt vref_opamp VDDA VSSA VG X DA MFH MFL

* MIRROR LOAD
xnla DA DA VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58     $ load unit, 0.1 uA, moderate inversion, 40 um2 for offset
xnlb X DA VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnlfa LFA DA VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.8 l=2 as=0.52 ad=0.52 ps=4.18 pd=4.18     $ fast legs, short to keep DA light
xnlfb LFB DA VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.8 l=2 as=0.52 ad=0.52 ps=4.18 pd=4.18
xnsa DA MFH LFA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58        $ drain switches
xnsb X MFH LFB VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* SECOND STAGE
xn2 VG X VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58        $ 1 uA, load density
xn2f N2F X VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=2 as=1.74 ad=1.74 ps=12.6 pd=12.6      $ +3 uA fast, with MPD leg
xs2f VG MFH N2F VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58    $ drain switch, gate kept on X

* MILLER LEG
xrz VG Z VSSA sky130_fd_pr__res_high_po w=0.69 l=170                 $ 80k nulling; 150k rings at 4 MHz after a start overshoot
xcc Z X sky130_fd_pr__cap_mim_m3_1 w=22 l=22                          $ Cc, 1 pF
xccp VDDA DA sky130_fd_pr__cap_mim_m3_1 w=22 l=22                     $ equal to Cc, cancels supply current at X

.ends vref_opamp
