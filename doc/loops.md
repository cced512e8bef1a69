# Loops bench

Every loop of the macro is opened on the cells of circuit/ themselves, at a driver pin and a load pin that the parent netlist joins. Each loop is probed with Tian's double injection (a zero-volt source in series from driver to load, a zero-amp source into the driver), so the probes are transparent at DC and the operating point is that of the joined macro. The return ratio is T = (Tv Ti - 1) / (Tv + Ti + 2), from one run with voltage injection and one with current injection. scripts/measure.py takes the phase margin at the last unity crossing and the 3 dB frequencies.

## Test set-up

The bench (benches/loops.sp) wraps one front end as in the macro: the real bias cell with IREF drawn by a kit NMOS mirror and PD low, the front end, the post-amplifier placed from its two cells (postamp_feedback and postamp_ota, joined as postamp joins them), both demodulators with static clocks and 10 pF loads, and the detector (15 kohm parallel 5 pF to a source at VREF + 1.5 V, or at VREF for 0 uA). The mode controls are ideal sources at the rails, which is what the level shifters deliver. Five copies are placed.

| Copy | Mode | Detector | Loops |
|---|---|---|---|
| `xn` | normal (FS_REF, FS_LOOP low) | 100 uA | TIA, DC loop, int1, int2, both reducers, VREFB buffer, post-amplifier, CMFB, closed-loop transimpedance and DC-loop response |
| `xz` | normal | 0 uA | int2 |
| `xf` | fast-settle (FS_LOOP high, FS_REF low) | 100 uA | DC loop in fast-settle |
| `xp` | park (FS_REF and FS_LOOP high) | 100 uA | park loop, both reducers, VREFB buffer with the parked plates |
| `xq` | park | 0 uA | the same |

## Break points

| Loop | Driver pin | Load pin | Figure |
|---|---|---|---|
| TIA | frontend VTIA_D | frontend VTIA | tia_pm_deg |
| DC loop | VTIA (joined with VTIA_D) | frontend RED1_IN | dcloop_pm_deg, dcloop_fast_pm_deg (crossings below 100 kHz and 1 MHz) |
| int1 | INT1_D | INT1 | int1_pm_deg |
| int2 | INT2_D | INT2 | int2_pm_deg, worst of 0 and 100 uA |
| reducer holding loops | GATE1_D, GATE2_D | GATE1, GATE2 | aux_pm_deg |
| park | PARK_D | PARK | aux_pm_deg |
| VREFB buffer | bias VREFB_D | bias VREFB | aux_pm_deg |
| post-amplifier, differential | postamp_feedback SUM (both sides, driven in antiphase) | postamp_ota GP, GN | post_pm_deg |
| post-amplifier CMFB | postamp_ota CMOUT | postamp_ota CMCTL | cmfb_pm_deg |

aux_pm_deg is the worst of the reducers and the VREFB buffer in normal mode and in park at 0 and 100 uA, and of the park loop at 0 and 100 uA. The VREFB buffer's output had no pin of its own, so the bias cell got the driver pin VREFB_D, which every parent joins to VREFB. The closed-loop transimpedance is v(VTIA) per unit current into IIN (tia_bw_mhz, the 3 dB point above 150 kHz). The DC loop's bandwidth is taken from the current in R_DC per unit input current, (v(IIN) - v(INT2)) / 10 kohm (dcloop_bw_khz, 3 dB point above 1 Hz).

A reference buffer in front of the post-amplifier's INN gets its own driver and load pins in `loop_system` and a slot in the `xn` copy, in the same way as the VREFB buffer.

## Operating point

Newton's method fails on this front end in every mode, and ngspice's transient op does not settle the DC loop, so the operating point is found in two passes within one ngspice run.

