* vref_bias: mirror of the core current, tails, mode legs, enable and mode decode

.subckt vref_bias VDDA VSSA EN MODE VG A B VREF S CS X DA ENL MFH MFL STN TC TCH

* EN AND MODE DECODE
xinel ENL EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42    $ minimum, static inputs
xipel ENL EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26    $ L 0.5 for leakage: 0.4 pA at ff_hot, 145 nA at L 0.15
xineh ENH ENL VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xipeh ENH ENL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26    $ as xipel; EN to ENH 3 ns at ss_cold
* low-power request MLR = NOR(MODE, FPD): a MODE fall counts once the fall delay has run
xinml MLR MODE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xinmp MLR FPD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xipml NML MODE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26    $ as xipel
xipmp MLR FPD NML VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
xinmr MHR MLR VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xipmr MHR MLR VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26    $ as xipel
* The mode legs switch on a delayed MLR (MFL, MFH: 0.17 to 0.44 us after MLR over the
* corners), so the output branch is held before VG moves.
xnmd MDA MLR VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=19 as=0.12 ad=0.12 ps=1.42 pd=1.42    $ starved; L 19, the kit fails at ss for 20
xpmd MDA MLR VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42    $ starved, as xnmd
xcmdn VSSA MDA VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58    $ gate capacitor, MDA high; with xnmd 0.17 to 0.44 us
xcmdp VDDA MDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58    $ gate capacitor, MDA low
xinml2 MFL MDA VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xipml2 MFL MDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26    $ as xipel
xinmh MFH MFL VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xipmh MFH MFL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26    $ as xipel
xinst STA STN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42    $ start-up running, and in power-down
xipst STA STN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26    $ as xipel

* MODE FALL DELAY
* The legs leave fast mode only once MODE has stayed low for 10 to 11 us, longer than
* the fast window, so a hold always ends and the loop takes back G3 and TCH however
* close the bursts come. CFD is emptied while MODE is high and charged by a bank copy
* while it is low. While the start-up runs and in power-down it is held full with MODE
* low, so a wake in low-power mode and a MODE fall before the start-up lets go switch
* at once.
xrfd VDDA SFD VSSA sky130_fd_pr__res_high_po w=0.69 l=1688   $ 800k, as xrw
xpfd CFD VG SFD VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ 0.24 to 0.31 uA over the corners (probed), as xpw
xcfd VDDA CFD VDDA VDDA sky130_fd_pr__pfet_01v8 w=31.5 l=19 as=9.135 ad=9.135 ps=63.58 pd=63.58   $ gate capacitor, 1.66 times xcw1: the delay outlasts the fast window; 4.3 pF on the ramp at tt; L 19, as xnmd
xnfa CFD MODE VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ W 2, as xnra: CFD empty within 7 ns of a MODE rise at every corner (probed)
xpfp NFP STN VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58   $ W 8: full soon after a MODE fall while starting
xpfq CFD MODE NFP VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
* three inverters square the ramp, so MLR moves as sharply as at a MODE edge
xnif FDA CFD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ long: small crowbar on the slow ramp
xpif FDA CFD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* Keeper: once past the threshold CFD is held full without the bank copy, so it does not
* float while the bank is off with EN high (a DC sweep with VG at VDDA flipped the legs).
xpkf CFD FDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ weak: xnfa empties CFD against it
xnig FDB FDA VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42    $ the decode's sizes
xpig FDB FDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnih FPD FDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpih FPD FDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26

* DIODE MPD, SUNK BY THE SECOND STAGE
xrd VDDA SD VSSA sky130_fd_pr__res_high_po w=0.69 l=211                      $ 100k, 0.1 V at 1 uA
xmpd VG VG SD VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58   $ P1's W/L, small area: VG light, no share in VREF

