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
* The start-up's latch and comparator are bistable at DC, so their nodes and the
* op-amp's inner nodes also start from the settled transient.
.param st_ens=0 st_l1=0 st_l2=0 st_l3=0 st_l4=0 st_r=0 st_t1=0 st_t2=0 st_t3=0 st_t4=0 st_nb=0 st_cn=0 st_su=0 st_m=0 st_sdd=0 st_dd=0 st_dead=0 st_sun=0 st_sud=0 st_se=0 st_run=0 st_str=0 st_stb=0 st_pu1=0 st_pu2=0 st_sd=0 st_k=0 st_ke=0 in_s=0 in_da=0 in_cs=0 in_tc=0 in_vrt=0 in_ta=0 in_tb=0
.nodeset v(xdut.xstart.ens)={st_ens} v(xdut.xstart.l1)={st_l1} v(xdut.xstart.l2)={st_l2} v(xdut.xstart.l3)={st_l3} v(xdut.xstart.l4)={st_l4} v(xdut.xstart.r)={st_r} v(xdut.xstart.t1)={st_t1} v(xdut.xstart.t2)={st_t2}
.nodeset v(xdut.xstart.t3)={st_t3} v(xdut.xstart.t4)={st_t4} v(xdut.xstart.nb)={st_nb} v(xdut.xstart.cn)={st_cn} v(xdut.xstart.su)={st_su} v(xdut.xstart.m)={st_m} v(xdut.xstart.sdd)={st_sdd} v(xdut.xstart.dd)={st_dd}
.nodeset v(xdut.xstart.dead)={st_dead} v(xdut.xstart.sun)={st_sun} v(xdut.xstart.sud)={st_sud} v(xdut.xstart.se)={st_se} v(xdut.xstart.run)={st_run} v(xdut.xstart.str)={st_str} v(xdut.xstart.stb)={st_stb} v(xdut.xstart.pu1)={st_pu1}
.nodeset v(xdut.xstart.pu2)={st_pu2} v(xdut.xstart.sd)={st_sd} v(xdut.xstart.k)={st_k} v(xdut.xstart.ke)={st_ke} v(xdut.s)={in_s} v(xdut.da)={in_da} v(xdut.cs)={in_cs} v(xdut.tc)={in_tc}
.nodeset v(xdut.vrt)={in_vrt} v(xdut.ta)={in_ta} v(xdut.tb)={in_tb}