1. A transient wakes all five copies as the sequencer does (PD falls at 2 us, FS_REF after 6 cycles, FS_LOOP after 20) and runs to 2 ms. Its start comes from a short transient op in power-down. The copies end in their own modes.
2. Every node voltage at 2 ms is written as a node set (wrnodev), the deck that signoff wrote (run.sp) is read again with them and with a 1e15 ohm shunt on every node, and the controls are set to their final levels. Newton's method alone, with gmin stepping, source stepping and the transient op switched off, then finds the operating point of each AC run. A Newton failure is an ngspice error and voids the run.

The bench prints, for each copy, VTIA - VREF and INT2 at the operating point, their distance from the transient's end (vtia_residual_*_uv, int2_residual_*_mv) and the drift of VTIA - VREF over the last 100 us of the transient (vtia_drift_*_uv). If any copy has a residual above 500 uV, an INT2 residual above 5 mV or a drift above 100 uV, no loop is measured, loops.txt is not written and the bench gives no figure.

A DC loop that is unstable leaves VTIA on a rail. The settling transient stops as soon as VTIA is more than 0.25 V from VREF in the normal copy after 200 us (65 us after FS_LOOP's release), and the bench then writes the marker that fails dcloop_pm_deg. With the planted inverted reducer this happens at every corner, and the fault's rerun takes minutes instead of the 15 to 19 that the whole 2 ms at a rail took.

The set-up details that this needed:

- The control edges take 100 ns, and the bench sets `trtol=1`. With the default trtol and charge tolerance (and a shunt on every node) the settling transient stopped on a too small timestep at PD's fall (2.03 us at tt).
- The park transconductor's output used to float while FS_REF was low, and Newton's method did not converge on it. A small switch in the front end now holds it at VREFB while idle.
- At ss_cold Newton's method ended without convergence in the second pass after 2000 iterations, although no node moved by more than 1 uV between its last two iterations. The off switches leave nodes such as the parked C2 plates with almost no conductance at -40 C. A 1e15 ohm shunt on every node, added to the second reading only, mends it (Newton then takes 4 s); its 1e-15 S is far under any node's conductance at 1 Hz. A 1 Tohm shunt in both passes had made Newton's method fail at every corner.

## Results

Schematic, clean-clone CI run of `.ci/run` at a59c8d5 (Cf 0.15 pF, park degeneration 4 Mohm of rhigh). The auxiliary figure is the worst of its eleven loops. At ff_hot that is the park loop at 0 uA; before the park change it was 43.3 deg there.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| tia_pm_deg | 92.1 | 97.1 | 87.5 |
| int1_pm_deg | 82.1 | 93.6 | 72.4 |
| int2_pm_deg | 91.0 | 103.5 | 80.4 |
| dcloop_pm_deg | 72.8 | 73.3 | 72.4 |
| dcloop_fast_pm_deg | 61.0 | 64.3 | 56.7 |
| post_pm_deg | 62.8 | 65.7 | 59.9 |
| cmfb_pm_deg | 58.9 | 63.1 | 54.6 |
| aux_pm_deg | 77.7 | 78.0 | 63.7 |
| tia_bw_mhz | 2.26 | 2.01 | 2.58 |
| dcloop_bw_khz | 1.00 | 0.83 | 1.23 |

The C2 switch slip of the review was tried once by hand at tt (schematic, a scratch copy with the controls of xsw2sum swapped, not kept). The slip joins the parked C2 plates to SUM2 during fast-settle, while xsw2ref also holds them at VREFB, and leaves only the 4 pF fast part in normal mode. The settling transient stopped at 200 us with VTIA 1.59 V below VREF, so dcloop_pm_deg failed and dcloop_bw_khz gave no figure: the bench catches the slip.

## Design notes

- The park amplifier's output (PARK_D) was left floating whenever FS_REF was low, with its tail off and its switch to SUM2 open. Newton's method could not place it, and on silicon it would drift with leakage until FS_REF rose and then step into int2's summing node. A small transmission gate now holds it at VREFB while park is idle.
