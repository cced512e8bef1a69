# Supply rejection at the lock-in frequency

A ripple on VDDA at 150 kHz in phase with CLKI is demodulated like the signal, so every path from
VDDA to IIN or VTIA costs offset. We state the rejection as the 150 kHz component at VTIA and at
the post-amplifier's differential output per mV of VDDA ripple, divided by the transimpedance to
the same node, which gives the equivalent input current in nA per mV. `make supply-rejection`
records it at tt and ss_cold (doc/records/supply-rejection.md).

| Figure | tt | ss_cold | Before the cut, tt | Before the cut, ss_cold |
|---|---|---|---|---|
| VDDA to VTIA, referred to the input (nA per mV) | 0.140 | 0.122 | 0.715 | 0.659 |
| VDDA to the post-amplifier output, referred to the input (nA per mV) | 0.139 | 0.120 | 0.714 | 0.657 |
| VTIA per mV of ripple (uV) | 33.6 | 31.8 | 172 | 172 |
| VREF per mV of ripple (uV) | 0.29 | 0.29 | 8.0 | 7.6 |

All four columns come from the schematic and the same bench (records/supply_rejection.sp, through
records/supply.toml). The cut columns are the record's run, and the columns before the cut are a
run of the same bench on a copy of the previous revision (b3778aa). The cut lowers the figure 5.1
times at tt and 5.4 times at ss_cold. Most of what is left comes through the fast-settle switches
on SUM2 (below), which this change leaves alone.

## Test set-up

The bench joins the bias cell, the front end, the post-amplifier and both demodulators as the
macro does, without the level shifters and the sequencer. The mode controls are VDDA times a 0-to-1
waveform, so a control that is high carries VDDA's ripple as a level shifter's output does, and
the demodulators' clocks are held static. A settling transient wakes the blocks as the sequencer
does and runs for 3 ms. Newton's method then finds the normal-mode operating point from node sets
of the transient's end, with a 1e15 ohm shunt on every node so that it converges at ss_cold. An AC
run at 150 kHz with a unit current into IIN gives the transimpedance to VTIA and to the
post-amplifier output, and a second one with a unit ripple on VDDA gives the ripple at both. The
bench gives no figure if VTIA still moves by more than 100 uV in the last 100 us of the transient,
ends more than 200 mV from VREF, or if the operating point lands more than 500 uV from the
transient's end.

The detector's bias source sits 1.5 V above the VREF of a replica bias cell on a quiet supply, as
in the chain's harness. A bias source that follows the macro's own VREF (as in the loops and
dcloop benches) hides every path through VREF. An AC run built that way first gave 0.19 nA per mV
at tt, against 0.7 from the chain.

## Mechanism

We found the paths with small-signal runs at 150 kHz from a settled normal-mode operating point,
in a scratch deck of the same blocks (schematic, tt, not committed) where VDDA was split per block
and then per group of devices. Each group's VTIA is a phasor, and the groups add as phasors to
the total.

| VDDA of | VTIA before the cut (uV per 10 mV) | After (uV per 10 mV) |
|---|---|---|
| TIA | 504 | 3 |
| int2 | 346 | 14 |
| int1 | 230 | 10 |
| reducer 2 | 176 | 11 |
| reducer 1 | 169 | 4 |
| FSLB_H (the fast-settle gate line that is high in normal mode) | 151 | 151 |
| switches and dummies on SUM2 (their PMOS wells) | 127 | 127 |
| FSRB_H | 16 | 16 |
| bias cell | 10 | 14 |
| bias mirrors, park transconductor, other switches | 8 | 8 |
| post-amplifier and demodulators | 0 | 0 |
| all at once | 1716 (0.715 nA per mV) | 336 (0.140 nA per mV) |

The paths, in order of size before the cut:

- VREF is a high-impedance node (11.2 Mohm and 25 pF, a 0.6 Hz pole) that every OTA's
  non-inverting input and both reducers see. In the TIA and both integrators the cascode gate line
  was a PMOS diode to VDDA, so both folded nodes followed VDDA (9.9 mV of 10 mV in the TIA), and
  the PMOS cascodes had their bodies at VDDA, which moved the folded nodes by another 27% through
  body effect. The input pairs' drain capacitance coupled the folded nodes into VREF on one side
  and into IIN or the summing node on the other. VREF moved by 8 uV per mV of ripple. Because the
  detector's bias source does not follow VREF, the TIA turns VREF's ripple into current through
  the detector's 15 kohm, which puts about 17 times VREF's ripple on VTIA (1 + 240 kohm over
  15 kohm).
- The reducer amplifiers' PMOS input pairs, in weak inversion at 1 uA, had their wells at VDDA,
  and their gate-to-well capacitance coupled VDDA into VREF (1 uV per mV each).
- The fast-settle switches and dummies on SUM2 have their PMOS wells at VDDA and NMOS gates on
  FSLB_H, which is VDDA in normal mode. Their capacitance puts the ripple into SUM2, int2
  integrates it on C2, and INT2 drives it into IIN through R_DC.
- The OTAs' own rejection, with the PMOS sources' gates following VDDA through their diodes, is
  small once the folded nodes stay still. In the TIA the folding sources' and the output load's
  currents move in opposite directions and nearly cancel, and the TIA's own VDDA now gives 3 uV
  at VTIA per 10 mV.
- Caps from the PMOS source gate lines to VDDA moved nothing (2 pF each, transient, tt), because
  those lines follow VDDA closely already.

## Cut

