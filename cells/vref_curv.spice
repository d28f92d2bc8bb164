* vref_curv: subthreshold pair that adds the curvature current into VREF

.subckt vref_curv VSSA CS VBT VRT VREF
xmc1 VREF VBT CS CS sky130_fd_pr__pfet_01v8 w=20 l=4 as=5.8 ad=5.8 ps=40.6 pd=40.6    $ weak inversion, exp law
xmc2 VSSA VRT CS CS sky130_fd_pr__pfet_01v8 w=14.3 l=4 as=4.147 ad=4.147 ps=29.18 pd=29.18    $ 1.4 : 1; 43 to 55 mV under |Vth| at -40 C, edge of moderate inversion
.ends vref_curv
