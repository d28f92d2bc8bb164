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

* op-point guesses, replaced by the settled transient values below;
* the cells' inner nodes are set too, or the operating point can land with the
* start-up latch still set
.param t_vg=0 t_x=0 t_a=0 t_b=0 t_da=0 t_s=0 t_ta=0 t_tb=0 t_tc=0 t_tch=0 t_vrt=0 t_cs=0 t_enl=0 t_mfh=0 t_mfl=0
.param u_cn=0 u_ens=0 u_k=0 u_ke=0 u_l1=0 u_l2=0 u_l3=0 u_l4=0 u_m=0 u_nb=0 u_pu1=0 u_pu2=0 u_r=0 u_run=0 u_sd=0 u_str=0 u_su=0 u_sud=0 u_sun=0 u_t1=0 u_t2=0 u_t3=0 u_t4=0 u_stb=0 u_sfb=0 u_fm=0 u_fe=0 u_fcn=0 u_fob=0 u_fd=0 u_fz1=0 u_fz2=0 u_fi1=0 u_fi2=0 u_fi3=0 u_fi4=0 u_fi5=0
.nodeset v(xdut.vg)={t_vg} v(xdut.x)={t_x} v(xdut.a)={t_a} v(xdut.b)={t_b} v(xdut.da)={t_da} v(xdut.s)={t_s} v(xdut.ta)={t_ta} v(xdut.tb)={t_tb} v(xdut.tc)={t_tc} v(xdut.tch)={t_tch} v(xdut.vrt)={t_vrt} v(xdut.cs)={t_cs} v(xdut.enl)={t_enl} v(xdut.mfh)={t_mfh} v(xdut.mfl)={t_mfl}
.param w_sd=0 w_sdf=0 w_df=0 w_s1=0 w_s2=0 w_s3a=0 w_s3b=0 w_s3c=0 w_g3=0 w_gf=0 w_gr=0 w_ngr=0 w_ngrs=0 w_sgr=0 w_sfrs=0 w_sfr=0 w_nfr=0 w_snr=0 w_sns=0 w_gt=0 w_sgt=0 w_tl=0 w_st=0 w_stf=0 w_tf=0 w_sc=0 w_enh=0 w_arm=0 w_armb=0 w_cw=0 w_cw2=0 w_hdn=0 w_hold=0 w_holdb=0 w_lph=0 w_m=0 w_mda=0 w_mhr=0 w_mlr=0 w_naa=0 w_nba=0 w_nha=0 w_nra=0 w_nrc=0 w_phd=0 w_plh=0 w_ptf=0 w_rf=0 w_sta=0 w_sw=0 w_wact=0 w_wend=0 w_hsr=0 w_nml=0 w_sfd=0 w_cfd=0 w_nfp=0 w_fda=0 w_fdb=0 w_fpd=0
.param y_nla=0 y_nlb=0 y_lfa=0 y_lfb=0 y_n2s=0 y_n2f=0 y_zf=0 y_z=0
.nodeset v(xdut.xbias.sd)={w_sd} v(xdut.xbias.sdf)={w_sdf} v(xdut.xbias.df)={w_df} v(xdut.xbias.s1)={w_s1} v(xdut.xbias.s2)={w_s2} v(xdut.xbias.s3a)={w_s3a} v(xdut.xbias.s3b)={w_s3b} v(xdut.xbias.s3c)={w_s3c} v(xdut.xbias.g3)={w_g3} v(xdut.xbias.gf)={w_gf} v(xdut.xbias.gr)={w_gr} v(xdut.xbias.ngr)={w_ngr} v(xdut.xbias.ngrs)={w_ngrs} v(xdut.xbias.sgr)={w_sgr} v(xdut.xbias.sfrs)={w_sfrs} v(xdut.xbias.sfr)={w_sfr} v(xdut.xbias.nfr)={w_nfr} v(xdut.xbias.snr)={w_snr} v(xdut.xbias.sns)={w_sns} v(xdut.xbias.gt)={w_gt} v(xdut.xbias.sgt)={w_sgt} v(xdut.xbias.tl)={w_tl} v(xdut.xbias.st)={w_st} v(xdut.xbias.stf)={w_stf} v(xdut.xbias.tf)={w_tf} v(xdut.xbias.sc)={w_sc} v(xdut.xbias.enh)={w_enh} v(xdut.xbias.arm)={w_arm} v(xdut.xbias.armb)={w_armb} v(xdut.xbias.cw)={w_cw} v(xdut.xbias.cw2)={w_cw2} v(xdut.xbias.hdn)={w_hdn} v(xdut.xbias.hold)={w_hold} v(xdut.xbias.holdb)={w_holdb} v(xdut.xbias.lph)={w_lph} v(xdut.xbias.m)={w_m} v(xdut.xbias.mda)={w_mda} v(xdut.xbias.mhr)={w_mhr} v(xdut.xbias.mlr)={w_mlr} v(xdut.xbias.naa)={w_naa} v(xdut.xbias.nba)={w_nba} v(xdut.xbias.nha)={w_nha} v(xdut.xbias.nra)={w_nra} v(xdut.xbias.nrc)={w_nrc} v(xdut.xbias.phd)={w_phd} v(xdut.xbias.plh)={w_plh} v(xdut.xbias.ptf)={w_ptf} v(xdut.xbias.rf)={w_rf} v(xdut.xbias.sta)={w_sta} v(xdut.xbias.sw)={w_sw} v(xdut.xbias.wact)={w_wact} v(xdut.xbias.wend)={w_wend} v(xdut.xbias.hsr)={w_hsr} v(xdut.xbias.nml)={w_nml} v(xdut.xbias.sfd)={w_sfd} v(xdut.xbias.cfd)={w_cfd} v(xdut.xbias.nfp)={w_nfp} v(xdut.xbias.fda)={w_fda} v(xdut.xbias.fdb)={w_fdb} v(xdut.xbias.fpd)={w_fpd}
.nodeset v(xdut.xopamp.nla)={y_nla} v(xdut.xopamp.nlb)={y_nlb} v(xdut.xopamp.lfa)={y_lfa} v(xdut.xopamp.lfb)={y_lfb} v(xdut.xopamp.n2s)={y_n2s} v(xdut.xopamp.n2f)={y_n2f} v(xdut.xopamp.zf)={y_zf} v(xdut.xopamp.z)={y_z}
.nodeset v(xdut.xstart.cn)={u_cn} v(xdut.xstart.ens)={u_ens} v(xdut.xstart.k)={u_k} v(xdut.xstart.ke)={u_ke} v(xdut.xstart.l1)={u_l1} v(xdut.xstart.l2)={u_l2} v(xdut.xstart.l3)={u_l3} v(xdut.xstart.l4)={u_l4} v(xdut.xstart.m)={u_m} v(xdut.xstart.nb)={u_nb} v(xdut.xstart.pu1)={u_pu1} v(xdut.xstart.pu2)={u_pu2} v(xdut.xstart.r)={u_r} v(xdut.xstart.run)={u_run} v(xdut.xstart.sd)={u_sd} v(xdut.xstart.str)={u_str} v(xdut.xstart.su)={u_su} v(xdut.xstart.sud)={u_sud} v(xdut.xstart.sun)={u_sun} v(xdut.xstart.t1)={u_t1} v(xdut.xstart.t2)={u_t2} v(xdut.xstart.t3)={u_t3} v(xdut.xstart.t4)={u_t4} v(xdut.xstart.stb)={u_stb} v(xdut.xstart.sfb)={u_sfb} v(xdut.xstart.fm)={u_fm} v(xdut.xstart.fe)={u_fe} v(xdut.xstart.fcn)={u_fcn} v(xdut.xstart.fob)={u_fob} v(xdut.xstart.fd)={u_fd} v(xdut.xstart.fz1)={u_fz1} v(xdut.xstart.fz2)={u_fz2} v(xdut.xstart.fi1)={u_fi1} v(xdut.xstart.fi2)={u_fi2} v(xdut.xstart.fi3)={u_fi3} v(xdut.xstart.fi4)={u_fi4} v(xdut.xstart.fi5)={u_fi5}

