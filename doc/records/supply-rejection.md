# VDDA to VTIA and to the post-amplifier output at 150 kHz, referred to the input

Made by `signoff sim records/supply.toml rejection --schematic --corner tt,ss_cold`. A case without a figure gave none in that run, for the reason shown.

| Case | vtia_na_per_mv | post_na_per_mv | vtia_uv_per_mv | post_uv_per_mv | vref_uv_per_mv | zt_kohm | zpost_mohm | Note |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 0.1218 | 0.1205 | 31.78 | 610.3 | 0.2926 | 261 | 5.065 |  |
| tt | 0.1401 | 0.1386 | 33.63 | 641.6 | 0.289 | 240 | 4.628 |  |
