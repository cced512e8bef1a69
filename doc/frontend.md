# Front end

The front end holds the detector at a virtual ground with a transimpedance amplifier and takes the 100 uA detector bias away through R_DC, so that only the signal current reaches Rf. R_DC (10 kohm rppd, 2 um wide) runs from IIN to the output of the second integrator (int2). int2 and the first integrator (int1) are Miller integrators whose long time constants come from active current reducers instead of resistors of 10 and 100 Mohm. C_Z feeds int1's output into int2's summing node and places the loop zero.

The loop gain is (Rf / R_DC)(1 + s tau_z) / (s^2 tau1 tau2) with tau1 = 10 Mohm x 30 pF, tau2 = 100 Mohm x 100 pF and tau_z = 100 Mohm x 6 pF. The TIA and both integrators invert, so R_DC pulls current out of IIN when int2's output falls. At 100 uA int2 sits near 0.6 V and its output stage sinks the bias.

## Cells

| Cell | File | Ports |
|---|---|---|
| `frontend` | frontend.sp | IIN VTIA VTIA_D RED1_IN INT1 INT1_D INT2 INT2_D PARK PARK_D GATE1 GATE1_D GATE2 GATE2_D VREF VREFB IB_TIA IB_DCL FSL_H FSLB_H FSR_H FSRB_H PD_H PDB_H VDDA VSSA |
| `tia` | tia.sp | IIN OUT_D OUT VREF IB_TIA PD_H PDB_H VDDA VSSA |
| `tia_ota` | tia.sp | INP INN OUT IB PD_H PDB_H VDDA VSSA |
| `integrator` | integrator.sp | INP INN OUT IB PD_H PDB_H VDDA VSSA, parameter `lzero` |
| `reducer` | reducer.sp | IN OUT VREF IB GATE GATE_D PD_H PDB_H VDDA VSSA, parameters `ratio`, `fingers` and the unit sizes |
| `park_amp` | frontend.sp | INP INN OUT NBIAS VDDA VSSA |

