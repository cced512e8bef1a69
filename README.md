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

RESULTS_TABLE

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
