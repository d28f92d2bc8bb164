# ROAN-VREF

ROAN-VREF is a 0.6 V curvature-compensated bandgap reference hard macro on SKY130 for a duty-cycled image-sensor SoC. It runs from one 1.62 to 1.98 V supply, and two pins select power-down, a low-power mode that holds the reference during integration, and a fast mode for readout.

| pin | direction | description |
|---|---|---|
| VDDA | supply | 1.62 to 1.98 V |
| VSSA | ground | substrate and pnp collectors |
| EN | input | 1 runs the reference, 0 is power-down (VG at VDDA, X and DA clamped, VREF pulled to VSSA) |
| MODE | input | 1 fast, 0 low-power once it has been low for 10 to 11 us; may change while EN is 1 |
| VREF | output | 0.6 V at about 190 kOhm of source impedance, for gates and a 1 pF load |

## Design

```
 VDDA ─┬──────────────┬────────────────┬──────────────────┬───────────────┐
   vref_bias       vref_startup      vref_opamp          vref_curv        │
   MPD on VG,      latched: lifts DA NMOS load, MN2      PMOS pair in     │
   P1 P2 P3 bank,  with X tied to it sinks MPD, Cc with  weak inversion,  │
   tails, clamps,  until node A is   its supply          tail from VG     │
   EN/MODE decode  above a replica   companion on DA          │ I_NL     │
      │ I0   I0   3 I0     X ▲           ▲ X DA  │ VG           ▼          │
      A    B      └────────┼───── VREF ──┼───────┼──────────────┴── 1 pF ─┘
   vref_core: Q1, 8 x Q2, 16 dummies, R1, R2A/R2B tapped at 0.4 (pair) and 0.6
   (curvature), MIM across the upper taps, R4 tapped at 0.46, input pair MPA/MPB
 VSSA ─────────────────────────────────────────────────────────────────────────
```

The op-amp forces node A (Q1) and node B (R1 over eight Q2 units) equal through the R2 taps TA and TB. Its second stage sinks the current of the diode MPD on VG, and P1, P2 and P3 mirror MPD, so VG is referred to VDDA. P3 drives three times the core current I0 = VT ln8/R1 + VBE1/R2 into R4, and the curvature pair adds I_NL into the same node:

VREF = R4 (3 I0 + I_NL)

I_NL grows as exp(-(0.6 VBE1 - 0.46 VREF)/(n VT)), so it lifts the hot end of the first-order bow. All resistors are res_high_po strips 0.69 um wide, so their temperature coefficient cancels in the ratios. Each cell's netlist in `cells/` gives the reason for every size beside the device. Design failures and their fixes are kept in the note Design failures, the mismatch budget in Mismatch, the reviews in Design review, the crossings table in Crossings and the longer runs that CI does not make (300 mismatch samples, VREF against supply at each corner; `make records`) in Records, all in `doc/`.

The start-up holds its state in a latch. EN low presets it to start, so it acts from the EN edge: a 4.1 pF capacitor shares its charge with VG, a 12 uA pull-up lifts DA with X tied to it, and a start diode beside the load bounds the bank (VREF at the release 0.38 V at ss_cold to 1.09 V at ff_hot). While it runs, the fast tail leg also feeds the pair, so the pair's source is at its working level when the start-up lets go. The comparator (node A against an eight-unit replica VBE) sets the latch once Q1 conducts, and from then on a MODE switch cannot fire it. Only EN low puts it back to start. Beside it a floor guards the dead zone, where R2 carries all of the core current and the op-amp sees no error: a copy of the bank at a quarter of I0 feeds a small copy of node A (one pnp behind a resistor of R1's kind, over a resistor of R2's kind), and while that copy lies under node A (bank under 0.79 to 0.82 of I0 at -40 C, 0.72 to 0.74 at 27 C, 0.61 to 0.62 at 125 C) a bounded current of about 0.1 uA flows into X, so the second stage pulls VG down as it would on an error. The floor only ever pushes the bank up, holds it from the zero-current state as well, and so brings the reference back after a supply dip with EN tied to VDDA or a slide into the dead zone.

