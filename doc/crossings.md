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
| ss_hot_low | 29.032 us met | 0.60202 V met |
| ff_cold_high | 20.768 us met | 0.60142 V met |
| sf_cold_low | 22.413 us met | 0.60044 V met |
| sf_cold_high | 21.993 us met | 0.60048 V met |
| sf_hot_low | 28.039 us met | 0.60072 V met |
| sf_hot_high | 26.462 us met | 0.60084 V met |
| fs_cold_low | 22.386 us met | 0.60234 V met |
| fs_cold_high | 20.077 us met | 0.60237 V met |
| fs_hot_low | 29.547 us met | 0.60225 V met |
| fs_hot_high | 27.805 us met | 0.60248 V met |
| ss_lowrc_cold | 21.288 us met | 0.60187 V met |
| ff_highrc_hot | 24.095 us met | 0.602 V met |

## loop (vref_opamp)

| crossing | phase_margin | loop_vref | loop_vref_op | opamp_offset | tail_headroom |
|---|---|---|---|---|---|
| ss_hot_low | 55.535 deg met | 0.60202 V met | 0.60202 V met | -0.87188 mV met | 0.55953 V met |
| ff_cold_high | 55.041 deg met | 0.60142 V met | 0.60142 V met | -0.96573 mV met | 0.50461 V met |
| sf_cold_low | 55.432 deg met | 0.60043 V met | 0.60044 V met | 2.7722 mV met | 0.10503 V met |
| sf_cold_high | 54.809 deg met | 0.60048 V met | 0.60048 V met | -0.48779 mV met | 0.45998 V met |
| sf_hot_low | 55.215 deg met | 0.60072 V met | 0.60072 V met | -0.85917 mV met | 0.53613 V met |
| sf_hot_high | 55.219 deg met | 0.60084 V met | 0.60084 V met | -3.3858 mV met | 0.87092 V met |
| fs_cold_low | 55.023 deg met | 0.60234 V met | 0.60234 V met | 1.6117 mV met | 0.17262 V met |
| fs_cold_high | 54.873 deg met | 0.60237 V met | 0.60237 V met | -0.97416 mV met | 0.52885 V met |
| fs_hot_low | 57.011 deg met | 0.60225 V met | 0.60225 V met | -1.5339 mV met | 0.60693 V met |
| fs_hot_high | 57.122 deg met | 0.60248 V met | 0.60248 V met | -3.9466 mV met | 0.94386 V met |
| ss_lowrc_cold | 51.099 deg met | 0.60187 V met | 0.60187 V met | 2.7487 mV met | 0.12111 V met |
| ff_highrc_hot | 58.658 deg met | 0.602 V met | 0.602 V met | -4.1141 mV missed | 0.92839 V met |

## psrr (vref_bias)

| crossing | psrr_10k | psrr_vref | psrr_vref_op | psrr_min |
|---|---|---|---|---|
| ss_hot_low | 37.395 dB met | 0.60202 V met | 0.60202 V met | 15.024 dB met |
| ff_cold_high | 40.753 dB met | 0.60142 V met | 0.60142 V met | 15.416 dB met |
| sf_cold_low | 33.991 dB met | 0.60043 V met | 0.60044 V met | 11.553 dB met |
| sf_cold_high | 40.765 dB met | 0.60048 V met | 0.60048 V met | 15.515 dB met |
| sf_hot_low | 38.121 dB met | 0.60072 V met | 0.60072 V met | 13.818 dB met |
| sf_hot_high | 38.838 dB met | 0.60084 V met | 0.60084 V met | 14.916 dB met |
| fs_cold_low | 38.143 dB met | 0.60234 V met | 0.60234 V met | 15.394 dB met |
| fs_cold_high | 40.751 dB met | 0.60237 V met | 0.60237 V met | 15.352 dB met |
| fs_hot_low | 35.464 dB met | 0.60225 V met | 0.60225 V met | 17.136 dB met |
| fs_hot_high | 35.735 dB met | 0.60248 V met | 0.60248 V met | 17.353 dB met |
| ss_lowrc_cold | 36.732 dB met | 0.60187 V met | 0.60187 V met | 10.241 dB met |
| ff_highrc_hot | 37.181 dB met | 0.602 V met | 0.602 V met | 16.906 dB met |

