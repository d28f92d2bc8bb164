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
* The start-up's latch and comparator are bistable at DC, so their nodes and the
* op-amp's inner nodes also start from the settled transient.
.param st_ens=0 st_l1=0 st_l2=0 st_l3=0 st_l4=0 st_r=0 st_t1=0 st_t2=0 st_t3=0 st_t4=0 st_nb=0 st_cn=0 st_su=0 st_m=0 st_sdd=0 st_dd=0 st_dead=0 st_sun=0 st_sud=0 st_se=0 st_run=0 st_str=0 st_stb=0 st_pu1=0 st_pu2=0 st_sd=0 st_k=0 st_ke=0 in_s=0 in_da=0 in_cs=0 in_tc=0 in_vrt=0 in_ta=0 in_tb=0
.nodeset v(xstart.ens)={st_ens} v(xstart.l1)={st_l1} v(xstart.l2)={st_l2} v(xstart.l3)={st_l3} v(xstart.l4)={st_l4} v(xstart.r)={st_r} v(xstart.t1)={st_t1} v(xstart.t2)={st_t2}
.nodeset v(xstart.t3)={st_t3} v(xstart.t4)={st_t4} v(xstart.nb)={st_nb} v(xstart.cn)={st_cn} v(xstart.su)={st_su} v(xstart.m)={st_m} v(xstart.sdd)={st_sdd} v(xstart.dd)={st_dd}
.nodeset v(xstart.dead)={st_dead} v(xstart.sun)={st_sun} v(xstart.sud)={st_sud} v(xstart.se)={st_se} v(xstart.run)={st_run} v(xstart.str)={st_str} v(xstart.stb)={st_stb} v(xstart.pu1)={st_pu1}
.nodeset v(xstart.pu2)={st_pu2} v(xstart.sd)={st_sd} v(xstart.k)={st_k} v(xstart.ke)={st_ke} v(s)={in_s} v(da)={in_da} v(cs)={in_cs} v(tc)={in_tc}
.nodeset v(vrt)={in_vrt} v(ta)={in_ta} v(tb)={in_tb}

.control
save v(vref) v(vg) v(x) v(da) v(a) v(b) v(vgx) vinj#branch v(s) v(xbias.st) v(xbias.stf) v(xbias.tf) v(mode) v(vdda)
save v(xstart.ens) v(xstart.l1) v(xstart.l2) v(xstart.l3) v(xstart.l4) v(xstart.r) v(xstart.t1) v(xstart.t2) v(xstart.t3) v(xstart.t4) v(xstart.nb) v(xstart.cn) v(xstart.su) v(xstart.m) v(xstart.sdd) v(xstart.dd) v(xstart.dead) v(xstart.sun) v(xstart.sud) v(xstart.se) v(xstart.run) v(xstart.str) v(xstart.stb) v(xstart.pu1) v(xstart.pu2) v(xstart.sd) v(xstart.k) v(xstart.ke) v(s) v(da) v(cs) v(tc) v(vrt) v(ta) v(tb)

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
let st_ens_end = v(xstart.ens)[length(v(xstart.ens)) - 1]
alterparam st_ens = $&st_ens_end
let st_l1_end = v(xstart.l1)[length(v(xstart.l1)) - 1]
alterparam st_l1 = $&st_l1_end
let st_l2_end = v(xstart.l2)[length(v(xstart.l2)) - 1]
alterparam st_l2 = $&st_l2_end
let st_l3_end = v(xstart.l3)[length(v(xstart.l3)) - 1]
alterparam st_l3 = $&st_l3_end
let st_l4_end = v(xstart.l4)[length(v(xstart.l4)) - 1]
alterparam st_l4 = $&st_l4_end
let st_r_end = v(xstart.r)[length(v(xstart.r)) - 1]
alterparam st_r = $&st_r_end
let st_t1_end = v(xstart.t1)[length(v(xstart.t1)) - 1]
alterparam st_t1 = $&st_t1_end
let st_t2_end = v(xstart.t2)[length(v(xstart.t2)) - 1]
alterparam st_t2 = $&st_t2_end
let st_t3_end = v(xstart.t3)[length(v(xstart.t3)) - 1]
alterparam st_t3 = $&st_t3_end
let st_t4_end = v(xstart.t4)[length(v(xstart.t4)) - 1]
alterparam st_t4 = $&st_t4_end
let st_nb_end = v(xstart.nb)[length(v(xstart.nb)) - 1]
alterparam st_nb = $&st_nb_end
let st_cn_end = v(xstart.cn)[length(v(xstart.cn)) - 1]
alterparam st_cn = $&st_cn_end
let st_su_end = v(xstart.su)[length(v(xstart.su)) - 1]
alterparam st_su = $&st_su_end
let st_m_end = v(xstart.m)[length(v(xstart.m)) - 1]
alterparam st_m = $&st_m_end
let st_sdd_end = v(xstart.sdd)[length(v(xstart.sdd)) - 1]
alterparam st_sdd = $&st_sdd_end
let st_dd_end = v(xstart.dd)[length(v(xstart.dd)) - 1]
alterparam st_dd = $&st_dd_end
let st_dead_end = v(xstart.dead)[length(v(xstart.dead)) - 1]
alterparam st_dead = $&st_dead_end
let st_sun_end = v(xstart.sun)[length(v(xstart.sun)) - 1]
alterparam st_sun = $&st_sun_end
let st_sud_end = v(xstart.sud)[length(v(xstart.sud)) - 1]
alterparam st_sud = $&st_sud_end
let st_se_end = v(xstart.se)[length(v(xstart.se)) - 1]
alterparam st_se = $&st_se_end
let st_run_end = v(xstart.run)[length(v(xstart.run)) - 1]
alterparam st_run = $&st_run_end
let st_str_end = v(xstart.str)[length(v(xstart.str)) - 1]
alterparam st_str = $&st_str_end
let st_stb_end = v(xstart.stb)[length(v(xstart.stb)) - 1]
alterparam st_stb = $&st_stb_end
let st_pu1_end = v(xstart.pu1)[length(v(xstart.pu1)) - 1]
alterparam st_pu1 = $&st_pu1_end
let st_pu2_end = v(xstart.pu2)[length(v(xstart.pu2)) - 1]
alterparam st_pu2 = $&st_pu2_end
let st_sd_end = v(xstart.sd)[length(v(xstart.sd)) - 1]
alterparam st_sd = $&st_sd_end
let st_k_end = v(xstart.k)[length(v(xstart.k)) - 1]
alterparam st_k = $&st_k_end
let st_ke_end = v(xstart.ke)[length(v(xstart.ke)) - 1]
alterparam st_ke = $&st_ke_end
let in_s_end = v(s)[length(v(s)) - 1]
alterparam in_s = $&in_s_end
let in_da_end = v(da)[length(v(da)) - 1]
alterparam in_da = $&in_da_end
let in_cs_end = v(cs)[length(v(cs)) - 1]
alterparam in_cs = $&in_cs_end
let in_tc_end = v(tc)[length(v(tc)) - 1]
alterparam in_tc = $&in_tc_end
let in_vrt_end = v(vrt)[length(v(vrt)) - 1]
alterparam in_vrt = $&in_vrt_end
let in_ta_end = v(ta)[length(v(ta)) - 1]
alterparam in_ta = $&in_ta_end
let in_tb_end = v(tb)[length(v(tb)) - 1]
alterparam in_tb = $&in_tb_end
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
