* powerdown: supply current with EN held low
.include cells/roan_vref.spice

vdd vdda 0 {vdd}
ven en_drive 0 0
ren en_drive en 1k
* MODE is tied low, because the power-down row sets no mode
vmode mode_drive 0 0
rmode mode_drive mode 1k
xdut vdda 0 en mode vref roan_vref
cload vref 0 1p

.control
save vdd#branch
tran 10n 20u
meas tran ipd_a avg i(vdd) from=15u to=20u
let ipd_na = -ipd_a*1e9
print ipd_na
.endc
.end
