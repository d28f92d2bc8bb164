* modestep: VREF across MODE switches in both directions and a short EN low period
.include cells/roan_vref.spice

vdd vdda 0 {vdd}
ven en_drive 0 pwl(0 0 2u 0 2.002u {vdd} 180u {vdd} 180.002u 0 181u 0 181.002u {vdd})
ren en_drive en 1k
* other mode from 60 to 120 us
vmode mode_drive 0 pwl(0 {mode*vdd} 60u {mode*vdd} 60.002u {(1-mode)*vdd} 120u {(1-mode)*vdd} 120.002u {mode*vdd})
rmode mode_drive mode 1k
xdut vdda 0 en mode vref roan_vref
cload vref 0 1p

.control
save v(vref) v(en) v(mode)
set wr_singlescale
set wr_vecnames
tran 10n 260u
wrdata modestep.dat v(vref) v(en) v(mode)

* DISTURBANCE AT THE MODE SWITCHES
meas tran vref_before avg v(vref) from=55u to=60u
let deviation = abs(v(vref) - vref_before)
meas tran glitch_v max deviation from=60u to=180u
let glitch_mv = glitch_v*1e3
print glitch_mv
meas tran vref_low_v min v(vref) from=60u to=180u
meas tran vref_high_v max v(vref) from=60u to=180u

meas tran vref_v avg v(vref) from=255u to=260u
.endc
.end
