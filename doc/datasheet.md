# ROAN-VREF datasheet

ROAN-VREF is a 0.6 V curvature-compensated bandgap reference, a hard macro on SKY130 for a duty-cycled image-sensor SoC. A current-mode bandgap core with a 1:8 pnp pair sets a current I0 = VT ln8 / R1 + VBE1 / R2; a bank of PMOS mirrors drives 3 I0 into the output resistor R4, and a subthreshold PMOS pair adds a curvature current I_NL into the same node, so VREF = R4 (3 I0 + I_NL). Two pins select power-down, a low-power mode that holds the reference while the sensor integrates, and a fast mode that wakes it for each readout burst. The core currents do not change with mode; only the op-amp's bias does.

Every figure in this sheet is untrimmed: no device, resistor or current is adjusted after manufacture, and every sample of the mismatch runs is the bare circuit. A production trim of the curvature current is planned for a later release and is not in this one.

## Pins

| pin | direction | description |
|---|---|---|
| VDDA | supply | 1.62 to 1.98 V |
| VSSA | ground | substrate and the pnp collectors |
| EN | input, CMOS | 1 runs the reference; 0 is power-down: the bank's gate VG is pulled to VDDA, the op-amp's X and DA are clamped, VREF is pulled to VSSA |
| MODE | input, CMOS | 1 fast, 0 low-power once it has been low for 10 to 11 us; may change while EN is 1 |
| VREF | output | 0.6 V from about 190 kOhm (R4), for gates and a 1 pF load |

## Operating conditions

| condition | range | note |
|---|---|---|
| supply VDDA | 1.62 to 1.98 V | rows at 1.8 V (tt), 1.62 V (ss_cold) and 1.98 V (ff_hot); temperature coefficient at 1.8 V |
| temperature | -40 to 125 C | |
| load on VREF | 1 pF | every bench; VREF has no drive for a resistive load |
| EN, MODE | 0 or VDDA | driven through 1 kOhm with 2 ns edges in the benches |
| process | SKY130, sky130A models | corners tt, ss with high R and C, ff with low R and C |

## Modes and power-down

| EN | MODE | state | supply current at tt, 27 C | settling from EN to 0.2 % | note |
|---|---|---|---|---|---|
| 0 | any | power-down | see ipd below (stretch row, 20 nA) | - | start-up latch preset, VREF at VSSA |
| 1 | 0 | low-power | see idd_lp below (8 uA limit) | see settle_lp (40 us limit) | op-amp tail 0.4 uA, 1.2 MOhm nulling resistor, filter on the P3 gates |
| 1 | 1 | fast | see idd_fast below (40 uA limit) | see settle_fast (4 us limit, open) | tail 4.4 uA from its own reference diode, with fast load, second-stage and MPD legs |

A MODE change while EN is high does not restart the reference: the start-up latch stays released. A MODE rise takes effect at once. A MODE fall takes effect only once MODE has stayed low for 10 to 11 us over the corners (10.0 us at ss_cold, 11.0 us at tt and ff_hot), so a low-power gap shorter than that keeps the fast legs, and the fast supply current, through it. The mode legs switch 0.17 to 0.44 us after the change takes effect, and for a window from each switch (6.5 to 6.9 us into fast mode, 21 to 24 us into low power over the corners) P3's gates, the curvature tail's gate and the curvature pair's gate are held, so VREF moves by under 0.9 mV through the change (rows modestep_glitch, modestep_low, modestep_high) and stays inside the 0.2 % band after it (mode_rise_settle, mode_fall_settle). A switch inside a window restarts it, so pulses and gaps shorter than the window are held through, and a pulse into low power shorter than the fall delay leaves VREF where it was (modepulse rows). Because a fall takes effect at least 10 us after the rise before it, every fast window ends 3.5 us or more before the legs can switch again, and a hold lasts at most one low-power window and one fast window, so MODE bursts of any spacing leave VREF regulated. Through 1 ms of bursts, 4 us fast and 4 us low-power, the legs stay in fast mode from the first rise until the fall delay after the last fall, and VREF moves by at most 0.69, 0.45 and 0.86 mV at tt, ss_cold and ff_hot (modeburst_move, 1 mV, and modeburst_vref). The hold is armed only at the end of the first window after the start-up lets go, and while the start-up runs a MODE fall takes effect at once: a MODE edge while it runs leaves the wake to settle in the new mode, and a fall after it has let go is delayed as at any other time, so the wake settles in fast mode first (modewake rows). EN low disarms the hold and pulls P3's gates to VDDA, so power-down inside a hold draws no more than power-down alone (modeoff rows). When a window ends VREF moves to the new mode's settled value; on nominal devices the modes differ by under 0.3 mV. A supply dip to 0.9 V with EN tied to VDDA is brought back by the start-up's floor, which lifts a bank that sits under about 0.6 to 0.8 of its working current (rows supplydip_vref and supplydip_recover); a bank forced into the dead zone with EN high recovers the same way (rows deadzone_recover_fast, deadzone_recover_lp and deadzone_vref).

