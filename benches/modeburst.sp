* modeburst: VREF through 1 ms of MODE bursts closer than the hold window, from a low-power wake
.include cells/roan_vref.spice

vdd vdda 0 {vdd}
ven en_drive 0 pwl(0 0 2u 0 2.002u {vdd})
ren en_drive en 1k
* 125 bursts from 60 us, 4 us fast and 4 us low-power each; low-power from 1056 us
vmode mode_drive 0 pulse(0 {vdd} 60u 2n 2n 4u 8u 125)
rmode mode_drive mode 1k
xdut vdda 0 en mode vref roan_vref
cload vref 0 1p

.control
save v(vref) v(mode)
tran 10n 1120u

* LARGEST MOVE FROM THE SETTLED LOW-POWER VALUE
meas tran vref_before avg v(vref) from=50u to=60u
let deviation = abs(v(vref) - vref_before)
meas tran burst_move_v max deviation from=60u to=1120u
let burst_move_mv = burst_move_v*1e3
print burst_move_mv
meas tran burst_low_v min v(vref) from=60u to=1120u
meas tran burst_high_v max v(vref) from=60u to=1120u

meas tran burst_vref_v avg v(vref) from=1115u to=1120u
.endc
.end