.control
save v(vref) v(xdut.vg) v(xdut.x) v(xdut.a) v(xdut.b)
save v(xdut.xstart.ens) v(xdut.xstart.l1) v(xdut.xstart.l2) v(xdut.xstart.l3) v(xdut.xstart.l4) v(xdut.xstart.r) v(xdut.xstart.t1) v(xdut.xstart.t2) v(xdut.xstart.t3) v(xdut.xstart.t4) v(xdut.xstart.nb) v(xdut.xstart.cn) v(xdut.xstart.su) v(xdut.xstart.m) v(xdut.xstart.sdd) v(xdut.xstart.dd) v(xdut.xstart.dead) v(xdut.xstart.sun) v(xdut.xstart.sud) v(xdut.xstart.se) v(xdut.xstart.run) v(xdut.xstart.str) v(xdut.xstart.stb) v(xdut.xstart.pu1) v(xdut.xstart.pu2) v(xdut.xstart.sd) v(xdut.xstart.k) v(xdut.xstart.ke) v(xdut.s) v(xdut.da) v(xdut.cs) v(xdut.tc) v(xdut.vrt) v(xdut.ta) v(xdut.tb)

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
let st_ens_end = v(xdut.xstart.ens)[length(v(xdut.xstart.ens)) - 1]
alterparam st_ens = $&st_ens_end
let st_l1_end = v(xdut.xstart.l1)[length(v(xdut.xstart.l1)) - 1]
alterparam st_l1 = $&st_l1_end
let st_l2_end = v(xdut.xstart.l2)[length(v(xdut.xstart.l2)) - 1]
alterparam st_l2 = $&st_l2_end
let st_l3_end = v(xdut.xstart.l3)[length(v(xdut.xstart.l3)) - 1]
alterparam st_l3 = $&st_l3_end
let st_l4_end = v(xdut.xstart.l4)[length(v(xdut.xstart.l4)) - 1]
alterparam st_l4 = $&st_l4_end
let st_r_end = v(xdut.xstart.r)[length(v(xdut.xstart.r)) - 1]
alterparam st_r = $&st_r_end
let st_t1_end = v(xdut.xstart.t1)[length(v(xdut.xstart.t1)) - 1]
alterparam st_t1 = $&st_t1_end
let st_t2_end = v(xdut.xstart.t2)[length(v(xdut.xstart.t2)) - 1]
alterparam st_t2 = $&st_t2_end
let st_t3_end = v(xdut.xstart.t3)[length(v(xdut.xstart.t3)) - 1]
alterparam st_t3 = $&st_t3_end
let st_t4_end = v(xdut.xstart.t4)[length(v(xdut.xstart.t4)) - 1]
alterparam st_t4 = $&st_t4_end
let st_nb_end = v(xdut.xstart.nb)[length(v(xdut.xstart.nb)) - 1]
alterparam st_nb = $&st_nb_end
let st_cn_end = v(xdut.xstart.cn)[length(v(xdut.xstart.cn)) - 1]
alterparam st_cn = $&st_cn_end
let st_su_end = v(xdut.xstart.su)[length(v(xdut.xstart.su)) - 1]
alterparam st_su = $&st_su_end
let st_m_end = v(xdut.xstart.m)[length(v(xdut.xstart.m)) - 1]
alterparam st_m = $&st_m_end
let st_sdd_end = v(xdut.xstart.sdd)[length(v(xdut.xstart.sdd)) - 1]
alterparam st_sdd = $&st_sdd_end
let st_dd_end = v(xdut.xstart.dd)[length(v(xdut.xstart.dd)) - 1]
alterparam st_dd = $&st_dd_end
let st_dead_end = v(xdut.xstart.dead)[length(v(xdut.xstart.dead)) - 1]
alterparam st_dead = $&st_dead_end
let st_sun_end = v(xdut.xstart.sun)[length(v(xdut.xstart.sun)) - 1]
alterparam st_sun = $&st_sun_end
let st_sud_end = v(xdut.xstart.sud)[length(v(xdut.xstart.sud)) - 1]
alterparam st_sud = $&st_sud_end
let st_se_end = v(xdut.xstart.se)[length(v(xdut.xstart.se)) - 1]
alterparam st_se = $&st_se_end
let st_run_end = v(xdut.xstart.run)[length(v(xdut.xstart.run)) - 1]
alterparam st_run = $&st_run_end
let st_str_end = v(xdut.xstart.str)[length(v(xdut.xstart.str)) - 1]
alterparam st_str = $&st_str_end
let st_stb_end = v(xdut.xstart.stb)[length(v(xdut.xstart.stb)) - 1]
alterparam st_stb = $&st_stb_end
let st_pu1_end = v(xdut.xstart.pu1)[length(v(xdut.xstart.pu1)) - 1]
alterparam st_pu1 = $&st_pu1_end
let st_pu2_end = v(xdut.xstart.pu2)[length(v(xdut.xstart.pu2)) - 1]
alterparam st_pu2 = $&st_pu2_end
let st_sd_end = v(xdut.xstart.sd)[length(v(xdut.xstart.sd)) - 1]
alterparam st_sd = $&st_sd_end
let st_k_end = v(xdut.xstart.k)[length(v(xdut.xstart.k)) - 1]
alterparam st_k = $&st_k_end
let st_ke_end = v(xdut.xstart.ke)[length(v(xdut.xstart.ke)) - 1]
alterparam st_ke = $&st_ke_end
let in_s_end = v(xdut.s)[length(v(xdut.s)) - 1]
alterparam in_s = $&in_s_end
let in_da_end = v(xdut.da)[length(v(xdut.da)) - 1]
alterparam in_da = $&in_da_end
let in_cs_end = v(xdut.cs)[length(v(xdut.cs)) - 1]
alterparam in_cs = $&in_cs_end
let in_tc_end = v(xdut.tc)[length(v(xdut.tc)) - 1]
alterparam in_tc = $&in_tc_end
let in_vrt_end = v(xdut.vrt)[length(v(xdut.vrt)) - 1]
alterparam in_vrt = $&in_vrt_end
let in_ta_end = v(xdut.ta)[length(v(xdut.ta)) - 1]
alterparam in_ta = $&in_ta_end
let in_tb_end = v(xdut.tb)[length(v(xdut.tb)) - 1]
alterparam in_tb = $&in_tb_end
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
