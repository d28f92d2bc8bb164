Design review
=============

The plan was reviewed before any circuit was drawn, and a second review of the plan followed. Each row below is a fault that the reviewers showed with a failing case, the fix in the design, and what in this tree covers it. Figures quoted are from the runs named in the README's results table unless a row names its own run.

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
