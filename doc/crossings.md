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
| ss_hot_low | 28.172 us met | 0.60207 V met |
| ff_cold_high | 18.053 us met | 0.60142 V met |
| sf_cold_low | 25.444 us met | 0.60044 V met |
| sf_cold_high | 18.339 us met | 0.60048 V met |
| sf_hot_low | 26.657 us met | 0.60077 V met |
| sf_hot_high | 25.646 us met | 0.60088 V met |
| fs_cold_low | 24.744 us met | 0.60235 V met |
| fs_cold_high | 18.281 us met | 0.60237 V met |
| fs_hot_low | 28.769 us met | 0.60229 V met |
| fs_hot_high | 26.783 us met | 0.60251 V met |
| ss_lowrc_cold | 22.637 us met | 0.60188 V met |
| ff_highrc_hot | 25.54 us met | 0.60204 V met |

## loop (vref_opamp)

| crossing | phase_margin | loop_vref | loop_vref_op | opamp_offset | tail_headroom |
|---|---|---|---|---|---|
| ss_hot_low | 54.73 deg met | 0.60207 V met | 0.60206 V met | -0.87341 mV met | 0.55951 V met |
| ff_cold_high | 54.399 deg met | 0.60142 V met | 0.60142 V met | -0.96577 mV met | 0.50461 V met |
| sf_cold_low | 54.781 deg met | 0.60044 V met | 0.60044 V met | 2.7722 mV met | 0.10502 V met |
| sf_cold_high | 54.185 deg met | 0.60048 V met | 0.60048 V met | -0.48784 mV met | 0.45998 V met |
| sf_hot_low | 54.528 deg met | 0.60077 V met | 0.60077 V met | -0.86418 mV met | 0.53611 V met |
| sf_hot_high | 54.501 deg met | 0.60089 V met | 0.60088 V met | -3.3907 mV met | 0.87089 V met |
| fs_cold_low | 54.334 deg met | 0.60234 V met | 0.60235 V met | 1.6117 mV met | 0.17261 V met |
| fs_cold_high | 54.173 deg met | 0.60237 V met | 0.60237 V met | -0.9742 mV met | 0.52885 V met |
| fs_hot_low | 56.143 deg met | 0.60229 V met | 0.60229 V met | -1.5349 mV met | 0.60691 V met |
| fs_hot_high | 56.128 deg met | 0.60253 V met | 0.60251 V met | -3.9476 mV met | 0.94385 V met |
| ss_lowrc_cold | 50.374 deg met | 0.60188 V met | 0.60187 V met | 2.7486 mV met | 0.12111 V met |
| ff_highrc_hot | 57.925 deg met | 0.60205 V met | 0.60204 V met | -4.1173 mV missed | 0.92837 V met |

## psrr (vref_bias)

| crossing | psrr_10k | psrr_vref | psrr_vref_op | psrr_min |
|---|---|---|---|---|
| ss_hot_low | 38.04 dB met | 0.60206 V met | 0.60206 V met | 13.891 dB met |
| ff_cold_high | 41.064 dB met | 0.60142 V met | 0.60142 V met | 15.301 dB met |
| sf_cold_low | 35.108 dB met | 0.60044 V met | 0.60044 V met | 11.064 dB met |
| sf_cold_high | 41.072 dB met | 0.60048 V met | 0.60048 V met | 15.403 dB met |
| sf_hot_low | 38.634 dB met | 0.60077 V met | 0.60077 V met | 13.012 dB met |
| sf_hot_high | 39.429 dB met | 0.60089 V met | 0.60088 V met | 13.944 dB met |
| fs_cold_low | 38.736 dB met | 0.60234 V met | 0.60235 V met | 15.344 dB met |
| fs_cold_high | 41.134 dB met | 0.60237 V met | 0.60237 V met | 15.217 dB met |
| fs_hot_low | 36.052 dB met | 0.60229 V met | 0.60229 V met | 15.663 dB met |
| fs_hot_high | 36.481 dB met | 0.60253 V met | 0.60251 V met | 17.019 dB met |
| ss_lowrc_cold | 37.815 dB met | 0.60188 V met | 0.60187 V met | 9.8225 dB met |
| ff_highrc_hot | 37.805 dB met | 0.60205 V met | 0.60204 V met | 16.731 dB met |

