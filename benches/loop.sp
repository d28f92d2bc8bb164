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
xbias vdda 0 en mode vg a b vref s cs x da enl mfh mfl stn tc tch vref_bias
xopamp vdda 0 vgx x da mfh mfl vref_opamp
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

* INJECTION
vinj vgx vg dc 0 ac 1
iinj 0 vg dc 0 ac 0
cload vref 0 1p

* op-point guesses, replaced by the settled transient values below;
* the cells' inner nodes are set too, or the operating point can land with the
* start-up latch still set
.param t_vg=0 t_x=0 t_a=0 t_b=0 t_da=0 t_s=0 t_ta=0 t_tb=0 t_tc=0 t_tch=0 t_vrt=0 t_vref=0 t_cs=0 t_enl=0 t_mfh=0 t_mfl=0
.param u_cn=0 u_ens=0 u_k=0 u_ke=0 u_l1=0 u_l2=0 u_l3=0 u_l4=0 u_m=0 u_nb=0 u_pu1=0 u_pu2=0 u_r=0 u_run=0 u_sd=0 u_str=0 u_su=0 u_sud=0 u_sun=0 u_t1=0 u_t2=0 u_t3=0 u_t4=0 u_stb=0 u_sfb=0 u_fm=0 u_fe=0 u_fcn=0 u_fob=0 u_fd=0 u_fz1=0 u_fz2=0 u_fi1=0 u_fi2=0 u_fi3=0 u_fi4=0 u_fi5=0
.nodeset v(vg)={t_vg} v(x)={t_x} v(a)={t_a} v(b)={t_b} v(da)={t_da} v(s)={t_s} v(ta)={t_ta} v(tb)={t_tb} v(tc)={t_tc} v(tch)={t_tch} v(vrt)={t_vrt} v(vref)={t_vref} v(cs)={t_cs} v(enl)={t_enl} v(mfh)={t_mfh} v(mfl)={t_mfl}
.param w_sd=0 w_sdf=0 w_df=0 w_s1=0 w_s2=0 w_s3a=0 w_s3b=0 w_s3c=0 w_g3=0 w_gf=0 w_gr=0 w_ngr=0 w_ngrs=0 w_sgr=0 w_sfrs=0 w_sfr=0 w_nfr=0 w_snr=0 w_sns=0 w_gt=0 w_sgt=0 w_tl=0 w_st=0 w_stf=0 w_tf=0 w_sc=0 w_enh=0 w_arm=0 w_armb=0 w_cw=0 w_cw2=0 w_hdn=0 w_hold=0 w_holdb=0 w_lph=0 w_m=0 w_mda=0 w_mhr=0 w_mlr=0 w_naa=0 w_nba=0 w_nha=0 w_nra=0 w_nrc=0 w_phd=0 w_plh=0 w_ptf=0 w_rf=0 w_sta=0 w_sw=0 w_wact=0 w_wend=0 w_hsr=0 w_nml=0 w_sfd=0 w_cfd=0 w_nfp=0 w_fda=0 w_fdb=0 w_fpd=0
.param y_nla=0 y_nlb=0 y_lfa=0 y_lfb=0 y_n2s=0 y_n2f=0 y_zf=0 y_z=0
.nodeset v(xbias.sd)={w_sd} v(xbias.sdf)={w_sdf} v(xbias.df)={w_df} v(xbias.s1)={w_s1} v(xbias.s2)={w_s2} v(xbias.s3a)={w_s3a} v(xbias.s3b)={w_s3b} v(xbias.s3c)={w_s3c} v(xbias.g3)={w_g3} v(xbias.gf)={w_gf} v(xbias.gr)={w_gr} v(xbias.ngr)={w_ngr} v(xbias.ngrs)={w_ngrs} v(xbias.sgr)={w_sgr} v(xbias.sfrs)={w_sfrs} v(xbias.sfr)={w_sfr} v(xbias.nfr)={w_nfr} v(xbias.snr)={w_snr} v(xbias.sns)={w_sns} v(xbias.gt)={w_gt} v(xbias.sgt)={w_sgt} v(xbias.tl)={w_tl} v(xbias.st)={w_st} v(xbias.stf)={w_stf} v(xbias.tf)={w_tf} v(xbias.sc)={w_sc} v(xbias.enh)={w_enh} v(xbias.arm)={w_arm} v(xbias.armb)={w_armb} v(xbias.cw)={w_cw} v(xbias.cw2)={w_cw2} v(xbias.hdn)={w_hdn} v(xbias.hold)={w_hold} v(xbias.holdb)={w_holdb} v(xbias.lph)={w_lph} v(xbias.m)={w_m} v(xbias.mda)={w_mda} v(xbias.mhr)={w_mhr} v(xbias.mlr)={w_mlr} v(xbias.naa)={w_naa} v(xbias.nba)={w_nba} v(xbias.nha)={w_nha} v(xbias.nra)={w_nra} v(xbias.nrc)={w_nrc} v(xbias.phd)={w_phd} v(xbias.plh)={w_plh} v(xbias.ptf)={w_ptf} v(xbias.rf)={w_rf} v(xbias.sta)={w_sta} v(xbias.sw)={w_sw} v(xbias.wact)={w_wact} v(xbias.wend)={w_wend} v(xbias.hsr)={w_hsr} v(xbias.nml)={w_nml} v(xbias.sfd)={w_sfd} v(xbias.cfd)={w_cfd} v(xbias.nfp)={w_nfp} v(xbias.fda)={w_fda} v(xbias.fdb)={w_fdb} v(xbias.fpd)={w_fpd}
.nodeset v(xopamp.nla)={y_nla} v(xopamp.nlb)={y_nlb} v(xopamp.lfa)={y_lfa} v(xopamp.lfb)={y_lfb} v(xopamp.n2s)={y_n2s} v(xopamp.n2f)={y_n2f} v(xopamp.zf)={y_zf} v(xopamp.z)={y_z}
.nodeset v(xstart.cn)={u_cn} v(xstart.ens)={u_ens} v(xstart.k)={u_k} v(xstart.ke)={u_ke} v(xstart.l1)={u_l1} v(xstart.l2)={u_l2} v(xstart.l3)={u_l3} v(xstart.l4)={u_l4} v(xstart.m)={u_m} v(xstart.nb)={u_nb} v(xstart.pu1)={u_pu1} v(xstart.pu2)={u_pu2} v(xstart.r)={u_r} v(xstart.run)={u_run} v(xstart.sd)={u_sd} v(xstart.str)={u_str} v(xstart.su)={u_su} v(xstart.sud)={u_sud} v(xstart.sun)={u_sun} v(xstart.t1)={u_t1} v(xstart.t2)={u_t2} v(xstart.t3)={u_t3} v(xstart.t4)={u_t4} v(xstart.stb)={u_stb} v(xstart.sfb)={u_sfb} v(xstart.fm)={u_fm} v(xstart.fe)={u_fe} v(xstart.fcn)={u_fcn} v(xstart.fob)={u_fob} v(xstart.fd)={u_fd} v(xstart.fz1)={u_fz1} v(xstart.fz2)={u_fz2} v(xstart.fi1)={u_fi1} v(xstart.fi2)={u_fi2} v(xstart.fi3)={u_fi3} v(xstart.fi4)={u_fi4} v(xstart.fi5)={u_fi5}

