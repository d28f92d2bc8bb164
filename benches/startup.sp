* startup: supply ramp with EN high, from the zero-current state
.include cells/roan_vref.spice

vdd vdda 0 pwl(0 0 10u {vdd})
ren vdda en 1k
* MODE ramps with the supply, as a driver on the same rail would
vmode mode_drive 0 pwl(0 0 10u {mode*vdd})
rmode mode_drive mode 1k
xdut vdda 0 en mode vref roan_vref
cload vref 0 1p

.control
save v(vref) v(vdda)
set wr_singlescale
set wr_vecnames
tran 10n 150u
wrdata startup.dat v(vref) v(vdda)
meas tran vref_v avg v(vref) from=145u to=150u
.endc
.end
