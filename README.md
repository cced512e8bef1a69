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
   VREF +--[+      ]                                                                (VREFB)   ==> demod Q ==> RC ==> OUTQP/OUTQN
  CLKI, CLKQ, PD (1.2 V) --> level shifters --> demod clocks, PD_H;  sequencer (CLKI, PD, POR) --> FS_REF, FS_LOOP --> level shifters
  IREF --> gated bias: mirrors, POR, VREF (filtered, bypassed by FS_REF), VREFB (low impedance), int2 park tap
```

## Results

All figures are from the schematic (no layout is drawn yet). They come from one run of `.ci/run`
(`make test`) on a clean clone of revision 125ba70, whose cells and benches are those of this
revision. A corner with no figure gave none in that run, for the reason given in
`signoff/pending`. `make test` writes the full table to `build/signoff/ketlia/spec/table.md`.

| Row | Specification's limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Transimpedance, I output per peak in-phase current (Mohm) | 2.0 to 3.5 | 2.96 | 3.21 | | `chain` |
| Whole chain, magnitude of (I, Q) per peak current (Mohm) | 2.0 to 3.5 | 3.01 | 3.28 | | `chain` |
| Wake-up to the I output within 1% (us) | at most 300 | 207 | 261 | | `chain` |
| TIA output shift from 0 to 100 uA (mV) | within 100 | 0.02 | -1.94 | -0.10 | `dcloop` |
| Input-referred noise at 150 kHz, an estimate from .noise (pA/rtHz) | at most 3 | | 1.80 | 2.51 | `noise` |
| Untrimmed offset referred to the input, 3 sigma of 30 samples (nA) | within 2 | 0.0016 | | | `backend` |
| I/Q gain mismatch, 3 sigma of 30 samples, stretch (%) | within 0.5 | 0.020 | | | `backend` |
| Active supply current, detector bias excluded (mA) | at most 1.1 | 0.88 | | | `supply` |
| Power-down current (uA) | at most 2 | | | 0.31 | `supply` |
| TIA closed-loop bandwidth (MHz) | at least 1.5 | 1.78 | 1.57 | 2.05 | `loops` |
| DC-loop closed-loop bandwidth (kHz) | 0.5 to 2 | 1.02 | 0.84 | 1.24 | `loops` |
| Phase margin, TIA / int1 / int2 (deg) | at least 45 | 102 / 81 / 89 | 107 / 95 / 101 | 97 / 71 / 79 | `loops` |
| Phase margin, DC loop / fast-settle (deg) | at least 45 | 72 / 68 | 72 / 69 | 72 / 92 | `loops` |
| Phase margin, post-amplifier / CMFB / others (deg) | at least 45 | 68 / 59 / 78 | 71 / 63 / 79 | 66 / 55 / 78 | `loops` |
| Bias and references within 5% after start-up (us) | at most 50 | 9.4 | 10.8 | 8.0 | `startup` |

Rows not met and parts not built yet are listed in `signoff/pending`.

## Running it

The project needs these tools, all present on the machine image: ngspice 45 with the IHP
SG13G2 kit under `$PDK_ROOT`, Icarus Verilog (the sequencer runs inside ngspice through
d_cosim), Python 3 with numpy and pytest, and `signoff`, the project's sign-off command.
`signoff run` holds every row of `signoff/ketlia.limits.toml` at each corner and prints a
verdict as its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending`, which `make test` prints at the end.

| Command | What it does |
|---|---|
| `make` | builds the sequencer for d_cosim and simulates the whole chain at typical, printing its figures (about 15 minutes) |
| `make test` | runs the pytest tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

`.ci/run` installs what is missing and calls `make test`. On 8 cores the whole run took
47 minutes, against an aim of 30. The chain at ss_cold (about 40 minutes) and the loops bench at
ff_hot (about 28 minutes, started late) set that time.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one hand-written SPICE subcircuit a cell, and the top netlist `ketlia.sp` |
| `rtl/` | the wake-up sequencer and its d_cosim wrapper |
| `benches/` | plain ngspice testbenches, one a figure group |
| `scripts/` | `measure.py`, which turns the benches' waveforms and noise summaries into figures |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | pytest tests of the measurement code, with their inputs in `tests/cases/` |
| `doc/` | design notes, the design review table and the notes on design failures |