## enable (whole reference)

| crossing | settle_fast | settle_lp | vref_typ | vref_corners |
|---|---|---|---|---|
| ss_hot_low | 5.6254 us missed | 31.605 us met | 0.60202 V met | 0.60202 V met |
| ff_cold_high | 6.3416 us missed | 22.686 us met | 0.60142 V met | 0.60142 V met |
| sf_cold_low | 6.6235 us missed | 26.119 us met | 0.60043 V met | 0.60043 V met |
| sf_cold_high | 5.6661 us missed | 23.102 us met | 0.60048 V met | 0.60048 V met |
| sf_hot_low | 5.4348 us missed | 31.404 us met | 0.60072 V met | 0.60072 V met |
| sf_hot_high | 4.7683 us missed | 30.351 us met | 0.60084 V met | 0.60084 V met |
| fs_cold_low | 6.8928 us missed | 25.21 us met | 0.60234 V met | 0.60234 V met |
| fs_cold_high | 5.977 us missed | 22.163 us met | 0.60237 V met | 0.60237 V met |
| fs_hot_low | 5.8391 us missed | 32.191 us met | 0.60225 V met | 0.60225 V met |
| fs_hot_high | 4.9691 us missed | 31.761 us met | 0.60248 V met | 0.60248 V met |
| ss_lowrc_cold | 5.9851 us missed | 22.523 us met | 0.60187 V met | 0.60187 V met |
| ff_highrc_hot | 6.7496 us missed | 29.649 us met | 0.602 V met | 0.602 V met |

## modestep (mode legs)

| crossing | modestep_vref | modestep_glitch | modestep_low | modestep_high | mode_rise_settle | mode_fall_settle | modestep_recover |
|---|---|---|---|---|---|---|---|
| ss_hot_low | 0.60202 V met | 0.76722 mV met | 0.60125 V met | 0.60222 V met | 0 us met | 0 us met | 24.981 us met |
| ff_cold_high | 0.60142 V met | 0.87931 mV met | 0.60053 V met | 0.60222 V met | 0 us met | 0 us met | 20.699 us met |
| sf_cold_low | 0.60043 V met | 0.56288 mV met | 0.59992 V met | 0.60089 V met | 0 us met | 0 us met | 23.861 us met |
| sf_cold_high | 0.60048 V met | 0.77428 mV met | 0.59976 V met | 0.60124 V met | 0 us met | 0 us met | 21.301 us met |
| sf_hot_low | 0.60072 V met | 0.90752 mV met | 0.59981 V met | 0.60094 V met | 0 us met | 0 us met | 24.776 us met |
| sf_hot_high | 0.60084 V met | 0.81107 mV met | 0.60002 V met | 0.60137 V met | 0 us met | 0 us met | 27.109 us met |
| fs_cold_low | 0.60235 V met | 0.83024 mV met | 0.60151 V met | 0.60273 V met | 0 us met | 0 us met | 21.861 us met |
| fs_cold_high | 0.60237 V met | 0.86312 mV met | 0.60151 V met | 0.60301 V met | 0 us met | 0 us met | 19.87 us met |
| fs_hot_low | 0.60225 V met | 0.9885 mV met | 0.60138 V met | 0.6028 V met | 0 us met | 0 us met | 25.448 us met |
| fs_hot_high | 0.60248 V met | 0.94769 mV met | 0.60153 V met | 0.60277 V met | 0 us met | 0 us met | 26.618 us met |
| ss_lowrc_cold | 0.60187 V met | 0.66304 mV met | 0.60121 V met | 0.60225 V met | 0 us met | 0 us met | 20.332 us met |
| ff_highrc_hot | 0.602 V met | 0.94951 mV met | 0.60105 V met | 0.60236 V met | 0 us met | 0 us met | 26.447 us met |

## supplydip (vref_startup)

