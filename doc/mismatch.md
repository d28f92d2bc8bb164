# Mismatch budget

One-device offsets at the kit's own mismatch coefficients: pfet_01v8 5.856 mV um and nfet_01v8 3.356 mV um over the square root of W L (threshold), res_high_po 2.06 % over the square root of w l (body). Each device in turn was offset by its own sigma, a MOS by a DC source in series with its gate and a resistor by lengthening its strip by sigma, and VREF was read from a settled transient from enable (average over 90 to 100 us, low-power mode, tt, 27 C, 1.8 V, 1 pF on VREF). A share is the VREF shift over VREF, times the square root of the number of matched devices it stands for (two for the load, the pair and each R2 strip, three for the P3 units). The runs are ngspice runs of the cells with the kit's combined library, one per device, "before" on the cells of the previous revision and "after" on the present cells (the loop-speed revision).

| device | sigma of its parameter, before / after | share of VREF before | share of VREF after |
|---|---|---|---|
| NMOS load, one of two (vref_opamp xnla) | 0.531 mV / 0.536 mV | 1.00 % | 1.06 % |
| input pair, one of two (vref_core xmpa) | 0.207 mV | 0.74 % | 0.74 % |
| R2 bottom strip, one of two (vref_core xr2ab) | 0.080 % | 0.47 % | 0.47 % |
| P2 (vref_bias xp2) | 0.518 mV | 0.42 % | 0.43 % |
| R2 top strip, one of two (vref_core xr2at) | 0.080 % | 0.29 % | 0.29 % |
| R2 middle strip, one of two (vref_core xr2am) | 0.114 % | 0.20 % | 0.20 % |
| P2 degeneration (vref_bias xr2) | 0.171 % | 0.19 % | 0.19 % |
| P3, one of three units (vref_bias xp3a) | 0.518 mV | 0.16 % | 0.16 % |
| P1 (vref_bias xp1) | 0.518 mV | 0.15 % | 0.15 % |
| load degeneration, one of two (vref_opamp xrla) | 0.108 % / 0.153 % | 0.07 % | 0.11 % |
| R4 upper (vref_core xr4t) | 0.170 % | 0.09 % | 0.09 % |
| R4 lower (vref_core xr4b) | 0.184 % | 0.09 % | 0.09 % |
| R1 (vref_core xr1) | 0.159 % | 0.08 % | 0.08 % |
| P1 degeneration (vref_bias xr1) | 0.171 % | 0.07 % | 0.07 % |
| P3 degeneration, one of three (vref_bias xr3a) | 0.171 % | 0.07 % | 0.07 % |
| curvature pair, one of two (vref_curv xmc1) | 0.655 mV | 0.01 % | 0.01 % |
| second-stage unit, one of five (vref_opamp xn2u0) | - / 0.536 mV | - | 0.01 % |
| MPD (vref_bias xmpd) | - / 1.035 mV | - | 0.00 % |
| RSS | | 1.48 % | 1.52 % |

What changed for loop speed: the tail carries 0.4 uA (0.2 uA in each load device) and the second stage is five load units, so the load is W 2.8 / L 14 (39 um2, twice the former W/L, so the same current density) with 125 kOhm under it (25 mV, as before). The pair's transconductance doubles with the tail, so the load's share stays near 1 %: it is the load's sigma over the pair's transconductance that counts. A W 2 / L 10 load (20 um2) gave 1.49 % and an RSS of 1.85 %. MPD, the tails and the fast MPD leg moved to L 2 at the same W/L: MPD shifts VREF by 0.02 mV for its own sigma, so its area is free to go. P1, P2 and P3 keep W 32 / L 4.

The fast-mode load legs (not in this low-power table) went from W 1.8 / L 2 (sigma 1.77 mV) to W 5.4 / L 6 (0.59 mV), with the three fast second-stage legs alike.

The previous revision's changes: 250 kOhm under each low-power load device (gm times R about 0.5, the load's share falls by a third), the bank unit from W 16 / L 2 to W 32 / L 4 (four times the gate area of P1, P2 and P3 at the same W/L), and the pair from W 200 / L 2 to W 240 / L 3.33 (twice the area). The pnp units and the second stage are left out: the pnps move VREF by well under 0.1 % and the second stage is divided by the first stage's gain.

The six R2 strips (0.59 % together) are now the second largest item after the load; they belong to the drawn core and were not resized.

`signoff sim signoff/roan_vref.toml mismatch --corner tt` (30 fixed seeds) gives sigma/mean 1.66 % on the present cells (before: 1.74 %; the revision before that: 2.33 %), against the specification's 2 %; samples from 0.5805 to 0.6243 V. The same run's 180 start samples (-40, 27 and 125 C, both modes) lie from 0.5775 to 0.6343 V; in fast mode sigma/mean is 2.2 to 2.3 %, where the W 1.8 / L 2 fast legs had put three samples at 0.499 to 1.232 V. A 30-sample estimate scatters by about 13 %, so the table's 1.52 % is the figure to design by.

The whole sign-off run named in the README, after the start boost and the keeper change, gives sigma/mean 1.79 % from the same 30 seeds, and its 180 start samples lie from 0.576 to 0.623 V.
