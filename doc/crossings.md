# Crossings

Made by `crossings/run.py` (`make crossings`), which runs each bench below through
`signoff sim crossings/roan_vref_crossings.toml` at the crossings that configuration adds to the locked corners,
and copies each row's worst value and status from the run's spec table. It is not part
of the sign-off run.

| crossing | process | R and C | supply | temperature |
|---|---|---|---|---|
| ss_hot_low | ss | typical | 1.62 V | 125 C |
| ff_cold_high | ff | typical | 1.98 V | -40 C |
| sf_cold_low | sf | typical | 1.62 V | -40 C |
| sf_cold_high | sf | typical | 1.98 V | -40 C |
| sf_hot_low | sf | typical | 1.62 V | 125 C |
| sf_hot_high | sf | typical | 1.98 V | 125 C |
| fs_cold_low | fs | typical | 1.62 V | -40 C |
| fs_cold_high | fs | typical | 1.98 V | -40 C |
| fs_hot_low | fs | typical | 1.62 V | 125 C |
| fs_hot_high | fs | typical | 1.98 V | 125 C |
| ss_lowrc_cold | ss | low | 1.62 V | -40 C |
| ff_highrc_hot | ff | high | 1.98 V | 125 C |

## startup (vref_startup)

| crossing | startup | startup_vref |
|---|---|---|
| ss_hot_low | 19.573 us met | 0.60132 V met |
| ff_cold_high | 20.996 us met | 0.60128 V met |
| sf_cold_low | 21.571 us met | 0.60034 V met |
| sf_cold_high | 23.371 us met | 0.60034 V met |
| sf_hot_low | 19.426 us met | 0.59966 V met |
| sf_hot_high | 17.421 us met | 0.59979 V met |
| fs_cold_low | 19.677 us met | 0.60224 V met |
| fs_cold_high | 19.979 us met | 0.60223 V met |
| fs_hot_low | 19.595 us met | 0.60153 V met |
| fs_hot_high | 17.539 us met | 0.60175 V met |
| ss_lowrc_cold | 17.514 us met | 0.60178 V met |
| ff_highrc_hot | 24.178 us met | 0.60128 V met |

## loop (vref_opamp)

| crossing | phase_margin | loop_vref | loop_vref_op | opamp_offset | tail_headroom |
|---|---|---|---|---|---|
| ss_hot_low | 54.941 deg met | 0.60132 V met | 0.60132 V met | -0.38557 mV met | 0.53111 V met |
| ff_cold_high | 54.108 deg met | 0.60127 V met | 0.60128 V met | -0.16834 mV met | 0.48689 V met |
| sf_cold_low | 54.743 deg met | 0.60033 V met | 0.60034 V met | 2.3122 mV met | 0.084863 V missed |
| sf_cold_high | 54.094 deg met | 0.60034 V met | 0.60034 V met | 0.40131 mV met | 0.43977 V met |
| sf_hot_low | 54.774 deg met | 0.59966 V met | 0.59966 V met | -0.50845 mV met | 0.50716 V met |
| sf_hot_high | 54.342 deg met | 0.59979 V met | 0.59979 V met | -1.687 mV met | 0.82222 V met |
| fs_cold_low | 54.453 deg met | 0.60224 V met | 0.60224 V met | 1.5229 mV met | 0.15453 V met |
| fs_cold_high | 54.064 deg met | 0.18509 V missed | 0.60223 V met | -1.71 mV met | 0.59178 V met |
| fs_hot_low | 55.431 deg met | 0.60153 V met | 0.60153 V met | -0.80166 mV met | 0.58318 V met |
| fs_hot_high | 55.406 deg met | 0.60175 V met | 0.60175 V met | -1.8608 mV met | 0.90165 V met |
| ss_lowrc_cold | 52.106 deg met | 0.60178 V met | 0.60178 V met | 2.1791 mV met | 0.10045 V met |
| ff_highrc_hot | 57.098 deg met | 0.60129 V met | 0.60128 V met | -1.931 mV met | 0.88484 V met |

## psrr (vref_bias)

| crossing | psrr_10k | psrr_vref | psrr_vref_op | psrr_min |
|---|---|---|---|---|
| ss_hot_low | 68.695 dB met | 0.60132 V met | 0.60132 V met | 8.4485 dB met |
| ff_cold_high | 49.321 dB met | 0.60127 V met | 0.60128 V met | 8.2124 dB met |
| sf_cold_low | 42.306 dB met | 0.60033 V met | 0.60034 V met | 7.9388 dB met |
| sf_cold_high | 49.982 dB met | 0.60034 V met | 0.60034 V met | 8.0746 dB met |
| sf_hot_low | 56.793 dB met | 0.59966 V met | 0.59966 V met | 8.2396 dB met |
| sf_hot_high | 52.448 dB met | 0.59979 V met | 0.59979 V met | 8.9243 dB met |
| fs_cold_low | 48.691 dB met | 0.60224 V met | 0.60224 V met | 7.5038 dB met |
| fs_cold_high | 49.842 dB met | 0.60223 V met | 0.60223 V met | 7.9982 dB met |
| fs_hot_low | 49.828 dB met | 0.60153 V met | 0.60153 V met | 9.1836 dB met |
| fs_hot_high | 51.882 dB met | 0.60175 V met | 0.60175 V met | 10.177 dB met |
| ss_lowrc_cold | 45.691 dB met | 0.60178 V met | 0.60178 V met | 7.7129 dB met |
| ff_highrc_hot | 46.106 dB met | 0.60129 V met | 0.60128 V met | 9.9226 dB met |

