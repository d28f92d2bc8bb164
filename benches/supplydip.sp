* supplydip: VDDA dips to 0.9 V for 10 us with EN tied to VDDA, then returns
.include cells/roan_vref.spice

* ramp, settle, dip with a fast fall and a 1 us rise
vdd vdda 0 pwl(0 0 10u {vdd} 60u {vdd} 60.01u 0.9 70.01u 0.9 71.01u {vdd})
ren vdda en 1k
vmode mode_drive 0 pwl(0 0 10u {mode*vdd} 60u {mode*vdd} 60.01u {mode*0.9} 70.01u {mode*0.9} 71.01u {mode*vdd})
rmode mode_drive mode 1k
xdut vdda 0 en mode vref roan_vref
cload vref 0 1p

.control
save v(vref) v(vdda)
set wr_singlescale
set wr_vecnames
tran 10n 160u
wrdata supplydip.dat v(vref) v(vdda)
meas tran vref_before_v avg v(vref) from=55u to=60u
meas tran vref_v avg v(vref) from=155u to=160u
.endc
.end
