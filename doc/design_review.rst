Design review
=============

The plan was reviewed before any circuit was drawn, and a second review of the plan followed. The faults later found in the first circuit, and the review of the start-up and mode-switch revision, are in the third table. Each row below is a fault that the reviewers showed with a failing case, the fix in the design, and what in this tree covers it. Figures quoted are from the runs named in the README's results table unless a row names its own run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Low-power PSRR at 10 kHz with VG driven by a ground-referred Miller stage: 8 to 27 dB against 30.
     - high
     - The second stage sinks the diode MPD on VG, and P1 to P3 mirror MPD, so VG is referred to VDDA.
     - psrr_10k at every corner (psrr bench).
   * - 2
     - Op-amp tail in triode at ss, -40 C, 1.62 V with the taps at 0.6.
     - high
     - Taps at alpha = 0.4, the pair's well on its source, 0.1 V of tail degeneration, MODE switching parallel legs only.
     - loop and enable at ss_cold in both modes; the loop bench prints the tail's source-drain voltage, held by the project's row tail_headroom.
   * - 3
     - Fast-mode phase margin at ss_cold with one Cc for both modes.
     - high
     - Compensated R2 taps (MIM across each upper segment) and 0.69 um strips. The MODE-switched Cc leg of the plan was built and dropped: with one Cc the fast crossover is near 330 kHz, not 1.2 MHz, and the phase margin was higher without the leg (Design failures, "Fast Miller leg dropped").
     - phase_margin and settle_fast at every corner.
   * - 4
     - Mismatch of a 100 um2 pair gives about 1.7 % RSS, so about one seed in ten reads over 2 %.
     - medium
     - Pair of 400 um2 each (W 200, L 2), P bank degenerated, NMOS load of 40 um2 in moderate inversion.
     - vref_sigma, 30 fixed seeds.
   * - 5
     - Start-up released on I0 leaves half of all parts half on, and no row sees it.
     - high
     - Release when node A rises above a replica VBE at about an eighth of the current density of Q1. Every bench prints vref_v, and the project holds it to a window.
     - startup at every corner; the project's vref_v rows; mismatch samples from the zero-current state held to the window.
   * - 6
     - Planted faults that reach no bench or move no model figure.
     - high
     - Circuit faults: start-up pull-down removed, curvature tail ten times too wide. Layout fault: one Q2 unit unconnected.
     - The start-up fault is planted (tests/faults/startup_removed.patch) and fails the supply bench's VREF window at tt and ss_cold. The curvature fault waits for the model, and the layout fault for the drawn core; both are listed as open.
   * - 7
     - MODE and EN edges disturb X and I0; a quick re-enable starts from a state no bench used.
     - medium
     - MODE switches the tail with the load legs, and the MPD leg with the second-stage leg, each at its drain. X, DA, VREF and VG are clamped in power-down.
     - modestep bench with the project's rows modestep_glitch (still open at 89 to 152 mV against 6 mV) and modestep_recover.
   * - 8
     - R1 = 130 kOhm gives VREF near 0.576 V and a large slope.
     - low
     - R1 = 115 kOhm. R2 and R4 were then set by simulation (1.12 MOhm, 187.5 kOhm).
     - vref_typ, tempco.
   * - 9
     - The first-order bow of this kit's pnp alone is about 22 ppm/C, and the planned curvature current was too small.
     - low
     - Curvature tail of 125 nA, the pair's gates on an R2 tap at 0.6 and an R4 tap at 0.46.
     - tc_typ, tc_corners, tc_stretch.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Low-power mode, ripple on VDDA: VG follows VDDA and X does not, so the whole ripple drives Cc and the first stage must supply it. The psrr bench without the companion capacitor gives 7.2 to 9.2 dB at 10 kHz over the three corners.
     - high
     - A capacitor equal to Cc from VDDA to the mirror diode DA, so the mirror cancels the ripple current at X. With it the row reads 32.9 to 34.2 dB.
     - psrr_10k at every corner, and the planted fault that removes the companion (tests/faults/companion_removed.patch), which that row catches.
   * - 11
     - ss, -40 C, 1.62 V: 0.3 V of degeneration at 1 uA leaves the tail in triode and VG near 0.2 V.
     - high
     - Degeneration of 0.1 V (100 kOhm a unit at 1 uA) throughout the bank, tails and MPD legs, with bank units of 32 um2.
     - the loop bench's tail_vsd_v under the project's row tail_headroom, at every corner.
   * - 12
     - From a long power-down nothing conducts, so the replica and node A both sit at 0 V and the comparator decides on its offset.
     - high
     - The replica and the comparator tail are fed from supply-derived PMOS stacks that run whenever EN is high, and the comparator's replica side is twice as wide, so it starts the reference at A = replica. An NMOS pair keeps the comparison working with A near 0.85 V at -40 C. The start-up lifts X, with X tied to DA, and never touches A, B or VREF.
     - startup at every corner; mismatch samples start from the zero-current state and are held to the vref_v window.

