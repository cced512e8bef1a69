# Crossing corners

The locked corners pair slow transistors with -40 C, wcs passives and the lowest supply (ss_cold),
and fast transistors with 85 C, bcs passives and the highest supply (ff_hot). Before the corners
count as closed, each block's shortest bench is run once at the crossings of those ranges. The
crossings are [[corner]] entries of records/crossings.toml, which includes signoff/ketlia.toml and
adds no rows. Slow and cold is the locked ss_cold itself. Every other case moves one axis of a
locked corner.

| Case | MOS | VDDA (V) | VDDD (V) | Temperature (C) | rppd, cmim, HBT |
|---|---|---|---|---|---|
| ss_cold (locked) | ss | 3.0 | 1.08 | -40 | wcs |
| ss_hot | ss | 3.0 | 1.08 | 85 | wcs |
| ff_hot_3v0 | ff | 3.0 | 1.08 | 85 | bcs |
| ss_cold_bcs | ss | 3.0 | 1.08 | -40 | bcs |
| ff_hot_wcs | ff | 3.6 | 1.32 | 85 | wcs |

At ff_hot_3v0 both supplies are at their lowest, so VDDD is 1.08 V. The kit's corner libraries
give MOS only process sections (tt, ss, ff, sf, fs), and rppd, cmim and the HBT only typ, bcs and
wcs. The diode library has tt, ss and ff and no bcs or wcs section. The macro holds no diode device,
so that gap does not bear on these runs.

## Benches

| Bench | Blocks | Rows |
|---|---|---|
| `startup` | bias cell, level shifters | startup |
| `dcloop` | front end, with the bias cell and the post-amplifier as load | dc_shift |
| `backend` | post-amplifier, both demodulators, level shifters, bias cell | offset, iq_mismatch (stretch) |
| `loops` | front end, bias cell, post-amplifier, demodulators | tia_bandwidth, dcloop_bandwidth, every stability row |

The noise and supply benches were not run at the crossings, and the chain was run once outside
`make crossings` (below). `make crossings JOBS=2` runs
the four benches at the five cases on the schematic and writes doc/records/crossings.md, where
every figure is listed and each judged figure shows whether it meets its row's limit. A corner run
has no mismatch, so the backend's offset and I/Q figures are nominal values held to limits that
the specification sets on mean plus 3 sigma. The loops bench's second pass carries a 1e15 ohm
shunt on every node, without which Newton's method fails at ss_cold.

## Results

Schematic, `make crossings JOBS=3` after Cf became 0.15 pF and the park transconductor's
degeneration 4 Mohm of rhigh (revision 86c9aef). Every row that these benches feed is met at every
case. The least margins are the TIA bandwidth at ss_hot (1.70 MHz against at least 1.5) and the
CMFB loop at ff_hot_3v0 (54.7 deg). The first run, at 83fc3f2, missed three rows, which led to
those two changes (below):

| Row | Case | Figure at 83fc3f2 | Limit |
|---|---|---|---|
| tia_bandwidth | ss_hot | 1.35 MHz | at least 1.5 |
| tia_bandwidth | ff_hot_wcs | 1.39 MHz | at least 1.5 |
| aux_stability | ff_hot_3v0 | 42.8 deg | at least 45 |

The whole chain was run at the four new cases by `signoff sim records/crossings.toml chain
--schematic --corner ss_hot,ff_hot_wcs` and the same with `ff_hot_3v0,ss_cold_bcs`, at 61f797a on
the schematic, before the Cf and park changes, and was not rerun after them. Every chain row is met. ss_cold is the locked corner's CI figure (clean-clone run at
c7b9c6c).

| Case | zt_mohm | zmag_mohm | wake_us |
|---|---|---|---|
| ss_cold | 3.20 | 3.23 | 214 |
| ss_hot | 3.23 | 3.27 | 241 |
| ff_hot_3v0 | 2.66 | 2.66 | 221 |
| ss_cold_bcs | 2.62 | 2.62 | 207 |
| ff_hot_wcs | 3.24 | 3.28 | 267 |

The wcs passives set the transimpedance (Rf 10% high), so the crossings span 2.62 to 3.24 Mohm
against 2.0 to 3.5. ff_hot_wcs wakes latest, 33 us inside the limit.

## Design failures

- TIA bandwidth at 85 C with wcs passives. The closed-loop response is second order. Its natural
  frequency is set by the TIA's gain-bandwidth over Rf and the input capacitance, and Rf Cf sets
  its damping. At ss_cold and ff_hot only one of the two works against the bandwidth, but at 85 C
  with wcs passives the input pair's weak-inversion gm is low and Rf Cf is 21% above typical at
  once. The transistors' process barely matters (1.35 MHz at ss, 1.39 at ff). Cf was cut in copies
  of two loops runs of `make crossings`, ss_hot and ff_hot_3v0 with its supplies raised to ff_hot's
  (only the Cf line of cells.spice edited, schematic, nominal devices):

  | Cf | ss_hot bandwidth | ss_hot TIA margin | ff_hot bandwidth | ff_hot TIA margin |
  |---|---|---|---|---|
  | 0.22 pF, 12.1 um square (now) | 1.35 MHz | 107 deg | 2.04 MHz | 98 deg |
  | 0.18 pF, 11 um square | 1.51 MHz | 102 deg | 2.29 MHz | 93 deg |
  | 0.15 pF, 10 um square | 1.67 MHz | 96 deg | 2.55 MHz | 88 deg |

  The ff_hot figures at 0.22 pF come from the clean-clone CI run at c7b9c6c. The other phase
  margins moved by 2 deg at most. Cf is now 0.15 pF in the schematic and the drawn TIA. The loops
  bench at ss_hot, ff_hot_wcs and ff_hot_3v0 then met every row (TIA bandwidth 1.70 MHz at ss_hot,
  the least, `signoff sim records/crossings.toml loops`, schematic).
- Park loop at ff_hot_3v0. The park loop at 0 uA gave 42.8 deg (45.9 at 100 uA), the same loop that
  missed at ff_hot (43.3 deg). With the park transconductor's degeneration at 4 Mohm of rhigh
  (doc/frontend.md) aux_pm_deg is 63.4 deg at ff_hot_3v0 in the same run.
- Start-up bench at ss_cold_bcs. The run stopped with 'timestep too small' at PDB_H at 19.4 us, while
  the PD level shifter's latch flipped on the VDDD ramp (VDDD near 0.9 V). `trtol=1` in the bench,
  as in the dcloop and loops benches, carries the run through the flip, and moved the locked
  corners' start-up figures by under 0.1 us.
