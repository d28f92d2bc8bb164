* roan_vref: 0.6 V curvature-compensated bandgap reference

.subckt roan_vref VDDA VSSA EN MODE VREF
xcore VSSA A B TA TB TC VREF VRT S DA X vref_core
xbias VDDA VSSA EN MODE VG A B VREF S CS X DA ENL MFH MFL STN TC TCH vref_bias
xopamp VDDA VSSA VG X DA MFH MFL vref_opamp
xcurv VSSA CS TCH VRT VREF vref_curv
xstart VDDA VSSA ENL X DA A VG STN vref_startup

* ESTIMATED WIRE LOADS
cwa A VSSA 40f
cwb B VSSA 40f
cwvg VG VSSA 80f
cwx X VSSA 30f
cwda DA VSSA 30f
cws S VSSA 30f
cwcs CS VSSA 10f
cwvref VREF VSSA 60f
.ends roan_vref
