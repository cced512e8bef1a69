# ketlia

ketlia is a lock-in readout macro for one mid-infrared photoresistor channel on IHP SG13G2. It
resolves a 150 kHz signal of a few nA on top of a 100 uA detector bias. A TIA holds the detector
at a virtual ground while a DC-handling loop steers the bias away through R_DC, so only the
signal reaches the gain stage. A gain-of-20 fully differential post-amplifier and two passive
double-balanced demodulators give filtered differential I and Q outputs. Between measurements
the macro powers down, and a small sequencer wakes it through a fast-settle phase. All analog
devices are sg13_hv MOS, rppd and cap_cmim, on 3.0 to 3.6 V and -40 to 85 C.

```
            R_DC 10k                       +--------- DC-handling loop ----------+
  IIN --+----/\/\/----< int2 <-- C_Z ---- int1 <-- reducer x10 <-- 1M <--+        |
 (det)  |                 ^ reducer x100 <-- 1M ---'                      |        |
        |   Rf || Cf                                                      |        |
        +--/\/\/--||--+                                                   |        |
        +--[- TIA  ]--+-- VTIA ---------------------------------------------+---> postamp x20 ==> demod I ==> RC ==> OUTIP/OUTIN
   VREF +--[+      ]                                                           (INN: VTIA low-passed) ==> demod Q ==> RC ==> OUTQP/OUTQN
  CLKI, CLKQ, PD (1.2 V) --> level shifters --> demod clocks, PD_H;  sequencer (CLKI, PD, POR) --> FS_REF, FS_LOOP --> level shifters
  IREF --> gated bias: mirrors, POR, VREF (filtered, bypassed by FS_REF), VREFB (low impedance)
  park (FS_REF): VTIA vs VREF --> gm 0.5 uS --> int2 summing node;  postamp INN: VTIA --> 1M/10p low-pass --> buffer
```

## Results

The front end is drawn (doc/layout.md), passes DRC and LVS and meets its dc_shift row on its
extraction in `signoff/frontend.toml` (SIGNOFF PASS). Every row of `signoff/ketlia.toml` still runs
on the schematic. The figures below come from the clean-clone run of `.ci/run` at revision c7b9c6c
(schematic unless marked extracted). `make test` writes the full tables to
`build/signoff/ketlia/spec/table.md` and `build/signoff/frontend/spec/table.md`.

| Row | Specification's limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Transimpedance, I output (Mohm) | 2.0 to 3.5 | 2.93 | 3.20 | 2.66 | `chain` |
| Whole chain, magnitude of (I, Q) (Mohm) | 2.0 to 3.5 | 2.95 | 3.23 | 2.66 | `chain` |
| Wake-up to the I output within 1% (us) | at most 300 | 241 | 214 | 261 | `chain` |
| TIA output shift from 0 to 100 uA (mV) | within 100 | -0.0004 | 0.0007 | 0.0002 | `dcloop` |
| The same on the extracted front end (mV) | within 100 | 0.0003 | 0.0005 | 0.0003 | `dcloop` |
| Input-referred noise at 150 kHz, an estimate from .noise (pA/rtHz) | at most 3 | 2.16 | no figure | 2.51 | `noise` |
| Untrimmed offset referred to the input, mean plus 3 sigma (nA) | within 2 | 0.002 (29 of 30 samples) | | | `backend` |
| I/Q gain mismatch, mean plus 3 sigma, stretch (%) | within 0.5 | 0.05 (29 of 30 samples) | | | `backend` |
| Active supply current (mA) | at most 1.1 | 0.888 | | | `supply` |
| Power-down current (uA) | at most 2 | | | 0.335 | `supply` |
| Bias and references settled after power-up or release (us) | at most 50 | 9.4 | 10.8 | 8.0 | `startup` |
| TIA closed-loop bandwidth (MHz) | at least 1.5 | 1.77 | no figure | 2.04 | `loops` |
| DC-loop closed-loop bandwidth (kHz) | 0.5 to 2 | 1.00 | no figure | 1.23 | `loops` |
| Phase margin, TIA / int1 / int2 (deg) | at least 45 | 103 / 83 / 92 | no figure | 98 / 73 / 81 | `loops` |
| Phase margin, DC loop / fast-settle (deg) | at least 45 | 73 / 61 | no figure | 72 / 57 | `loops` |
| Phase margin, post-amplifier / CMFB / auxiliary (deg) | at least 45 | 63 / 59 / 58 | no figure | 60 / 55 / 43 | `loops` |

