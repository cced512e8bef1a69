# Chain with 10 mV of VDDA ripple at 150 kHz in phase with CLKI

Made by `signoff sim signoff/ketlia.toml chain --schematic --corner tt,ss_cold --at ripple=0,10m`. A case without a figure gave none in that run, for the reason shown.

| Case | zt_mohm | zmag_mohm | wake_us | residual_i_pct | Note |
|---|---|---|---|---|---|
| ss_cold_ripple_0.0 | 3.2 | 3.225 | 200.5 | 0.0006716 |  |
| ss_cold_ripple_10m | 2.43 | 2.447 | 340.5 | 0.03973 |  |
| tt_ripple_0.0 | 2.935 | 2.947 | 240.5 | 0.0005334 |  |
| tt_ripple_10m | 2.123 | 2.13 | 327.2 | 0.01587 |  |
