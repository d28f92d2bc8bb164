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
| ss_hot_low | 29.039 us met | 0.60203 V met |
| ff_cold_high | 20.763 us met | 0.60142 V met |
| sf_cold_low | 22.41 us met | 0.60044 V met |
| sf_cold_high | 21.982 us met | 0.60048 V met |
| sf_hot_low | 28.032 us met | 0.60072 V met |
| sf_hot_high | 26.455 us met | 0.60084 V met |
| fs_cold_low | 22.388 us met | 0.60234 V met |
| fs_cold_high | 20.055 us met | 0.60237 V met |
| fs_hot_low | 29.557 us met | 0.60225 V met |
| fs_hot_high | 27.749 us met | 0.60248 V met |
| ss_lowrc_cold | 21.283 us met | 0.60187 V met |
| ff_highrc_hot | 24.095 us met | 0.602 V met |

## loop (vref_opamp)

| crossing | phase_margin | loop_vref | loop_vref_op | opamp_offset | tail_headroom |
|---|---|---|---|---|---|
| ss_hot_low | 55.537 deg met | 0.60203 V met | 0.60202 V met | -0.87188 mV met | 0.55953 V met |
| ff_cold_high | 55.044 deg met | 0.60142 V met | 0.60142 V met | -0.96573 mV met | 0.50461 V met |
| sf_cold_low | 55.435 deg met | 0.60043 V met | 0.60044 V met | 2.7722 mV met | 0.10503 V met |
| sf_cold_high | 54.812 deg met | 0.60048 V met | 0.60048 V met | -0.4878 mV met | 0.45998 V met |
| sf_hot_low | 55.217 deg met | 0.60072 V met | 0.60072 V met | -0.85917 mV met | 0.53613 V met |
| sf_hot_high | 55.221 deg met | 0.60084 V met | 0.60084 V met | -3.3858 mV met | 0.87092 V met |
| fs_cold_low | 55.026 deg met | 0.60234 V met | 0.60234 V met | 1.6117 mV met | 0.17262 V met |
| fs_cold_high | 54.876 deg met | 0.60237 V met | 0.60237 V met | -0.97416 mV met | 0.52885 V met |
| fs_hot_low | 57.014 deg met | 0.60226 V met | 0.60225 V met | -1.5339 mV met | 0.60693 V met |
| fs_hot_high | 57.124 deg met | 0.60249 V met | 0.60248 V met | -3.9466 mV met | 0.94386 V met |
| ss_lowrc_cold | 51.102 deg met | 0.60187 V met | 0.60187 V met | 2.7487 mV met | 0.12111 V met |
| ff_highrc_hot | 58.66 deg met | 0.602 V met | 0.602 V met | -4.1141 mV missed | 0.92839 V met |

## psrr (vref_bias)

| crossing | psrr_10k | psrr_vref | psrr_vref_op | psrr_min |
|---|---|---|---|---|
| ss_hot_low | 37.395 dB met | 0.60203 V met | 0.60202 V met | 15.025 dB met |
| ff_cold_high | 40.753 dB met | 0.60142 V met | 0.60142 V met | 15.416 dB met |
| sf_cold_low | 33.991 dB met | 0.60043 V met | 0.60044 V met | 11.553 dB met |
| sf_cold_high | 40.765 dB met | 0.60048 V met | 0.60048 V met | 15.515 dB met |
| sf_hot_low | 38.121 dB met | 0.60072 V met | 0.60072 V met | 13.818 dB met |
| sf_hot_high | 38.838 dB met | 0.60084 V met | 0.60084 V met | 14.916 dB met |
| fs_cold_low | 38.143 dB met | 0.60234 V met | 0.60234 V met | 15.394 dB met |
| fs_cold_high | 40.751 dB met | 0.60237 V met | 0.60237 V met | 15.352 dB met |
| fs_hot_low | 35.464 dB met | 0.60226 V met | 0.60225 V met | 17.136 dB met |
| fs_hot_high | 35.735 dB met | 0.60249 V met | 0.60248 V met | 17.352 dB met |
| ss_lowrc_cold | 36.732 dB met | 0.60187 V met | 0.60187 V met | 10.241 dB met |
| ff_highrc_hot | 37.181 dB met | 0.602 V met | 0.602 V met | 16.906 dB met |

