# Design failures

Each entry gives what failed, its cause and the fix. Runs named here are `signoff sim` runs of the benches at the corner given, or short block runs of the cells in ngspice with the kit's combined library, as the entry says.

## Fast Miller leg parked on the mirror diode (op-amp, tt, low-power mode)
- Failed: the first cut oscillated from enable, VREF swinging 0.38 to 0.78 V at about 20 kHz, and the double-injection loop gain showed a right-half-plane pole pair near 3 kHz.
- Cause: in low-power mode the idle fast leg Ccf (2 pF) was parked with its lower plate on DA so that it stayed at X's voltage. That couples VG into DA, the mirror inverts it into X, and the net Miller capacitance became Cc - Ccf, which is negative.
- Fix: first the idle leg was left floating. Then the leg was dropped (see below).

## Gate-switched mode legs (bias and op-amp, tt, modestep)
- Failed: a low-power to fast switch moved VREF by 917 mV.
- Cause: the fast MPD leg and the fast tail leg had their gates switched between VDDA and VG, and the fast load legs theirs between VSSA and DA. At the switch, about 1.3 pF of gate charge at 1.8 V was shared with VG, which jumped by about 0.35 V and nearly turned the bank off.
- Fix: every mode leg keeps its gate on its working node and switches its drain. The step is now 89 to 152 mV at the three corners, still far over the project's 6 mV row, because the tenfold tail step moves the pair's source by about 0.13 V and its gate capacitance kicks both R2 taps. A slower MODE edge (1 us) was tried and made it worse (518 mV), since the legs then turned on at different times. This stays open.

## Fast Miller leg dropped (op-amp, every corner, loop)
- Failed: with the fast leg connected (0.5 pF) the fast-mode phase margin at tt was 48.8 degrees, against 63.8 degrees with Cc alone, and the floating leg added its own kick at each MODE switch.
- Cause: the fast crossover with one Cc is near 330 kHz, since the low-power crossover is only 58 kHz, and the phase there is set by the mirror and VG poles, which scale with the fast currents. A lower crossover bought nothing.
- Fix: one Cc (1 pF, 80 kOhm nulling resistor) for both modes, with its companion on DA. This changes the plan's fix of its third review finding, which assumed a fast crossover of 1.2 to 1.5 MHz with one Cc.

## Start-up limit cycle with a strong pull-down (start-up, tt, low-power mode)
- Failed: with the VG pull-down at W 0.42 / L 4, VREF cycled between 0.4 and 1.1 V with a period of about 2.5 us and never settled.
- Cause: the pull-down overshoots I0 several times over before the comparator releases. The low-power first stage (0.2 uA tail) then slews X to ground, I0 collapses, node A falls under the replica, and the start-up engages again.
- Fix: see the start-up entries below. The replica is two pnp units, which puts A about 25 mV further above the release point in normal operation.

## Clamping X from the start-up output (start-up, tt, both modes)
- Failed: VREF settled at 0.35 V in both modes, a half-on state that the enable bench's window on vref_v caught.
- Cause: an NMOS holding X at ground while the start-up output was high was meant to stop Cc from pulling X below ground as VG falls. Near the release point the comparator is linear, and the clamp and the loop found a common operating point.
- Fix: removed. The start-up now ties X to DA instead, which is a neutral state of the op-amp, so no such point exists.

## PMOS start-up comparator at -40 C (start-up, tt at -40 C, fast mode)
- Failed: VREF stayed near 1.3 V from -40 to -25 C in fast mode and never settled, which the tempco bench showed as 6383 ppm/C.
- Cause: node A sits near 0.83 V there, and the PMOS comparator's tail then needed more than the 1.8 V supply. Both inputs starved, the wider A side won, and the start-up never released.
- Fix: an NMOS comparator with a PMOS mirror. Its tail is copied from the leaker stack through an NMOS mirror.

## Leakage of minimum-length switches (bias, ff_hot, low-power mode)
- Failed: the low-power TC at ff_hot was 47 ppm/C, over the 40 ppm/C row, with VREF rising 2.5 mV above 100 C.
- Cause: the fast tail leg's drain switch (W 10, L 0.15) leaked 253 nA into the pair's source, more than the 200 nA low-power tail, and the MPD leg's PMOS switch and the VG pull-up leaked 57 and 28 nA into VG. The load then ran at twice its density and X sat 60 mV below DA.
- Fix: switches and clamps that sit off in operation are L 0.5 (79 pA at ff, 125 C), and the MPD leg's switch is an NMOS alone. The row read 12.2 ppm/C there in the next run, before the curvature change below.

## DC temperature sweep (tempco bench, every corner)
- Failed: the first tempco bench used `.dc temp`, and the sweep jumped between neighbouring temperatures by up to 30 mV in fast mode, giving hundreds of ppm/C. Tighter tolerances moved the false points without removing them.
- Cause: the circuit has a running and a zero-current state, and the DC solver lands between them.
- Fix: each of the 34 points is a transient from enable, averaged over its last 5 us.

## First-order slope and curvature (core, tt)
- Failed: with R2 = 1.2 MOhm the first DC sweep rose by 10.4 mV from -40 to 125 C (101 ppm/C). After R2 was set to 1.13 MOhm (11.7 ppm/C), the larger NMOS load removed an op-amp offset drift that had happened to flatten the bow, and the low-power TC at tt rose to 19.9 ppm/C.
- Cause: with its gate on the op-amp tap (0.4 VBE1), the curvature pair's exponent moves by only 0.76 mV/K, too slowly to cancel the bow.
- Fix: the curvature pair has its own R2 tap at 0.6, R2 = 1.12 MOhm and the R4 tap at 0.46, from a sweep of R2 and beta. The rows are now 4.8 to 7.3 ppm/C at every corner in both modes.

## Nulling resistor (op-amp, ff_hot, fast mode)
- Failed: with a 150 kOhm nulling resistor the small-signal phase margin rose to 59 degrees at ff_hot, but after the start-up overshoot the circuit rang at about 4 MHz around VREF = 1.2 V and never settled.
- Fix: 80 kOhm, which settles at every corner.

## Fast-mode settling from enable (start-up and loop, every corner)
The row is 4 us. The attempts, with the enable bench in fast mode:
1. VG pull-down through an NMOS (W 0.42, L 8 and L 12), replica fed by eight-device leakers: 10.4 and 10.95 us at tt. The leakers took 2 us to wake, and Cc pulled X to -0.5 V as VG fell, so the loop started 1.1 V away from its working point.
2. Pull-up of X instead of VG (L 4 and L 8): 11.3 and 10.1 us at tt, with VREF overshooting to 1.48 V because DA, loaded by the companion capacitor, was still at ground when the start-up released.
3. Five-device leakers (wake in 0.6 us), pull-up of X with X tied to DA while the start-up is on: 7.1 us at tt, and 6.8 to 7.5 us over the corners with the later changes. VG now falls in 0.6 us, but node A lags VG, so I0 still overshoots to about 2.5 times its value before the release.
Two more trials were not kept: the pull-up into DA instead of X made the start-up and the loop oscillate (VREF 0.39 to 0.54 V), and a skewed inverter that stops the pull-up before the tie opens gave 5.3 us at tt but 9.7 us at ss_cold. A larger divider compensation capacitor (1.46 pF) gave 5.2 us at tt and 9.3 us at ss_cold, because the MIM and the pair's gate capacitance follow different corners. Pull-ups sized per mode so that the second stage sinks only its working current (0.1 uA in low-power mode, 1 uA more in fast mode) removed the overshoot but slowed the start: 8.8 us at tt in fast mode, 52 us in low-power mode, and no settling at all at ss_cold in low-power mode. The row stays open at 7.5 us.

The latched start-up below (see "Latched start-up") was then tried, with the enable bench in fast mode:
4. Latch preset by EN, pull-up of 4.8 uA (240 kOhm) into X with X tied to DA and a start diode W 8 / L 2 beside the load: 7.4 us at tt. The PMOS switches sat under the resistor with 0.6 V of gate drive, so the pull-up gave 2.2 uA, and VG took 2 us to fall from VDDA.
5. A 1.5 pF MIM, empty in power-down, shared with VG at the EN edge (VG starts 0.9 V lower) and the switches moved above the resistor: 5.8 us at tt, with VREF at 1.3 times its final value after the release.
6. Pull-up into DA with a W 2 tie, a replica of eight units, pull-up 12 uA (90 kOhm) and a start diode W 7 / L 1, so that every corner releases (next entries): 5.9 us at tt, 5.8 us at ss_cold and 6.6 us at ff_hot. The start state holds VREF at 1.1 to 2.4 times its final value over the corners and modes, because the pull-up follows VDDA and the second stage runs at a different density from the start diode; after the release the fast loop (crossover 330 kHz) takes 2 to 3 us to remove the error.
The row stays open at 6.6 us. A faster fast-mode loop (more fast tail and second-stage current) has not been tried.

