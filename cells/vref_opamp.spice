* vref_opamp: NMOS load with mode legs, second stage into MPD, Miller compensation

.subckt vref_opamp VDDA VSSA VG X DA MFH MFL

* MIRROR LOAD
xnla DA DA NLA VSSA sky130_fd_pr__nfet_01v8 w=2.8 l=14 as=0.812 ad=0.812 ps=5.38 pd=5.38     $ load unit, 0.2 uA, moderate inversion; 39 um2, half of L 20 on X
xnlb X DA NLB VSSA sky130_fd_pr__nfet_01v8 w=2.8 l=14 as=0.812 ad=0.812 ps=5.38 pd=5.38
xrla NLA VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=263.7                   $ 125k, 25 mV, cuts the load's offset share; 250k costs DA's margin
xrlb NLB VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=263.7
xnlfaa LFA DA VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.6 l=4 as=1.044 ad=1.044 ps=7.78 pd=7.78     $ fast legs, three a side, load's density; L 4 keeps X and DA light
xnlfba LFB DA VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.6 l=4 as=1.044 ad=1.044 ps=7.78 pd=7.78
xnlfab LFA DA VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.6 l=4 as=1.044 ad=1.044 ps=7.78 pd=7.78
xnlfbb LFB DA VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.6 l=4 as=1.044 ad=1.044 ps=7.78 pd=7.78
xnlfac LFA DA VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.6 l=4 as=1.044 ad=1.044 ps=7.78 pd=7.78
xnlfbc LFB DA VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.6 l=4 as=1.044 ad=1.044 ps=7.78 pd=7.78
xnsa DA MFH LFA VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58     $ drain switches
xnsb X MFH LFB VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58

* SECOND STAGE
xn2u0 VG X N2S VSSA sky130_fd_pr__nfet_01v8 w=2.8 l=14 as=0.812 ad=0.812 ps=5.38 pd=5.38   $ five load units, 1 uA; the start-up sinks through their W/L
xn2u1 VG X N2S VSSA sky130_fd_pr__nfet_01v8 w=2.8 l=14 as=0.812 ad=0.812 ps=5.38 pd=5.38
xn2u2 VG X N2S VSSA sky130_fd_pr__nfet_01v8 w=2.8 l=14 as=0.812 ad=0.812 ps=5.38 pd=5.38
xn2u3 VG X N2S VSSA sky130_fd_pr__nfet_01v8 w=2.8 l=14 as=0.812 ad=0.812 ps=5.38 pd=5.38
xn2u4 VG X N2S VSSA sky130_fd_pr__nfet_01v8 w=2.8 l=14 as=0.812 ad=0.812 ps=5.38 pd=5.38
xrn2 N2S VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=52.75                  $ 25k, load's degeneration over five
xn2f00 N2F X VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.6 l=4 as=1.044 ad=1.044 ps=7.78 pd=7.78     $ five per fast load leg, as the low-power stage: X at DA at any fast current
xn2f01 N2F X VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.6 l=4 as=1.044 ad=1.044 ps=7.78 pd=7.78
xn2f02 N2F X VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.6 l=4 as=1.044 ad=1.044 ps=7.78 pd=7.78
xn2f03 N2F X VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.6 l=4 as=1.044 ad=1.044 ps=7.78 pd=7.78
xn2f04 N2F X VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.6 l=4 as=1.044 ad=1.044 ps=7.78 pd=7.78
xn2f05 N2F X VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.6 l=4 as=1.044 ad=1.044 ps=7.78 pd=7.78
xn2f06 N2F X VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.6 l=4 as=1.044 ad=1.044 ps=7.78 pd=7.78
xn2f07 N2F X VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.6 l=4 as=1.044 ad=1.044 ps=7.78 pd=7.78
xn2f08 N2F X VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.6 l=4 as=1.044 ad=1.044 ps=7.78 pd=7.78
xn2f09 N2F X VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.6 l=4 as=1.044 ad=1.044 ps=7.78 pd=7.78
xn2f10 N2F X VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.6 l=4 as=1.044 ad=1.044 ps=7.78 pd=7.78
xn2f11 N2F X VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.6 l=4 as=1.044 ad=1.044 ps=7.78 pd=7.78
xn2f12 N2F X VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.6 l=4 as=1.044 ad=1.044 ps=7.78 pd=7.78
xn2f13 N2F X VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.6 l=4 as=1.044 ad=1.044 ps=7.78 pd=7.78
xn2f14 N2F X VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.6 l=4 as=1.044 ad=1.044 ps=7.78 pd=7.78
xs2f VG MFH N2F VSSA sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58     $ drain switch, gate kept on X

* MILLER LEG
xrz VG ZF VSSA sky130_fd_pr__res_high_po w=0.69 l=105                 $ 50k nulling: fast-mode margin and supply rejection at ss_cold
xrzl ZF Z VSSA sky130_fd_pr__res_high_po w=0.69 l=2682               $ +1.27M low power, 1.32M in all as before: less supply current through Cc, zero near DA pole
xszl ZF MFH Z VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58     $ shorts it in fast mode, no DC across
xcc Z X sky130_fd_pr__cap_mim_m3_1 w=22 l=22                          $ Cc, 1 pF
xccp VDDA DA sky130_fd_pr__cap_mim_m3_1 w=22 l=22                     $ Cc's size: cancels Cc's supply current at X

.ends vref_opamp