## enable (whole reference)

| crossing | settle_fast | settle_lp | vref_typ | vref_corners |
|---|---|---|---|---|
| ss_hot_low | 5.626 us missed | 31.619 us met | 0.60203 V met | 0.60203 V met |
| ff_cold_high | 6.3419 us missed | 22.686 us met | 0.60142 V met | 0.60142 V met |
| sf_cold_low | 6.6235 us missed | 26.126 us met | 0.60043 V met | 0.60043 V met |
| sf_cold_high | 5.6661 us missed | 23.098 us met | 0.60048 V met | 0.60048 V met |
| sf_hot_low | 5.4348 us missed | 31.402 us met | 0.60072 V met | 0.60072 V met |
| sf_hot_high | 4.7683 us missed | 30.349 us met | 0.60084 V met | 0.60084 V met |
| fs_cold_low | 6.8926 us missed | 25.197 us met | 0.60234 V met | 0.60234 V met |
| fs_cold_high | 5.978 us missed | 22.176 us met | 0.60237 V met | 0.60237 V met |
| fs_hot_low | 5.851 us missed | 32.208 us met | 0.60225 V met | 0.60225 V met |
| fs_hot_high | 4.969 us missed | 31.739 us met | 0.60249 V met | 0.60249 V met |
| ss_lowrc_cold | 5.9827 us missed | 22.525 us met | 0.60187 V met | 0.60187 V met |
| ff_highrc_hot | 6.7507 us missed | 29.65 us met | 0.602 V met | 0.602 V met |

## modestep (mode legs)

| crossing | modestep_vref | modestep_glitch | modestep_low | modestep_high | mode_rise_settle | mode_fall_settle | modestep_recover |
|---|---|---|---|---|---|---|---|
| ss_hot_low | 0.60203 V met | 0.70914 mV met | 0.60132 V met | 0.60232 V met | 0 us met | 0 us met | 24.926 us met |
| ff_cold_high | 0.60142 V met | 0.86962 mV met | 0.60058 V met | 0.60229 V met | 0 us met | 0 us met | 20.699 us met |
| sf_cold_low | 0.60043 V met | 0.57033 mV met | 0.59992 V met | 0.6009 V met | 0 us met | 0 us met | 23.865 us met |
| sf_cold_high | 0.60048 V met | 0.8419 mV met | 0.59967 V met | 0.6013 V met | 0 us met | 0 us met | 21.306 us met |
| sf_hot_low | 0.60072 V met | 0.83657 mV met | 0.59988 V met | 0.60104 V met | 0 us met | 0 us met | 24.776 us met |
| sf_hot_high | 0.60084 V met | 0.80791 mV met | 0.60009 V met | 0.60134 V met | 0 us met | 0 us met | 27.108 us met |
| fs_cold_low | 0.60235 V met | 0.54058 mV met | 0.6018 V met | 0.6027 V met | 0 us met | 0 us met | 21.86 us met |
| fs_cold_high | 0.60237 V met | 0.7601 mV met | 0.6016 V met | 0.60311 V met | 0 us met | 0 us met | 19.872 us met |
| fs_hot_low | 0.60226 V met | 1.0459 mV met | 0.60146 V met | 0.60286 V met | 0 us met | 0 us met | 25.492 us met |
| fs_hot_high | 0.60249 V met | 0.90046 mV met | 0.60163 V met | 0.60287 V met | 0 us met | 0 us met | 26.606 us met |
| ss_lowrc_cold | 0.60187 V met | 0.70439 mV met | 0.60117 V met | 0.60225 V met | 0 us met | 0 us met | 20.332 us met |
| ff_highrc_hot | 0.602 V met | 0.95041 mV met | 0.60119 V met | 0.60256 V met | 0 us met | 0 us met | 26.469 us met |

## supplydip (vref_startup)

