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

All figures are from the schematic (no layout is drawn yet), from `signoff sim` runs of the
benches named in the table, at tt unless a corner is named. The chain, noise, supply and dcloop
figures were taken with Cf = 0.27 pF, before Cf became 0.22 pF; the loops figures are from the
current cells. `make test` writes the full table over every corner to
`build/signoff/ketlia/spec/table.md`.

| Row | Specification's limit | Figure | Bench |
|---|---|---|---|
| Transimpedance, I output per peak in-phase current | 2.0 to 3.5 Mohm | 2.95 (tt), 2.69 (ff_hot) | `chain` |
| Whole chain, magnitude of (I, Q) per peak current | 2.0 to 3.5 Mohm | 3.01 (tt), 2.74 (ff_hot) | `chain` |
| Wake-up to the I output within 1% | at most 300 us | 140 (tt), 234 (ff_hot) | `chain` |
| TIA output shift from 0 to 100 uA | within 100 mV | 0.02 (tt), -1.9 (ss_cold), -0.1 (ff_hot) mV | `dcloop` |
| Input-referred noise at 150 kHz (estimate from .noise) | at most 3 pA/rtHz | 2.16 (tt), 1.80 (ss_cold), 2.51 (ff_hot) | `noise` |
| Untrimmed offset referred to the input, 3 sigma of 30 samples | within 2 nA | 0.0016 | `backend` |
| I/Q gain mismatch, 3 sigma of 30 samples (stretch) | within 0.5% | 0.013 | `backend` |
| Active supply current, detector bias excluded | at most 1.1 mA | 0.88 | `supply` |
| Power-down current, ff_hot | at most 2 uA | 0.31 | `supply` |
| TIA closed-loop bandwidth | at least 1.5 MHz | 1.78 (tt), 1.57 (ss_cold) | `loops` |
| DC-loop closed-loop bandwidth | 0.5 to 2 kHz | 1.02 (tt), 0.84 (ss_cold) | `loops` |
| Phase margins (TIA, int1, int2, DC loop, fast DC loop, post-amplifier, CMFB, others) | at least 45 deg | 102, 81, 89, 72, 68, 68, 59, 78 (tt) | `loops` |
| Bias and references within 5% after start-up | at most 50 us | 9.4 (tt), 10.8 (ss_cold), 8.0 (ff_hot) | `startup` |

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

`.ci/run` installs what is missing and calls `make test`.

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