MODE adds, by drain switches, a 4.4 uA fast tail that copies its own reference diode at its own 0.05 V of degeneration (the 0.4 uA low-power tail then leaves the pair's source, for headroom), three fast load legs a side with fifteen fast second-stage legs at the load's density, and a 10 uA fast MPD leg, so X stays within 4 mV of DA and VREF moves by under 0.3 mV with MODE once settled. The fast loop crosses over at 387 to 617 kHz with 56 to 63 degrees; the divider MIMs (1.4 pF) across the upper tap segments set the fast margin at ss_cold, and nothing else loads node A. In low-power mode a 1.32 MOhm nulling resistor and a filter on the P3 gates keep supply ripple from being amplified above the 46 to 50 kHz crossover; in fast mode the filter capacitor leaves the P3 gates, and a replica leg holds its lower plate near VG, so nothing slow hangs on VG. A MODE rise switches the legs at once. A MODE fall switches them only once MODE has stayed low for 10 to 11 us (a bank copy charging a gate capacitor), so a low-power gap shorter than that is spent in fast mode. The legs switch 0.17 to 0.44 us after this decoded MODE, and the output branch is held through the change: P3's gates (with the curvature tail's gate) and the curvature pair's gate are cut off from VG, the filter and the TC tap for a window from each switch, 6.5 to 6.9 us into fast mode and 21 to 24 us into low power, while VG settles in the new mode. A switch inside a window restarts it, so a hold never ends as the legs switch. Because a fall comes at least 10 us after the rise before it, every fast window ends 3.5 us or more before the legs can switch again, and a hold lasts at most one low-power window and one fast window before the loop takes P3's gates and the curvature pair's gate back, however close the MODE bursts come. The hold is armed only at the end of the first window after the start-up lets go, and EN low disarms it and pulls P3's gates to VDDA. VREF moves by 0.42 to 0.86 mV through a MODE change at the three corners, and by 0.45 to 0.86 mV through 1 ms of MODE bursts 4 us fast and 4 us low-power (row modeburst_move, 1 mV); what it steps to when a window ends is the difference between the modes' settled values, under 0.3 mV on nominal devices.

The core is drawn by `layout/vref_core.py` (klayout.db), which reads every size from `cells/vref_core.spice`: a 5 by 5 array of the kit's pnp with Q1 at the centre, the eight Q2 units around it and sixteen dummies on the ring; the input pair as 48 fingers in ABBA order with two dummy fingers at each end in its own well; R1, R2A, R2B and R4 as 148 interleaved strips with a dummy strip at each end; the two divider MIMs. Each resistor is drawn as strips in series, and the schematic lists the same strips (written by `cells/core_strips.py`), because every strip carries its own head resistance. `make layout` writes `build/gds/vref_core.gds`; no GDS is committed. The layout passes the kit's KLayout deck and Magic's DRC with no error and matches its schematic in netgen, and every bench simulates its extracted netlist (Magic, capacitance), while the other four blocks stay schematic with estimated wire loads.

A Python model (`model/roan_vref_model.py`) gives VREF against temperature, supply, corner and mode from the same equations: I0 from VBE1, delta VBE, R1 and R2 with the op-amp's offset moving node A through the pnps' own law, I_NL from the curvature pair's subthreshold law with its own n, offset and tail, and VREF = R4 (k3 I0 + I_NL). Its parameters come from block simulations at each corner, made by the command bench `model` (`model/bench.py`) through signoff's kit header and netlists: vref_core alone for VBE1, delta VBE and the resistors, vref_bias with vref_curv for the mirror and tail ratios and the curvature law, and the op-amp with node A forced for its offset in each mode at three supplies. The same bench simulates the whole reference from EN at twelve temperatures and prints the largest gap (row model_fit), and runs the noise bench (`benches/noise.sp`), whose `.noise` run at the settled operating point gives the output noise estimate. The datasheet, `doc/datasheet.md`, gathers every figure with its limit, margin, source and run.

![VREF over temperature](doc/vref_temperature.png) ![enable at tt](doc/enable_tt.png)

![vref_core layout](doc/vref_core_layout.png)

## Results

All figures are untrimmed, from the run `signoff run signoff/roan_vref.toml` that `.ci/run` made in a fresh clone of this tree at commit 085b02c, the tree before the documents were written from it (33 min 58 s of wall time on 8 cores for the whole CI script, 13 min 35 s of it for the planted faults). Every bench simulates the extracted vref_core with the other four blocks as schematics with estimated wire loads; the source column says so. The corners are tt (1.8 V, 27 C), ss_cold (ss, high R and C, 1.62 V, -40 C) and ff_hot (ff, low R and C, 1.98 V, 125 C). The table, the datasheet's tables and the plots are made by `make doc` (`doc/results.py`, `doc/datasheet.py` and `doc/plots.py`) from that run's spec folder. The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every figure at each corner with its margin, the model's parameters, the noise estimate and the area.