Faults in the first circuit
---------------------------

These were found by simulating the first circuit at the corners and crossings named, with 1 pF on VREF and EN through 1 kOhm. Rows 13 to 19 are the faults, rows 20 to 25 the findings of the review of the revised start-up and mode-switch plan, which one reviewer with no part in it worked through on copies of the first cells before the revision was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - ff and fs, -40 C, 1.98 V, MODE 1 to 0 with EN high: node A dips 66 mV against 4 to 7 mV of comparator margin, the start-up fires again and VREF reaches 1.66 V for 11 to 20 us.
     - high
     - The start-up holds its released state in a latch: EN low presets it to start, the comparator sets it once node A is above the replica, and only EN low or a dead-core detector resets it. A MODE switch can no longer fire it; a probed modestep run at fs and ff, -40 C, 1.98 V kept the latch released through both switches.
     - supplydip bench, rows supplydip_vref and supplydip_recover at every corner (met). The row for VREF through MODE switches (modestep_low, modestep_high) stays open because of row 15.
   * - 14
     - Fast-mode settling from EN 6.8 to 7.5 us against 4 us: the X-to-DA tie opens before the pull-up stops, I0 overshoots to 2.9 times its value and VREF to 1.36 V.
     - high
     - Latch preset at EN, VG kick capacitor, bounded start drive with a start diode beside the load, and the tail boosted while starting. Still open: 7.3 us at tt, 10.9 us at ss_cold and 6.3 us at ff_hot, after six recorded attempts (Design failures, "Fast-mode settling from enable").
     - settle_fast (pending, with its best figure); settle_lp and startup at every corner (met).
   * - 15
     - A MODE switch moves VREF by 89 to 152 mV and takes about 10 us to recover: the load's fast legs draw at once while S and DA lag.
     - high
     - Not mended. A ramped fast tail with copied load sinks and ideal ramped gates in the reviewed order were tried (best 67 to 119 mV); the mode legs still switch at once. The keeper on the P3 filter's plate removed a 603 mV collapse at the first switch after a fast-mode start.
     - modestep_glitch, modestep_low, modestep_high and mode_rise_settle (pending, with their best figures); mode_fall_settle and modestep_recover (met).
   * - 16
     - Systematic offset X - DA of +11.7 mV in low-power mode and -5 to -10 mV in fast mode; VREF falls 2 mV from 80 to 125 C at fs, 1.62 V, and moves 1.4 to 4.7 mV with MODE.
     - medium
     - The second stage is five instances of the load device with a fifth of its degeneration, the fast legs at the load's density, and the tail resistors set so that X equals DA. X - DA is -1.9 to +1.9 mV over the corners in both modes.
     - the project's row opamp_offset (loop bench, within 4 mV, both modes, every corner), which the first circuit misses at +17 mV.
   * - 17
     - Mismatch sigma 2.33 % (30 seeds) against 2 %, led by the NMOS load, the pair, P2 and the R2 strips.
     - high
     - Pair W 240 / L 3.33, load W 2.8 / L 14 over 125 kOhm, P1 to P3 W 32 / L 4, fast load legs W 5.4 / L 6. The one-device table is kept in the note Mismatch (RSS 1.52 %).
     - vref_sigma, 30 fixed seeds (met); mismatch_start_samples, 30 samples at -40, 27 and 125 C in both modes from the zero-current state (met).
   * - 18
     - Supply ripple amplified above 50 kHz in low-power mode: -4.6 dB at 100 kHz and -6.2 dB at 158 kHz at tt.
     - medium
     - A 1.2 MOhm nulling resistor added in low-power mode and a 500 kOhm / 4 pF filter on the P3 gates in low-power mode, both bypassed by switches whose ends sit at one DC voltage in fast mode. Low-power rejection is now 11.1 dB or more at every frequency; fast mode reaches 5.8 dB at ss_cold.
     - the project's row psrr_min (10 Hz to 10 MHz, both modes, every corner; pending at 5.8 dB in fast mode at ss_cold) and psrr_10k (met).
   * - 19
     - `make doc` needs matplotlib, which neither the CI script nor the README named.
     - low
     - The CI script installs matplotlib and the README names it.
     - .ci/run
   * - 20
     - Review of the revision: fast tail and load legs with the low-power second stage are unstable at ff and fs, -40 C, 1.98 V (VREF 0.56 to 1.65 V, never recovering), a state the planned MODE order passes through.
     - high
     - Not entered by the kept circuit, whose legs still switch together. The ramped trial that switched the first stage alone fell to 45 to 53 degrees of fast-mode margin and was not kept.
     - phase_margin at every corner in both modes; fs and ff at -40 C, 1.98 V in the crossings table.
   * - 21
     - Review: the planned fast branch joined two current sources at DF, which the NMOS wins (DF at 0.06 to 0.18 V against VG at 0.3 to 1.0 V); the join kicks VREF 14 to 37 mV.
     - high
     - Not built: the branch at DF was tried only with ideal gates, where enabling it kicked X by 20 mV through the fast legs' gate charge.
     - modestep_glitch (pending).
   * - 22
     - Review: the comparator output was clamped to its release level in power-down, so a latch set by it is set before the comparator wakes, for 0.6 to 1.5 us after EN.
     - medium
     - SU is held at the start level in power-down, and the set is in series with a switch that the dead-core detector opens, so reset wins.
     - startup, enable and modestep_recover at every corner (met); twenty EN and MODE edge cases at ss_cold and ff_hot run once outside CI, all settling inside the window.
   * - 23
     - Review: the stack current against I0 spreads 5.4 to 17.8 over the corners and crossings, so the dead-core trip point runs from 0.17 to 0.55 I0.
     - medium
     - A bank copy at an eighth of I0 against a quarter of the stack, so the trip point lies near a fifth of I0 at tt and between about 0.11 and 0.35 of I0 over the stack's spread, below the deepest dip of a running reference.
     - supplydip and modestep at every corner, and the crossings table.
   * - 24
     - Review: during the supply dip the detector's sink is off (about 1 nA at 0.9 V); the first core recovered by itself with VREF peaks of 1.36 to 1.64 V.
     - low
     - Reset by the detector holds the latch in start until the bank runs again; the detector's slow inverter stretches a short reset so the weak latch flips.
     - supplydip bench, rows supplydip_vref and supplydip_recover at every corner.
   * - 25
     - Review: a series limiter in the fast tail leg eats headroom (0.132 V at ss_cold against the 0.1 V row).
     - low
     - Not entered: the kept circuit has no limiter in the tail; the fast tail's switch and the start boost switch are W 10 / L 0.5 in parallel. The tail keeps 0.114 V at ss_cold in fast mode.
     - tail_headroom at every corner.