## Results at each corner

The figures below come from one run, `signoff run signoff/roan_vref.toml`, that `.ci/run` made in a fresh clone of this tree at commit 085b02c (the tree before this sheet's tables were written from it; 33 min 58 s for the whole CI script on 8 cores), and are written into this sheet by `doc/datasheet.py` from that run's `spec/values.csv` and the model bench's own output. The corners are tt (1.8 V, 27 C), ss_cold (ss, high R and C, 1.62 V, -40 C) and ff_hot (ff, low R and C, 1.98 V, 125 C); the temperature sweeps, the model and the mismatch start samples reach -40 and 125 C at every corner. Source "extracted core" means the transistor benches with vref_core extracted from its layout (Magic, capacitance) and the other four blocks as schematics with estimated wire loads. A dash is a case the row does not hold (a mode or corner it does not name). The worst margin is the distance inside the limit over every case, in the row's unit; a negative margin is a miss. "Open" rows are listed in `signoff/pending` with their reasons; stretch rows gate nothing.

<!-- results: made by doc/datasheet.py -->
| figure | limit | tt low-power | tt fast | ss_cold low-power | ss_cold fast | ff_hot low-power | ff_hot fast | worst margin | source | status |
|---|---|---|---|---|---|---|---|---|---|---|
| settled VREF, tt | >= 0.594 and <= 0.606 V | 0.6015 | 0.6016 | - | - | - | - | 0.00442 | extracted core | met |
| settled VREF | >= 0.588 and <= 0.612 V | 0.6015 | 0.6016 | 0.6026 | 0.6025 | 0.6012 | 0.6009 | 0.00943 | extracted core | met |
| box-method TC at 1.8 V | <= 40 ppm/C | 3.074 | 4.107 | 3.066 | 3.854 | 3.98 | 4.316 | 35.7 | extracted core | met |
| box-method TC at 1.8 V, tt | <= 20 ppm/C | 3.074 | 4.107 | - | - | - | - | 15.9 | extracted core | met |
| box-method TC, stretch | <= 12 ppm/C | 3.074 | 4.107 | - | - | - | - | 7.89 | extracted core | stretch, met |
| mismatch sigma/mean, 30 seeds, 27 C | <= 0.02 sigma/mean | 0.01401 | - | - | - | - | - | 0.00599 | extracted core | met |
| settling from EN, fast | <= 4 us | - | 5.894 | - | 6.527 | - | 4.676 | -2.53 | extracted core | open |
| settling from EN, low-power | <= 40 us | 24.17 | - | 28.87 | - | 26.65 | - | 11.1 | extracted core | met |
| start-up from a supply ramp | <= 40 us | 24.73 | 5.278 | 28.51 | 7.582 | 21.96 | 3.304 | 11.5 | extracted core | met |
| loop phase margin | >= 50 deg | 55.53 | 63.23 | 58.75 | 56.28 | 52.65 | 56.78 | 2.65 | extracted core | met |
| supply rejection at 10 kHz | >= 30 dB | 39.99 | - | 35 | - | 39.89 | - | 5 | extracted core | met |
| supply rejection, 10 Hz to 10 MHz | >= 6 dB | 16.52 | 16.61 | 14.26 | 15.52 | 15.73 | 14.95 | 8.26 | extracted core | met |
| supply current, low-power | <= 8 uA | 7.689 | - | - | - | - | - | 0.311 | extracted core | met |
| supply current, fast | <= 40 uA | - | 27.5 | - | - | - | - | 12.5 | extracted core | met |
| power-down current at 27 C, stretch | <= 20 nA | 0.6817 | - | 0.187 | - | 6.463 | - | 13.5 | extracted core | stretch, met |
| VREF step at a MODE switch | <= 6 mV | 0.6913 | 0.7259 | 0.4516 | 0.4249 | 0.8605 | 0.8306 | 5.14 | extracted core | met |
| lowest VREF through MODE switches | >= 0.588 V | 0.6009 | 0.6009 | 0.6021 | 0.6021 | 0.6003 | 0.6003 | 0.0123 | extracted core | met |
| highest VREF through MODE switches | <= 0.612 V | 0.6022 | 0.6022 | 0.6029 | 0.6029 | 0.6017 | 0.6017 | 0.00908 | extracted core | met |
| settling after MODE rises | <= 4 us | 0 | 0 | 0 | 0 | 0 | 0 | 4 | extracted core | met |
| settling after MODE falls | <= 40 us | 0 | 0 | 0 | 0 | 0 | 0 | 40 | extracted core | met |
| settling after 1 us of EN low | <= 40 us | 21.94 | 4.828 | 25.11 | 4.967 | 27.34 | 5.137 | 12.7 | extracted core | met |
| VREF step through MODE pulses of 0.3 to 15 us | <= 6 mV | 0.7031 | 0.7577 | 0.6136 | 0.4334 | 0.8894 | 0.965 | 5.03 | extracted core | met |
| lowest VREF through MODE pulses | >= 0.588 V | 0.6009 | 0.6009 | 0.602 | 0.6021 | 0.6003 | 0.6003 | 0.0123 | extracted core | met |
| highest VREF through MODE pulses | <= 0.612 V | 0.6023 | 0.6023 | 0.6029 | 0.6029 | 0.6017 | 0.6019 | 0.00906 | extracted core | met |
| settling after the last pulse, into low power | <= 40 us | 0 | - | 0 | - | 0 | - | 40 | extracted core | met |
| settling after the last pulse, into fast mode | <= 4 us | - | 0 | - | 0 | - | 0 | 4 | extracted core | met |
| settling from EN, MODE switched 0.5 us after it | <= 40 us | 5.964 | 22.59 | 7.058 | 26.9 | 5.223 | 22.44 | 13.1 | extracted core | met |
| settling from EN, MODE switched 1.5 us after it | <= 40 us | 6.407 | 21.26 | 7.987 | 24.01 | 6.346 | 4.998 | 16 | extracted core | met |
| settling from EN, MODE switched 3 us after it | <= 40 us | 7.825 | 5.313 | 9.255 | 23.64 | 7.701 | 5.085 | 16.4 | extracted core | met |
| power-down current after EN falls inside a hold, 27 C | <= 20 nA | 3.969 | 3.651 | 3.596 | 3.304 | 9.544 | 9.221 | 10.5 | extracted core | met |
| settling after EN low inside a hold | <= 40 us | 5.417 | 24.06 | 6.961 | 27.72 | 5.135 | 25.63 | 12.3 | extracted core | met |
| largest VREF move through 1 ms of 4 us MODE bursts | <= 1 mV | 0.6922 | - | 0.4518 | - | 0.8618 | - | 0.138 | extracted core | met |
| settling after a dip of VDDA to 0.9 V | <= 40 us | 20.44 | 4.745 | 21.32 | 5.589 | 20.11 | 9.444 | 18.7 | extracted core | met |
| bank held in the dead zone, share of its settled current | <= 0.3 share | 0.1889 | 0.189 | 0.204 | 0.204 | 0.1767 | 0.1774 | 0.096 | extracted core | met |
| recovery from the dead zone, fast | <= 4 us | - | 4.749 | - | 6.231 | - | 3.97 | -2.23 | extracted core | open |
| recovery from the dead zone, low-power | <= 40 us | 18.55 | - | 16.37 | - | 23.99 | - | 16 | extracted core | met |
| settled VREF after the dead zone | >= 0.588 and <= 0.612 V | 0.6015 | 0.6016 | 0.6026 | 0.6025 | 0.6012 | 0.6009 | 0.00943 | extracted core | met |
| VREF after the dip | >= 0.588 and <= 0.612 V | 0.6015 | 0.6016 | 0.6026 | 0.6025 | 0.6012 | 0.6009 | 0.00943 | extracted core | met |
| settled VREF after the MODE bursts | >= 0.588 and <= 0.612 V | 0.6015 | - | 0.6025 | - | 0.6012 | - | 0.00945 | extracted core | met |
| mismatch samples from zero current, -40 to 125 C | >= 0.54 and <= 0.66 V | 0.6164 | 0.566 | - | - | - | - | 0.026 | extracted core | met |
| op-amp systematic offset X - DA | >= -4 and <= 4 mV | 0.07243 | -0.6767 | 1.605 | 2.215 | -1.693 | -3.802 | 0.198 | extracted core | met |
| op-amp tail source-drain voltage | >= 0.1 V | 0.5851 | 0.4938 | 0.1921 | 0.1335 | 1.053 | 0.9095 | 0.0335 | extracted core | met |
| model against transistors, -40 to 125 C | <= 1 mV | 0.4517 | 0.03181 | 0.4299 | 0.0707 | 0.4568 | 0.01718 | 0.543 | model and extracted core | met |
| box-method drift of the model's VREF | <= 20 ppm/C | 4.117 | 3.782 | 4.897 | 3.499 | 4.069 | 3.906 | 15.1 | model | met |
| poly resistors' share of the output noise | >= 0.05 share | 0.4826 | 0.5875 | 0.5162 | 0.5962 | 0.4531 | 0.5992 | 0.403 | estimate from .noise | met |
<!-- end of results -->

## Model

`model/roan_vref_model.py` gives VREF against temperature, supply, corner and mode from the design's equations:

- I0 = VT ln8 / R1 + VBE1 / R2 at the core's balanced point, with the op-amp's offset VA - VB moving node A through Q1's and Q2's own exponential law;
- I_NL = I_tail / (1 + exp((0.6 VA - beta VREF - V_os) / (n VT))), with I_tail = kc I0;
- VREF = R4 (k3 I0 + I_NL).

Its parameters come from block simulations at each corner by the command bench `model` (`model/bench.py`), never from the whole reference's curve: vref_core alone at forced, equal node voltages gives VBE1 and delta VBE at their balanced currents, R1, R2, R4 and the tap ratios; vref_bias with vref_curv, the bank's gate set where P1 gives I0, gives the mirror ratios k2 and k3, the tail ratio kc and n and V_os of the curvature pair about its own operating gate voltage; vref_core, vref_bias and vref_opamp with node A forced give the op-amp's offset VA - VB in each mode at 1.62, 1.8 and 1.98 V. Each parameter is a polynomial in temperature. The same bench then simulates the whole reference from EN at twelve temperatures from -40 to 125 C at the corner's supply in the row's mode and prints err_mv, the largest gap between the model and those transistors (row model_fit, 1 mV).

The op-amp's offset bench leaves the start-up out: with it the latch flips in the sweeps. Its off switches leak into DA and X when hot, which the model does not see: at tt, 125 C, 1.8 V in low-power mode the offset is -74 uV with the start-up and -11 uV without, about 0.37 mV of VREF, the most of the model's gap in low-power mode at 125 C.

<!-- model: made by doc/datasheet.py -->
| figure | unit | tt low-power | tt fast | ss_cold low-power | ss_cold fast | ff_hot low-power | ff_hot fast | source |
|---|---|---|---|---|---|---|---|---|
| largest gap, model to transistors | mV | 0.4517 | 0.03181 | 0.4299 | 0.0707 | 0.4568 | 0.01718 | model and extracted core |
| VREF at 27 C | V | 0.6015 | 0.6016 | 0.6022 | 0.6022 | 0.6009 | 0.601 | model |
| box-method drift, -40 to 125 C | ppm/C | 4.117 | 3.782 | 4.897 | 3.499 | 4.069 | 3.906 | model |
| box-method drift of the same run's transistors (12 points) | ppm/C | 2.901 | 4.019 | 3.149 | 4.629 | 4.255 | 4.063 | extracted core |
| core current I0 at 27 C | uA | 1.063 | 1.063 | 0.9498 | 0.9498 | 1.225 | 1.225 | model |
| delta VBE / VT at 27 C (ln 8 = 2.079) |  | 2.105 | 2.105 | 2.106 | 2.106 | 2.104 | 2.104 | model |
| curvature current I_NL at 125 C | nA | 68.33 | 68.37 | 60.65 | 60.67 | 79.24 | 79.3 | model |
| R4 I_NL at 125 C | mV | 13.58 | 13.59 | 13.51 | 13.51 | 13.65 | 13.66 | model |
| VREF against supply at 27 C, 1.62 to 1.98 V | mV/V | 0.09316 | 0.437 | 0.09292 | 0.4448 | 0.09012 | 0.429 | model |

Block parameters at 27 C (`model_parameters.json` of each run; the op-amp's offset from the run of its own mode):

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| VBE1 of Q1 at its balanced current | 660.00 mV | 661.19 mV | 658.92 mV |
| delta VBE of the array | 54.443 mV | 54.480 mV | 54.408 mV |
| R1 | 114.98 kOhm | 128.82 kOhm | 99.65 kOhm |
| R2A | 1120.0 kOhm | 1254.8 kOhm | 970.6 kOhm |
| R4 | 187.52 kOhm | 210.08 kOhm | 162.51 kOhm |
| R4 tap beta | 0.4600 | 0.4600 | 0.4600 |
| pnp slope factor | 1.0117 | 1.0120 | 1.0113 |
| P3 ratio k3 at 1.8 V | 3.00046 | 3.00047 | 3.00045 |
| curvature tail ratio kc at 1.8 V | 0.1250 | 0.1246 | 0.1254 |
| curvature pair n | 2.123 | 2.105 | 2.144 |
| curvature pair offset | 21.01 mV | 21.61 mV | 20.31 mV |
| op-amp VA - VB, low-power, 1.8 V | 0.80 uV | 2.10 uV | -0.42 uV |
| op-amp VA - VB, fast, 1.8 V | -7.25 uV | -5.81 uV | -8.27 uV |
<!-- end of model -->

## Output noise, estimate from .noise

The noise bench (`benches/noise.sp`, run by the model bench at each corner and mode) settles the whole reference from EN, takes the operating point from the settled state and runs `.noise` at VREF from 0.1 Hz to 100 kHz, 20 points a decade, with ngspice's default solver. ngspice's devices are silent in transient, so these are small-signal estimates at the running operating point, not measurements of a switching circuit. The integrated figures integrate the bench's own spectrum. The poly resistors' share is the part of the 10 Hz to 100 kHz noise power that the res_high_po elements give in the per-device summary; the row noise_resistors holds it above 0.05, so a resistor model without noise would fail.

<!-- noise: made by doc/datasheet.py -->
| estimate from .noise | unit | tt low-power | tt fast | ss_cold low-power | ss_cold fast | ff_hot low-power | ff_hot fast |
|---|---|---|---|---|---|---|---|
| spot noise at 10 Hz | nV/rtHz | 17596 | 23171 | 17112 | 21428 | 17237 | 23929 |
| spot noise at 1 kHz | nV/rtHz | 3093 | 3485 | 2802 | 3152 | 3359 | 3721 |
| spot noise at 100 kHz | nV/rtHz | 891.1 | 1774 | 725.1 | 1498 | 1079 | 2026 |
| integrated, 0.1 to 10 Hz | uV rms | 110.1 | 139.9 | 107.9 | 130.5 | 107.2 | 143.6 |
| integrated, 10 Hz to 100 kHz | uV rms | 616.6 | 610.8 | 502.7 | 536.1 | 747.5 | 687.3 |
| poly resistors' share, 10 Hz to 100 kHz |  | 0.4826 | 0.5875 | 0.5162 | 0.5962 | 0.4531 | 0.5992 |
<!-- end of noise -->

In the per-device summary of the noise runs at tt, the noise from 0.1 to 10 Hz is flicker noise of Q1 and of the op-amp's load NMOS (the fast load legs in fast mode); from 10 Hz to 100 kHz the core resistors and the load share it. The core's gain from the op-amp's input to VREF (3 R4 / (0.4 R1), about 12) sets the level.

## Area

The drawn core's area is signoff's figure for `build/gds/vref_core.gds` in the same CI run (`signoff run signoff/vref_core.toml`: SIGNOFF PASS, DRC and LVS clean, core_i0 1.0628 uA). The other four blocks are not drawn; their area is an estimate: each device's own area with its spacing (MOS (W + 0.6) (L + 1.0) um2, res_high_po strip 2.09 um by L + 4.3 um, MIM (W + 1) (L + 1) um2, pnp 11.6 um square), times 2 for wiring, wells and guard rings.

<!-- area: made by doc/datasheet.py -->
| block | devices, um2 | estimated block, um2 |
|---|---|---|
| vref_bias | 25775 | 51549 |
| vref_opamp | 8982 | 17965 |
| vref_curv | 178 | 355 |
| vref_startup | 29255 | 58510 |
| vref_core, drawn | - | 21438 |
| macro, estimate | - | 149817 (0.150 mm2) |
<!-- end of area -->

## Curves

VREF against temperature at each corner from the model bench's own transistor run (points, extracted core, each corner's supply) with the model's curve over it (lines):

![VREF against temperature](vref_temperature.png)

Settling from EN in both modes at each corner (extracted core):

![EN at tt](enable_tt.png) ![EN at ss_cold](enable_ss_cold.png) ![EN at ff_hot](enable_ff_hot.png)

A MODE switch each way (extracted core):

![MODE switch](modestep.png)

Supply rejection against frequency in both modes (extracted core):

![supply rejection](psrr.png)

Output noise density, estimate from .noise:

![noise](noise.png)

The drawn core (`make layout-png`):

![vref_core layout](vref_core_layout.png)

## Longer records

Runs that CI does not make are make targets; their results, failures too, are in the note Records (`doc/records.md`, written by `records/write.py`) and the note Crossings (`doc/crossings.md`, written by `crossings/run.py`). The crossings were run again on the cells of this sheet (`make crossings` on commit 085b02c, after CI's run of the same cells). The two records were made on the cells of the previous release, before the faster fast loop, the dead-zone floor, the re-centred curvature tail, the smaller divider MIMs, the held MODE change and the MODE fall delay, and were not run again; the low-power op-amp, the core's DC sizes and the mirror they sample are unchanged, but the curvature tail and pair are not, so their figures are of the earlier cells.

| record | command | result |
|---|---|---|
| mismatch, 300 samples, tt, 27 C, low-power | `make mismatch-300` | sigma/mean 1.696 % (limit 2 %), VREF 0.5701 to 0.6275 V; the first 30 samples give CI's 1.787 % |
| VREF against supply, 1.62 to 1.98 V, each corner and mode | `make supply-sweep` | line regulation -0.016 to +0.40 mV/V; the run at ff_hot exits 1 because its low-power supply current (8.43 uA at 1.98 V, 125 C) is above the 8 uA that the specification states at tt and 27 C only |
| crossings: the shortest bench of each block at twelve skewed corners | `make crossings` | fast settling from EN (4.77 to 6.89 us) and from the dead zone (4.14 to 8.58 us) are missed at every crossing, as at the locked corners; X - DA is -4.11 mV at ff with high R and C, 125 C (row 4 mV); every other row holds: the MODE-switch rows at every crossing (step 0.56 to 0.99 mV), low-power settling from EN up to 32.2 us (fs, 125 C, 1.62 V), psrr_10k down to 34.0 dB (sf, -40 C, 1.62 V) |

## Not characterised

- Noise of the switching circuit: ngspice has no periodic noise analysis, so the noise above is the small-signal estimate at the settled operating point, in each mode, not during a MODE or EN transition.
- Mismatch at other corners, at -40 and 125 C for the spread (the start samples there are checked for a running reference, not for sigma), and in fast mode for the spread.
- The four blocks other than the core are not drawn: their wiring is estimated, and their layout parasitics, matching and area are not known.
- Loads other than 1 pF, resistive loads on VREF, and the settling into a sampled (switched-capacitor) load.
- Supply ramps other than the start-up bench's, supply steps other than the 0.9 V dip, and ripple above 10 MHz.
- MODE bursts at spacings other than 4 us each way. One scratch run outside CI, with 4 us of fast mode every 38 us, so that each rise comes near the end of a low-power window and the holds are the longest (29.8 us, with 8.2 us between them), moved VREF by at most 0.88 mV at ff_hot over 1 ms (Design failures, "MODE bursts closer than the hold window").
- Supply steps and ripple during a MODE hold window (P3's gates are then held on their own gate capacitance), and the hold under mismatch: the dummies' charge, the junction leakage balance on the held nodes, the window's length and the fall delay's are simulated on nominal devices only.
- Temperature outside -40 to 125 C, ageing, ESD and latch-up, and package stress on the pnps and resistors.
- The trim of the curvature current (a later release).