* MPD FAST LEG, DRAIN SWITCHED
* The fast legs on VG keep their gates on VG and switch their drains, so no gate
* charge is shared with VG at a MODE edge.
xrdf VDDA SDF VSSA sky130_fd_pr__res_high_po w=0.69 l=21.1   $ 10k, MPD's 0.1 V at 10 uA
xmpdf DF VG SDF VDDA sky130_fd_pr__pfet_01v8 w=80 l=1 as=23.2 ad=23.2 ps=160.6 pd=160.6   $ 10 uA fast: with MPD 2.5 times the fast tail, as MPD to the low-power tail; L 1 keeps VG light
xndf DF MFH VG VSSA sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58   $ NMOS only, VG stays under 1.1 V

* CORE MIRROR
xr1 VDDA S1 VSSA sky130_fd_pr__res_high_po w=0.69 l=211                                         $ 100k, as MPD
xp1 A VG S1 VDDA sky130_fd_pr__pfet_01v8 w=32 l=4 as=9.28 ad=9.28 ps=64.58 pd=64.58     $ P1, I0 into A; 128 um2 for the core's offset
xr2 VDDA S2 VSSA sky130_fd_pr__res_high_po w=0.69 l=211
xp2 B VG S2 VDDA sky130_fd_pr__pfet_01v8 w=32 l=4 as=9.28 ad=9.28 ps=64.58 pd=64.58     $ P2, I0 into B; 128 um2; 0.85 % of VREF's spread at 32 um2
xr3a VDDA S3A VSSA sky130_fd_pr__res_high_po w=0.69 l=211
xp3a VREF G3 S3A VDDA sky130_fd_pr__pfet_01v8 w=32 l=4 as=9.28 ad=9.28 ps=64.58 pd=64.58  $ P3, three units, 3 I0 into R4; P1's size
* P3 sits at 0.91 to 1.27 V source-drain, P1 at VDDA - 0.1 V - VBE1: 0.18 V apart at
* -40 C, 0.13 V the other way at 125 C. The ratio moves +0.05 to -0.04 % (0.4 to 0.5 mV
* of VREF), linear in temperature, so it sits in the slope that R2 is set for.
xr3b VDDA S3B VSSA sky130_fd_pr__res_high_po w=0.69 l=211
xp3b VREF G3 S3B VDDA sky130_fd_pr__pfet_01v8 w=32 l=4 as=9.28 ad=9.28 ps=64.58 pd=64.58
xr3c VDDA S3C VSSA sky130_fd_pr__res_high_po w=0.69 l=211
xp3c VREF G3 S3C VDDA sky130_fd_pr__pfet_01v8 w=32 l=4 as=9.28 ad=9.28 ps=64.58 pd=64.58

