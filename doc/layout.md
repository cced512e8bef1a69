# Front end layout

The `frontend` cell is drawn by layout/frontend.py from the kit's SG13_dev PCells (nmosHV, pmosHV, rppd, cmim, ptap1, ntap1). `make layout` writes build/layout/frontend.gds, and `$PYTHON_EXE scripts/layout_png.py` writes doc/frontend_layout.png. The cell measures 786.6 x 725.0 um (570,300 um2). It holds 168 NMOS and 112 PMOS PCell instances, 112 rppd and 30 rhigh segments, 38 MIM plates, 243 substrate ties and 133 well ties, dummies included (counted on the GDS that `make layout` wrote at this revision).

![frontend layout](frontend_layout.png)

## Floorplan

The cell has two columns with a spine of vertical Metal3 lines between them. The left column holds the transistor and resistor rows, from the top: TIA, int1, int2, the bias mirrors with the fast-settle switches and tracking resistors, reducer 1, reducer 2, and the park transconductor with the reducer and degeneration resistors. The right column holds the capacitors: C2's parked part (three rows of four), C1's parked part, the integrators' compensation capacitors with C_Z's parked part, and a row with C1, C2 and C_Z fast parts, the TIA's Cc and Cf and the two reducer gate capacitors.

Routing follows one pattern throughout, and every wire is drawn by the script.

- Each device is a slot on its row's baseline, with its source bar under it (Metal1), its drain strap across it (Metal2), its gate bar over it (poly and Metal1) and its own body tie at its side. A device wider than 8 um gets a tie on both sides. An NMOS's substrate ties run the full height of its active, a PMOS's well ties are 1 um squares at its foot.
- Every pin is brought to Metal3 and dropped straight down to its net's Metal4 track in the channel under the row. Capacitor plates drop on Metal5.
- A net used in more than one row, and every port, has a spine line. Its tracks run to that line from the left column and from the right column. Right-column channels are placed at heights where the left column has none, because the two sides meet on the same lines.
- Every port is labelled on Metal3 (pin purpose) at the top of its spine line.

Each device row reads its sizes from one dictionary at the top of the script (TIA, INTEGRATOR, BIAS, REDUCER_AMP, REDUCER_CORE, RED1, RED2, PARK, FRONT_RES, FRONT_CAPS, SWITCHES and DUMMIES). Fingers keep the schematic's finger width w / ng.

## Matching

| Group | Arrangement |
|---|---|
| TIA input pair | 8 + 8 two-finger units in ABBA order, one dummy at each end |
| int1, int2 input pairs | 4 + 4 two-finger units in ABBA order, dummies at the ends |
| TIA and integrator folding sources | two-finger units in ABBA order, dummies at the ends |
| Reducer divide unit | in the middle of its diode (diode split in two halves, each drawn as pieces of one finger in reducer 1 and two in reducer 2 with substrate ties between them), dummies at both ends |
| Reducer cancel unit | in the middle of the replica diode, dummies at both ends |
| Reducer bias, replica bias and reference | half-width units in ABRRBA order, dummies at the ends |
| Reducer amplifier pair | ABBA with end dummies, each unit in a well of its own at the tail |
| Park pair | AB with end dummies |
| Rf, R_DC, R_in, R_deg, tracking resistors | equal straight segments side by side, joined in series on Metal1 |
| C1 and C2 parked arrays | equal units in rows, with a dummy MIM strip (8 um wide, full height) at each row end |

Dummies have every terminal on their rail (VSSA or VDDA), so LVS drops them. The fast parts of C1, C2 and C_Z sit in their own row, not inside the parked arrays, so their 1:24 ratio to the parked parts is only as good as two separate plates. That ratio sets the loop gain during fast-settle only, and a per-cent error moves that loop's bandwidth by a per cent.

## Results

The checks were run on the layout of this revision with

    make layout
    signoff run -j 1 --only drc,lvs,pex signoff/frontend.toml
    make latchup

| Check | Result |
|---|---|
| DRC (kit KLayout deck, one thread) | 0 errors, 25 s |
| LVS (Magic and netgen) | match, 14 s |
| pex | passes, capacitance only |
| Latch-up tie distance, every part of each active region (scripts/latchup.py) | LU.b: farthest N+ 13.45 um from a substrate tie; LU.a: farthest P+ 19.17 um from a well tie; limit 20 um |

The kit's deck tests LU.b per shape: an N+ shape passes when any part of it lies within 20 um of a substrate tie. `scripts/latchup.py` measures the farthest point of every N+ region outside NWell from its nearest substrate tie, and of every P+ region inside NWell from its nearest well tie, with a 360-sided circle to 5 nm. `make test` runs it, and tests/test_latchup.py plants tests/faults/one_sided_nmos_ties.patch on a copy of the layout script and expects it to be caught.

Density and antenna rules are not run on this cell.

On the extraction of this revision's layout the dcloop bench gives dc_shift of -0.000259, 0.000228 and 0.000693 mV at tt, ss_cold and ff_hot (clean-clone run of `.ci/run` at 0773fbc). Summing the capacitors that Magic's extraction attaches to each node, to ground and to other nets, in that run's tt netlist gives 371 fF on SUM1, 445 fF on SUM2, 249 fF on IIN and 269 fF on VTIA (the schematic's estimate was 100 fF on each summing node). The fault tests/faults/crossed_tia_pair.patch draws the TIA pair crossed and is caught by LVS.

## Schematic changes for LVS

The four estimated wire loads (`cwire_iin`, `cwire_vtia`, `cwire_sum1`, `cwire_sum2`) were removed from circuit/frontend.sp, because LVS refuses ideal elements and the drawn block carries its extracted capacitance instead. Nothing else in circuit/ was changed. The kit's LVS matched the multi-finger devices drawn as two-finger units and the long rppd drawn as series segments without any change to the schematic.
