* vref_startup: latched start-up, set once node A is above a replica VBE

.subckt vref_startup VDDA VSSA ENL X DA A VG STN

* EN DECODE
xine ENS ENL VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42    $ minimum, static input
xipe ENS ENL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* REPLICA, SUPPLY-DERIVED BIAS
* The bias runs whenever EN is high, so the comparison is defined from the zero-current state.
xpl1 L1 ENL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=19 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ five in series, about 110 nA
xpl2 L2 ENL L1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=19 as=0.12 ad=0.12 ps=1.42 pd=1.42     $ L 19, the kit fails at ss for 20
xpl3 L3 ENL L2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=19 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpl4 L4 ENL L3 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=19 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpl5 R ENL L4 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=19 as=0.12 ad=0.12 ps=1.42 pd=1.42
xqra VSSA VSSA R sky130_fd_pr__pnp_05v5_W3p40L3p40                   $ replica, eight units, sets at about 30 nA in Q1
xqrb VSSA VSSA R sky130_fd_pr__pnp_05v5_W3p40L3p40
xqrc VSSA VSSA R sky130_fd_pr__pnp_05v5_W3p40L3p40
xqrd VSSA VSSA R sky130_fd_pr__pnp_05v5_W3p40L3p40
xqre VSSA VSSA R sky130_fd_pr__pnp_05v5_W3p40L3p40
xqrf VSSA VSSA R sky130_fd_pr__pnp_05v5_W3p40L3p40
xqrg VSSA VSSA R sky130_fd_pr__pnp_05v5_W3p40L3p40
xqrh VSSA VSSA R sky130_fd_pr__pnp_05v5_W3p40L3p40

* COMPARATOR TAIL
* An NMOS pair keeps working with A near 0.85 V at -40 C, where a PMOS pair would
* need more than the supply. At 125 C, with A near 0.47 V, its tail drops into
* triode (71 mV across it at ff) and the comparison still holds.
xpt1 T1 ENL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=19 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ same stack, wakes in about 0.5 us
xpt2 T2 ENL T1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=19 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpt3 T3 ENL T2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=19 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpt4 T4 ENL T3 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=19 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpt5 NB ENL T4 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=19 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnb NB NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58             $ mirror diode of the stack
xnt CN NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58         $ tail, copy of the stack

* COMPARATOR
* SU low means node A is above the replica. It is held high in power-down, so the
* latch cannot be set before the comparator has woken and seen A rise.
xmca SU A CN VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58      $ weak inversion, low VGS when hot
xmcr M R CN VSSA sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6      $ twice the width, starts at A = R
xpm M M VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58               $ mirror load, strong inversion
xps SU M VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpsc SU ENS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42     $ start level in power-down

* FLOOR
* A copy of the bank at a quarter of I0 feeds FM, a small copy of node A whose pnp
* sits behind a resistor of R1's kind. FM crosses A once the bank carries 0.79 to 0.82
* of I0 at -40 C, 0.72 to 0.74 at 27 C and 0.61 to 0.62 at 125 C over the process,
* resistor and supply corners (1.21 to 1.55 times the dead-zone edge VBE1/R2), and lies
* under A below that, dead zone included. While FM is under A, or both are under the
* pair's range, FOB is low and a bounded current flows into X: the second stage then
* pulls VG down at that current over Cc, as on an error, and nothing is stepped or left
* on X when the floor lets go. It never pulls VG up.
xrfb VDDA SFB VSSA sky130_fd_pr__res_high_po w=0.69 l=844                    $ 400k, four times P1's
xpfb FM VG SFB VDDA sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58       $ I0/4 copy, P1's W/L
xrf2 FM VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=9028                  $ 4.26M, R2's kind, 0.95 of four R2: FM under A in the dead zone
xrf1 FM FE VSSA sky130_fd_pr__res_high_po w=0.69 l=2010                   $ 950k, R1's kind: the PTAT share of the floor
xqf VSSA VSSA FE sky130_fd_pr__pnp_05v5_W3p40L3p40                         $ one unit, as Q1
xnft FCN NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 as=0.15 ad=0.15 ps=2.0 pd=2.0       $ tail, half the stack
xnfa FOB A FCN VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58        $ 8 um2 for offset
xnfm FD FM FCN VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpfd FD FD VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58         $ mirror load
xpfo FOB FD VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnz1 FOB NB FZ1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ about 4 nA: FOB low while A and FM are both under the pair's range
xnz2 FZ1 NB FZ2 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnz3 FZ2 NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpi1 FI1 ENL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=19 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ five in series, about 0.1 uA into X: VG falls at I/Cc
xpi2 FI2 ENL FI1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=19 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpi3 FI3 ENL FI2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=19 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpi4 FI4 ENL FI3 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=19 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpi5 FI5 ENL FI4 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=19 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpis X FOB FI5 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42     $ on while FM is under A

* LATCH
* RUN high is the released state. EN low presets it to the start state; a dead core
* is left to the floor above, so nothing else resets it.
xplr RUN STR VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ weak cross-coupled pair
xnlr RUN STR VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpls STR RUN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnls STR RUN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnre RUN ENL VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58    $ preset by EN low
xpsn SUN SU VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=19 as=0.12 ad=0.12 ps=1.42 pd=1.42    $ slow rise, holds the start state for B and VREF
xnsn SUN SU VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcsn SUN VSSA sky130_fd_pr__cap_mim_m3_1 w=4 l=4                             $ 35 fF: set 0.3 to 0.7 us after the comparator trips
xpsm SUD SUN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnsm SUD SUN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpse RUN SUD VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58      $ set, beats the weak pair
* STB drives the start switches at full swing, so a half-set latch cannot throttle
* the start drive into a state that holds A at the comparator's threshold.
xnsb STB RUN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42    $ minimum buffer
xpsb STB RUN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnsl STN STB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42    $ start, active low, for the tail boost
xpsl STN STB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* BOUNDED PULL-UP
* While starting, X is tied to DA and a start diode sits beside the load, so the
* second stage sinks I_pu times its own width over the start diode's: the bank then
* settles at 0.6 to 1.8 I0 over the corners in fast mode (VREF just before the release)
* instead of running away.
* There the start diode carries I_pu, so STB removes both at once and DA stays put.
xppe PU1 ENL VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58    $ off in power-down
xrpu PU1 PU2 VSSA sky130_fd_pr__res_high_po w=0.69 l=190                   $ 90k, about 12 uA into DA
xnpr DA STB PU2 VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58      $ stops with the start diode; wide for 0.2 V of drive at ss_cold
xnxd X STB DA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58         $ tie, X follows DA within a few mV
xnsd SD DA VSSA VSSA sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58        $ start diode; W 12 holds the bank nearer I0 at tt and ff_hot
xnss DA STB SD VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58       $ start diode switch


* VG KICK
* A MIM held at ground in power-down and while running shares its charge with VG
* when the start-up begins, so VG starts near the bank's onset, not at VDDA.
xck K VSSA sky130_fd_pr__cap_mim_m3_1 w=45 l=45                          $ 4.1 pF, VG falls about 1.1 V at tt with the bank on VG
xnkc K ENL VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42     $ empty in power-down
xnkr K RUN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42     $ and while running, ready for the next EN rise
xnke KE ENS K VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58        $ joined after EN rises
xnks VG STB KE VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58       $ and only while starting

.ends vref_startup
