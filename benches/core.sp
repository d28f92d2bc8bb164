* core: balanced branch current of the core alone, with a bench servo for the mirror

* pair off: S, DA and X at ground; VREF and VRT see only R4
xdut 0 a b ta tb tc vref vrt 0 0 0 vref_core
cload vref 0 1p

* SERVO, BENCH ONLY: equal currents into A and B, integrated until V(A) = V(B)
bia 0 a i = 1e-6*v(ctl)
bib 0 b i = 1e-6*v(ctl)
bint 0 ctl i = 1e-5*(v(a) - v(b))
cint ctl 0 10p
.ic v(ctl)=1

.control
save v(a) v(b) v(ctl)
tran 0.2u 300u
* 1 V on ctl is 1 uA into each branch
meas tran i0_ua avg v(ctl) from=280u to=300u
let vab_v = v(a) - v(b)
meas tran vab avg vab_v from=280u to=300u
let vab_mv = vab*1e3
print vab_mv
.endc
.end
