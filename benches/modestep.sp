* modestep: VREF across MODE switches and a short EN low period
.include cells/roan_vref.spice

vdd vdda 0 {vdd}
ven en_drive 0 pwl(0 0 2u 0 2.002u {vdd} 120u {vdd} 120.002u 0 121u 0 121.002u {vdd})
ren en_drive en 1k
* other mode from 60 to 90 us
vmode mode_drive 0 pwl(0 {mode*vdd} 60u {mode*vdd} 60.002u {(1-mode)*vdd} 90u {(1-mode)*vdd} 90.002u {mode*vdd})
rmode mode_drive mode 1k
xdut vdda 0 en mode vref roan_vref
cload vref 0 1p

.control
save v(vref) v(en)
set wr_singlescale
set wr_vecnames
tran 10n 200u
wrdata modestep.dat v(vref) v(en)

* DISTURBANCE AT THE MODE SWITCHES
meas tran vref_before avg v(vref) from=55u to=60u
let deviation = abs(v(vref) - vref_before)
meas tran glitch_v max deviation from=60u to=120u
let glitch_mv = glitch_v*1e3
print glitch_mv

meas tran vref_v avg v(vref) from=195u to=200u
.endc
.end