- The cascode gates of the TIA and both integrators sit on an NMOS diode to VSSA (1/8 um), fed by
  a PMOS copy of IB (5/2 um), instead of a PMOS diode to VDDA. The gate line is about 1.5 V in the
  TIA and int2 and 0.9 V in int1 at tt, and the folded nodes sit at 2.3 V in the TIA and int2. In
  power-down an NMOS switch on PD_H holds the line at VSSA, where it draws nothing because the PMOS
  copy is off. The folding sources keep at least 0.55 V of Vds at ss_cold, and int1's input pair
  0.46 V at ff_hot.
- Every cascode has its own well at its source.
- The reducer amplifiers' input pairs have their own well at their tail.

The folded nodes' ripple in the TIA falls from 9.9 mV to 0.09 mV per 10 mV, and VREF's from 8 to
0.29 uV per mV. The layout draws the changed devices (`make layout`, then `signoff run
signoff/frontend.toml --only drc,lvs,faults`: DRC clean, LVS match, the layout fault caught).

Other figures at tt on the schematic after the cut, with the figures before it. The runs before
the cut were made on a copy of b3778aa, except the chain's figures (doc/records/ripple.md, no
ripple) and the active current (the clean-clone CI run at c7b9c6c).

| Figure | Before | After | Run |
|---|---|---|---|
| tia_pm_deg | 103.5 | 102.6 | `signoff sim signoff/ketlia.toml loops --corner tt` |
| int1_pm_deg | 82.6 | 82.1 | loops |
| int2_pm_deg | 91.5 | 91.1 | loops |
| dcloop_pm_deg | 72.8 | 72.8 | loops |
| dcloop_fast_pm_deg | 60.9 | 60.8 | loops |
| post_pm_deg, cmfb_pm_deg | 62.8, 58.9 | 62.8, 58.9 | loops |
| aux_pm_deg | 57.8 | 57.7 | loops |
| tia_bw_mhz | 1.77 | 1.78 | loops |
| dcloop_bw_khz | 1.00 | 1.00 | loops |
| in_parthz (pA/rtHz) | 2.157 | 2.176 | `signoff sim signoff/ketlia.toml noise --corner tt` |
| dc_shift (mV) | not run | -0.0002 | `signoff sim signoff/ketlia.toml dcloop --corner tt` |
| release steps at 0 and 100 uA (mV) | not run | 3.3, -0.7 | dcloop |
| iact_ma | 0.888 | 0.893 | `signoff sim signoff/ketlia.toml supply --corner tt` |
| ipd_ua at tt | not run | 0.26 | supply |
| zt_mohm | 2.935 | 2.935 | `signoff sim signoff/ketlia.toml chain --corner tt` |
| wake_us | 240.5 | 240.5 | chain |

The active current rises by 5 uA, about 1% of the folding sources' 400 uA, which now see about
1 V of Vds instead of 0.3 V. The input noise rises by 0.9%, the TIA's and int2's contributions by
1.4% each (1.209 to 1.226 and 1.107 to 1.122 pA/rtHz). We put it down to the same change: at
0.3 V the TIA's 145 uA sources sat at the edge of saturation, where their gm and noise were lower.
A diode of four times the area (2/16 um) gave the same noise (2.176), and a 1/16 um diode, which
raises the gate line and takes headroom from the folding sources, gave 2.170. Its headroom at
ss_cold was not run, so the 1/8 um diode stays.

## What is left

About 0.12 nA per mV at tt (0.10 at ss_cold) still comes through the switches and dummies on
SUM2, their PMOS wells at VDDA and their NMOS gates on FSLB_H, through int2 and R_DC. Cutting it
means changing those switches or what drives their gates, which this change does not do.

At ff_hot the same bench gives 0.165 nA per mV to VTIA and 0.163 to the post-amplifier output,
from 0.785 and 0.783 before the cut (single runs of `signoff sim records/supply.toml rejection
--schematic --corner ff_hot` on this revision and on the copy of b3778aa), 4.8 times lower. The
record itself covers tt and ss_cold only. Nothing has been run on the extracted layout.

## The whole chain

`make ripple` (doc/records/ripple.md, schematic) runs the chain with 10 mV at 150 kHz on VDDA in
phase with CLKI. After the cut the I output ends 4.1 mV lower at tt and 3.9 mV lower at ss_cold
than without ripple (zt_mohm 2.123 against 2.935, and 2.43 against 3.20, at 5 nA of signal). That
is 1.38 and 1.20 nA referred to the input, 0.138 and 0.120 nA per mV, in line with the AC record.
Before the cut the shift was 21 mV (0.7 nA per mV), and the output had not settled by the end of
the run.

With the ripple on, the I output comes within 1% of its final value only at 327 us at tt and
341 us at ss_cold (240 and 200 us without it, where the record before the cut had 240 and 214 us), past the 300 us of the wake-up row. That row is run
without ripple, and why the ripple slows the settling was not looked into.

## Design failures

- A two-stage RC filter (2 x 2 Mohm and 2 x 2 pF) on the old cascode gate line, tried first,
  brought the figure to 0.125 nA per mV at tt, but its 12 us time constant held the cascodes
  off after PD fell. At ss_cold the wake-up then ended in a stuck state of the DC loop:
  VTIA 1.72 V below VREF, one of the TIA's folded nodes collapsed on its tail, and reducer 1's
  gate at 2.55 V, past its input range of about 0.6 V either side of VREF. The noise bench's
  pseudo-transient ends at ss_cold with VTIA just as far below VREF (signoff/pending), which
  suggests the same state. The diode to VSSA
  settles within a microsecond of PD's fall, and every corner's transient now settles in normal
  mode. The stuck state itself still exists.
