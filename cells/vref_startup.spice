* vref_startup: lifts X until Q1 conducts above a replica VBE

.subckt vref_startup VDDA VSSA ENL X DA A

* REPLICA, SUPPLY-DERIVED BIAS
* The bias runs whenever EN is high, so the comparison is defined from the zero-current state.
xpl1 L1 ENL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=19 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ five in series, about 110 nA
xpl2 L2 ENL L1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=19 as=0.12 ad=0.12 ps=1.42 pd=1.42     $ L 19, the kit fails at ss for 20
xpl3 L3 ENL L2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=19 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpl4 L4 ENL L3 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=19 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpl5 R ENL L4 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=19 as=0.12 ad=0.12 ps=1.42 pd=1.42
xqra VSSA VSSA R sky130_fd_pr__pnp_05v5_W3p40L3p40                   $ replica, two units, an eighth of Q1 density
xqrb VSSA VSSA R sky130_fd_pr__pnp_05v5_W3p40L3p40

* COMPARATOR TAIL
* An NMOS pair keeps working with A near 0.85 V at -40 C, where a PMOS pair would
* need more than the supply. At 125 C, with A near 0.47 V, its tail drops into
* triode (71 mV across it at ff) and the comparison still holds.
xpt1 T1 ENL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=19 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ same stack, wakes in about 0.5 us
xpt2 T2 ENL T1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=19 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpt3 T3 ENL T2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=19 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpt4 T4 ENL T3 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=19 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpt5 NB ENL T4 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=19 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnb NB NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58             $ mirror diode of the stack
xnt CN NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58         $ tail, copy of the stack

* COMPARATOR
xmca SU A CN VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58      $ weak inversion, low VGS when hot
xmcr M R CN VSSA sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6      $ twice the width, starts at A = R
xpm M M VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58               $ mirror load, strong inversion
xps SU M VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* PULL-UP OF X
* The start-up lifts X, tied to DA while it runs, so the second stage pulls VG
* down and the loop starts from its working point, never from below ground.
xnsi SUB SU VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42        $ inverter, minimum current
xpsi SUB SU VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpsx X SUB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42     $ about 5 uA, VG falls 2 V/us
xnxd X SU DA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42     $ DA follows X, mirror ready at release
xnsc SU ENL VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42     $ off in power-down

.ends vref_startup