## Latched start-up (start-up, every corner, enable, supplydip, loop and psrr)
The start-up now holds its released state in a latch of two weak cross-coupled inverters: EN low presets it (start), the comparator sets it once node A is above the replica, and a dead core resets it. The failures met on the way:
- Runaway with X tied to DA (tt, fast mode): with X tied to DA the tail's current comes back through the load into the second stage at the working density, so the tied op-amp is a current loop of gain one and any pull-up makes VG fall without bound. The landed overshoot to about 2.5 I0 came from this as much as from the release order. Fix: a start diode beside the load while starting, which makes the loop gain less than one; the bank then settles at I_pu times the second stage's width over the start diode's, in both modes, since the fast second-stage leg and the fast MPD leg scale together.
- Tie resistance (tt, fast mode): a W 0.42 tie carried the pull-up's current, X sat 60 mV above DA, the second stage ran at five times the start diode's density and VREF reached 1.5 V. Fix: the pull-up feeds DA, the tie is W 2 and carries only the imbalance of the two load sides.
- Release out of order (tt, fast mode): with the pull-up stopped by RUN and the start diode dropped by STR one inverter later, DA fell 30 mV at the release. Fix: both on one switch signal; at the start state the start diode carries the pull-up's current, so removing both together leaves DA in place.
- Start state in the dead zone (ss_cold, low-power mode): VREF settled at 0.334 V, which the enable bench's window caught. The start state held I0 at 0.56 of its value, under the share VBE1/R2 (0.69 of I0 at -40 C), so Q1 never conducted and the latch was never set. Fix: a replica of eight units (the set comes at about 30 nA in Q1), a 12 uA pull-up and a W 4 pull-up switch, which at ss_cold has only 0.2 V of gate drive.
- Half-set latch at the operating point (loop and psrr, tt, ss_cold, ff_hot): vref_op_v was 0.24 to 0.40 V and psrr_10k 16 to 21 dB, since the DC solution found the latch half set, the start drive throttled and A at the comparator's threshold. Fix: the start switches are driven at full swing by a buffer of RUN (STB), the kick capacitor is held at ground while running instead of floating, and the two benches start every start-up node and the op-amp's inner nodes from the settled transient, as they already did for VG, X, A and B. With only the latch's nodes set, Newton failed at tt or ss_cold and source stepping landed in the zero-current state (vref_op_v near 3 uV).
- Core left in the dead zone after a supply dip (tt, fast mode, supplydip): a reset pulse from the bank-copy detector was shorter than the weak latch's flip, the latch fell back to RUN, and the core stayed with A = B = 0.23 V and VREF near 0.15 V, above the detector's trip. Fix: the DEAD inverter falls slowly (NMOS L 10), so the reset outlasts the flip. Two other fixes were tried and dropped because the AC benches' operating point then failed at tt and ss_cold: a PMOS pulling the latch's other node while DD is low, and a timer resetting the latch when A stays under the replica for about 3 us. A core held in the dead zone with more bank current than the detector's trip (0.11 to 0.35 I0) is therefore still not restarted while EN stays high.

## Ideal gate ramps for the mode legs (bias and op-amp, tt, scratch deck)
- Tried: to find the order before drawing the ramp, a scratch copy of the cells took its mode-switch gates from ramped sources: the fast second-stage leg as one branch with the fast MPD leg as a diode on DF (enabled by a source switch over 0.5 us), DF joined to VG 1 us later, then the tail and load drain switches over 1 us; the reverse order on the way back.
- Failed: 131 mV at MODE rising and 55 mV at MODE falling, against 6 mV. Enabling the DF branch kicked X by 20 mV through xn2f's gate charge and moved VREF 30 mV; the tail and load switches, ramped on the same edge, turn on at different points of it (the NMOS load switches near 0.5 V of the ramp, the PMOS tail switch near 1.4 V), so the load drew its fast current while the tail had none and DA fell 50 mV.
- Cause: the order of the review's revision holds, but the tail and load need current limiters driven from one ramped reference, as the plan says, not switches on one ramped gate. Not built yet.

## Mismatch (core and op-amp, tt, 30 fixed seeds)
- Failed: sigma/mean of VREF is 2.33 % against the 2 % row. An earlier version read 1.91 % before the curvature network changed; since every new device shifts the seeded draws, most of that gap is the scatter of a 30-sample estimate.
- Cause: shifting one device's threshold by 1 mV in an operating-point run moves VREF by 15.3 mV for the input pair, 11.7 mV for the NMOS load, 5.0 and 1.8 mV for P2 and P1, and 1.1 mV for each P3 unit. With the single-device spreads from 30-seed runs (0.35 mV for the W 200 / L 2 pfet, 0.55 mV for the W 2 / L 20 nfet, 0.94 mV for the bank unit), the pair gives about 1.3 %, the load 1.5 %, P1 and P2 0.8 % and P3 0.3 %, 2.2 % in all.
- Tried: a pair of 600 um2 each dropped the fast-mode phase margin at ff_hot to 46 degrees, and a load of two W 2 / L 20 devices in series (80 um2) dropped it to 32 degrees, through the taps' and DA's larger capacitance. Both were reverted. The row stays open.

## Head resistance of the resistor strips (core, tt, ngspice block run)
- Failed: drawn as strips of the schematic's length over N (R2A top as 26 strips of 36.54 um), a resistor came out 2.9 % higher than the one schematic device: 461.1 kOhm against 448.0 kOhm at tt. The extracted core's I0 would then sit about 3 % under the schematic's, as far as one missing Q2 unit moves it.
- Cause: the kit's res_high_po model gives every instance one head (about 526 Ohm, with leff = l + 0.247 um), so N strips in series carry N heads where the schematic had one.
- Fix: the schematic lists each resistor's strips in series as drawn, with l = (L + 1.116)/N - 1.116, where 1.116 um is the head's length of body. Each value holds within 0.01 % at tt, and the core alone gives I0 = 1.0628 uA in both forms (core bench, tt, schematic).