| crossing | supplydip_vref | supplydip_recover |
|---|---|---|
| ss_hot_low | 0.60202 V met | 23.146 us met |
| ff_cold_high | 0.60142 V met | 15.581 us met |
| sf_cold_low | 0.60044 V met | 14.87 us met |
| sf_cold_high | 0.60048 V met | 10.314 us met |
| sf_hot_low | 0.60072 V met | 23.945 us met |
| sf_hot_high | 0.60084 V met | 24.862 us met |
| fs_cold_low | 0.60234 V met | 13.485 us met |
| fs_cold_high | 0.60237 V met | 12.536 us met |
| fs_hot_low | 0.60225 V met | 22.905 us met |
| fs_hot_high | 0.60248 V met | 24.553 us met |
| ss_lowrc_cold | 0.60187 V met | 15.888 us met |
| ff_highrc_hot | 0.602 V met | 27.177 us met |

## deadzone (vref_startup floor)

| crossing | deadzone_forced | deadzone_recover_fast | deadzone_recover_lp | deadzone_vref |
|---|---|---|---|---|
| ss_hot_low | 0.20018 share met | 4.8418 us missed | 24.765 us met | 0.60202 V met |
| ff_cold_high | 0.18693 share met | 8.579 us missed | 12.626 us met | 0.60142 V met |
| sf_cold_low | 0.18283 share met | 5.0442 us missed | 11.337 us met | 0.60044 V met |
| sf_cold_high | 0.18372 share met | 4.1439 us missed | 12.823 us met | 0.60048 V met |
| sf_hot_low | 0.2038 share met | 4.792 us missed | 24.741 us met | 0.60072 V met |
| sf_hot_high | 0.20426 share met | 4.5335 us missed | 23.193 us met | 0.60084 V met |
| fs_cold_low | 0.18242 share met | 4.5394 us missed | 12.384 us met | 0.60234 V met |
| fs_cold_high | 0.18386 share met | 7.9616 us missed | 15.532 us met | 0.60237 V met |
| fs_hot_low | 0.20341 share met | 4.7843 us missed | 24.742 us met | 0.60225 V met |
| fs_hot_high | 0.20409 share met | 4.5467 us missed | 22.758 us met | 0.60248 V met |
| ss_lowrc_cold | 0.15331 share met | 3.9645 us met | 13.619 us met | 0.60187 V met |
| ff_highrc_hot | 0.23604 share met | 4.2872 us missed | 24.644 us met | 0.602 V met |

The tempco bench is not run here: at 34 settled transients a mode it takes about
7 minutes a crossing in our first run, so the drift of VREF at the crossings is not characterised.

## Misses

- loop at ff_highrc_hot: opamp_offset -4.1141 mV
- enable at ss_hot_low: settle_fast 5.6254 us
- enable at ff_cold_high: settle_fast 6.3416 us
- enable at sf_cold_low: settle_fast 6.6235 us
- enable at sf_cold_high: settle_fast 5.6661 us
- enable at sf_hot_low: settle_fast 5.4348 us
- enable at sf_hot_high: settle_fast 4.7683 us
- enable at fs_cold_low: settle_fast 6.8928 us
- enable at fs_cold_high: settle_fast 5.977 us
- enable at fs_hot_low: settle_fast 5.8391 us
- enable at fs_hot_high: settle_fast 4.9691 us
- enable at ss_lowrc_cold: settle_fast 5.9851 us
- enable at ff_highrc_hot: settle_fast 6.7496 us
- deadzone at ss_hot_low: deadzone_recover_fast 4.8418 us
- deadzone at ff_cold_high: deadzone_recover_fast 8.579 us
- deadzone at sf_cold_low: deadzone_recover_fast 5.0442 us
- deadzone at sf_cold_high: deadzone_recover_fast 4.1439 us
- deadzone at sf_hot_low: deadzone_recover_fast 4.792 us
- deadzone at sf_hot_high: deadzone_recover_fast 4.5335 us
- deadzone at fs_cold_low: deadzone_recover_fast 4.5394 us
- deadzone at fs_cold_high: deadzone_recover_fast 7.9616 us
- deadzone at fs_hot_low: deadzone_recover_fast 4.7843 us
- deadzone at fs_hot_high: deadzone_recover_fast 4.5467 us
- deadzone at ff_highrc_hot: deadzone_recover_fast 4.2872 us