## enable (whole reference)

| crossing | settle_fast | settle_lp | vref_typ | vref_corners |
|---|---|---|---|---|
| ss_hot_low | 8.7821 us missed | 25.195 us met | 0.60132 V met | 0.60132 V met |
| ff_cold_high | 8.2895 us missed | 18.186 us met | 0.60127 V met | 0.60127 V met |
| sf_cold_low | 9.5594 us missed | 19.826 us met | 0.60033 V met | 0.60033 V met |
| sf_cold_high | 7.519 us missed | 18.011 us met | 0.60034 V met | 0.60034 V met |
| sf_hot_low | 9.5007 us missed | 25.325 us met | 0.59966 V met | 0.59966 V met |
| sf_hot_high | 8.5641 us missed | 24.879 us met | 0.59979 V met | 0.59979 V met |
| fs_cold_low | 8.4284 us missed | 22.169 us met | 0.60224 V met | 0.60224 V met |
| fs_cold_high | no result (exit 1: 1 rows in values.csv, 4 in table.md) | | | |
| fs_hot_low | 8.7629 us missed | 25.224 us met | 0.60153 V met | 0.60153 V met |
| fs_hot_high | 8.3011 us missed | 24.749 us met | 0.60175 V met | 0.60175 V met |
| ss_lowrc_cold | 6.7159 us missed | 20.257 us met | 0.60178 V met | 0.60178 V met |
| ff_highrc_hot | 10.693 us missed | 45.285 us missed | 0.60129 V met | 0.60129 V met |

## modestep (mode legs)

| crossing | modestep_vref | modestep_glitch | modestep_low | modestep_high | mode_rise_settle | mode_fall_settle | modestep_recover |
|---|---|---|---|---|---|---|---|
| ss_hot_low | 0.60132 V met | 76.877 mV missed | 0.52446 V missed | 0.65296 V missed | 4.3419 us missed | 14.411 us met | 23.516 us met |
| ff_cold_high | 0.60127 V met | 157.4 mV missed | 0.44387 V missed | 0.65155 V missed | 4.4549 us missed | 12.353 us met | 21.227 us met |
| sf_cold_low | 0.60034 V met | 114.1 mV missed | 0.48624 V missed | 0.64136 V missed | 4.1552 us missed | 12.147 us met | 16.284 us met |
| sf_cold_high | 0.60034 V met | 149.21 mV missed | 0.45113 V missed | 0.64931 V missed | 4.3452 us missed | 12.094 us met | 15.565 us met |
| sf_hot_low | 0.59966 V met | 75.7 mV missed | 0.52433 V missed | 0.64883 V missed | 4.3794 us missed | 14.62 us met | 23.951 us met |
| sf_hot_high | 0.59979 V met | 73.588 mV missed | 0.52656 V missed | 0.65092 V missed | 4.4189 us missed | 14.563 us met | 25.333 us met |
| fs_cold_low | 0.60224 V met | 153.3 mV missed | 0.44894 V missed | 0.651 V missed | 4.4146 us missed | 12.149 us met | 16.942 us met |
| fs_cold_high | no result (exit 1: 0 rows in values.csv, 7 in table.md) | | | | | | |
| fs_hot_low | 0.60153 V met | 78.209 mV missed | 0.52334 V missed | 0.65413 V missed | 4.4696 us missed | 14.662 us met | 23.64 us met |
| fs_hot_high | 0.60175 V met | 74.961 mV missed | 0.52683 V missed | 0.656 V missed | 4.5568 us missed | 14.607 us met | 24.189 us met |
| ss_lowrc_cold | 0.60178 V met | 118.92 mV missed | 0.48286 V missed | 0.64697 V missed | 3.2434 us met | 8.5192 us met | 16.51 us met |
| ff_highrc_hot | 0.60128 V met | 77.052 mV missed | 0.52421 V missed | 0.65147 V missed | 5.5456 us missed | 18.523 us met | 32.522 us met |

## supplydip (vref_startup)

