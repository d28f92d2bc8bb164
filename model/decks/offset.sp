* model offset: the op-amp with its load, node A forced, the input step swept
xcore 0 a b ta tb tc vref vrt s da x vref_core
xbias vdda 0 vdda mode vg a b vref s cs x da enl mfh mfl stn tc tc vref_bias
xopamp vdda 0 vg x da mfh mfl vref_opamp
vdd vdda 0 {vdd}
vmode mode 0 {mode*vdd}
* A at the core's balanced point, where R2A and Q1 take I0; P1's surplus into va
va a 0 dc 0.66
* vd = VA - VB
vdiff a b dc 0
* curvature tail's node at its operating voltage
vcs cs 0 dc 1.2
vref vref 0 dc 0.6
* Without the start-up: its latch flips in the sweeps, and its operating point
* needs gmin stepping at most points. Its off switches leak into DA and X when
* hot (at tt, 125 C, 1.8 V, low-power: -74 uV with it, -11 uV without).
vstn stn 0 dc {vdd}
* the bank on at the first point of each sweep
.nodeset v(vg)=0.2
