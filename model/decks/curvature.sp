* model curvature: the curvature pair on its own tail, the bank set to I0
xbias vdda 0 vdda 0 vg a b vref s cs x da enl mfh mfl vdda vbt vbt vref_bias
xcurv nvss cs vbt vrt nvr vref_curv
vdd vdda 0 {vdd}
va a 0 dc 0.66
vb b 0 dc 0.66
vref vref 0 dc 0.6
vnl nvr 0 dc 0.6
vss2 nvss 0 dc 0
vs s 0 dc 1.1
vx x 0 dc 0.65
vda da 0 dc 0.65
vrt vrt 0 dc 0.276
vbt vbt 0 dc 0.4
* the bank's gate, set where P1 gives I0 into A
vvg vg 0 dc 0.6
