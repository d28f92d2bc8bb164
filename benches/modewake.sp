* modewake: three wakes from EN with MODE switched 0.5, 1.5 and 3 us after each
.include cells/roan_vref.spice

vdd vdda 0 {vdd}
* EN high from 2, 59 and 116 us for 52 us, low 5 us between
ven en_drive 0 pwl(0 0 2u 0 2.002u {vdd} 54u {vdd} 54.002u 0 59u 0 59.002u {vdd}
+ 111u {vdd} 111.002u 0 116u 0 116.002u {vdd})
ren en_drive en 1k
* other mode 0.5, 1.5 and 3 us after each EN rise, back to base while EN is low
vmode mode_drive 0 pwl(0 {mode*vdd} 2.5u {mode*vdd} 2.502u {(1-mode)*vdd} 56.5u {(1-mode)*vdd} 56.502u {mode*vdd}
+ 60.5u {mode*vdd} 60.502u {(1-mode)*vdd} 113.5u {(1-mode)*vdd} 113.502u {mode*vdd}
+ 119u {mode*vdd} 119.002u {(1-mode)*vdd})
rmode mode_drive mode 1k
xdut vdda 0 en mode vref roan_vref
cload vref 0 1p

.control
save v(vref) v(en) v(mode)
set wr_singlescale
set wr_vecnames
tran 10n 168u
wrdata modewake.dat v(vref) v(en) v(mode)

* SETTLED VREF AT EACH CYCLE'S END
meas tran wake1_vref_v avg v(vref) from=49u to=54u
meas tran wake2_vref_v avg v(vref) from=106u to=111u
meas tran wake3_vref_v avg v(vref) from=163u to=168u

* WAKE OVERSHOOT, ALL THREE CYCLES
meas tran wake_high_v max v(vref) from=0 to=168u
.endc
.end
