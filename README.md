# ROAN-VREF

ROAN-VREF is a 0.6 V curvature-compensated bandgap reference hard macro on SKY130 for a duty-cycled image-sensor SoC. It runs from one 1.62 to 1.98 V supply, and two pins select power-down, a low-power mode that holds the reference during integration, and a fast mode for readout.

| pin | direction | description |
|---|---|---|
| VDDA | supply | 1.62 to 1.98 V |
| VSSA | ground | substrate and pnp collectors |
| EN | input | 1 runs the reference, 0 is power-down (VG at VDDA, X and DA clamped, VREF pulled to VSSA) |
| MODE | input | 1 fast, 0 low-power, may change while EN is 1 |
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

I_NL grows as exp(-(0.6 VBE1 - 0.46 VREF)/(n VT)), so it lifts the hot end of the first-order bow. All resistors are res_high_po strips 0.69 um wide, so their temperature coefficient cancels in the ratios. MODE adds tail and load legs together, and an MPD leg with a second-stage leg, each by switching its drain. Each cell's netlist in `cells/` gives the reason for every size beside the device. Design failures and their fixes are kept in the note Design failures, and the review of the plan in Design review, both in `doc/`.

![VREF over temperature](doc/vref_temperature.png) ![enable at tt](doc/enable_tt.png)

## Results

All figures are from the schematic with estimated wire loads (no layout is drawn yet), untrimmed, from the run `signoff run signoff/roan_vref.toml` that `.ci/run` made in a fresh clone of this tree (64 s of wall time on 8 cores, with the pytest suite). The corners are tt (1.8 V, 27 C), ss_cold (ss, high R and C, 1.62 V, -40 C) and ff_hot (ff, low R and C, 1.98 V, 125 C). The plots are drawn by `doc/plots.py` from that run's spec folder (`make doc`, which also fills the table below).

<!-- results: made by doc/results.py -->
| figure | limit | tt low-power | tt fast | worst over corners | status |
|---|---|---|---|---|---|
| settled VREF | >= 0.594 and <= 0.606 V | 0.6004 | 0.6018 | 0.6018 | met |
| box-method TC | <= 20 ppm/C | 4.987 | 6.854 | 6.854 | met |
| box-method TC, every corner | <= 40 ppm/C | 4.987 | 6.854 | 7.335 | met |
| box-method TC, stretch | <= 12 ppm/C | 4.987 | 6.854 | 6.854 | stretch, met |
| mismatch sigma/mean, 30 seeds | <= 0.02 sigma/mean | 0.02329 | - | 0.02329 | open |
| settling from EN, fast | <= 4 us | - | 6.815 | 7.495 | open |
| settling from EN, low-power | <= 40 us | 22.02 | - | 22.02 | met |
| start-up from a supply ramp | <= 40 us | 21.29 | 5.813 | 22.16 | met |
| loop phase margin | >= 50 deg | 55.85 | 59.89 | 51.97 | met |
| supply rejection at 10 kHz | >= 30 dB | 34.15 | - | 32.85 | met |
| supply current, low-power | <= 8 uA | 7.103 | - | 7.103 | met |
| supply current, fast | <= 40 uA | - | 12.15 | 12.15 | met |
| power-down current, stretch | <= 20 nA | 0.5296 | - | 6.23 | stretch, met |
| VREF step at a MODE switch | <= 6 mV | 113.7 | 112.3 | 152.1 | open |
| settling after 1 us of EN low | <= 40 us | 21.47 | 6.262 | 21.47 | met |
| op-amp tail source-drain voltage | >= 0.1 V | 0.6286 | 0.5077 | 0.1324 | met |
| model against transistors | <= 1 mV | - | - | - | open, not built |
<!-- end of results -->

Rows marked open are listed in `signoff/pending` with their reason, and the stretch rows print and gate nothing. The project's own windows on the settled VREF of every bench (0.588 to 0.612 V, and 0.54 to 0.66 V for each mismatch sample) are met at every corner. The planted faults that remove the start-up pull-up and the Miller capacitor's supply companion are caught. The Python model, the drawn core, the datasheet and the curvature and layout faults are not built yet and stand in `signoff/pending` too.

## Set-up and tests

Two commands on a fresh machine with the kit, ngspice and signoff installed:

```
make sim        # the main job: the enable bench at tt through signoff sim
bash .ci/run    # installs what the tests use, then runs make test
```

`make test` runs the pytest suite of the measurement scripts in `measure/`, then `signoff run signoff/roan_vref.toml` whole. The project needs signoff, the sign-off command of this workplace, which judges the benches against the locked limits in `signoff/roan_vref.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.
