* tempco: VREF over temperature at a fixed supply
.include cells/roan_vref.spice

vdd vdda 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
vmode mode_drive 0 {mode*vdd}
rmode mode_drive mode 1k
xdut vdda 0 en mode vref roan_vref
cload vref 0 1p

* With the default iteration limit and tolerance, sweep points fall back to
* gmin stepping and land off the solution, by tens of mV in fast mode.
.option itl2=500 reltol=1e-4

.control
save v(vref)
set wr_singlescale
set wr_vecnames
dc temp -40 125 1
wrdata tempco.dat v(vref)
* VREF at 27 C is read from the sweep here, not from a transient
meas dc vref_v find v(vref) at=27
.endc
.end