## enable (whole reference)

| crossing | settle_fast | settle_lp | vref_typ | vref_corners |
|---|---|---|---|---|
| ss_hot_low | 5.1978 us missed | 29.299 us met | 0.60206 V met | 0.60206 V met |
| ff_cold_high | 5.8848 us missed | 22.903 us met | 0.60142 V met | 0.60142 V met |
| sf_cold_low | 6.4999 us missed | 26.123 us met | 0.60044 V met | 0.60044 V met |
| sf_cold_high | 5.7355 us missed | 23.3 us met | 0.60048 V met | 0.60048 V met |
| sf_hot_low | 5.2751 us missed | 30.22 us met | 0.60077 V met | 0.60077 V met |
| sf_hot_high | 4.5817 us missed | 28.97 us met | 0.60089 V met | 0.60089 V met |
| fs_cold_low | 6.7731 us missed | 23.353 us met | 0.60235 V met | 0.60235 V met |
| fs_cold_high | 5.2817 us missed | 22.534 us met | 0.60237 V met | 0.60237 V met |
| fs_hot_low | 5.3144 us missed | 30.754 us met | 0.60229 V met | 0.60229 V met |
| fs_hot_high | 4.3402 us missed | 28.883 us met | 0.60251 V met | 0.60251 V met |
| ss_lowrc_cold | 5.9393 us missed | 22.722 us met | 0.60188 V met | 0.60188 V met |
| ff_highrc_hot | 6.6087 us missed | 29.282 us met | 0.60205 V met | 0.60205 V met |

## modestep (mode legs)

| crossing | modestep_vref | modestep_glitch | modestep_low | modestep_high | mode_rise_settle | mode_fall_settle | modestep_recover |
|---|---|---|---|---|---|---|---|
| ss_hot_low | 0.60207 V met | 83.333 mV missed | 0.51836 V missed | 0.66282 V missed | 4.7257 us missed | 22.7 us met | 25.78 us met |
| ff_cold_high | 0.60142 V met | 173.29 mV missed | 0.42808 V missed | 0.67541 V missed | 3.9527 us met | 16.077 us met | 16.467 us met |
| sf_cold_low | 0.60044 V met | 81.103 mV missed | 0.51923 V missed | 0.64277 V missed | 3.2947 us met | 16.538 us met | 22.216 us met |
| sf_cold_high | 0.60048 V met | 139.51 mV missed | 0.46094 V missed | 0.65571 V missed | 3.6574 us met | 16.138 us met | 18.197 us met |
| sf_hot_low | 0.60077 V met | 81.569 mV missed | 0.5187 V missed | 0.66067 V missed | 4.7987 us missed | 22.732 us met | 26.021 us met |
| sf_hot_high | 0.60088 V met | 70.944 mV missed | 0.53009 V missed | 0.66955 V missed | 4.7364 us missed | 22.902 us met | 27.702 us met |
| fs_cold_low | 0.60235 V met | 118.1 mV missed | 0.48425 V missed | 0.64824 V missed | 3.4533 us met | 15.874 us met | 18.734 us met |
| fs_cold_high | 0.60237 V met | 182.34 mV missed | 0.42 V missed | 0.67102 V missed | 3.8639 us met | 15.711 us met | 18.28 us met |
| fs_hot_low | 0.6023 V met | 85.625 mV missed | 0.51623 V missed | 0.66394 V missed | 4.7309 us missed | 22.552 us met | 25.959 us met |
| fs_hot_high | 0.60253 V met | 72.406 mV missed | 0.52992 V missed | 0.67357 V missed | 4.6801 us missed | 22.672 us met | 27.032 us met |
| ss_lowrc_cold | 0.60188 V met | 81.359 mV missed | 0.52052 V missed | 0.64697 V missed | 3.511 us met | 13.821 us met | 19.767 us met |
| ff_highrc_hot | 0.60204 V met | 72.74 mV missed | 0.5293 V missed | 0.66982 V missed | 4.2216 us missed | 25.499 us met | 25.076 us met |

