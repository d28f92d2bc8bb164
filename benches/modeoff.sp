* modeoff: EN low 5 us into the hold of a MODE switch, then EN high again
.include cells/roan_vref.spice

vdd vdda 0 {vdd}
* EN low from 55 to 80 us
ven en_drive 0 pwl(0 0 2u 0 2.002u {vdd} 55u {vdd} 55.002u 0 80u 0 80.002u {vdd})
ren en_drive en 1k
* other mode from 50 us, or from 39 us when MODE falls, since the legs leave fast mode
* 10 to 11 us after the fall; the hold starts near 50 us either way
vmode mode_drive 0 pwl(0 {mode*vdd} {50u-11u*mode} {mode*vdd} {50.002u-11u*mode} {(1-mode)*vdd})
rmode mode_drive mode 1k
xdut vdda 0 en mode vref roan_vref
cload vref 0 1p

.control
save v(vref) v(en) v(mode) vdd#branch v(vdda) v(xdut.xbias.hold)
set wr_singlescale
set wr_vecnames
tran 10n 131u
wrdata modeoff.dat v(vref) v(en) v(mode)

* HOLD ON AS EN FALLS, as a share of VDDA
meas tran hold_off find v(xdut.xbias.hold) at=54.99u
meas tran vdda_off find v(vdda) at=54.99u
let hold_share = hold_off/vdda_off
print hold_share

* POWER-DOWN INSIDE THE HOLD, LAST 5 US OF EN LOW
meas tran ipd_a avg i(vdd) from=75u to=80u
let ipd_hold_na = -ipd_a*1e9
print ipd_hold_na
meas tran off_vref_v avg v(vref) from=75u to=80u

meas tran reenable_vref_v avg v(vref) from=126u to=131u
.endc
.end