.control
save v(vref) v(xdut.vg) v(xdut.x) v(xdut.a) v(xdut.b) v(xdut.da) v(xdut.s) v(xdut.ta) v(xdut.tb) v(xdut.tc) v(xdut.tch) v(xdut.vrt) v(xdut.cs) v(xdut.enl) v(xdut.mfh) v(xdut.mfl) v(xdut.xstart.cn) v(xdut.xstart.ens) v(xdut.xstart.k) v(xdut.xstart.ke) v(xdut.xstart.l1) v(xdut.xstart.l2) v(xdut.xstart.l3) v(xdut.xstart.l4) v(xdut.xstart.m) v(xdut.xstart.nb) v(xdut.xstart.pu1) v(xdut.xstart.pu2) v(xdut.xstart.r) v(xdut.xstart.run) v(xdut.xstart.sd) v(xdut.xstart.str) v(xdut.xstart.su) v(xdut.xstart.sud) v(xdut.xstart.sun) v(xdut.xstart.t1) v(xdut.xstart.t2) v(xdut.xstart.t3) v(xdut.xstart.t4) v(xdut.xstart.stb) v(xdut.xstart.sfb) v(xdut.xstart.fm) v(xdut.xstart.fe) v(xdut.xstart.fcn) v(xdut.xstart.fob) v(xdut.xstart.fd) v(xdut.xstart.fz1) v(xdut.xstart.fz2) v(xdut.xstart.fi1) v(xdut.xstart.fi2) v(xdut.xstart.fi3) v(xdut.xstart.fi4) v(xdut.xstart.fi5) v(xdut.xbias.sd) v(xdut.xbias.sdf) v(xdut.xbias.df) v(xdut.xbias.s1) v(xdut.xbias.s2) v(xdut.xbias.s3a) v(xdut.xbias.s3b) v(xdut.xbias.s3c) v(xdut.xbias.g3) v(xdut.xbias.gf) v(xdut.xbias.gr) v(xdut.xbias.ngr) v(xdut.xbias.ngrs) v(xdut.xbias.sgr) v(xdut.xbias.sfrs) v(xdut.xbias.sfr) v(xdut.xbias.nfr) v(xdut.xbias.snr) v(xdut.xbias.sns) v(xdut.xbias.gt) v(xdut.xbias.sgt) v(xdut.xbias.tl) v(xdut.xbias.st) v(xdut.xbias.stf) v(xdut.xbias.tf) v(xdut.xbias.sc) v(xdut.xbias.enh) v(xdut.xbias.arm) v(xdut.xbias.armb) v(xdut.xbias.cw) v(xdut.xbias.cw2) v(xdut.xbias.hdn) v(xdut.xbias.hold) v(xdut.xbias.holdb) v(xdut.xbias.lph) v(xdut.xbias.m) v(xdut.xbias.mda) v(xdut.xbias.mhr) v(xdut.xbias.mlr) v(xdut.xbias.naa) v(xdut.xbias.nba) v(xdut.xbias.nha) v(xdut.xbias.nra) v(xdut.xbias.nrc) v(xdut.xbias.phd) v(xdut.xbias.plh) v(xdut.xbias.ptf) v(xdut.xbias.rf) v(xdut.xbias.sta) v(xdut.xbias.sw) v(xdut.xbias.wact) v(xdut.xbias.wend) v(xdut.xbias.hsr) v(xdut.xopamp.nla) v(xdut.xopamp.nlb) v(xdut.xopamp.lfa) v(xdut.xopamp.lfb) v(xdut.xopamp.n2s) v(xdut.xopamp.n2f) v(xdut.xopamp.zf) v(xdut.xopamp.z) v(xdut.xbias.nml) v(xdut.xbias.sfd) v(xdut.xbias.cfd) v(xdut.xbias.nfp) v(xdut.xbias.fda) v(xdut.xbias.fdb) v(xdut.xbias.fpd)