## supplydip (vref_startup)

| crossing | supplydip_vref | supplydip_recover |
|---|---|---|
| ss_hot_low | 0.60206 V met | 22.265 us met |
| ff_cold_high | 0.60142 V met | 15.726 us met |
| sf_cold_low | 0.60044 V met | 13.705 us met |
| sf_cold_high | 0.60048 V met | 12.623 us met |
| sf_hot_low | 0.60077 V met | 23.161 us met |
| sf_hot_high | 0.60088 V met | 23.991 us met |
| fs_cold_low | 0.60235 V met | 12.195 us met |
| fs_cold_high | 0.60237 V met | 13.421 us met |
| fs_hot_low | 0.60229 V met | 21.933 us met |
| fs_hot_high | 0.60251 V met | 23.729 us met |
| ss_lowrc_cold | 0.60188 V met | 15.64 us met |
| ff_highrc_hot | 0.60204 V met | 25.947 us met |

## deadzone (vref_startup floor)

| crossing | deadzone_forced | deadzone_recover_fast | deadzone_recover_lp | deadzone_vref |
|---|---|---|---|---|
| ss_hot_low | 0.20016 share met | 4.7195 us missed | 24.059 us met | 0.60206 V met |
| ff_cold_high | 0.18691 share met | 8.5665 us missed | 16.09 us met | 0.60142 V met |
| sf_cold_low | 0.18282 share met | 5.0406 us missed | 14.206 us met | 0.60044 V met |
| sf_cold_high | 0.18371 share met | 4.1207 us missed | 12.849 us met | 0.60048 V met |
| sf_hot_low | 0.20378 share met | 4.7162 us missed | 24.013 us met | 0.60077 V met |
| sf_hot_high | 0.20424 share met | 4.4505 us missed | 22.31 us met | 0.60088 V met |
| fs_cold_low | 0.18241 share met | 4.5206 us missed | 13.176 us met | 0.60235 V met |
| fs_cold_high | 0.18383 share met | 7.9141 us missed | 16.107 us met | 0.60237 V met |
| fs_hot_low | 0.20339 share met | 4.6281 us missed | 24.189 us met | 0.60229 V met |
| fs_hot_high | 0.20407 share met | 4.3527 us missed | 21.981 us met | 0.60251 V met |
| ss_lowrc_cold | 0.1533 share met | 3.9466 us met | 13.468 us met | 0.60188 V met |
| ff_highrc_hot | 0.23601 share met | 4.2542 us missed | 23.68 us met | 0.60204 V met |

The tempco bench is not run here: at 34 settled transients a mode it takes about
7 minutes a crossing in our first run, so the drift of VREF at the crossings is not characterised.

## Misses

