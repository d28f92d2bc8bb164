* psrr: supply-ripple rejection at VREF
.include cells/roan_vref.spice

vdd vdda 0 dc {vdd} ac 1
* The DC value holds EN high for the operating point of the AC run.
ven en_drive 0 dc {vdd} pwl(0 0 2u 0 2.002u {vdd})
ren en_drive en 1k
vmode mode_drive 0 {mode*vdd}
rmode mode_drive mode 1k
xdut vdda 0 en mode vref roan_vref
cload vref 0 1p

* op-point guesses, replaced by the settled transient values below
.param vg_set=0.63 x_set=0.64 a_set=0.66 b_set=0.66
.nodeset v(xdut.vg)={vg_set} v(xdut.x)={x_set} v(xdut.a)={a_set} v(xdut.b)={b_set}

.control
save v(vref) v(xdut.vg) v(xdut.x) v(xdut.a) v(xdut.b)

* SETTLED STATE
tran 10n 100u
meas tran vref_v avg v(vref) from=95u to=100u
let vg_end = v(xdut.vg)[length(v(xdut.vg)) - 1]
let x_end = v(xdut.x)[length(v(xdut.x)) - 1]
let a_end = v(xdut.a)[length(v(xdut.a)) - 1]
let b_end = v(xdut.b)[length(v(xdut.b)) - 1]
alterparam vg_set = $&vg_end
alterparam x_set = $&x_end
alterparam a_set = $&a_end
alterparam b_set = $&b_end
reset

* OPERATING POINT OF THE AC RUN
op
let vref_op_v = v(vref)
print vref_op_v

* RIPPLE AT 10 KHZ
ac dec 20 10 10meg
meas ac vref_10k_db find vdb(vref) at=10k
let psrr_10k_db = -vref_10k_db
print psrr_10k_db

* SMALLEST REJECTION, 10 HZ TO 10 MHZ
let rejection_db = -vdb(vref)
meas ac psrr_min_db min rejection_db from=10 to=10meg

* CURVE FOR THE DATASHEET, ONE FILE A RUN (ONE MODE A RUN)
set wr_singlescale
set wr_vecnames
wrdata psrr_curve.dat rejection_db
.endc
.end
