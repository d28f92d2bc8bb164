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

* DEAD-CORE DETECTOR
* A copy of the bank at an eighth of I0 against a sink of a quarter of the stack:
* DD falls only when the bank carries under about a fifth of I0 (0.11 to 0.35 of I0
* over the stack's estimated spread), which the running reference never does.
xrdd VDDA SDD VSSA sky130_fd_pr__res_high_po w=0.69 l=1697                  $ 800k, one eighth of a unit
xpdd DD VG SDD VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58        $ I0/8 copy
xndd DD NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=7 as=0.12 ad=0.12 ps=1.42 pd=1.42    $ a quarter of the stack
xndc DD ENL VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42    $ dead in power-down
xpdi DEAD DD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42    $ inverter, minimum current
xndi DEAD DD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=10 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ slow fall, a short dead pulse still flips the latch

* LATCH
* RUN high is the released state. EN low or a dead core pulls RUN low; the set is in
* series with a switch that DEAD opens, so the reset wins.
xplr RUN STR VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ weak cross-coupled pair
xnlr RUN STR VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpls STR RUN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnls STR RUN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnre RUN ENL VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58    $ preset by EN low
xnrd RUN DEAD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ reset by a dead core
xpsn SUN SU VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=19 as=0.12 ad=0.12 ps=1.42 pd=1.42    $ slow rise, holds the start state for B and VREF
xnsn SUN SU VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcsn SUN VSSA sky130_fd_pr__cap_mim_m3_1 w=7 l=7                             $ 0.1 pF, set about 0.3 us after A
xpsm SUD SUN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnsm SUD SUN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpse SE SUD VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58      $ set, beats the weak pair
xpsd RUN DEAD SE VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58     $ no set while dead
* STB drives the start switches at full swing, so a half-set latch cannot throttle
* the start drive into a state that holds A at the comparator's threshold.
xnsb STB RUN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42    $ minimum buffer
xpsb STB RUN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnsl STN STB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42    $ start, active low, for the tail boost
xpsl STN STB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* BOUNDED PULL-UP
* While starting, X is tied to DA and a start diode sits beside the load, so the
* second stage sinks I_pu times its own width over the start diode's: the bank then
* settles at 1.1 to 2.4 I0 over the corners, in both modes, instead of running away.
* There the start diode carries I_pu, so STB removes both at once and DA stays put.
xppe PU1 ENL VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58    $ off in power-down
xrpu PU1 PU2 VSSA sky130_fd_pr__res_high_po w=0.69 l=190                   $ 90k, about 12 uA into DA
xnpr DA STB PU2 VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58      $ stops with the start diode; wide for 0.2 V of drive at ss_cold
xnxd X STB DA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58         $ tie, X follows DA within a few mV
xnsd SD DA VSSA VSSA sky130_fd_pr__nfet_01v8 w=7 l=1 as=2.03 ad=2.03 ps=14.6 pd=14.6        $ start diode, seven second-stage units, short to keep DA light
xnss DA STB SD VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58       $ start diode switch


* VG KICK
* A MIM held at ground in power-down and while running shares its charge with VG
* when the start-up begins, so VG starts near the bank's onset, not at VDDA.
xck K VSSA sky130_fd_pr__cap_mim_m3_1 w=45 l=45                          $ 4.1 pF, VG falls about 1.1 V at tt with the bank on VG
xnkc K ENL VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42     $ empty in power-down
xnkr K RUN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42     $ and while running, ready for a restart
xnke KE ENS K VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58        $ joined after EN rises
xnks VG STB KE VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58       $ and only while starting

.ends vref_startup
