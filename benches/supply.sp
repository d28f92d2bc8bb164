* supply: settled supply current after enable
.include cells/roan_vref.spice

vdd vdda 0 {vdd}
ven en_drive 0 pwl(0 0 2u 0 2.002u {vdd})
ren en_drive en 1k
vmode mode_drive 0 {mode*vdd}
rmode mode_drive mode 1k
xdut vdda 0 en mode vref roan_vref
cload vref 0 1p

.control
save v(vref) vdd#branch
tran 10n 100u
meas tran vref_v avg v(vref) from=95u to=100u
meas tran idd_a avg i(vdd) from=95u to=100u
* the source current is negative while it delivers
let idd_ua = -idd_a*1e6
print idd_ua
.endc
.end