* P3 GATE FILTER, LOW POWER
* Above the low-power crossover VG stops following VDDA; P3's gates then follow
* VDDA through xcf instead. Outside the loop, so it costs no phase margin.
* In fast mode the capacitor leaves P3's gates and a replica of the fast-tail
* reference leg xpfr holds its lower plate near VG's level, so VG carries no
* slow load. P3's gates (G3) and the curvature tail's gate reach VG or the
* filter through M and the hold switch.
xsrf VG MFL RF VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ low power: filter from VG; minimum, in series with 500k
xrf RF GF VSSA sky130_fd_pr__res_high_po w=0.69 l=1055   $ 500k, corner near 60 kHz with P3's gates
xcf VDDA GF sky130_fd_pr__cap_mim_m3_1 w=45 l=45                                 $ 4 pF, top plate on VDDA
xsg3 GF MFL M VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ low power: capacitor on P3's gates; minimum, behind 500k
xsf VG MFH M VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ fast: P3's gates on VG; its junctions sit on M, not on the held G3
* The hold switch is the one junction on G3 but the dummy and the clamp, so G3's
* leakage is small and goes down (NMOS junctions over the clamp's PMOS junction).
xsw M HOLDB G3 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ hold switch, minimum
xdw G3 HOLD G3 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 as=0.12 ad=0 ps=1.42 pd=0   $ dummy, half of xsw's channel; drain shared with xsw's
xpg3 G3 ENH VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 as=0.348 ad=0.348 ps=2.98 pd=2.98     $ P3 off in power-down; its junction takes most of xsw's and xdw's leakage
xrgr VDDA SGR VSSA sky130_fd_pr__res_high_po w=0.69 l=422   $ 200k, 0.1 V at 0.5 uA as xpfr
xpgr GR GR SGR VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58   $ half of xpfr at half its current: GR at VG's level
xsgn GR MFH NGR VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ fast mode only
xngr NGR NFR NGRS VSSA sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ half leg of the NMOS mirror below, 0.5 uA
xrngr NGRS VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=211   $ 100k, 0.05 V as xnfr
xsgf GR MFH GF VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ fast mode: holds the lower plate

* FIRST-STAGE TAIL
xrt VDDA ST VSSA sky130_fd_pr__res_high_po w=0.69 l=545                     $ 258k: 0.4 of MPD, X at DA at tt
xpt TL VG ST VDDA sky130_fd_pr__pfet_01v8 w=6.4 l=2 as=1.856 ad=1.856 ps=13.38 pd=13.38   $ 0.4 uA low power, gm of the pair
xptl S MFH TL VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ drain switch: in fast mode the fast tail alone, for headroom
* The fast tail copies its own reference diode GT at a 0.05 V degeneration,
* for headroom at ss_cold; the reference carries a copy of MPD, so every
* ratio from MPD to the tail is a W/L ratio at a matched degeneration. The
* low-power tail leaves S in fast mode, which keeps it out of triode there.
xpfra SFRS MFL VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58   $ fast mode
xpfrb SFRS STN VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58   $ and while the start-up runs, for the start boost
xrfr SFRS SFR VSSA sky130_fd_pr__res_high_po w=0.69 l=211   $ 100k, as MPD
xpfr NFR VG SFR VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58   $ copy of the fast MPD leg, 1 uA
xnfr NFR NFR SNR VSSA sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58   $ NMOS mirror 1:1
xrnr SNR VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=105.5   $ 50k
xnfs GT NFR SNS VSSA sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrns SNS VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=105.5
xrgt VDDA SGT VSSA sky130_fd_pr__res_high_po w=0.69 l=105.5   $ 50k, 0.05 V at 1 uA, the tail's degeneration
xpft GT GT SGT VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58   $ fast-tail reference diode, the tail's density
* Once the start-up lets go in low-power mode, and in power-down, the reference
* chain above, the replica leg of the P3 filter and the fast tail's drain are held
* at the rails, so no node of theirs floats at a MODE or EN edge. No current flows
* through a pull: every leg it ties is already switched off. Released in fast mode
* and while the start-up runs, which uses the chain for the start boost.
* GT is left on its diode, near 1.2 V: held at VDDA, the fast tail woke 0.3 us
* later at a MODE rise and from EN.
xinla LPH MFH VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42    $ NOR: low power, start-up released; the decode's sizes
xinlb LPH STA VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xipla LPH MFH PLH VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
xiplb PLH STA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
xinha HDN LPH VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42    $ NOR: pulls on, active low; also in power-down
xinhb HDN ENL VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xipha HDN LPH PHD VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
xiphb PHD ENL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnhs SFRS LPH VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ chain top to ground; in power-down xpfrb holds it at VDDA
xnhn NFR LPH VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ mirror gates off; GT rests on its diode
xnpn NFR ENL VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ and in power-down
xphr GR HDN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ replica diode off
xphn NGR HDN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ supply across the long xngr, not xsgn
xpht TF HDN PTF VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ fast-tail drain, else kicked over VDDA
xphs PTF STA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ not in power-down: xptb ties TF to S there
xrtf VDDA STF VSSA sky130_fd_pr__res_high_po w=0.69 l=23.98   $ 11.4k, 0.05 V at 4.4 uA
xptf TF GT STF VDDA sky130_fd_pr__pfet_01v8 w=70.4 l=2 as=20.42 ad=20.42 ps=141.4 pd=141.4   $ +4.4 uA fast, the whole tail in fast mode
xpts S MFL TF VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58   $ drain switch, L 0.5 for leakage; 3 to 43 mV, ss_cold to ff_hot
* While the start-up runs, the fast leg also feeds the tail in low-power mode, so S
* is at its working level when the start-up releases; on 0.4 uA it took 19 us at ss_cold.
xptb S STN TF VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58   $ start boost, as xpts

* CURVATURE TAIL
xrc VDDA SC VSSA sky130_fd_pr__res_high_po w=0.69 l=1909                     $ 900k
xpc CS G3 SC VDDA sky130_fd_pr__pfet_01v8 w=3.5 l=4 as=1.015 ad=1.015 ps=7.58 pd=7.58      $ 0.12 to 0.13 I0: 108 to 162 nA over corners and temperature; 0.107 V across it at ss_cold, 1.62 V

* MODE HOLD
* From each MLR edge G3 and TCH are held for a window: 6.5 to 6.9 us into fast
* mode, 21 to 24 us into low power over the corners. CW is reset at every MLR
* edge, so every edge restarts the window; a bank copy charges it and two
* inverters square it. The hold is armed by the first window's end after the
* start-up lets go, and disarmed while the start-up runs and in power-down. No
* current flows once CW is full.
xrw VDDA SW VSSA sky130_fd_pr__res_high_po w=0.69 l=1688   $ 800k: degenerated, so the window holds over the corners
xpw CW VG SW VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ about 0.3 uA; minimum, CW's reset kicks VG through its gate
xcw1 VDDA CW VDDA VDDA sky130_fd_pr__pfet_01v8 w=19 l=19 as=5.51 ad=5.51 ps=38.58 pd=38.58   $ gate capacitor 3 pF: fast window
xsw2 CW MLR CW2 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ low power: more capacitance
xcw2a VDDA CW2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=30 l=15 as=8.7 ad=8.7 ps=60.58 pd=60.58   $ gate capacitor, two of 3.7 pF: low-power window
xcw2b VDDA CW2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=30 l=15 as=8.7 ad=8.7 ps=60.58 pd=60.58
xnw2 CW2 MHR VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ empty in fast mode
xnra CW MHR NRA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ reset as MLR falls, before MFL follows; W 2 empties CW within 50 ns (probed)
xnrb NRA MFL VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnrc CW MLR NRC VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ reset as MLR rises, before MFH follows
xnrd NRC MFH VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnrs CW STA VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ held empty while starting
xniw WACT CW VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ long: small crowbar on the slow ramp
xpiw WACT CW VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnie WEND WACT VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpie WEND WACT VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
* Gates below have the decode's sizes: NMOS minimum, PMOS W 0.84 / L 0.5 for leakage.
* arming latch, ARM = NOR(STA, ARMB), ARMB = NOR(WEND, ARM)
xnaa ARM STA VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42    $ minimum logic, as the decode
xnab ARM ARMB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpaa NAA STA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
xpab ARM ARMB NAA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnba ARMB WEND VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnbb ARMB ARM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpba NBA WEND VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
xpbb ARMB ARM NBA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
* HOLD = NOR(ARMB, WEND)
xnha HOLD ARMB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnhb HOLD WEND VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpha NHA ARMB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
xphb HOLD WEND NHA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnhi HOLDB HOLD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xphi HOLDB HOLD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
* curvature pair's gate held on TCH
* TC is a tap of the core's CTAT leg: the charge its switch takes back on closing
* would kick node A and the loop. Closed slowly (HSR rises in 0.67 us, 10 to 90 %,
* at ss_cold), that charge comes in as the loop follows; it opens at once.
xnsr HSR HOLD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ fast off
xpsr HSR HOLD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=19 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ slow on; L 19, the kit fails at ss for 20
xcsr VSSA HSR VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58   $ gate capacitor, 0.13 pF
xstc TC HSR TCH VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ TC through, not holding; minimum charge, no dummy

* POWER-DOWN CLAMPS
xpvg VG ENH VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26     $ bank off, L 0.5 for leakage
xnx X ENL VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42       $ long, low leakage
xnda DA ENL VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42        $ long, low leakage
xnvr VREF ENL VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42      $ long, low leakage

.ends vref_bias