## First DRC of the drawn core (core layout)
- Failed: the KLayout deck found capm.2b_a (1.2 um from a MIM's bottom plate to other met3) and off-grid vertices; Magic found capm.11 (1.34 um from capm to unrelated met3).
- Cause: the riser of B passed 1.15 um from C2B's plate, and the pair's met2 buses were centred at sixths of the finger width.
- Fix: the riser runs 2.15 um from the capm, and the bus centres are rounded to the 5 nm grid.

## Systematic offset of the second stage (op-amp, tt and fs at 125 C, both modes)
- Failed: in low-power mode X sat 17 mV above DA at tt (24 mV at ss_cold, 11 mV at fs and 125 C), and 5 to 9 mV below it in fast mode. With 0.13 V across the pair at fs, 125 C, VREF fell 2 mV from 80 to 125 C, and moved 1.4 mV (tt) to 4.7 mV (fs, 125 C) with MODE. Short block runs of the cells, settled transients from enable.
- Cause: the second stage (W 2 / L 2 at 1 uA) did not run at the load's length, so its VGS differed from the load's (W 2 / L 20 at 0.1 uA) at the same current density.
- Tried: one W 20 / L 20 device for ten load units left X 16 to 20 mV below DA, through the kit's width dependence. The tail leg (W 3.2, one fifth of a bank unit) carried 4.44 times less than MPD, not 5, at every corner.
- Fix: the low-power second stage is ten instances of the load device with a tenth of its degeneration; the tail resistor is set so that MPD carries exactly five times the tail (xrt 531 kOhm, xrtf nine times less); the fast second stage is three instances of the fast load leg, and the fast MPD leg is set to 2.7 uA so that X equals DA with them. X - DA is now -1.0 to +2.8 mV at tt, ss_cold and ff_hot in both modes (loop bench) and -0.6 mV at fs, 125 C. The pair is W 240 / L 3.33, whose larger VSG gives it 0.12 V at fs, 125 C in low-power mode while the tail keeps 0.12 V at ss_cold in fast mode (W 400 / L 2 gave 0.07 and 0.17 V, W 200 / L 4 gave 0.14 and 0.10 V). VREF moves with MODE by 0.05 mV at tt and 0.2 mV at fs, 125 C. The row opamp_offset (loop.x_da_mv within 4 mV, both modes) holds it.

## Load degeneration without the low-power nulling resistor (op-amp, tt, low-power mode)
- Failed: with 250 kOhm under the load and the second stage at L 20, VREF cycled between 0.4 and 1.5 V with a period of about 150 us after enable.
- Cause: the load's degeneration and the second stage's gate area lower the DA and X poles; the loop then recovers from the start-up overshoot in a slow relaxation.
- Fix: 800 kOhm more in series with the nulling resistor in low-power mode (880 kOhm), shorted by an NMOS in fast mode. The low-power margin is 57.7 to 60.8 degrees at the three corners.

## Divider compensation after the pair grew (core, every corner, fast mode)
- Failed: with the pair at 800 um2 and the MIMs left at W 22, the fast-mode phase margin fell to 41.8 degrees at ff_hot.
- Cause: the pair's gate capacitance (the bottom of each tap divider) went from 0.9 to 1.8 pF in low-power mode and from 1.2 to 2.5 pF in fast mode, so the divider was no longer compensated.
- Fix: W 28 MIMs (about 1.6 pF). W 30 and W 32 gave more small-signal margin, but the fast start from enable then rang around 1.17 V.

## Supply ripple above the low-power crossover (op-amp and bias, every corner, low-power mode)
- Failed: rejection fell to -4.6 dB at 100 kHz and -6.2 dB at 158 kHz at tt; with the 880 kOhm nulling resistor alone, 4.5 dB at tt.
- Cause: above the crossover VG stops following VDDA, and P3's source-gate voltage carries the ripple to VREF with a gain of about 3.
- Tried: a filter on the P3 gates with its corner below the crossover (1 to 4 MOhm) cut the 10 kHz rejection to 13 to 29 dB, because inside the loop's band P3 must copy P1 through VG, not VDDA.
- Fix: 500 kOhm from VG to the P3 gates and 4 pF from them to VDDA in low-power mode (corner near the crossover); in fast mode an NMOS shorts the resistor and a PMOS lets the capacitor's other plate float near VDDA, so VG is not loaded. The companion capacitor was retuned to W 22.5, because the 10 kHz rejection is a sharp cancellation (W 21 gave 23 dB, W 23 gave 29 dB at tt). The psrr bench now also runs fast mode, prints psrr_min_db (10 Hz to 10 MHz) and writes psrr_curve.dat. psrr_min_db is 7.7 to 10.1 dB in low-power and 6.2 to 7.0 dB in fast mode over the three corners; psrr_10k is 32.0 to 32.8 dB.

## Fast-mode ringing at cold (every change above, tt from -40 to 20 C, fast mode)
- Failed: the tempco bench at tt gave 4391 ppm/C in fast mode: from -40 to 20 C VREF rang at 1.2 MHz between 0.7 and 1.5 V after enable and never settled. A MODE step from a settled low-power state at -40 C started the same ringing.
- Cause: not found. The small-signal margin there was 54 degrees at the settled point (63 degrees before). Reverting the bank, the second stage, the pair, the P3 filter, the load degeneration or the fast MPD leg one at a time did not stop it, and neither did a 60 kOhm nulling resistor or a wider fast bypass switch.
- Closed, not explained: it has not been seen since the loop-speed sizes below. On the tree of the previous landing, `signoff sim signoff/roan_vref.toml tempco --corner tt --at mode=1` gives 9.28 ppm/C with every one of the 34 transients from -40 to 125 C settled (VREF 0.6009 V near 27 C); the tempco and modestep rows of the CI run below hold it in both modes at every corner.

## Settling and drift after the offset, mismatch and ripple changes (every corner, enable and tempco)
- Failed: low-power settling from enable is 46.9 us at ss_cold (24.1 us at ff_hot, 29.2 us at tt) against the 40 us row; fast-mode settling is 7.7 us at tt, 10.3 us at ss_cold and 7.9 us at ff_hot, slower than the previous 6.8 to 7.5 us. The low-power TC is 11.4 ppm/C at tt, 12.0 at ss_cold and 10.5 at ff_hot (previously 4.8 to 7.3); fast mode rings at cold, see above.
- Cause: the low-power crossover fell from 58 to 28 kHz and the fast one from 330 to 220 kHz with the larger gate capacitance on X and VG, and the P3 gate filter adds its 3 us time constant to the low-power settling. With X at DA, the offset drift that used to flatten the first-order bow is gone, and VREF now falls 1.1 mV from -40 to 80 C: the R2 slope needs retuning in the core.
- Open.

## Ramped fast tail with copied load sinks (bias and op-amp, tt, ss_cold, ff_hot, modestep and loop)
Tried: fewer switched legs. The fast tail keeps its drain switch (xpts), but its gate is a slow ramp RP (a starved inverter of L 19 devices into a 4 pF MIM, no static current) instead of MFL. A half-size copy of the fast tail leg (xptr, xrtr) with its own switch on RP feeds an NMOS diode NR, and two copies of that diode with 200 kOhm degeneration sink half the fast tail each from DA and from X. The mirror load then keeps its low-power current in both modes, so the second stage and MPD are not switched at all (no fast load legs, no fast second-stage legs, no fast MPD leg, no DF). Both switches start from VDDA at zero current, so they start at one point of the ramp. Scratch runs of the modestep deck, then `signoff sim ... modestep` and `loop`:

| attempt | change | tt glitch, MODE rising / falling | other |
|---|---|---|---|
| 1 | fast tail +1.8 uA, switches W 10 and W 5 / L 0.5, one L 19 device each way, 1.8 pF, sinks W 4 / L 8 | 145 / 65 mV (low-power start) | fast phase margin 28.5 deg at tt (crossover 126 kHz); 45.2 deg with the 880 kOhm nulling resistor kept in fast mode |
| 2 | fast tail +0.8 uA, switches W 2 and W 1 / L 1, two L 19 devices each way, 4 pF, CF kept at VDDA | 82 / 32 mV | fast margin 48.1 (tt), 53.1 (ss_cold), 45.2 deg (ff_hot) |
| 3 | sink diode and sinks W 1 / L 4, 400 kOhm | 161 / 32 mV | |
| 3b | sink diode and sinks W 2 / L 8, 400 kOhm | 123 / 32 mV | |

Attempt 2 at the three corners (signoff sim modestep, low-power start / fast start): glitch 81.9 / 104.5 mV at tt, 115.7 / 118.9 mV at ss_cold, 66.7 / 80.1 mV at ff_hot; VREF 0.484 to 0.652 V through the switches; mode_rise_settle 16.6 to 20.5 us, mode_fall_settle 30.7 to 35.6 us, modestep_recover 16.5 to 34.5 us. The loop bench gave X - DA of 4.1 to 6.6 mV in fast mode (row 4 mV) and tail_vsd 0.139 V at ss_cold.
- Cause: the load sinks and the tail do not arrive together at the pair's drains. The tail's current first charges S, which rises 0.1 V with several pF of the pair's gate capacitance on it, while the sinks wait for NR to charge; a large NR (attempt 2) makes the sinks lag and DA rises, a small one (attempt 3) makes them lead and DA falls 87 mV and X 60 mV. Either way the first stage leaves balance for about 1 us, faster than the low-power loop (28 kHz) can follow, and the fast loop, which now has the low-power second stage and VG pole, rings for 10 us at 45 to 53 degrees.
- Found on the way, and a real fix: starting in fast mode, the P3 gate filter's capacitor CF floated at whatever it held, so the first switch to low-power mode joined it to VDDA and kicked P3's gates: VREF fell to 0 V and restarted (glitch 603 mV at tt and ss_cold, fast start, also in the landed structure). A weak always-on PMOS (W 0.42 / L 19, about 1 MOhm) now keeps CF at VDDA in fast mode; at the fast crossover it loads VG through 1 MOhm only.
- Not kept: fast phase margin under 50 degrees at tt and ff_hot and the offset row missed. The cells are back to the landed drain-switched legs, with the CF keeper added.
- With the keeper, `signoff sim ... modestep` gives a glitch of 100.9 / 101.7 mV at tt (low-power / fast start; 106.0 / 602.9 mV before), 137.5 / 124.2 mV at ss_cold, 76.3 / 75.5 mV at ff_hot, 152.7 / 152.1 mV at fs and 145.4 / 147.6 mV at ff, -40 C, 1.98 V; VREF 0.450 to 0.671 V; mode_rise_settle 4.6 to 6.0 us, mode_fall_settle 28.3 to 32.7 us, modestep_recover 5.6 to 34.8 us. Loop: fast margin 52.9 deg at tt and 49.6 deg at ff_hot (49.1 without the keeper), low-power 56.6 and 55.8 deg. psrr at tt: psrr_10k 31.8 dB, psrr_min 8.2 (low power) and 6.7 dB (fast). powerdown at ff_hot: 9.4 nA.
- Still to try: the sinks' arrival matched to the tail's by a replica of S's load (the pair's gate capacitance) on the replica's drain, or the plan's full structure with a separate second-stage branch; the glitch row stays open.

## Operating point of the loop and supply-rejection benches with the latched start-up (loop and psrr benches, tt low-power, ss_cold and ff_hot fast)
- Failed: on the landed circuit the loop bench's operating point gave VREF = 0.361 V at tt in low-power mode and 0.404 V at ss_cold in fast mode while the transient before it had settled at 0.601 V; the AC runs then linearised a wrong state (crossover 1.48 and 2.33 MHz, no margin printed). `signoff sim ... loop` at each corner.
- Cause: with nodesets on VG, X, A and B alone, Newton does not converge from them within the default 100 iterations, and gmin stepping ends on the start-up latch's metastable point (RUN 0.67 V, STR 1.42 V at tt). Nodesets on the latch's nodes alone were not enough at ss_cold, and all named nodes with 1000 iterations still failed at ff_hot in fast mode on one variant.
- Fix: both benches set every named node of the top, the bias, the op-amp and the start-up from the settled transient, and allow 10000 Newton iterations (`option itl1`), so the operating point is reached without gmin stepping. The benches print vref_op_v, and the rows loop_vref_op and psrr_vref_op hold it to the window. Since then vref_op_v has equalled vref_v within 0.03 mV in every loop and psrr run at the three corners.

