* loop: op-amp loop gain by double injection at the op-amp output
.include cells/roan_vref.spice

vdd vdda 0 {vdd}
* The DC value holds EN high for the operating point of the AC runs.
ven en_drive 0 dc {vdd} pwl(0 0 2u 0 2.002u {vdd})
ren en_drive en 1k
vmode mode_drive 0 {mode*vdd}
rmode mode_drive mode 1k

* ROAN_VREF WIRING, OPENED AT THE OP-AMP OUTPUT
xcore 0 a b ta tb tc vref vrt s da x vref_core
xbias vdda 0 en mode vg a b vref s cs x da enl mfh mfl vref_bias
xopamp vdda 0 vgx x da mfh mfl vref_opamp
xcurv 0 cs tc vrt vref vref_curv
xstart vdda 0 enl x da a vg vref_startup
cwa a 0 40f
cwb b 0 40f
cwvg vg 0 80f
cwx x 0 30f
cwda da 0 30f
cws s 0 30f
cwcs cs 0 10f
cwvref vref 0 60f

* INJECTION
vinj vgx vg dc 0 ac 1
iinj 0 vg dc 0 ac 0
cload vref 0 1p

* op-point guesses, replaced by the settled transient values below
.param vg_set=0.63 x_set=0.64 a_set=0.66 b_set=0.66
.nodeset v(vg)={vg_set} v(x)={x_set} v(a)={a_set} v(b)={b_set}

.control
save v(vref) v(vg) v(x) v(da) v(a) v(b) v(vgx) vinj#branch v(s) v(xbias.st) v(xbias.stf) v(xbias.tf) v(mode) v(vdda)

* SETTLED STATE
tran 10n 100u
meas tran vref_v avg v(vref) from=95u to=100u

* SYSTEMATIC OFFSET: X AGAINST DA, SETTLED
let x_minus_da_mv = (v(x) - v(da))*1000
meas tran x_da_mv avg x_minus_da_mv from=95u to=100u

* TAIL HEADROOM
let tail_lp = v(xbias.st) - v(s)
let tail_fast = v(xbias.stf) - v(xbias.tf)
meas tran tail_lp_v avg tail_lp from=95u to=100u
meas tran tail_fast_v avg tail_fast from=95u to=100u
* the fast leg counts only when it runs
let tail_vsd_v = tail_lp_v
let mode_end = v(mode)[length(v(mode)) - 1] - v(vdda)[length(v(vdda)) - 1] / 2
if mode_end > 0
  if tail_fast_v < tail_vsd_v
    let tail_vsd_v = tail_fast_v
  end
end
print tail_vsd_v
let vg_end = v(vg)[length(v(vg)) - 1]
let x_end = v(x)[length(v(x)) - 1]
let a_end = v(a)[length(v(a)) - 1]
let b_end = v(b)[length(v(b)) - 1]
alterparam vg_set = $&vg_end
alterparam x_set = $&x_end
alterparam a_set = $&a_end
alterparam b_set = $&b_end
reset

* OPERATING POINT OF THE AC RUNS
op
let vref_op_v = v(vref)
print vref_op_v

* VOLTAGE INJECTION
ac dec 20 10 100meg
let tv = -v(vgx)/v(vg)
set voltage_plot = $curplot

* CURRENT INJECTION
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 10 100meg
let ti = -i(vinj)/(i(vinj) + 1)
let tv = {$voltage_plot}.tv
let loop_gain = (tv*ti - 1)/(tv + ti + 2)

* CROSSOVER AND MARGIN
let loop_db = db(loop_gain)
let loop_phase = cph(loop_gain)*180/pi
meas ac fc_hz when loop_db=0 fall=1
meas ac phase_fc_deg find loop_phase when loop_db=0 fall=1
let loop_fc_khz = fc_hz/1e3
let pm_deg = 180 + phase_fc_deg
print loop_fc_khz
* A loop that is positive at low frequency starts near 180 degrees and
* would show a large margin, so pm_deg is then left out and its row fails.
if abs(loop_phase[0]) < 90
  print pm_deg
else
  echo "loop: phase at 10 Hz is not near 0 degrees"
end
.endc
.end
