* deadzone: the bank forced into the dead zone near a fifth of I0 with EN high, then let go
.include cells/roan_vref.spice

vdd vdda 0 {vdd}
ven en_drive 0 pwl(0 0 2u 0 2.002u {vdd})
ren en_drive en 1k
vmode mode_drive 0 {mode*vdd}
rmode mode_drive mode 1k

* ROAN_VREF WIRING, VG REACHABLE
xcore 0 a b ta tb tc vref vrt s da x vref_core
xbias vdda 0 en mode vg a b vref s cs x da enl mfh mfl stn tc tch vref_bias
xopamp vdda 0 vg x da mfh mfl vref_opamp
xcurv 0 cs tch vrt vref vref_curv
xstart vdda 0 enl x da a vg stn vref_startup
cwa a 0 40f
cwb b 0 40f
cwvg vg 0 80f
cwx x 0 30f
cwda da 0 30f
cws s 0 30f
cwcs cs 0 10f
cwvref vref 0 60f
cload vref 0 1p

* DEAD-ZONE FORCE
* A diode copy of P1 (its size and source resistor) carries 0.2 uA, about a fifth of I0,
* so its gate is the VG at which the bank carries that much. A buffer drives VG to it
* through 10 Ohm while FRC is high (60 to 65 us); the conductance ramps in 10 ns at each
* edge, so the let-go is a real edge and the bench element then draws nothing.
xrfr vdda sfr 0 sky130_fd_pr__res_high_po w=0.69 l=211
xpfr gfr gfr sfr vdda sky130_fd_pr__pfet_01v8 w=32 l=4 as=9.28 ad=9.28 ps=64.58 pd=64.58
ifr gfr 0 0.2u
efr vfb 0 gfr 0 1
vfrc frc 0 pwl(0 0 60u 0 60.01u 1 65u 1 65.01u 0)
bfr vfb vg i = (v(vfb) - v(vg))*v(frc)/10

.control
save v(vref) v(frc) v(vg) v(vdda) v(xbias.s1) v(a) v(b)
set wr_singlescale
set wr_vecnames
tran 10n 135u
wrdata deadzone.dat v(vref) v(frc)

* BANK CURRENT, FORCED AGAINST SETTLED: the drop across P1's source resistor
let bank = v(vdda) - v(xbias.s1)
meas tran bank_settled avg bank from=55u to=60u
meas tran bank_forced avg bank from=64u to=65u
let forced_ratio = bank_forced/bank_settled
print forced_ratio
meas tran vref_forced_v avg v(vref) from=64u to=65u

meas tran vref_v avg v(vref) from=130u to=135u
.endc
.end
