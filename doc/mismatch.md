# Mismatch budget

One-device offsets at the kit's own mismatch coefficients: pfet_01v8 5.856 mV um and nfet_01v8 3.356 mV um over the square root of W L (threshold), res_high_po 2.06 % over the square root of w l (body). Each device in turn was offset by its own sigma, a MOS by a DC source in series with its gate and a resistor by lengthening its strip by sigma, and VREF was read from a settled transient from enable (average over 90 to 100 us, low-power mode, tt, 27 C, 1.8 V, 1 pF on VREF). A share is the VREF shift over VREF, times the square root of the number of matched devices it stands for (two for the load, the pair and each R2 strip, three for the P3 units). The runs are ngspice runs of the cells with the kit's combined library, one per device, "before" on the cells of the previous revision and "after" on the present cells.

| device | sigma of its parameter, before / after | share of VREF before | share of VREF after |
|---|---|---|---|
| NMOS load, one of two (vref_opamp xnla) | 0.531 mV / 0.531 mV | 1.43 % | 1.00 % |
| input pair, one of two (vref_core xmpa) | 0.293 mV / 0.207 mV | 1.04 % | 0.74 % |
| P2 (vref_bias xp2) | 1.035 mV / 0.518 mV | 0.85 % | 0.42 % |
| R2 bottom strip, one of two (vref_core xr2ab) | 0.080 % | 0.47 % | 0.47 % |
| R2 top strip, one of two (vref_core xr2at) | 0.080 % | 0.29 % | 0.29 % |
| R2 middle strip, one of two (vref_core xr2am) | 0.114 % | 0.20 % | 0.20 % |
| P3, one of three units (vref_bias xp3a) | 1.035 mV / 0.518 mV | 0.32 % | 0.16 % |
| P1 (vref_bias xp1) | 1.035 mV / 0.518 mV | 0.31 % | 0.15 % |
| P2 degeneration (vref_bias xr2) | 0.171 % | 0.19 % | 0.19 % |
| R4 upper (vref_core xr4t) | 0.170 % | 0.09 % | 0.09 % |
| R4 lower (vref_core xr4b) | 0.184 % | 0.09 % | 0.09 % |
| R1 (vref_core xr1) | 0.159 % | 0.08 % | 0.08 % |
| P1 degeneration (vref_bias xr1) | 0.171 % | 0.07 % | 0.07 % |
| P3 degeneration, one of three (vref_bias xr3a) | 0.171 % | 0.07 % | 0.07 % |
| load degeneration, one of two (vref_opamp xrla) | - / 0.108 % | - | 0.07 % |
| curvature pair, one of two (vref_curv xmc1) | 0.655 mV | 0.01 % | 0.01 % |
| RSS | | 2.11 % | 1.48 % |

What changed: 250 kOhm under each low-power load device (gm times R about 0.5, the load's share falls by a third), the bank unit from W 16 / L 2 to W 32 / L 4 (four times the gate area of P1, P2 and P3 at the same W/L), and the pair from W 200 / L 2 to W 240 / L 3.33 (twice the area). The pnp units and the second stage are left out: the pnps move VREF by well under 0.1 % and the second stage is divided by the first stage's gain.

The six R2 strips (0.59 % together) are now the second largest item after the load; they belong to the drawn core and were not resized.

`signoff sim signoff/roan_vref.toml mismatch --corner tt` (30 fixed seeds) gives sigma/mean 1.74 % (before: 2.33 %), against the specification's 2 %; samples from 0.5753 to 0.6223 V. A 30-sample estimate scatters by about 13 %, so the table's 1.48 % is the figure to design by.