The post-amplifier's DC output, a project target of about 80 mV, is 70 mV (absolute mean plus
3 sigma, 29 of 30 samples, `backend`). Seed 20 of the mismatch run gives no operating point, the
loops and noise benches give no figure at ss_cold, and the park loop at 0 uA misses 45 deg at
ff_hot. These stand in `signoff/pending`, as does the inverted-reducer fault, which can't be
judged while the loops bench has no figure at ss_cold.

Records outside CI, on the schematic: doc/records/wake-bias.md (`make wake-bias`, wake-up at 0, 50
and 100 uA, all within 261 us at tt and ss_cold), doc/records/duty.md (`make duty`, 49% and 51%
clock duty, not settled by 500 us), doc/records/ripple.md (`make ripple`, 10 mV of VDDA ripple
at 150 kHz in the whole chain) and doc/records/supply-rejection.md (`make supply-rejection`, VDDA
at 150 kHz to VTIA and to the post-amplifier output, 0.14 nA per mV referred to the input at tt
and 0.12 at ss_cold, doc/supply.md). doc/records/crossings.md (`make crossings`) holds the startup,
dcloop, backend and loops benches at the crossing corners (doc/crossings.md).

Rows not met and parts not built yet are listed in `signoff/pending`.

## Running it

The project needs these tools, all present on the machine image: ngspice 45 with the IHP
SG13G2 kit under `$PDK_ROOT`, Icarus Verilog (the sequencer runs inside ngspice through
d_cosim), KLayout's Python module in `$PYTHON_EXE` (it loads the kit's PCells), Magic and Netgen
(which signoff uses for extraction and LVS), Python 3 with numpy and pytest, and `signoff`, the
project's sign-off command. `signoff run` holds every row of the locked limits files at each
corner and prints a verdict as its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending`, which `make test` prints at the end.

| Command | What it does |
|---|---|
| `make` | builds the sequencer for d_cosim and simulates the whole chain at typical, printing its figures (about 12 minutes) |
| `make test` | runs the pytest tests, draws the front end (`make layout`), then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make layout` | draws the front end with KLayout from the kit's PCells into build/layout/frontend.gds |
| `make duty`, `make wake-bias`, `make ripple`, `make supply-rejection`, `make vtia-mismatch`, `make wake-mismatch` | records outside CI, written to doc/records/ |
| `make crossings` | each block's shortest bench at the crossing corners of records/crossings.toml, written to doc/records/crossings.md (about 35 minutes with JOBS=2) |

`.ci/run` installs what is missing and calls `make test`. The two configurations run at once,
`frontend.toml` on 3 cores beside `ketlia.toml` on 8. The clean-clone run at revision c7b9c6c took
48 minutes on 8 cores (2900 s). Of that, 19 minutes (1153 s) went to the inverted-reducer fault,
a rerun of the loops bench at every corner that signoff starts after all other runs, so the whole
run is over the aim of 45 minutes.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one hand-written SPICE subcircuit a cell, and the top netlist `ketlia.sp` |
| `layout/` | the KLayout script that draws `frontend` |
| `records/` | the configurations of the mismatch records and the crossing corners, outside CI |
| `rtl/` | the wake-up sequencer and its d_cosim wrapper |
| `benches/` | plain ngspice testbenches, one a figure group |
| `scripts/` | `measure.py`, which turns the benches' waveforms and noise summaries into figures, `record.py`, which tabulates the records, `crossings.py`, which tabulates and judges the crossing runs, and `layout_png.py` |
| `signoff/` | the locked limits, the two configurations (`ketlia.toml` of kind models, `frontend.toml` of kind analog for the drawn front end) and the pending list |
| `tests/` | pytest tests of the measurement code, with their inputs in `tests/cases/` |
| `doc/` | design notes, the design review table and the notes on design failures |
