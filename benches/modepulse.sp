* modepulse: VREF through MODE pulses of 0.3, 1, 3 and 15 us to the other mode
.include cells/roan_vref.spice

vdd vdda 0 {vdd}
ven en_drive 0 pwl(0 0 2u 0 2.002u {vdd})
ren en_drive en 1k
* other mode from 50, 95.3 and 141.3 us, 45 us of base mode after each;
* a 1 us burst pulse at 189.3 us, 10 us of base mode, then 15 us from 200.3 us;
* 51 us after the last edge, so that its settling reads up to 40.8 us
vmode mode_drive 0 pwl(0 {mode*vdd} 50u {mode*vdd} 50.002u {(1-mode)*vdd} 50.3u {(1-mode)*vdd} 50.302u {mode*vdd}
+ 95.3u {mode*vdd} 95.302u {(1-mode)*vdd} 96.3u {(1-mode)*vdd} 96.302u {mode*vdd}
+ 141.3u {mode*vdd} 141.302u {(1-mode)*vdd} 144.3u {(1-mode)*vdd} 144.302u {mode*vdd}
+ 189.3u {mode*vdd} 189.302u {(1-mode)*vdd} 190.3u {(1-mode)*vdd} 190.302u {mode*vdd}
+ 200.3u {mode*vdd} 200.302u {(1-mode)*vdd} 215.3u {(1-mode)*vdd} 215.302u {mode*vdd})
rmode mode_drive mode 1k
xdut vdda 0 en mode vref roan_vref
cload vref 0 1p

.control
save v(vref) v(en) v(mode)
set wr_singlescale
set wr_vecnames
tran 10n 266.3u
* MODE away from its base: rises at each pulse's start, falls at its end
meas tran mode_base avg v(mode) from=45u to=50u
let away = abs(v(mode) - mode_base)
wrdata modepulse.dat v(vref) v(en) v(mode) away

* DISTURBANCE FROM THE FIRST PULSE ON
meas tran vref_before avg v(vref) from=45u to=50u
let deviation = abs(v(vref) - vref_before)
meas tran glitch_v max deviation from=50u to=266.3u
let pulse_glitch_mv = glitch_v*1e3
print pulse_glitch_mv
meas tran pulse_low_v min v(vref) from=50u to=266.3u
meas tran pulse_high_v max v(vref) from=50u to=266.3u

meas tran pulse_vref_v avg v(vref) from=261.3u to=266.3u
.endc
.end