| crossing | supplydip_vref | supplydip_recover |
|---|---|---|
| ss_hot_low | 0.60202 V met | 23.146 us met |
| ff_cold_high | 0.60142 V met | 15.58 us met |
| sf_cold_low | 0.60044 V met | 14.873 us met |
| sf_cold_high | 0.60048 V met | 10.322 us met |
| sf_hot_low | 0.60072 V met | 23.945 us met |
| sf_hot_high | 0.60084 V met | 24.861 us met |
| fs_cold_low | 0.60234 V met | 13.489 us met |
| fs_cold_high | 0.60237 V met | 12.527 us met |
| fs_hot_low | 0.60225 V met | 22.905 us met |
| fs_hot_high | 0.60248 V met | 24.553 us met |
| ss_lowrc_cold | 0.60187 V met | 15.888 us met |
| ff_highrc_hot | 0.602 V met | 27.174 us met |

## deadzone (vref_startup floor)

| crossing | deadzone_forced | deadzone_recover_fast | deadzone_recover_lp | deadzone_vref |
|---|---|---|---|---|
| ss_hot_low | 0.20018 share met | 4.8419 us missed | 24.764 us met | 0.60202 V met |
| ff_cold_high | 0.18693 share met | 8.5789 us missed | 12.625 us met | 0.60142 V met |
| sf_cold_low | 0.18283 share met | 5.045 us missed | 11.339 us met | 0.60044 V met |
| sf_cold_high | 0.18372 share met | 4.1448 us missed | 12.822 us met | 0.60048 V met |
| sf_hot_low | 0.2038 share met | 4.7919 us missed | 24.741 us met | 0.60072 V met |
| sf_hot_high | 0.20426 share met | 4.5335 us missed | 23.194 us met | 0.60084 V met |
| fs_cold_low | 0.18242 share met | 4.5396 us missed | 12.379 us met | 0.60234 V met |
| fs_cold_high | 0.18386 share met | 7.9618 us missed | 15.523 us met | 0.60237 V met |
| fs_hot_low | 0.20341 share met | 4.7843 us missed | 24.741 us met | 0.60225 V met |
| fs_hot_high | 0.20409 share met | 4.5467 us missed | 22.758 us met | 0.60248 V met |
| ss_lowrc_cold | 0.15331 share met | 3.9645 us met | 13.619 us met | 0.60187 V met |
| ff_highrc_hot | 0.23604 share met | 4.2876 us missed | 24.643 us met | 0.602 V met |

The tempco bench is not run here: at 34 settled transients a mode it takes about
7 minutes a crossing in our first run, so the drift of VREF at the crossings is not characterised.

## Misses

- loop at ff_highrc_hot: opamp_offset -4.1141 mV
- enable at ss_hot_low: settle_fast 5.626 us
- enable at ff_cold_high: settle_fast 6.3419 us
- enable at sf_cold_low: settle_fast 6.6235 us
- enable at sf_cold_high: settle_fast 5.6661 us
- enable at sf_hot_low: settle_fast 5.4348 us
- enable at sf_hot_high: settle_fast 4.7683 us
- enable at fs_cold_low: settle_fast 6.8926 us
- enable at fs_cold_high: settle_fast 5.978 us
- enable at fs_hot_low: settle_fast 5.851 us
- enable at fs_hot_high: settle_fast 4.969 us
- enable at ss_lowrc_cold: settle_fast 5.9827 us
- enable at ff_highrc_hot: settle_fast 6.7507 us
- deadzone at ss_hot_low: deadzone_recover_fast 4.8419 us
- deadzone at ff_cold_high: deadzone_recover_fast 8.5789 us
- deadzone at sf_cold_low: deadzone_recover_fast 5.045 us
- deadzone at sf_cold_high: deadzone_recover_fast 4.1448 us
- deadzone at sf_hot_low: deadzone_recover_fast 4.7919 us
- deadzone at sf_hot_high: deadzone_recover_fast 4.5335 us
- deadzone at fs_cold_low: deadzone_recover_fast 4.5396 us
- deadzone at fs_cold_high: deadzone_recover_fast 7.9618 us
- deadzone at fs_hot_low: deadzone_recover_fast 4.7843 us
- deadzone at fs_hot_high: deadzone_recover_fast 4.5467 us
- deadzone at ff_highrc_hot: deadzone_recover_fast 4.2876 us