## Loop speed against mismatch (op-amp, bias and core, every corner, enable and loop)
The 40 us low-power row was missed at 51.2 us (tt) after the mismatch resizing, with crossovers of 28 kHz (low-power) and 216 kHz (fast). Waveforms of the enable bench at tt show three phases: the start-up pulls VG down for about 10 us before it releases; the pair's common source S then climbs from 0.7 to 1.07 V on the 0.2 uA tail for about 12 us (the pair's well and gate capacitance, about 6 pF), while VREF stays near 0.38 V; the loop then rings at its crossover for the rest. Attempts, scratch runs of the cells with the extracted core at tt unless named:
1. The legs that hang on VG made small at the same W/L (MPD W 16 / L 2, fast MPD leg W 40.65 / L 2, tails and the curvature tail at L 2), P1, P2 and P3 left at W 32 / L 4: crossovers 31 and 228 kHz. VG's capacitance was not what held the loop. P3 at W 16 / L 2 as well moved VREF 5 % (L 2 against P1's L 4) and gained 0.8 degrees: not kept.
2. Tail 0.4 uA (load 0.2 uA a side) and five second-stage units of W 2 / L 20: 44 kHz and 46 degrees low-power, but settling from enable 57 us. The start-up sinks through the second stage in proportion to its W/L over its start diode's, so halving that W/L delayed the release to 33 us.
3. Five units of W 2 / L 10 (the second stage's W/L kept) and fast load legs W 5.4 / L 6: settle_lp 36.1 us, settle_fast 6.6 us; low-power margin 47.8 degrees. Without the supply companion on DA the margin would be 63.6 degrees: DA's pole now sets it. Load degeneration 125k (25 mV) in place of 250k and the low-power nulling resistor 1.32 MOhm in place of 880k: 59 kHz, 57.6 degrees, settle_lp 28.4 us. But the load's share of VREF rose to 1.49 % (0.750 mV on 20 um2), and vref_sigma read 2.08 % (30 seeds).
4. Load and second-stage units W 2.8 / L 14 (39 um2, the same W/L): load share 1.07 %, table RSS 1.53 %.
In fast mode the margin at ff_hot was 45.8 degrees. A 0.3 pF probe at each node moved it by -17.5 degrees at TB, -7 at B, -0.6 at VG, +0.5 at X and 0 at S: the tap divider was under-compensated. MIMs W 32 (2.1 pF) gave 50.3 degrees; W 34 gave 51.5. The fast nulling resistor at 120k in place of 80k added 2.3 degrees and lifted the fast supply rejection near 0.7 MHz at ff_hot from 4.6 to 8.9 dB.
Two trims followed. The curvature tail at W 2 / L 2 carried more than at W 4 / L 4 and lifted the hot end: 15.5 ppm/C low-power and 12.4 fast at tt (tempco bench); back at W 4 / L 4 (16 um2 on VG), 9.3 ppm/C in both modes. X - DA, centred by the tail resistor (258k) and the fast MPD leg's (41k): -1.9 to +1.9 mV over the three corners and both modes.
Result with `signoff sim` at tt, ss_cold and ff_hot: settle_lp 28.5, 39.1 and 23.7 us; settle_fast 6.7, 10.2 and 6.2 us; crossover 55.8, 60.5 and 53.6 kHz low-power and 305, 384 and 268 kHz fast, with margins of 58.7, 63.5 and 53.3 degrees low-power and 55.6, 54.2 and 50.5 fast. The 40 us row holds at every corner, but ss_cold stays near 39 us, above the 30 us aimed at, and the fast supply rejection at ss_cold falls to 5.1 dB (psrr_min, 6 dB): both open.

## Low-power start at ss_cold after the merges (start-up and op-amp, ss_cold, enable and startup)
- Failed: with the latched start-up, the loop-speed sizes and the CF keeper together, settle_lp was 41.4 us and startup 43.6 us at ss_cold in low-power mode, against 40 us (`signoff run`, all benches).
- Cause: a probed enable run at ss_cold shows VG pulled down for about 12 us before the release, and then the pair's common source S climbing from 0.88 to 1.31 V on the 0.4 uA tail for another 19 us. Until S is up the pair gives the load no current, X falls and I0 drops back (node A from 0.74 to 0.42 V).
- Tried: a VG kick capacitor of 4.1 pF in place of 2.5 pF moved settle_lp by 0.7 us only.
- Fix: while the start-up runs, a second switch (xptb, on the start-up's active-low STN) lets the fast tail leg feed S in low-power mode too, so S is near its working level at the release. settle_lp at ss_cold went from 40.7 to 27.7 us and at tt from 33.9 to 23.8 us (enable bench).

## Creep after a fast-mode start (bias, ss_cold, fast mode, enable)
- Failed: fast-mode settling from enable was 16.7 us at ss_cold, where VREF came within 2.4 mV of its final value at 10 us and crept the rest of the way.
- Cause: the keeper that holds the P3 filter's plate CF at VDDA in fast mode was about 1 MOhm. At the EN edge VG falls by about 1.3 V and pulls CF down through the 4 pF, and the keeper then recharges it for about 10 us, coupling a slow current into VG.
- Fix: the keeper at L 8 (about 450 kOhm): 10.9 us at ss_cold. At L 4 the settling was 10.4 us, but the keeper's load on VG cut the fast-mode margin at ff_hot from 52.3 to 49.5 degrees; at L 8 it is 51.6 degrees (loop bench).

## Channel length 20 at ss (start-up, ss_cold)
- Failed: a plain ngspice run of the start-up with the kit's ss models stops with "Pclm is not positive" for the set delay's PMOS at W 0.42 / L 20; the sign-off runs had not stopped on it.
- Fix: L 19, as for the stacks, which the kit models at every corner.

## Half-on state after a fast-mode start (start-up and loop, fs, -40 C, 1.98 V, fast mode; crossings)
- Failed: from the EN edge in fast mode at this crossing the start-up released at 3.5 us with VREF at 0.64 V, the loop then pulled the bank down past the pnps' conduction, and the reference stayed at VREF = 0.12 to 0.13 V with node A at 0.23 to 0.26 V until the end of the 120 us run (enable bench of `make crossings`, probed). The same crossing starts from a supply ramp and from the dip, and low-power mode starts there.
- Cause: the bank then carries about a fifth of I0, inside the dead zone where R2 takes all the current and the op-amp sees no error, but above the dead-core detector's trip, so the latch stays released. The detector guards only the zero-current state.
- Not mended. A restart on the comparator's output held for several microseconds (A far below the replica) is the next step; an earlier timer of that kind broke the AC operating point of the loop and supply benches, which now start from every inner node of the settled transient. Listed in signoff/pending.
- Mended since by the dead-zone floor (below): from EN in fast mode at this crossing VREF settles at 0.6024 V in 5.3 us (`make crossings`, final tree); the floor lifts a bank that slides under it.

## Op-amp offset for the model (model bench, every corner, both modes)
- Failed: the first offset bench closed the op-amp's loop with a bench servo on node B and took one operating point per temperature. Newton often ended on a false state (VA - VB of 0.1 to 0.3 V with the amplifier saturated, or no solution at all), and with the start-up in the bench it took minutes a point.
- Cause: the op-amp biases its own tail from VG, so it has a zero-current state, and the start-up's latch flips when the bank goes off; a fresh operating point can land on either.
- Fix: no servo. Node A is forced at the core's balanced VBE1, VA - VB is swept down from the side where the bank is on, the crossing where P1 gives the core its own current is taken (the one with the op-amp's own sign nearest zero), and a fine sweep of 0.2 uV steps is centred on it. The start-up is left out. Its off switches leak into DA and X when hot: at tt, 125 C, 1.8 V in low-power mode the offset is -74 uV with it and -11 uV without, which is about 0.37 mV of VREF and most of the model's gap (0.44 mV) in low-power mode at 125 C.

## Offset sweeps under HSPICE compatibility (model bench)
- Failed: under signoff's start-up file (`ngbehavior=hsa`), Newton needed gmin stepping at most points of the offset sweeps: 21 s a crossing against 1 s, and the model bench ran past 10 minutes.
- Fix: the offset decks run with their own start-up file (one thread, no model check, ten digits) without hsa; the crossing at tt, -40 C, 1.62 V agrees within 0.2 uV. The other decks of the model bench keep signoff's start-up file.

## Curvature law over the whole pair (model bench, vref_curv)
- Failed: one slope factor n fitted where both halves of the pair carry 1 % of the tail gave n = 1.9 to 2.2 with the law off by several nA at the ends; the pair is in moderate inversion at -40 C (local n from 2.0 to 2.4 over the sweep, 1.5 to 1.9 at 125 C).
- Fix: n and the pair's offset are fitted within 20 mV of the pair's own operating gate voltage at each temperature, so the law holds where the reference runs.

## Fast-mode supply rejection at ss_cold (op-amp, ss_cold, fast mode, psrr)
- Failed: psrr_min 5.8 dB at ss_cold in fast mode against 6 dB (9.3 dB at tt, 8.9 dB at ff_hot; low-power 11.1 to 16.6 dB), `signoff sim ... psrr` at each corner.
- Cause: the minimum is a peak at 1.0 MHz, above the fast crossover (361 kHz at ss_cold). A probed copy of the ss_cold run gives, per volt of ripple at 1 MHz, 0.38 V on DA, 0.20 V on X, 0.27 V across the bank's source-gate and 0.51 V on VREF. The companion capacitor on DA (W 22.5) was tuned for the low-power rejection at 10 kHz, where Cc sits behind 1.32 MOhm; in fast mode Cc sits behind 120k only. Our reading is that the companion's excess current into DA then moves VG away from VDDA near 1 MHz; the scan below bears it out.
- Tried first, scratch copies of the ss_cold run (psrr_min, fast mode): the fast nulling resistor at 80k, 90k, 100k, 110k, 120k, 150k, 180k, 200k and 240k gave 5.9, 7.1, 7.6, 7.1, 5.8, 0.9, -3.4, -5.7 and -9.6 dB. Larger is worse at ss_cold, and 100k would cost margin at ff_hot (80k to 120k had added 2.3 degrees there), so the resistor stays. The companion at W 20, 21, 21.5, 21.75, 22, 23.5 and 25 gave 11.1, 10.0, 8.7, 8.0, 7.3, 3.1 and -0.2 dB, but it sets the low-power 10 kHz rejection: 29.1 dB at ss_cold at W 21 (row 30 dB), 33.7 at W 21.75, 36.1 at W 22.

One attempt, with `signoff sim`:

| attempt | change | psrr_min fast (ss_cold / tt / ff_hot) | psrr_min low-power | psrr_10k low-power | kept |
|---|---|---|---|---|---|
| landed | companion W 22.5 | 5.8 / 9.3 / 8.9 dB | 11.1 / 13.9 / 16.6 dB | 42.7 / 50.8 / 57.3 dB | |
| 1 | companion W 22, Cc's size | 7.3 / 10.4 / 9.4 dB | 12.1 / 15.2 / 17.9 dB | 36.1 / 40.9 / 41.7 dB | yes |

The fast minimum is now at 1.12 MHz at ss_cold and tt and 0.79 MHz at ff_hot; the low-power one at 158 kHz. A smaller companion unloads DA, so the margins rose a little. Loop bench (landed, then W 22): fast margin 56.1 to 56.6 degrees at ss_cold, 51.6 to 52.1 at ff_hot, 56.6 to 57.1 at tt; low-power 64.6 to 65.3, 54.6 to 55.2 and 59.9 to 60.5 degrees; crossovers unchanged (361, 251 and 285 kHz fast); X - DA (-1.9 to +1.9 mV) and tail headroom (0.114 V fast at ss_cold) unchanged. Enable bench with W 22: settle_lp 27.7 us at ss_cold (27.7 landed), 24.2 at tt, 18.6 at ff_hot; settle_fast 10.9 (10.9 landed), 7.2 and 6.3 us. Modestep at tt: glitch 97.9 mV (100.4 landed), mode_rise_settle 4.29 us (4.29). The psrr bench at the twelve crossings of crossings/roan_vref_crossings.toml with W 22: psrr_10k 36.0 to 41.4 dB (low-power), psrr_min 8.6 to 11.0 dB fast (7.5 dB at worst before, doc/crossings.md) and 13.0 to 17.8 dB low-power.
- Fix: the companion at W 22, the size of Cc. psrr_min holds in both modes at tt, ss_cold and ff_hot with 1.3 dB to spare at ss_cold in fast mode; the low-power 10 kHz rejection keeps 6 dB above its row.

## Fast loop to the wake budget's speed (op-amp and bias, every corner, loop, fast mode)
The plan asks 0.45 MHz or more at 50 degrees or more at ff with high R and C, 125 C, 1.98 V, and 55 degrees or more at tt, ss_cold and ff_hot. The landed loop gave 189 kHz at 57.6 degrees there (`signoff sim crossings/roan_vref_crossings.toml loop --corner ff_highrc_hot --at mode=1`), and 285, 361 and 251 kHz at 57.1, 56.6 and 52.1 degrees at tt, ss_cold and ff_hot. Attempts, `signoff sim ... loop` in fast mode (crossover kHz / margin degrees at ss_cold; at ff_highrc_hot):

| attempt | change | ss_cold | ff_highrc_hot | kept |
|---|---|---|---|---|
| 1 | every fast leg doubled (tail 3.6 uA) | 701 / 47.8 | 304 / 61.0 | |
| 2 | every fast leg tripled (tail 5.4 uA) | 1055 / 28.7 | 419 / 61.4 | |
| 3 | as 2, nulling resistor 200k | 1428 / -4.9 | 537 / 57.8 | |
| 4 | as 2 with 2 pF from A to VSSA | 1206 / 43.0 | 407 / 76.4 | |
| 5 | tail 4.5 uA, ratio 5 throughout, fast units L 4, MPDF L 1, 2 pF on A, 66k | 990 / 56.0 | 412 / 77.3 | |
| 6 | as 5, 50k | 927 / 55.9 | 404 / 75.3 | |
| 7 | as 6, P3 filter replica moved off X (below), tail 4.4 uA | 929 / 55.5 | 407 / 75.0 | yes |

- Cause: the crossover follows gm/I of the pair in weak inversion, so it falls as 1/T, and with R and C high at both ends it is 2.2 to 2.5 times higher at ss_cold than at ff_highrc_hot in every attempt. At ss_cold the core sets the phase: a breakdown of the loop gain (VG to B - A, probed copy of attempt 1) gave 27 degrees of lag from the core at 700 kHz and 56 at 1.5 MHz, and 0.2 pF probes moved the margin by -8 degrees at B and -7 at TB. The difference B - A has a right-half-plane zero while A is faster than B; 2 pF from A to VSSA makes it a left-half-plane zero and gave 13 degrees at ss_cold (0.3, 0.6 and 1.2 pF probes: +4.4, +8.0 and +13.2 degrees). More than 2 pF lifted the crossover at ss_cold faster than the margin (3 pF: 1270 kHz at 44.2 degrees, tail 5 uA). A larger nulling resistor raises the gain above the crossover and cost both margin and the fast supply rejection (85k: 53.2 degrees and psrr_min 0.4 dB at ss_cold); 50k gave 11.7 dB.
- In attempt 5 the fast gates on X (15 units of W 5.4 / L 6) and on VG (MPDF W 216 / L 2) cut the low-power crossover from 56 to 34 kHz at tt (53.9 degrees); units of W 3.6 / L 4 and MPDF at L 1 brought it back to 45 kHz at 61.1 degrees. Units of W 2.7 / L 3 left X - DA at -4.2 mV at ff_hot (channel-length modulation: the second stage's drains sit 0.8 V above the load's); at L 4 it is -3.8 mV.
- Headroom: with the low-power tail on S in fast mode, the first stage at 5.8 uA left that tail 0.074 V at ss_cold; it now leaves S in fast mode (drain switch xptl) and the fast tail copies a reference diode at its own 0.05 V degeneration (0.13 V).
- P3 filter in fast mode: the first replica that holds the capacitor's lower plate, an MPD copy at a fifth sunk by a second-stage unit on X, left the plate 97 mV (ss_cold) and 102 mV (ff_hot) above VG, because with the low-power tail off S in fast mode that unit no longer carries a fifth of MPD; its gate on X had also been worth 1.3 degrees at ss_cold (attempt 6 against attempt 7 at 4.5 uA: 955 kHz, 54.2 degrees). The replica is now a leg of the fast-tail reference's NMOS mirror into a copy of xpfr: 5.9 and -0.7 mV with a 1 uA leg (loop bench copies, settled); the kept leg is 0.5 uA.
- Not met: the crossover at ff_highrc_hot is 407 kHz, not 450, with 75 degrees. Holding ss_cold at 55 degrees bounds it: at the same structure 4.6 uA gave 423 kHz there and 55.0 degrees at ss_cold, 5.0 uA 469 kHz and 50.9 degrees. What would lift it is a tail that rises with temperature while MPDF follows it (X - DA), or less lag at B and TB (the divider MIM on A's side smaller than B's: a 0.1 pF probe at TB gave +3 degrees and at TA -3 at ss_cold), a core change not tried.
- Worsened and noted: low-power settling from enable at ff_hot rose from 18.6 to 25.9 us (row 40), and fast settling from enable at ss_cold from 10.9 to 11.3 us, where the landed start-up's release step (VREF to 0.81 V at 8 us) and the taps' recovery still set it. With the first replica the modestep glitch had grown to 172 to 201 mV (the plate 0.1 V off); with the final one it is 91.7, 108.8 and 72.3 mV at tt, ss_cold and ff_hot (row open at 6 mV), and mode_fall_settle fell from 28 to 33 us to 14 to 20 us.

## Dead-zone floor (start-up, every corner, deadzone, enable, supplydip and supply)
The floor replaces the dead-core detector: a copy of the bank at a quarter of I0 feeds FM, a small copy of node A (one pnp behind 950k of R1's kind, over 4.26M of R2's kind), and while FM lies under A a current of about 0.1 uA flows into X. Its position, from DC sweeps with VG forced at tt, ss with high R, ff with low R, fs and sf at 1.62 and 1.98 V, is 0.79 to 0.82 of I0 at -40 C, 0.72 to 0.74 at 27 C and 0.61 to 0.62 at 125 C, 1.21 to 1.55 times the dead-zone edge (0.656 I0 at -40 C). Its spread under mismatch was not measured; the mismatch rows cover it. The failures on the way, `signoff sim ... deadzone` and the benches named:
- VG pulled through a resistor, switched by the start-up comparator (tt, low-power mode): VREF cycled between 0.43 and 0.48 V and never settled; fast-mode recovery was 5.75, 6.51 and 5.05 us at tt, ss_cold and ff_hot. The second pull-down (about 5 uA through 200 kOhm) followed SU, which lags node A by microseconds, so it kept pulling after A had risen; Cc kicked X 0.2 V under DA and the bank fell back under the replica, over and over. Fix: the floor drives a bounded current into X instead, and a standing sink of about 4 nA on FOB makes it act at zero current.
- Strength of the current into X (fast mode, tt / ss_cold / ff_hot, before the loop changes): three L 19 devices in the stack (about 0.2 uA) gave 4.59 / 5.43 / 4.52 us, four gave 3.67 / 5.49 / 4.03 us, five (about 0.1 uA, kept) 3.72 / 5.52 / 3.75 us. While the bench holds VG, the current winds X up 55 to 240 mV above DA, and after the let-go the bank overshoots to 1.3 to 1.8 I0.
- A 0.2 pF MIM from A to FM, so that FM follows A's steps: 4.83 / 5.70 / 3.23 us, and 9.83 us at fs, -40 C, 1.98 V. Not kept, better hot and worse at tt.
- Comparator tail W 1 / L 4: idd_lp 7.751 uA at tt against 7.400 before, more than the detector's cost plus 0.3 uA. Fix: W 0.5 / L 4 (7.704 uA); the standing sink's offset then moves the floor up, so R1's copy went from 900k to 950k. Earlier positions at -40 C: 877k before the sink, 0.761 I0 (1.16 times the edge, too close); 500k, 0.854 I0 (too close to 0.9); 620k with the sink, 0.875 I0.
- Met figures the floor worsened (before the loop changes): idd_lp +0.30 uA at tt, its cost; loop margins -0.10 to -0.16 degrees (32 um2 more gate on VG); supply-dip recovery 18.65 to 21.91 us at ss_cold in low-power mode, because the floor restarts a core from zero on 0.1 uA where the detector's reset used the kick and the 12 uA pull-up; startup 22.16 to 22.36 us at ss_cold in low-power mode and 4.02 to 4.16 us at ff_hot in fast mode; modestep_recover in fast mode 3.69 to 3.97 us at tt and 5.78 to 5.92 us at ff_hot. These last were not probed.
- The dead-zone bench forced VG through 1 kOhm at first. With the faster fast loop below, the second stage held the bank at 0.98 I0 against it in fast mode (forced_ratio 0.98 at tt), so the bench never reached the dead zone; the row deadzone_forced caught it. The force now goes through 10 Ohm, and forced_ratio is 0.18 to 0.20 at every corner in both modes.
- Still missed: recovery in fast mode, 4.70 / 6.21 / 3.99 us at tt / ss_cold / ff_hot on the final tree (row 4 us, pending). After the let-go node A climbs to its VBE within about 1 us and kicks both taps above their DC level through the divider MIMs; VREF then follows the taps' recovery, as after a wake (next entry). The floor's copy node FM lags A by about 1 us (4.26 MOhm against the resistor's own capacitance), so a bank released from above can slide through the floor before it acts.

## Fast-mode wake to the phase budget (start-up, loop and core, tt, ss_cold, ff_hot, enable, fast mode)
The row is 4 us; the previous landing gave 7.2, 10.9 and 6.3 us at tt, ss_cold and ff_hot. Phase tables below are probed copies of the enable deck that `signoff sim signoff/roan_vref.toml enable --corner C --at mode=1` writes, with the inner nodes saved (times from the EN edge). The plan's rules were a bank that approaches I0 from below, X and DA held while the start pulls VG, the start awake in 0.3 us, a let-go only with S, the pair and the taps at their working levels, nothing slow on VG, and a fast loop of 0.45 MHz or more at its slowest case.

Attempt 1, a floor-driven start with X tied to DA (scratch copies, with a behavioural current comparator standing in for the floor: not product). The latch, kick and pull-up were removed; while the bank was under 0.85 I0 an NMOS pulled VG down, X was tied to DA and the fast tail fed S. VG reached the floor in 0.2 us at every corner, but:
- with a smooth comparator the floor settled half on: its pull current did the second stage's work, X sat at 0.15 V against DA at 0.68 V, and VREF stayed at 0.503 to 0.514 V at every corner;
- with 15 % hysteresis it let go at 0.3 us with node A at 0.09 V and re-engaged several times: 6.5, 8.2 and 6.2 us at tt, ss_cold and ff_hot. A is charged only by P1's surplus over R2, and X and DA had been dragged to -0.3 V by Cc, since a tie moves both together and only the pair's current lifts them;
- with a mirrored pull-up into DA for Cc's displacement current, a 3 pF MIM switched onto each tap while pulling (so that the taps follow A at 0.4), and S pre-charged: 6.8, 8.1 and 6.9 us. The tap capacitors slowed A further, and S pre-charged high pushed the taps up through the pair's gate.

Phase table of attempt 1 with hysteresis (last let-go is the floor's last release; times from the EN edge):

| corner | bank at half of I0 | last let-go | node A within 1 % | taps within 5 mV | VREF within 0.2 % |
|---|---|---|---|---|---|
| tt | 0.38 us | 2.40 us | 3.42 us | 4.49 us | 6.50 us |
| ss_cold | 0.43 us | 3.38 us | 4.30 us | 5.85 us | 8.16 us |
| ff_hot | 0.39 us | 1.94 us | 3.54 us | 3.64 us | 6.20 us |

Attempt 2, the same start on real devices: the floor's mini core and NMOS comparator (FOB) driving the VG pull-down (W 2 / L 1 over 60k or 100k), the displacement pull-up (an eighth of it, mirrored into DA), the X-DA tie and the tap capacitors; two L 19 devices in the bias stack. The comparator's copy node FM lags A by about 1 us, so the pull ran on: the bank reached 1.7 I0 (VREF 1.03 V at 1.25 us at tt) before the floor let go, and then cycled between the floor and the loop. 60k: 10.4 us at ss_cold, never settled at tt and ff_hot (VREF 0.72 to 0.74 V at 38 us); 100k: 7.8 and 11.4 us at tt and ss_cold, never settled at ff_hot. Not kept. The floor stays as a dead-zone guard only (previous entry).

Phase table of attempt 2 with 100k:

| corner | bank at half of I0 | last let-go | node A within 1 % | taps within 5 mV | VREF within 0.2 % |
|---|---|---|---|---|---|
| tt | 0.59 us | 2.03 us | 3.25 us | 3.60 us | 7.77 us |
| ss_cold | 1.08 us | 4.16 us | 5.26 us | 6.17 us | 11.39 us |
| ff_hot | 0.44 us | cycling | - | - | not settled (VREF 0.722 V at 38 us) |

Attempt 3, the latched start reworked, on top of the faster loop (previous entry "Fast loop to the wake budget's speed"):
- With the loop alone the wake was 7.3, 11.3 and 5.5 us. The loop recovered from the release in about 1.5 us, but at ss_cold the release came at 6.2 us: the loop's phase-lead capacitor (2 pF from A to VSSA) starved node A, which is charged only by P1's current less R2's share. A scan of the kick (W 45, 60), the pull-up (90k, 57k), the set delay (W 7, W 4) and the bias stacks (five or three L 19 devices) moved ss_cold by 0.4 us at most (10.9 to 11.6 us), and the start diode (W 2.5 to W 7) and pull-up switch (W 4 to W 40) by under 0.5 us.
- Without the phase-lead capacitor the fast margin at ss_cold fell to 40.2 degrees; with the divider MIMs at W 26 (1.4 pF) in place of W 32 it is 55.9 degrees (613 kHz), and the wake 6.0, 6.3 and 7.1 us. The loop's slowest case, ff with high R and C at 125 C, falls from 407 to 310 kHz (60.5 degrees, `make crossings`), further from the plan's 0.45 MHz. MIMs at W 22 gave 59.6 degrees at ss_cold but 55.9 at tt with 368 kHz; at W 24, 28, 36 and 40 the wake was slower at one corner or more (up to 18.4 us at ss_cold with W 40). Kept: W 26.
- Start diode W 12 in place of W 7 and the set-delay capacitor at W 4 (35 fF): 5.78, 6.39 and 4.65 us in the probed copies, 5.78, 6.40 and 4.44 us in the CI run of the final tree (kept). W 20 held the bank too low at ss_cold (7.9 to 8.2 us); without the delay capacitor 5.7, 6.3 and 4.5 us, not kept, since the set would then rest on the comparator alone, which fired on the kick before the taps settled in an earlier trial.

Phase table of the kept circuit (previous landing in brackets):

| phase | tt | ss_cold | ff_hot |
|---|---|---|---|
| VG after the kick, 0.1 us (working) | 0.81 V (0.61) [0.75] | 0.64 V (0.31) [0.61] | 1.07 V (0.97) [0.94] |
| bank at half of I0 (VREF 0.3 V) | 0.78 us [1.03] | 1.54 us [2.14] | 0.34 us [0.22] |
| comparator trips | 1.32 us [1.13] | 1.91 us [2.93] | 1.10 us [0.96] |
| release | 1.74 us [1.62] | 2.65 us [3.90] | 1.38 us [1.34] |
| VREF at release; lowest and highest after | 0.800; 0.591, 0.889 V | 0.379; 0.355, 0.824 V | 1.091; 0.593, 1.128 V |
| taps at release (working) | 0.526 V (0.264) | 0.542 V (0.314) | 0.383 V (0.186) |
| S at release (working) | 1.531 V (1.237) | 1.582 V (1.424) | 1.221 V (0.967) |
| node A within 1 % | 2.60 us [3.36] | 3.92 us [5.18] | 2.18 us [3.05] |
| taps within 5 mV | 4.11 us [4.45] | 4.84 us [6.79] | 3.39 us [3.75] |
| VREF within 0.2 % | 5.78 us [7.24] | 6.38 us [10.89] | 4.65 us [6.25] |

The bound, phase by phase at ss_cold, the slowest corner:
- Bias and comparison: the comparator trips at 1.9 us, on stacks of five L 19 devices (about 110 nA). Two-device stacks wake in about 0.2 us but carry about 2.5 times the current, which low-power mode (7.70 of 8 uA at tt) cannot spare; three devices gained under 0.1 us.
- Node A from below: A is charged by P1 less R2's share, so with the bank held at f I0 it needs at least R2 C_A ln(1/(1 - e/f)), where e is the dead-zone edge as a share of I0 (0.656 at -40 C). An AC probe at the loop bench's operating point (current into each node, 2 to 20 MHz, loop closed) gives C_A of 0.8 to 1.8 pF now and 3.2 to 4.7 pF with the phase-lead capacitor. With R2 near 1.2 MOhm at high R and f = 0.9 that is about 2.0 us now and 6 us with the lead capacitor; the probed run reaches A within 1 % at 3.9 us.
- Taps: each sits on about 270 kOhm with the MIM (1.4 pF) and the pair's gate (about 1.2 to 2.6 pF from the same AC probe at TA). When A jumps, the taps follow it through the MIM at about 0.7 of A instead of 0.4, because the pair's source follows its gate and the gate capacitance is bootstrapped; S then rises with them and the fast tail loses its headroom (S at 1.58 V against 1.62 V of supply at the release). They come within 5 mV at 4.8 us, 2.2 us after the release, a time constant near 1 us.
- Loop: 613 kHz at 55.9 degrees at ss_cold (loop bench); from the release step (VREF 0.38 V, 37 % low) to 0.2 % that is about 1.5 us once the taps are back.
- Sum: 1.9 us to the trip, 0.7 us set delay, 2.2 us of tap recovery and the loop's last 1.5 us overlapping it give the 6.4 us measured. From below, node A alone needs about 2 us and the loop's 10 % to 0.2 % another 1.7 us at the plan's 0.44 us envelope, so the row would need the start, the tap recovery and the comparison all inside 0.3 us. We have not found a start that holds the taps at their DC level through A's rise: MIMs to ground on the taps (attempt 1) slow A, and the compensation condition differs between a common-mode move (gate bootstrapped) and a differential one (gate loaded), so one MIM cannot serve both.
- The row stays pending at 6.4 us, worst at ss_cold.

Figures of met rows the changes above worsened (final tree against the previous landing, `signoff sim` at the three corners): low-power margin 60.5 to 54.8 degrees at tt and 55.2 to 51.7 at ff_hot (the smaller divider MIMs); settle_lp 18.6 to 27.2 us at ff_hot and 24.2 to 24.9 at tt; startup in low-power mode 22.2 to 29.0 us at ss_cold; supply-dip recovery in fast mode 4.4 to 10.3 us at ff_hot; modestep_recover in low-power mode 20.0 to 28.0 us at ff_hot; mode_rise_settle 4.29 to 4.73 us at tt (ss_cold 5.10 to 3.91); fast-mode supply current 12.0 to 27.3 uA at tt (the faster loop); idd_lp 7.40 to 7.70 uA at tt (the floor). Each row still holds.

## Ramped first-stage change at a MODE switch (bias and op-amp, tt, modestep, scratch)
- Tried: the gates of the first stage's mode switches (the fast and low-power tail switches and the fast load-leg switches) driven through an RC of 1 us and of 3 us, the second-stage and MPD legs still switching at once. A scratch copy of the modestep deck at tt with an ideal resistor and capacitor on each gate, low-power start; the taps' impedances were not balanced.
- Failed: the glitch rose from 79.7 mV to 380 mV (1 us) and 428 mV (3 us), with VREF from 0.23 to 1.03 V: while the first stage ramps, the second stage and MPD already run at the new mode's density, so X leaves DA for the length of the ramp. Not kept; the row stays open.

## Curvature deck under HSPICE compatibility (model bench, every corner; CI time)
- Failed: the whole CI script took 1813 s on 8 cores, over its 30 minutes, with the planted curvature fault alone at 17 min: each model run spent about 4 of its 6 minutes in the curvature deck (vref_bias with vref_curv, every node forced), whose operating points needed gmin stepping at almost every point under signoff's start-up file (`ngbehavior=hsa`), since the fast-tail reference chain floats in low-power mode.
- Fix: the curvature deck runs with the model bench's own start-up file, as the offset decks already did: 12 s against about 4 minutes at tt. Its currents agree within 15 pA and its last column within 12 uV (the CI run's deck rerun both ways at tt, low-power mode), and the model's gap moved by at most 10 uV (`signoff sim ... model --corner tt,ff_hot --at mode=0,1`: 0.458, 0.035, 0.608 and 0.021 mV against 0.459, 0.035, 0.599 and 0.031 in the CI run).

## Curvature tail and pair re-centred (bias and vref_curv, every corner, tempco)
- Failed: after the mismatch resizing the curvature tail carried 134 to 154 nA at tt, not the 125 nA of its comment, and the box drift was 9.55 / 9.28 ppm/C (low power / fast) at tt, 10.2 at worst. A trial with the tail at W 3.6, 900 kOhm and the pair at 1.4 : 1 (xmc1 W 28) gave 3.46 / 2.76 at tt, 3.72 / 3.29 at ss_cold, 4.65 / 3.07 at ff_hot (`signoff sim signoff/roan_vref.toml tempco --corner C --at mode=M`, cells of the previous landing).
- Tried: sensitivities from copies of the tempco decks (xpc W 3.9: 5.47 / 3.86, 5.67 / 3.57, 6.68 / 4.46; xmc1 W 34: 9.7 to 13.0 everywhere) and a linear fit over the six cases. xpc W 3.36 with xmc1 W 28.6 gave 2.84 / 3.41, 3.33 / 3.87, 3.83 / 3.38 (tempco bench), but low-power settling from EN at ff_hot rose from 18.6 to 22.0 us: xmc1's larger gate on the TC tap lets VREF undershoot to -1.34 mV after the overshoot, outside the 1.2 mV band (-0.88 mV before). Not kept. The same ratio with xmc2 narrower (W 14, xpc W 3.36) gave 3.05 / 4.11, 2.68 / 4.10, 3.77 / 4.38. Not kept.
- Fix: xpc W 3.5 over 900 kOhm, xmc2 W 14.3 (1.4 : 1 with xmc1 W 20): 3.00 / 3.65 at tt, 3.03 / 4.10 at ss_cold, 3.85 / 3.92 at ff_hot on the cells of the previous landing, and 2.93 / 3.69, 3.10 / 3.39, 4.28 / 3.95 with the faster loop, the floor and the smaller divider MIMs (`signoff sim ... tempco --corner tt,ss_cold,ff_hot --at mode=0,1`). The fit puts the best shared sizes near 3.9 to 4.0 ppm/C at the worst corner: in fast mode VREF falls 0.33 to 0.39 mV from 90 to 125 C, while in low-power mode the hot end is held up (the start-up's off switches leak into DA and X when hot), so the two modes pull the sizes apart.
- Worse than before, from the same change: xpc's headroom at ss_cold, 1.62 V, -40 C is 0.107 V (0.118 V before; vdsat 0.066 V); fast settling from EN at ff_hot 6.48 us (6.25 before, previous cells); fast margin at ff_hot 51.91 degrees (52.09 before, previous cells), since xmc2's smaller gate unloads the VRT tap; the MODE glitch at tt, low-power start, 98.70 mV (97.90 before, previous cells). In the low-power tempco runs at ff_hot neighbouring points scatter by 30 to 50 uV (VREF steps by tens of uV at random times in a 100 us transient at 110 C); the cause was not found.

## Decoder leakage (bias, ff_hot)
- Failed: the EN and MODE decoder PMOS (W 0.84 / L 0.15) leaked 144.8 nA each at ff, 125 C, 1.98 V while running, two at a time in either mode.
- Fix: L 0.5, 0.40 pA. EN to ENH at ss_cold, -40 C, 1.62 V is 3.0 ns (2.3 ns at L 0.15). On the cells of the previous landing: supply current at ff_hot 8.43 to 8.13 uA (low power) and 13.32 to 13.01 uA (fast); power-down current 1.07 to 0.59 nA at tt and 12.5 to 6.3 nA at ff_hot.

## P3 ratio over temperature (bias, every corner)
- Not mended: P3 sits 0.18 V above P1 in source-drain voltage at -40 C and 0.13 V below at 125 C, and the ratio moves +0.05 to -0.04 % (0.38 to 0.54 mV of VREF over the corners). It is linear in temperature to 10 uV, so it lies in the slope that R2 is set for; removing it would need R2 set again in the drawn core, and a cascode would take a bias branch (low-power current, 7.70 of 8 uA at tt) and add a pole at A and B.

## Held MODE change (bias, tt, ss_cold, ff_hot, modestep and scratch probes)
The output branch is now held through a MODE change: P3's gates G3 (with the curvature tail's gate, moved from VG to G3) and the curvature pair's gate TCH are cut off for a window from each MODE edge, while the legs switch on a MODE delayed by 0.17 to 0.44 us. Each step below was a `signoff sim` run of the modestep bench, or a scratch copy of it with inner nodes saved, at the corners named.
- Failed: the first cut put the window's bank copy (the current that charges CW) on G3. When CW is reset from VDDA to 0 the copy leaves triode, and its gate-drain capacitance (half its gate, 4 um2) took G3 down 14 mV: VREF rose 45 mV at tt. Fix: the copy's gate on VG, which the loop drives, and the copy at minimum size (W 0.42 / L 0.5), so the reset kicks VG by under 0.1 mV.
- Failed: an NMOS of L 20 in the delay inverter stopped the operating point at ss_cold (singular matrix), as in the start-up. Fix: L 19.
- Failed: with a switch and a half-size dummy on each side of G3 (to VG in fast mode, to the filter in low power), G3 fell 1 mV in 25 us at ff_hot (VREF +3 mV): six NMOS junctions leak about 8 pA each at 125 C against the power-down clamp's 11 pA the other way, and P3, in weak inversion, gives G3 only about 0.9 pF. Fix: one hold switch between G3 and a node M that the mode switches drive, its dummy sharing the switch's drain, and the clamp widened to W 1.2 so its junction takes most of theirs. G3 now falls 0.065 mV over the 23.8 us window at ff_hot, and VREF rises 0.35 mV from 2 us after the edge to the end of it (scratch probe, MODE falling into low power).
- Failed: TCH held on a 1 pF MIM with a dummy: the charge left on TCH at the end of the window went into TC, a tap of the core's CTAT leg, at once; node A and the loop took about 2 us to recover, and VREF left the 0.2 % band after MODE rose at ff_hot (8.8 us against 4 us). Without the MIM and the dummy the same happened (8.7 us). Fix: the TC switch at minimum size with no dummy, opened at once and closed in about 0.5 us through a slow inverter (PMOS L 19 on a 0.13 pF gate capacitor), so the loop follows the charge as it comes. A 0.5 pF MIM on TCH on top of that cut TCH's drift but slowed the EN re-rise in fast mode from 4.9 to 6.7 us at tt (the MIM hangs on the TC tap); not kept.
- Failed: a smaller G3 switch (L 0.3, dummy L 0.15) gave 1.1 / 1.4 mV at ff_hot against 0.8 / 0.9 mV and 8.6 us after MODE rose; slowing the G3 switch as well as the TC switch gave 2.2 mV and 7.7 us. Not kept.
- Failed: at ss_cold VREF sat 1.1 mV high through the window after MODE fell: CW's reset kicked VG, which G3 still followed until the hold closed. Fix: the minimum bank copy above; 0.47 mV now.
- Tried: the filter bypassed until the hold is armed (G3 on VG while waking in low power), to win back the low-power start. Settling from EN in low power rose from 24.2 to 27.5 us at tt and 28.8 to 31.4 us at ss_cold. Not kept.

Figures of met rows that the held change worsened, from the CI run of c61a010 against the datasheet of the previous tree (same rows, same corners): start-up from a supply ramp in low-power mode 18.89 to 24.73 us at tt (the curvature tail now follows VG through the P3 filter, 2.5 us; with its gate back on VG it was 18.7 us on a copy), 21.73 to 21.96 at ff_hot; settling after 1 us of EN low in low-power mode 20.17 to 21.93 us at tt and 19.76 to 25.11 us at ss_cold (the same cause), in fast mode 4.66 to 4.83 at tt; settle_lp 28.52 to 28.89 us at ss_cold; supply-dip recovery 19.8 to 20.4 us at tt, 20.8 to 21.3 at ss_cold, 19.4 to 20.1 at ff_hot; dead-zone recovery in low-power mode 18.0 to 18.6 us at tt and 13.2 to 16.4 at ss_cold; psrr_10k 40.43 to 39.99 dB at tt, 35.78 to 35.00 at ss_cold and 40.47 to 39.89 at ff_hot; power-down current 0.62 to 0.67 nA at tt and 0.14 to 0.18 nA at ss_cold (more junctions); the model's fit in fast mode at ss_cold 0.057 to 0.071 mV; mismatch sigma/mean over the 30 seeds 1.614 to 1.861 %, and the lowest start sample 0.5732 to 0.5667 V: with more devices in the bias cell each seed draws other values (the old record's lowest sample, seed 45 at 0.5701 V, is now 0.5943 V, and seed 29 is the lowest at 0.5692 V), while the spread itself is unchanged: 300 samples at tt, 27 C, low-power mode (`signoff sim signoff/roan_vref.toml mismatch --corner tt --samples 300 --at temp=27 --at mode=0 -j 8`, this tree) give 1.680 % from 0.5692 to 0.6283 V, against the record's 1.696 % from 0.5701 to 0.6275 V; box drift 2.93 to 3.03 ppm/C (low power) and 3.69 to 4.11 (fast) at tt, 3.39 to 3.85 (fast) at ss_cold, 3.95 to 4.32 (fast) at ff_hot. In fast mode VREF at 125 C settles 40 to 45 uV lower at tt in both the tempco bench and the model bench's transistor run; the cause was not found: the tail's gate back on VG, the TC switch held closed, the window's copy off, the clamp at its old size, the hold switch held closed and the mode switches held, on copies, singly and all at once, each left it (a settled run at tt, 125 C, fast mode), and the pulls below alone do not move it. The model's own drift rose by 0.1 to 0.4 ppm/C at every corner (3.78 to 4.12 in low power at tt), where the fitted op-amp offset at the hot end moved by up to 7 uV. The pending settle_fast went from 5.78 to 5.89 us at tt, 6.40 to 6.53 at ss_cold and 4.44 to 4.68 at ff_hot (the tail's gate on G3 through two switches, and the pulls below). Each met row still holds. At the twelve crossings (`make crossings` on this tree against the previous table) the same cause shows: low-power settling from EN 1 to 3 us slower (32.2 us at fs, 125 C, 1.62 V, against 30.8), start-up in low-power mode up to 3.6 us slower (29.0 us at ss, 125 C, 1.62 V), supply-dip recovery and the EN re-rise in low-power mode 1 to 4 us slower, psrr_10k 0.5 to 1.1 dB lower (34.0 dB at sf, -40 C, 1.62 V, against 35.1), and the pending settle_fast up to 0.7 us slower (5.98 us at fs, -40 C, 1.98 V, against 5.28).