* SETTLED STATE
tran 10n 100u
meas tran vref_v avg v(vref) from=95u to=100u
let last = length(time) - 1
foreach n vg x a b da s ta tb tc tch vrt cs enl mfh mfl
  let end_value = v(xdut.$n)[last]
  alterparam t_$n = $&end_value
end
foreach n cn ens k ke l1 l2 l3 l4 m nb pu1 pu2 r run sd str su sud sun t1 t2 t3 t4 stb sfb fm fe fcn fob fd fz1 fz2 fi1 fi2 fi3 fi4 fi5
  let end_value = v(xdut.xstart.$n)[last]
  alterparam u_$n = $&end_value
end
foreach n sd sdf df s1 s2 s3a s3b s3c g3 gf gr ngr ngrs sgr sfrs sfr nfr snr sns gt sgt tl st stf tf sc enh arm armb cw cw2 hdn hold holdb lph m mda mhr mlr naa nba nha nra nrc phd plh ptf rf sta sw wact wend hsr nml sfd cfd nfp fda fdb fpd
  let end_value = v(xdut.xbias.$n)[last]
  alterparam w_$n = $&end_value
end
foreach n nla nlb lfa lfb n2s n2f zf z
  let end_value = v(xdut.xopamp.$n)[last]
  alterparam y_$n = $&end_value
end
reset

* OPERATING POINT OF THE AC RUN
* from the settled point Newton can need thousands of iterations; gmin
* stepping instead can end on the latch's metastable point
option itl1=10000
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