Review of the revision after the drawn core
-------------------------------------------

One reviewer with no part in the design read the specification, the revised plan and the landed cells and notes, and worked the wake, start and mode rules by hand; nothing was simulated in the review. Rows 26 to 30 are its five findings in its own order. The figures in the last two columns come from `signoff sim` runs of the final tree at tt, ss_cold and ff_hot, and the crossing runs of the note Crossings, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The wake budget was checked at the wrong corner: a two-pole loop at 0.5 MHz and 55 degrees has an envelope time constant of 0.44 us, and the fast crossover falls as 1/(T C), so a loop pinned at ss_cold is slowest at ff with high R and C at 125 C.
     - high
     - The fast loop was rebuilt for speed (first stage at ratio five with a fast-tail reference diode, 4.4 uA of fast tail): 467, 613 and 380 kHz at 62.7, 55.9 and 56.4 degrees at tt, ss_cold and ff_hot. The 0.45 MHz asked at ff with high R and C, 125 C is not reached; holding 55 degrees at ss_cold bounds it (note Design failures, "Fast loop to the wake budget's speed").
     - phase_margin and settle_fast at every corner; the crossings table (loop and enable at ff with high R and C, 125 C). settle_fast stays pending at 6.4 us.
   * - 27
     - A bank held at 1.0 to 1.5 I0 and released from above sets VREF at the release to the held ratio times 0.6 V, and no hold source tracks I0 better than 1.7 : 1 over the corners.
     - high
     - Tried: a start that approaches I0 from below, driven by the floor with X tied to DA, in a behavioural and a transistor version. Neither woke faster than the latched start, because node A, charged only by P1's surplus over R2, and the taps then need 2 to 4 us before the loop can take over. The latched start is kept, with its held bank moved nearer I0 (start diode W 12); its release still comes from 0.38 to 1.09 V of VREF.
     - settle_fast at every corner (pending); the probed phase table and the bound in Design failures, "Fast-mode wake to the phase budget".
   * - 28
     - A restart does not cure the slide into the dead zone at fs, -40 C, 1.98 V: the loop fell to about 0.2 I0 after a release at 1.07 I0, and a restart re-enters the same release.
     - high
     - A continuous floor (a copy of the bank against a small copy of node A with its own pnp and resistors of R1's and R2's kinds) replaces the dead-core detector and only ever pushes the bank up, at 0.61 to 0.82 of I0 over -40 to 125 C.
     - The dead-zone bench (bank forced to about 0.2 I0 with EN high) with the project's rows deadzone_forced, deadzone_recover_lp, deadzone_recover_fast (pending) and deadzone_vref at every corner; enable at fs, -40 C, 1.98 V in the crossings table.
   * - 29
     - A restart trigger cannot tell a dead core from a MODE dip: VREF dips to 0.444 to 0.451 V at three crossings, about 0.74 I0 against an edge of 0.69 I0 at -40 C.
     - medium
     - No restart is left: the latch is preset by EN only, and the floor adds about 0.1 uA into X while the bank is under it, which limits a dip and cannot step anything.
     - modestep at every corner (modestep_recover and mode_fall_settle met; the glitch rows pending) and the crossings table.
   * - 30
     - Cutting the tails' degeneration breaks the tail-to-MPD ratio, moving X - DA outside its 4 mV row and the fast-mode drift by about 14 ppm/C.
     - medium
     - The fast tail copies its own reference diode at its own degeneration (0.05 V), the low-power tail leaves S in fast mode, and every tail keeps its diode's ratio. X - DA is -3.8 to 2.2 mV over the three corners in both modes; tail headroom 0.134 V at ss_cold in fast mode.
     - opamp_offset and tail_headroom at every corner, tc_typ and tc_corners; the crossings table.