## Floating nodes in low-power mode (bias, tt, scratch and model decks)
- Failed: in low-power mode, once the start-up had let go, the fast-tail reference chain (SFRS 1.27 V, NFR 0.21 V) and the P3-filter replica leg (GR 1.33 V) had no current and no defined level, and the model bench's curvature deck needed gmin stepping at almost every point under signoff's start-up file.
- Fix: pulls of minimum size, each on a leg that is already off, so no current flows: SFRS and NFR to ground, GR and NGR to VDDA, and the fast tail's drain TF to VDDA (it floated to 1.97 V once the chain was held), all released in fast mode and while the start-up runs. GT stays on its diode, near 1.2 V: held at VDDA, the fast tail woke 0.3 us later (MODE glitch at tt 80 to 156 mV before the hold, fast settling from EN 5.78 to 6.13 us).
- Not mended: under signoff's start-up file (`ngbehavior=hsa`) the curvature deck now needs no gmin stepping but still takes 191 to 222 s at tt against 23 s with the model bench's own file, since HSPICE compatibility multiplies Newton's iterations about tenfold; the deck keeps the bench's own file for CI time, with its currents within 15 pA of the other. The offset decks still need it in fast mode, where 240 gmin steppings took 41 s against 1.8 s.
- Worse: the MODE glitch before the hold rose from 79.7 to 84.8 mV at tt and settle_fast from 5.78 to 5.84 us (tt), and the low-power box drift at tt from 2.92 to 3.09 ppm/C.

