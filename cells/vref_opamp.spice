* vref_opamp: NMOS load with mode legs, second stage into MPD, Miller compensation

.subckt vref_opamp VDDA VSSA VG X DA MFH MFL

* MIRROR LOAD
xnla DA DA NLA VSSA sky130_fd_pr__nfet_01v8 w=2.8 l=14 as=0.812 ad=0.812 ps=5.38 pd=5.38     $ load unit, 0.2 uA, moderate inversion; 39 um2, half of L 20 on X
xnlb X DA NLB VSSA sky130_fd_pr__nfet_01v8 w=2.8 l=14 as=0.812 ad=0.812 ps=5.38 pd=5.38
xrla NLA VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=263.7                   $ 125k, 25 mV, cuts the load's offset share; 250k costs DA's margin
xrlb NLB VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=263.7
xnlfa LFA DA VSSA VSSA sky130_fd_pr__nfet_01v8 w=5.4 l=6 as=1.566 ad=1.566 ps=11.38 pd=11.38     $ fast legs, load's density, 32 um2 for offset
xnlfb LFB DA VSSA VSSA sky130_fd_pr__nfet_01v8 w=5.4 l=6 as=1.566 ad=1.566 ps=11.38 pd=11.38
xnsa DA MFH LFA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58        $ drain switches
xnsb X MFH LFB VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* SECOND STAGE
xn2u0 VG X N2S VSSA sky130_fd_pr__nfet_01v8 w=2.8 l=14 as=0.812 ad=0.812 ps=5.38 pd=5.38   $ five load units, 1 uA; the start-up sinks through their W/L
xn2u1 VG X N2S VSSA sky130_fd_pr__nfet_01v8 w=2.8 l=14 as=0.812 ad=0.812 ps=5.38 pd=5.38
xn2u2 VG X N2S VSSA sky130_fd_pr__nfet_01v8 w=2.8 l=14 as=0.812 ad=0.812 ps=5.38 pd=5.38
xn2u3 VG X N2S VSSA sky130_fd_pr__nfet_01v8 w=2.8 l=14 as=0.812 ad=0.812 ps=5.38 pd=5.38
xn2u4 VG X N2S VSSA sky130_fd_pr__nfet_01v8 w=2.8 l=14 as=0.812 ad=0.812 ps=5.38 pd=5.38
xrn2 N2S VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=52.75                  $ 25k, load's degeneration over five
xn2fa N2F X VSSA VSSA sky130_fd_pr__nfet_01v8 w=5.4 l=6 as=1.566 ad=1.566 ps=11.38 pd=11.38   $ three fast load legs, MPD leg trimmed to them
xn2fb N2F X VSSA VSSA sky130_fd_pr__nfet_01v8 w=5.4 l=6 as=1.566 ad=1.566 ps=11.38 pd=11.38
xn2fc N2F X VSSA VSSA sky130_fd_pr__nfet_01v8 w=5.4 l=6 as=1.566 ad=1.566 ps=11.38 pd=11.38
xs2f VG MFH N2F VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58    $ drain switch, gate kept on X

* MILLER LEG
xrz VG ZF VSSA sky130_fd_pr__res_high_po w=0.69 l=255                 $ 120k nulling: fast-mode margin and ripple near 1 MHz
xrzl ZF Z VSSA sky130_fd_pr__res_high_po w=0.69 l=2532               $ +1.2M low power: less supply current through Cc, zero near DA pole
xszl ZF MFH Z VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58     $ shorts it in fast mode, no DC across
xcc Z X sky130_fd_pr__cap_mim_m3_1 w=22 l=22                          $ Cc, 1 pF
xccp VDDA DA sky130_fd_pr__cap_mim_m3_1 w=22 l=22                     $ Cc's size: cancels Cc's supply current at X

.ends vref_opamp
