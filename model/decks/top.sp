* model top: the whole reference, settled from enable
.include $ROOT/cells/roan_vref.spice
vdd vdda 0 {vdd}
ven en_drive 0 pwl(0 0 2u 0 2.002u {vdd})
ren en_drive en 1k
vmode mode_drive 0 {mode*vdd}
rmode mode_drive mode 1k
xdut vdda 0 en mode vref roan_vref
cload vref 0 1p