| crossing | supplydip_vref | supplydip_recover |
|---|---|---|
| ss_hot_low | 0.60132 V met | 15.045 us met |
| ff_cold_high | 0.60128 V met | 20.274 us met |
| sf_cold_low | 0.60034 V met | 20.18 us met |
| sf_cold_high | 0.60034 V met | 20.454 us met |
| sf_hot_low | 0.59966 V met | 15.885 us met |
| sf_hot_high | 0.59979 V met | 18.324 us met |
| fs_cold_low | 0.60224 V met | 19.613 us met |
| fs_cold_high | 0.60223 V met | 19.78 us met |
| fs_hot_low | 0.60153 V met | 18.667 us met |
| fs_hot_high | 0.60175 V met | 17.846 us met |
| ss_lowrc_cold | 0.60178 V met | 15.069 us met |
| ff_highrc_hot | 0.60128 V met | 25.255 us met |

The tempco bench is not run here: at 34 settled transients a mode it takes about
7 minutes a crossing in our first run, so the drift of VREF at the crossings is not characterised.

## Misses

- loop at sf_cold_low: tail_headroom 0.084863 V
- loop at fs_cold_high: loop_vref 0.18509 V
- enable at ss_hot_low: settle_fast 8.7821 us
- enable at ff_cold_high: settle_fast 8.2895 us
- enable at sf_cold_low: settle_fast 9.5594 us
- enable at sf_cold_high: settle_fast 7.519 us
- enable at sf_hot_low: settle_fast 9.5007 us
- enable at sf_hot_high: settle_fast 8.5641 us
- enable at fs_cold_low: settle_fast 8.4284 us
- enable at fs_cold_high: no result (exit 1: 1 rows in values.csv, 4 in table.md)
- enable at fs_hot_low: settle_fast 8.7629 us
- enable at fs_hot_high: settle_fast 8.3011 us
- enable at ss_lowrc_cold: settle_fast 6.7159 us
- enable at ff_highrc_hot: settle_fast 10.693 us
- enable at ff_highrc_hot: settle_lp 45.285 us
- modestep at ss_hot_low: modestep_glitch 76.877 mV
- modestep at ss_hot_low: modestep_low 0.52446 V
- modestep at ss_hot_low: modestep_high 0.65296 V
- modestep at ss_hot_low: mode_rise_settle 4.3419 us
- modestep at ff_cold_high: modestep_glitch 157.4 mV
- modestep at ff_cold_high: modestep_low 0.44387 V
- modestep at ff_cold_high: modestep_high 0.65155 V
- modestep at ff_cold_high: mode_rise_settle 4.4549 us
- modestep at sf_cold_low: modestep_glitch 114.1 mV
- modestep at sf_cold_low: modestep_low 0.48624 V
- modestep at sf_cold_low: modestep_high 0.64136 V
- modestep at sf_cold_low: mode_rise_settle 4.1552 us
- modestep at sf_cold_high: modestep_glitch 149.21 mV
- modestep at sf_cold_high: modestep_low 0.45113 V
- modestep at sf_cold_high: modestep_high 0.64931 V
- modestep at sf_cold_high: mode_rise_settle 4.3452 us
- modestep at sf_hot_low: modestep_glitch 75.7 mV
- modestep at sf_hot_low: modestep_low 0.52433 V
- modestep at sf_hot_low: modestep_high 0.64883 V
- modestep at sf_hot_low: mode_rise_settle 4.3794 us
- modestep at sf_hot_high: modestep_glitch 73.588 mV
- modestep at sf_hot_high: modestep_low 0.52656 V
- modestep at sf_hot_high: modestep_high 0.65092 V
- modestep at sf_hot_high: mode_rise_settle 4.4189 us
- modestep at fs_cold_low: modestep_glitch 153.3 mV
- modestep at fs_cold_low: modestep_low 0.44894 V
- modestep at fs_cold_low: modestep_high 0.651 V
- modestep at fs_cold_low: mode_rise_settle 4.4146 us
- modestep at fs_cold_high: no result (exit 1: 0 rows in values.csv, 7 in table.md)
- modestep at fs_hot_low: modestep_glitch 78.209 mV
- modestep at fs_hot_low: modestep_low 0.52334 V
- modestep at fs_hot_low: modestep_high 0.65413 V
- modestep at fs_hot_low: mode_rise_settle 4.4696 us
- modestep at fs_hot_high: modestep_glitch 74.961 mV
- modestep at fs_hot_high: modestep_low 0.52683 V
- modestep at fs_hot_high: modestep_high 0.656 V
- modestep at fs_hot_high: mode_rise_settle 4.5568 us
- modestep at ss_lowrc_cold: modestep_glitch 118.92 mV
- modestep at ss_lowrc_cold: modestep_low 0.48286 V
- modestep at ss_lowrc_cold: modestep_high 0.64697 V
- modestep at ff_highrc_hot: modestep_glitch 77.052 mV
- modestep at ff_highrc_hot: modestep_low 0.52421 V
- modestep at ff_highrc_hot: modestep_high 0.65147 V
- modestep at ff_highrc_hot: mode_rise_settle 5.5456 us