## MODE bursts closer than the hold window (bias, tt, ss_cold, ff_hot, modeburst)
- Failed: from a settled low-power wake, 1 ms of MODE bursts (4 us fast, 4 us low-power, from 60 us) moved VREF by 18.05 mV at ff_hot, 2.28 mV at tt and 2.15 mV at ss_cold against the project's 1 mV (row modeburst_move, `signoff sim signoff/roan_vref.toml modeburst --corner C` on the tree of ed5cc1c). At ff_hot VREF rose about 18 mV per ms and was still rising at the end of the train (0.6193 V, outside the project's 0.588 to 0.612 V window).
- Cause: every MODE edge emptied CW and restarted the window, so edges closer than 6.5 to 6.9 us into fast mode or 21 to 24 us into low power kept G3 and TCH held for as long as the bursts lasted. At 125 C junction leakage pulls the held G3 down, so P3's current and VREF rise. No MODE bench ran a train of bursts, and at 125 C the leakage needs about 55 us to move VREF by 1 mV.
- Fix: a MODE fall delay ahead of the decode. The legs leave fast mode only once MODE has stayed low for 10.0, 11.0 and 11.0 us (ss_cold, tt, ff_hot, probed on the final cells; a bank copy of 0.24 to 0.31 uA charging a PMOS gate capacitor of 600 um2, 4.3 pF on the ramp at tt, as the window's own), while a rise switches them at once, as before. The window still restarts at every switch of the legs, but a fall now comes at least one fall delay after the rise before it, so every fast window (6.5 to 6.9 us) ends with 3.5 us or more to spare, and a hold lasts at most one low-power window and one fast window before the loop takes G3 and TCH back. Through the bursts the legs stay in fast mode after the first rise, so VREF moves only at the first window's end and at the entry into low power after the last burst: 0.69, 0.45 and 0.86 mV at tt, ss_cold and ff_hot in the CI run of 085b02c. A scratch copy of the bench at ff_hot (cells of 75026e4) with 4 us of fast mode every 38 us, so that each rise comes near the end of a low-power window, held 29.8 us at a time with 8.2 us between holds, and VREF moved by at most 0.88 mV over 1 ms. The modeoff bench now drops MODE 11 us earlier in its fast-mode case, so that EN still falls 5 us into the hold; its row modeoff_in_hold reads HOLD as EN falls, so that a later change of the fall delay cannot move the bench out of the hold unseen. Probes of the final cells at the three corners (modestep and modeburst decks) show the delay's bank copy at 0.24 to 0.31 uA in fast mode and about 0.1 nA in low power, CFD emptied within 7 ns of a MODE rise, and, through the bursts, CFD at no more than 0.28 V against a threshold of 0.63 to 0.77 V, with MLR low and one hold of 6.5 to 6.9 us.
- Failed on the way: the fall delay's capacitor at L 24 has no model bin (the kit's PMOS stops at L 20); L 19, as the delay inverter. The first cut held the delay capacitor full while the start-up ran whatever MODE was, so in fast mode it would have been emptied at the start-up's release, kicking VG through the bank copy's gate during the wake as CW's reset does; changed, before the wake was run, to a pull-up that acts only with MODE low, and a reset by MODE alone. A first cut with one inverter between the ramp and the NOR gave that input a 1 us edge; the ramp is squared by three inverters, as the window's by two. The pull-up that fills CFD while the start-up runs was first of the decode's sizes (W 0.84), and lifted CFD by only 0.36 V in 0.3 us: with MODE falling 1.5 us after EN in fast mode at tt the start-up let go first, the bank copy finished the ramp, and the legs switched 5 us later, before the hold was armed (modewake_settle2 26.82 us against 21.12 us before the fall delay, CI run of 75026e4); at W 8 it reads 21.26 us. A MODE fall just before the let-go can still leave CFD part full, so that the legs switch up to one fall delay later, before the hold is armed. Scratch copies of the modewake deck in fast mode, with MODE falling 0.3 us to 20 ns before and 20 ns after the let-go, show that window to be about 15 ns wide: at tt a fall 10 ns before it switched the legs 5.1 us after the let-go, unheld, and VREF settled 26.8 us after EN against 20.3 us for a fall well inside the start (ss_cold: 25.9 against 24.8 us); falls 5 ns before it or later took the delay and a held switch (5.9 us at tt, 6.5 us at ss_cold). Every case is inside the 40 us of the wake rows.
- Failed: CFD had no level of its own while the bank was off with EN high. The model bench's offset deck, whose DC sweep drives VG to VDDA, flipped the legs to fast mode part way through a sweep at tt in low-power mode and stopped with no zero crossing (CI run of 8a70447); in the CI run of 75026e4 the same float had moved the fitted low-power offset at ss_cold (model fit 0.430 to 0.453 mV, model drift 4.897 to 4.969 ppm/C). Fix: a weak PMOS keeper on FDA holds CFD full once it is past the threshold, so the fall delay no longer rests on the bank copy in low-power mode.
- Integration error: a hold that starts at a MODE fall now starts on a ramp inside the circuit, which gives ngspice no source breakpoint, and the trapezoidal rule rings at the hold switch as it opens. At ff_hot the burst row reads 0.86 mV under signoff's settings, 0.74 mV with reltol 1e-4 and a 5 ns step, and a probe of modestep (low-power base, ff_hot) reads 0.86 mV with the trapezoidal rule and 0.70 mV with the gear method, against 0.68 mV with both on the cells before the fall delay (scratch copies of the signoff decks, cells of 75026e4). The signoff figures are therefore up to about 0.2 mV pessimistic at the hold's edges.