<!-- results: made by doc/results.py -->
| figure | limit | tt low-power | tt fast | worst over corners | source | status |
|---|---|---|---|---|---|---|
| settled VREF | >= 0.594 and <= 0.606 V | 0.6015 | 0.6016 | 0.6016 | extracted core | met |
| box-method TC | <= 20 ppm/C | 3.074 | 4.107 | 4.107 | extracted core | met |
| box-method TC, every corner | <= 40 ppm/C | 3.074 | 4.107 | 4.316 | extracted core | met |
| box-method TC, stretch | <= 12 ppm/C | 3.074 | 4.107 | 4.107 | extracted core | stretch, met |
| mismatch sigma/mean, 30 seeds | <= 0.02 sigma/mean | - | - | 0.01401 | extracted core | met |
| settling from EN, fast | <= 4 us | - | 5.894 | 6.527 | extracted core | open |
| settling from EN, low-power | <= 40 us | 24.17 | - | 28.87 | extracted core | met |
| start-up from a supply ramp | <= 40 us | 24.73 | 5.278 | 28.51 | extracted core | met |
| loop phase margin | >= 50 deg | 55.53 | 63.23 | 52.65 | extracted core | met |
| supply rejection at 10 kHz | >= 30 dB | 39.99 | - | 35 | extracted core | met |
| supply rejection, 10 Hz to 10 MHz | >= 6 dB | 16.52 | 16.61 | 14.26 | extracted core | met |
| supply current, low-power | <= 8 uA | 7.689 | - | 7.689 | extracted core | met |
| supply current, fast | <= 40 uA | - | 27.5 | 27.5 | extracted core | met |
| power-down current, stretch | <= 20 nA | 0.6817 | - | 6.463 | extracted core | stretch, met |
| VREF step at a MODE switch | <= 6 mV | 0.6913 | 0.7259 | 0.8605 | extracted core | met |
| lowest VREF through MODE switches | >= 0.588 V | 0.6009 | 0.6009 | 0.6003 | extracted core | met |
| highest VREF through MODE switches | <= 0.612 V | 0.6022 | 0.6022 | 0.6029 | extracted core | met |
| settling after MODE rises | <= 4 us | 0 | 0 | 0 | extracted core | met |
| settling after MODE falls | <= 40 us | 0 | 0 | 0 | extracted core | met |
| settling after 1 us of EN low | <= 40 us | 21.94 | 4.828 | 27.34 | extracted core | met |
| VREF step through MODE pulses of 0.3 to 15 us | <= 6 mV | 0.7031 | 0.7577 | 0.965 | extracted core | met |
| settling from EN, MODE switched 0.5 us after it | <= 40 us | 5.964 | 22.59 | 26.9 | extracted core | met |
| power-down current after EN falls inside a hold | <= 20 nA | 3.969 | 3.651 | 9.544 | extracted core | met |
| largest VREF move through 1 ms of MODE bursts | <= 1 mV | 0.6922 | - | 0.8618 | extracted core | met |
| settling after a dip of VDDA to 0.9 V | <= 40 us | 20.44 | 4.745 | 21.32 | extracted core | met |
| recovery from the dead zone, fast | <= 4 us | - | 4.749 | 6.231 | extracted core | open |
| recovery from the dead zone, low-power | <= 40 us | 18.55 | - | 23.99 | extracted core | met |
| mismatch samples from zero current, -40 to 125 C | >= 0.54 and <= 0.66 V | - | - | 0.566 | extracted core | met |
| op-amp systematic offset X - DA | >= -4 and <= 4 mV | 0.07243 | -0.6767 | -3.802 | extracted core | met |
| op-amp tail source-drain voltage | >= 0.1 V | 0.5851 | 0.4938 | 0.1335 | extracted core | met |
| model against transistors | <= 1 mV | 0.4517 | 0.03181 | 0.4568 | model and extracted core | met |
| box-method drift of the model | <= 20 ppm/C | 4.117 | 3.782 | 4.897 | model | met |
<!-- end of results -->

Rows marked open are listed in `signoff/pending` with their best figure and reason; the stretch rows print and gate nothing. The project's own windows on the settled VREF of every bench (0.588 to 0.612 V, and 0.54 to 0.66 V for each mismatch sample) are met at every corner. Three planted circuit faults are caught: the start-up pull-up removed (supply_vref), the Miller capacitor's supply companion removed (psrr_10k), and the curvature tail drawn ten times too wide, which fails the model's own drift (model_drift) as well as the transistors'.

The drawn core has its own configuration, `signoff/vref_core.toml` (kind analog): DRC in the kit's KLayout deck and in Magic, LVS, and the row core_i0, the core's balanced branch current at 27 C with a bench servo in place of the op-amp and mirror (1.047 to 1.079 uA, typical only, since I0 follows the resistor corner). The same CI run gave SIGNOFF PASS there, with I0 = 1.0628 uA and an area of 21438 um2. The planted layout fault that leaves one Q2 unit's emitter unconnected fails both LVS and core_i0.

Open: fast-mode settling from EN and recovery from the dead zone in fast mode (6.5 and 6.2 us at ss_cold against 4 us; three attempts of a restructured start recorded in Design failures, with the bound phase by phase). The MODE switch rows (step, window and settling after MODE rises) are met since the output branch is held through the change.

Outside CI, `make crossings` runs the shortest bench of each block at twelve crossings (skewed process at both temperature and supply ends, slow and hot at low supply, fast and cold at high supply, and the passives against the transistors) and writes the note Crossings in `doc/`, failures too.

## Set-up and tests

Two commands on a fresh machine with the kit, ngspice, Magic, Netgen, KLayout and signoff installed:

```
make sim        # the main job: the drawn core, then the enable bench at tt through signoff sim
bash .ci/run    # installs what the tests use (pytest, numpy, matplotlib, and the klayout module where missing), then runs make test
```

`make test` runs the pytest suite (the measurement scripts, the model, the records and plot scripts, the generated strip netlist), draws the core, then runs `signoff run` whole on each configuration in `signoff/`. After it, `make doc` writes the README's table, the datasheet's tables and the plots from that run; it needs matplotlib. The project needs `signoff`: it is the project's sign-off command, and it judges the benches against the locked limits in `signoff/roan_vref.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.