Review of the revision for the release
--------------------------------------

One reviewer, given the specification, the whole plan with its revision for the release, a trial of the held MODE change and the landed cells and notes, hunted faults across the held MODE change, the trim and the budgets by reading and hand calculation; nothing was simulated in the review. Rows 31 and 32 are its findings on the held MODE change, numbered 15 and 19 in its own list; its findings on the mode difference of real parts and on the trim come with the work they concern. The figures are from the CI run named in the README's results table (tt, ss_cold and ff_hot).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - A hold that ends a fixed time after MODE against a delayed copy of MODE ends at a MODE edge when a low-power gap or a fast burst is shorter than the window (fast mode at tt, MODE low for 10 us between bursts), the instant the op-amp switches its legs, so P3 sees VG's swing again.
     - high
     - The window is a capacitor CW that every switch of the legs empties (two NMOS paths, each on while the decoded MODE and its delayed copy differ), charged by a degenerated bank copy and squared by two inverters: the hold ends a full window after the last edge, 6.5 to 6.9 us into fast mode and 21 to 24 us into low power over the corners. The mode legs switch on the delayed copy, 0.17 to 0.44 us after the hold has closed.
     - modepulse (MODE pulses of 0.3, 1, 3 and 15 us to the other mode and a 10 us gap between two pulses, in both base modes) with the project's rows modepulse_glitch, modepulse_low, modepulse_high, modepulse_vref and modepulse_settle_lp / _fast: 0.43 to 0.97 mV at the three corners; modestep 0.42 to 0.86 mV.
   * - 32
     - A MODE edge during the wake freezes G3 at the start's level for the whole window (VREF 1.09 V at ff_hot, fast mode, MODE falling 1.5 us after EN); EN falling inside a hold leaves G3 unclamped once a bank-copy delay stops, and P3 drives about 3 uA into the VREF pull-down.
     - medium
     - A latch arms the hold only at the end of the first window after the start-up lets go (the window is held empty while the start-up runs and in power-down, and every switch of the legs restarts it), so the wake settles with G3 on VG or the filter; EN low (through the start-up's state) disarms it at once, and a PMOS clamp pulls G3 to VDDA with VG, so P3 is off.
     - modewake (MODE switched 0.5, 1.5 and 3 us after EN rises, both ways) with modewake_settle1 to 3 (5.0 to 26.9 us against 40) and modewake_vref1 to 3; modeoff (EN falling 5 us into the hold, which modeoff_in_hold checks) with modeoff_ipd (3.3 to 9.5 nA at 27 C against 20 nA), modeoff_reenable and modeoff_vref; power-up with MODE high is the startup bench in fast mode.
   * - 33
     - Bursts 4 us apart keep restarting the window, so held G3 leaks and VREF rises 18 mV in 1 ms at ff_hot.
     - high
     - MODE falls act after 10 to 11 us, past the fast window.
     - modeburst_move, 0.45 to 0.86 mV