Each loop of the front end can be opened at a pair of pins that the parent joins: VTIA_D (the TIA's output) and VTIA (Rf, Cf and every load), VTIA and RED1_IN (the DC loop at the first reducer's input), INT1_D and INT1, INT2_D and INT2, PARK_D and PARK (the park loop), and GATE1_D, GATE1, GATE2_D and GATE2 (the reducers' holding loops). circuit/ketlia.sp joins every pair.

Every IB pin is a current sunk out of the cell, which mirrors it from its own diode-connected PMOS. The frontend's own bias diode on IB_DCL feeds an NMOS diode that sinks 5 uA from int2, 0.5 uA from int1, 0.6 uA from reducer 1, 2 uA from reducer 2 and 2 x 0.5 uA for the park transconductor.

## Amplifiers

The TIA and both integrators use the same topology: an NMOS-input folded cascode with a simple NMOS mirror, then a class-A NMOS output stage with a PMOS load, Miller compensation and a nulling resistor.

- TIA input pair, 320/0.5 um each at 125 uA. It runs in weak inversion for gm = 2.7 mS, and its large area keeps 1/f low. The folding sources are long (L = 2 um) to keep their gm and noise low.
- TIA output stage, 120 uA, six units of the bottom mirror so that the first stage sits balanced. Cc = 2.5 pF, Rz = 2 kohm.
- int2 input pair, 160/0.5 um each at 40 uA (gm = 1 mS). The output stage idles at 60 uA and also sinks the 100 uA detector bias. Cc = 20 pF in three instances, Rz = 2 kohm.
- int1 is the same cell at a tenth of the bias. Its output stage has 1/gm of about 8.5 kohm, so it is given `lzero` for Rz = 10 kohm.
- The cascode gates sit on an NMOS diode to VSSA (1/8 um, about 1.5 V at 5 uA), fed by a PMOS copy of IB, and each cascode has its own well at its source. Both keep the folded nodes still when VDDA moves (doc/supply.md). The folding sources keep at least 0.55 V at ss_cold, and int1's input pair 0.46 V of Vds at ff_hot (schematic, settled normal mode).

## Current reducer

A 1 Mohm rppd runs from the input to a node (HOLD) that is held at VREF. HOLD carries a 2 uA bias, and a PMOS follower passes bias plus input current into an NMOS diode of `ratio` units. One unit copies the current, a 1:1 PMOS mirror turns it round, and a replica branch with its own bias, follower and diode cancels the bias. The reduced current (V_in - VREF) / (ratio x 1 Mohm) therefore enters the summing node when the input is above VREF, as a resistor would.

- A small PMOS-input amplifier (1 uA) drives the follower gate. Because the follower adds no gain, the holding loop has a single dominant pole at the 1 pF gate capacitor.
- The follower has its own well at HOLD. With its body at VDDA its gate sat at 0.24 V.
- The amplifier's input pair has its own well at its tail, so that VREF sees no gate-to-well capacitance to VDDA.
- Cascodes with their gates at VREF give the divider unit and the cancelling unit the same Vds. The replica follower does the same for the two bias sources.
- Reducer 2 carries 2 uA, which covers inputs from 0 V to VDDA. Reducer 1 carries 0.6 uA, because the bias that it divides and then cancels sets its offset current, and that offset times 10 Mohm sets VTIA - VREF. Its units are 4/20 um (NMOS) and 6/24 um (PMOS mirror), and its bias sources 4/16 um. Its input range is then about 0.6 V either side of VREF, which only limits int1's slew during fast-settle.
- Reducer 2's diode and replica are 20 fingers of 10 um, not 100 of 2 um, to keep the drawn device count down. Its offset moves only int1's output.

## Fast-settle and park

C1, C2 and C_Z are each split into a part of 1/25 and a parked part of 24/25. With FSL_H high the summing-side plate of each parked part is switched from the summing node to VREFB, and the output-side plate stays on the output through a tracking resistor (50 kohm at int1, 20 kohm at int2). The resistor keeps the parked 96 pF and 34.6 pF from loading the integrator outputs as a capacitance, which the Miller stages would not tolerate. In normal mode a switch shorts each tracking resistor.

The switches in series with C2 are 20/40 um (NMOS/PMOS) because their thermal noise reaches INT2 in full. Each switch that closes onto a summing node at release carries a half-size dummy driven in antiphase.

With FSR_H high the park transconductor compares VTIA with VREF and drives int2's summing node through a transmission gate. The TIA, int2 and R_DC then form a single-integrator loop that finds int2's level for any detector current from 0 to 100 uA, and int2's own output stage sinks the bias. A switch across C1 makes int1 a follower of VREF at the same time.

- The transconductor has an NMOS pair at VREF, one 0.5 uA sink at each source and a 4 Mohm rhigh between the sources, so no bias flows in the resistor. Its gm is about 0.5 uS and it delivers up to 1 uA, so int2 slews at 0.25 V/us in fast-settle. The loop gain is 24 times the transconductor's because the TIA sits inside it, which is why the gm is kept this low.
- The first cut had 2 Mohm of rppd and missed the aux_stability row at ff_hot (park loop 43.3 deg at 0 uA). A longer rppd made it worse (3 Mohm: 29.0 deg), because the resistor's own capacitance, about 0.3 pF at each end for 3 Mohm, bypasses the degeneration above about 200 kHz and holds the loop gain above 0 dB out to 1.5 MHz, where the TIA's phase falls fast. rhigh has about a fifth of the area for the same value, so a larger resistor does lower the crossover. `loops` at ff_hot (schematic) gave for the park loop at 0 uA: rhigh 2 Mohm 26.2 deg (crossing near 1 MHz without the rppd's lead), 3 Mohm 47.0, 4 Mohm 61.6, 5 Mohm 72.8 deg. We took 4 Mohm, which crosses near 500 kHz.
- Its bias gate is switched from the frontend's NMOS bias to VSSA when FSR_H falls, and a small switch holds its idle output at VREFB, so the node never floats.

## Power-down

PD_H pulls every PMOS mirror gate to VDDA and every NMOS mirror gate and output-stage gate to VSSA, so VTIA, INT1 and INT2 float and IIN drifts up to the detector's bias source. The reducer's follower gate is tied to HOLD in power-down, not to VDDA, for the reason given under Design failures.

## Results (schematic, tt)

These first figures were taken with Cf = 0.27 pF and R_DC of its own length, before the changes listed under Design failures. The benches stand in for the bias cell with ideal VREF = VREFB = 1.6 V, VTAP = 0.6 V and 5 uA sinks on IB_TIA and IB_DCL. The loops bench then loaded VTIA with one 150 kohm rppd to VREF in place of the post-amplifier; it now carries the `postamp` cell, and its figures for this revision are in doc/integration.md.

| Figure | Value | Target |
|---|---|---|
| dcloop.shift_mv | -0.03 mV | within +/-100 mV |
| loops.tia_bw_mhz | 1.58 MHz | at least 1.5 MHz |
| loops.dcloop_bw_khz | 1.06 kHz | 0.5 to 2 kHz |
| loops.tia_pm_deg | 106 deg | at least 45 deg |
| loops.int1_pm_deg | 81 deg | at least 45 deg |
| loops.int2_pm_deg (worst of 0 and 100 uA) | 89 deg (117 deg at 100 uA) | at least 45 deg |
| loops.dcloop_pm_deg | 72.7 deg | at least 45 deg |
| loops.dcloop_fast_pm_deg | 68 deg | at least 45 deg |
| loops.aux_red_pm_deg | 80 deg | at least 45 deg |
| TIA open-loop gain at 150 kHz into 85 kohm and 0.5 pF | 58.4 dB (830) | at least 300 |
| VTIA after settling, normal mode | 1.597 V | VREF |

The same benches were run once at the other corners (schematic).

| Figure | ss_cold | ff_hot |
|---|---|---|
| dcloop.shift_mv | -2.3 mV | 2.3 mV (2 ms run, before the bench was lengthened to 3 ms) |
| loops.tia_bw_mhz | 1.41 MHz (missed) | 1.88 MHz |
| loops.dcloop_bw_khz | 0.84 kHz | 1.26 kHz |
| loops.tia_pm_deg | 110 deg | 102 deg |
| loops.int1_pm_deg | 95 deg | 71 deg |
| loops.int2_pm_deg | 101 deg | 79 deg |
| loops.dcloop_pm_deg | 72 deg | 72 deg |
| loops.dcloop_fast_pm_deg | 69 deg | -999 (no crossing found) |
| loops.aux_red_pm_deg | 80 deg | 79 deg |

Supply current from VDDA at tt, blocks alone in their operating point: TIA 416 uA, int2 172 uA, int1 17 uA, each reducer 7 uA, bias diodes 10 uA, about 630 uA for the front end. Power-down current of the whole front end at ff_hot with the detector source at 0 V is 7.8 nA.

The figures come from

    signoff sim DEVCONFIG dcloop --corner tt
    signoff sim DEVCONFIG loops --corner tt

with a developer configuration that lists `frontend` and the two benches. The TIA gain and the supply currents come from short scratch decks of the same cells.

## Open points

- The DC operating point of the loops bench does not converge by Newton iteration. ngspice falls back to a 2 ms pseudo-transient, and the bench takes about 8 minutes. The TIA, int1 and DC-loop copies run at 0 uA, where the small-signal loops are the same, because the copies with 100 uA need longer to settle. Whether int2's copy at 100 uA had fully settled was not checked.
- The dcloop and loops benches use ideal references instead of the `bias` cell.
- With an ideal VTAP of 0.6 V the park current is 91 uA at ss_cold (R_DC is 10.96 kohm), so VTIA is railed when park is released and the bench needs about 2.5 ms to settle. The real VTAP tracks rppd.
- The closed loop in fast-settle has a time constant of about 17 us (417 us in normal mode). A 0.6% mismatch between the park current and the detector bias gives 140 mV at VTIA when park is released. The sequencer now keeps the loop fast for 14 cycles after FS_REF falls (doc/integration.md).
- The fast-settle margin at ff_hot was not found. Its copy relies on the pseudo-transient operating point, which has not been checked at that corner.
- Systematic reducer offset is 0.29 nA for x10 (2.9 mV at VTIA) and 0.05 nA for x100. Mismatch is not run yet.
- int2 noise, corners and the real bias cell and post-amplifier in the benches are not run yet.

## Design failures

- Reducer follower with its body at VDDA. Body effect raised its threshold so that the amplifier output sat at 0.24 V, out of saturation. The follower now has its own well at its source.
- Reducer bias cancellation without matched Vds. The x10 reducer had 1.2 nA of systematic offset (12 mV at VTIA). The replica follower and the VREF cascodes bring it to 0.29 nA.
- int1 with the 2 kohm nulling resistor. Its output stage's 1/gm is 8.5 kohm, so the Miller zero stayed in the right half plane and the margin was 44.6 deg. A single 10 kohm resistor for both integrators then broke int2, whose loop gain flattened above the zero and lost its crossing. The resistor is now a parameter, 10 kohm for int1 and 2 kohm for int2, and int1 reaches 81 deg.
- Reducer follower gate pulled to VDDA in power-down. The amplifier's input device then conducted backwards from the gate node into its tail, and each reducer drew 40 uA. The gate is now shorted to HOLD in power-down.
- TIA bandwidth of 1.41 MHz at ss_cold with Cf = 0.27 pF, against 1.5 MHz, because wcs rppd and cmim lower the feedback pole to about 2.1 MHz and the OTA takes more. Cf is now 0.22 pF (pole at 3 MHz at tt), which gave 1.57 MHz at ss_cold and 1.78 MHz at tt in the loops bench, with the TIA margin still above 100 deg.
- R_DC of its own length (77.12 um) against the bias string's 10 kohm units (76.6 um). The park current is five string units over R_DC, so the two must be the same unit. R_DC is now one string unit.