- loop at ff_highrc_hot: opamp_offset -4.1173 mV
- enable at ss_hot_low: settle_fast 5.1978 us
- enable at ff_cold_high: settle_fast 5.8848 us
- enable at sf_cold_low: settle_fast 6.4999 us
- enable at sf_cold_high: settle_fast 5.7355 us
- enable at sf_hot_low: settle_fast 5.2751 us
- enable at sf_hot_high: settle_fast 4.5817 us
- enable at fs_cold_low: settle_fast 6.7731 us
- enable at fs_cold_high: settle_fast 5.2817 us
- enable at fs_hot_low: settle_fast 5.3144 us
- enable at fs_hot_high: settle_fast 4.3402 us
- enable at ss_lowrc_cold: settle_fast 5.9393 us
- enable at ff_highrc_hot: settle_fast 6.6087 us
- modestep at ss_hot_low: modestep_glitch 83.333 mV
- modestep at ss_hot_low: modestep_low 0.51836 V
- modestep at ss_hot_low: modestep_high 0.66282 V
- modestep at ss_hot_low: mode_rise_settle 4.7257 us
- modestep at ff_cold_high: modestep_glitch 173.29 mV
- modestep at ff_cold_high: modestep_low 0.42808 V
- modestep at ff_cold_high: modestep_high 0.67541 V
- modestep at sf_cold_low: modestep_glitch 81.103 mV
- modestep at sf_cold_low: modestep_low 0.51923 V
- modestep at sf_cold_low: modestep_high 0.64277 V
- modestep at sf_cold_high: modestep_glitch 139.51 mV
- modestep at sf_cold_high: modestep_low 0.46094 V
- modestep at sf_cold_high: modestep_high 0.65571 V
- modestep at sf_hot_low: modestep_glitch 81.569 mV
- modestep at sf_hot_low: modestep_low 0.5187 V
- modestep at sf_hot_low: modestep_high 0.66067 V
- modestep at sf_hot_low: mode_rise_settle 4.7987 us
- modestep at sf_hot_high: modestep_glitch 70.944 mV
- modestep at sf_hot_high: modestep_low 0.53009 V
- modestep at sf_hot_high: modestep_high 0.66955 V
- modestep at sf_hot_high: mode_rise_settle 4.7364 us
- modestep at fs_cold_low: modestep_glitch 118.1 mV
- modestep at fs_cold_low: modestep_low 0.48425 V
- modestep at fs_cold_low: modestep_high 0.64824 V
- modestep at fs_cold_high: modestep_glitch 182.34 mV
- modestep at fs_cold_high: modestep_low 0.42 V
- modestep at fs_cold_high: modestep_high 0.67102 V
- modestep at fs_hot_low: modestep_glitch 85.625 mV
- modestep at fs_hot_low: modestep_low 0.51623 V
- modestep at fs_hot_low: modestep_high 0.66394 V
- modestep at fs_hot_low: mode_rise_settle 4.7309 us
- modestep at fs_hot_high: modestep_glitch 72.406 mV
- modestep at fs_hot_high: modestep_low 0.52992 V
- modestep at fs_hot_high: modestep_high 0.67357 V
- modestep at fs_hot_high: mode_rise_settle 4.6801 us
- modestep at ss_lowrc_cold: modestep_glitch 81.359 mV
- modestep at ss_lowrc_cold: modestep_low 0.52052 V
- modestep at ss_lowrc_cold: modestep_high 0.64697 V
- modestep at ff_highrc_hot: modestep_glitch 72.74 mV
- modestep at ff_highrc_hot: modestep_low 0.5293 V
- modestep at ff_highrc_hot: modestep_high 0.66982 V
- modestep at ff_highrc_hot: mode_rise_settle 4.2216 us
- deadzone at ss_hot_low: deadzone_recover_fast 4.7195 us
- deadzone at ff_cold_high: deadzone_recover_fast 8.5665 us
- deadzone at sf_cold_low: deadzone_recover_fast 5.0406 us
- deadzone at sf_cold_high: deadzone_recover_fast 4.1207 us
- deadzone at sf_hot_low: deadzone_recover_fast 4.7162 us
- deadzone at sf_hot_high: deadzone_recover_fast 4.4505 us
- deadzone at fs_cold_low: deadzone_recover_fast 4.5206 us
- deadzone at fs_cold_high: deadzone_recover_fast 7.9141 us
- deadzone at fs_hot_low: deadzone_recover_fast 4.6281 us
- deadzone at fs_hot_high: deadzone_recover_fast 4.3527 us
- deadzone at ff_highrc_hot: deadzone_recover_fast 4.2542 us
