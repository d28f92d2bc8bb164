* vref_opamp: NMOS load with mode legs, second stage into MPD, Miller compensation

.subckt vref_opamp VDDA VSSA VG X DA MFH MFL

* MIRROR LOAD
xnla DA DA NLA VSSA sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58     $ load unit, 0.1 uA, moderate inversion, 40 um2 for offset
xnlb X DA NLB VSSA sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrla NLA VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=527.5                   $ 250k, 25 mV, cuts the load's offset share
xrlb NLB VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=527.5
xnlfa LFA DA VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.8 l=2 as=0.52 ad=0.52 ps=4.18 pd=4.18     $ fast legs, short to keep DA light
xnlfb LFB DA VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.8 l=2 as=0.52 ad=0.52 ps=4.18 pd=4.18
xnsa DA MFH LFA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58        $ drain switches
xnsb X MFH LFB VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* SECOND STAGE
xn2u0 VG X N2S VSSA sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ ten load units, 1 uA; W 20 in one sits 16 mV off
xn2u1 VG X N2S VSSA sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn2u2 VG X N2S VSSA sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn2u3 VG X N2S VSSA sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn2u4 VG X N2S VSSA sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn2u5 VG X N2S VSSA sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn2u6 VG X N2S VSSA sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn2u7 VG X N2S VSSA sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn2u8 VG X N2S VSSA sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn2u9 VG X N2S VSSA sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrn2 N2S VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=52.75                  $ 25k, load's degeneration over ten
xn2fa N2F X VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.8 l=2 as=0.52 ad=0.52 ps=4.18 pd=4.18   $ three fast load legs, MPD leg trimmed to them
xn2fb N2F X VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.8 l=2 as=0.52 ad=0.52 ps=4.18 pd=4.18
xn2fc N2F X VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.8 l=2 as=0.52 ad=0.52 ps=4.18 pd=4.18
xs2f VG MFH N2F VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58    $ drain switch, gate kept on X

* MILLER LEG
xrz VG ZF VSSA sky130_fd_pr__res_high_po w=0.69 l=170                 $ 80k nulling; 150k rings at 4 MHz after a start overshoot
xrzl ZF Z VSSA sky130_fd_pr__res_high_po w=0.69 l=1688               $ +800k low power: less supply current through Cc, zero near DA pole
xszl ZF MFH Z VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58     $ shorts it in fast mode, no DC across
xcc Z X sky130_fd_pr__cap_mim_m3_1 w=22 l=22                          $ Cc, 1 pF
xccp VDDA DA sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5                 $ Cc's supply current at X, tuned at 10 kHz

.ends vref_opamp