Figures of met rows that the fall delay worsened, from the CI run of 085b02c against the datasheet of the previous tree (CI run of c61a010, same rows and corners):
- Supply current in fast mode 27.24 to 27.50 uA at tt: the fall delay's bank copy runs into its reset while MODE is high. Power-down current 0.670 to 0.682 nA at tt, 0.178 to 0.187 nA at ss_cold and 6.443 to 6.463 nA at ff_hot (the new devices' junctions).
- VREF step at a MODE switch 0.679 to 0.861 mV at ff_hot in the low-power base and 0.703 to 0.726 mV at tt in the fast base, and the lowest VREF through the switches 0.6005 to 0.6003 V at ff_hot and 0.6010 to 0.6009 V at tt. Through the MODE pulses 0.803 to 0.965 mV at ff_hot in the fast base, 0.685 to 0.889 mV at ff_hot in the low-power base and 0.684 to 0.758 mV at tt in the fast base, the lowest VREF 0.6004 to 0.6003 V at ff_hot and the highest 0.6017 to 0.6019 V there. These are the entries into low power, which now start on the fall delay's ramp, and the integration error above is most of the change. The worst over the corners rose from 0.920 to 0.965 mV for the pulses and fell from 0.906 to 0.861 mV for a single switch.
- Box drift in low-power mode 3.029 to 3.074 ppm/C at tt and 3.94 to 3.98 ppm/C at ff_hot. The low-power sweep's points scatter by up to 40 uV between neighbouring temperatures on both trees (one settled transient a point); a run of the tt deck on the previous cells against the CI run of 75026e4 moved 5 of its 34 points by 6 to 36 uV, while the other points agreed within 0.2 uV. The cause of the scatter was not looked for further.
- Smaller changes: settling from EN in low power at tt 24.16 to 24.17 us, start-up in fast mode at ss_cold 7.581 to 7.582 us, EN re-rise after 1 us low 21.93 to 21.94 us (tt, low power), 4.826 to 4.828 us (tt, fast) and 27.33 to 27.34 us (ff_hot, low power), modewake in the low-power base by 3 to 15 ns, and in the fast base 21.12 to 21.26 us (tt, MODE at 1.5 us), 26.81 to 26.90 and 23.61 to 23.64 us (ss_cold, 0.5 and 3 us); phase margin in low power 55.54 to 55.53 degrees at tt and 58.76 to 58.75 at ss_cold; the smallest supply rejection in fast mode at tt 16.62 to 16.61 dB. The lowest mismatch start sample went from 0.5667 to 0.5660 V: with more devices each seed draws other values (sigma/mean 1.861 to 1.401 %).
- Estimated area of vref_bias 43093 to 51549 um2 and of the macro 0.141 to 0.150 mm2 (the datasheet's estimate): the fall delay's 800 kOhm resistor, 3537 um2 with its spacing, and its gate capacitor. The resistor degenerates the bank copy so that the delay holds over the corners, as the window's does.
- CI time 29 min 52 s to 33 min 58 s for the whole script (spec 1019 to 1195 s, faults 748 to 815 s). The three 1 ms runs of the burst bench take about 200 s each; in the first CI run they started last and the spec took 1333 s, so its rows now come first among the project's. The faults, which run no new bench, took 9 % longer than at the previous landing, so part of the rise is the machine.