.control
save v(vref) v(vg) v(x) v(da) v(a) v(b) v(vgx) vinj#branch v(s) v(xbias.st) v(xbias.stf) v(xbias.tf) v(mode) v(vdda) v(ta) v(tb) v(tc) v(tch) v(vrt) v(cs) v(enl) v(mfh) v(mfl) v(xstart.cn) v(xstart.ens) v(xstart.k) v(xstart.ke) v(xstart.l1) v(xstart.l2) v(xstart.l3) v(xstart.l4) v(xstart.m) v(xstart.nb) v(xstart.pu1) v(xstart.pu2) v(xstart.r) v(xstart.run) v(xstart.sd) v(xstart.str) v(xstart.su) v(xstart.sud) v(xstart.sun) v(xstart.t1) v(xstart.t2) v(xstart.t3) v(xstart.t4) v(xstart.stb) v(xstart.sfb) v(xstart.fm) v(xstart.fe) v(xstart.fcn) v(xstart.fob) v(xstart.fd) v(xstart.fz1) v(xstart.fz2) v(xstart.fi1) v(xstart.fi2) v(xstart.fi3) v(xstart.fi4) v(xstart.fi5) v(xbias.sd) v(xbias.sdf) v(xbias.df) v(xbias.s1) v(xbias.s2) v(xbias.s3a) v(xbias.s3b) v(xbias.s3c) v(xbias.g3) v(xbias.gf) v(xbias.gr) v(xbias.ngr) v(xbias.ngrs) v(xbias.sgr) v(xbias.sfrs) v(xbias.sfr) v(xbias.nfr) v(xbias.snr) v(xbias.sns) v(xbias.gt) v(xbias.sgt) v(xbias.tl) v(xbias.st) v(xbias.stf) v(xbias.tf) v(xbias.sc) v(xbias.enh) v(xbias.arm) v(xbias.armb) v(xbias.cw) v(xbias.cw2) v(xbias.hdn) v(xbias.hold) v(xbias.holdb) v(xbias.lph) v(xbias.m) v(xbias.mda) v(xbias.mhr) v(xbias.mlr) v(xbias.naa) v(xbias.nba) v(xbias.nha) v(xbias.nra) v(xbias.nrc) v(xbias.phd) v(xbias.plh) v(xbias.ptf) v(xbias.rf) v(xbias.sta) v(xbias.sw) v(xbias.wact) v(xbias.wend) v(xbias.hsr) v(xopamp.nla) v(xopamp.nlb) v(xopamp.lfa) v(xopamp.lfb) v(xopamp.n2s) v(xopamp.n2f) v(xopamp.zf) v(xopamp.z) v(xbias.nml) v(xbias.sfd) v(xbias.cfd) v(xbias.nfp) v(xbias.fda) v(xbias.fdb) v(xbias.fpd)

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
let last = length(time) - 1
foreach n vg x a b da s ta tb tc tch vrt vref cs enl mfh mfl
  let end_value = v($n)[last]
  alterparam t_$n = $&end_value
end
foreach n cn ens k ke l1 l2 l3 l4 m nb pu1 pu2 r run sd str su sud sun t1 t2 t3 t4 stb sfb fm fe fcn fob fd fz1 fz2 fi1 fi2 fi3 fi4 fi5
  let end_value = v(xstart.$n)[last]
  alterparam u_$n = $&end_value
end
foreach n sd sdf df s1 s2 s3a s3b s3c g3 gf gr ngr ngrs sgr sfrs sfr nfr snr sns gt sgt tl st stf tf sc enh arm armb cw cw2 hdn hold holdb lph m mda mhr mlr naa nba nha nra nrc phd plh ptf rf sta sw wact wend hsr nml sfd cfd nfp fda fdb fpd
  let end_value = v(xbias.$n)[last]
  alterparam w_$n = $&end_value
end
foreach n nla nlb lfa lfb n2s n2f zf z
  let end_value = v(xopamp.$n)[last]
  alterparam y_$n = $&end_value
end
reset

* OPERATING POINT OF THE AC RUNS
* from the settled point Newton can need thousands of iterations; gmin
* stepping instead can end on the latch's metastable point
option itl1=10000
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
