# Post-amplifier and demodulators

The back end takes the TIA output (VTIA) against the buffered reference (VREFB), amplifies the difference by 20 in a fully differential post-amplifier, and hands it to two double-balanced passive demodulators driven by the I and Q clocks. Each demodulator ends in an RC filter per output. Both cells are hand-written SPICE in `circuit/postamp.sp` and `circuit/demod.sp`.

## Post-amplifier

The amplifier is a two-stage Miller OTA with resistive feedback. The first stage is an NMOS pair with PMOS loads, and the second stage is a PMOS common source on an NMOS sink. An NMOS pair is used because the inputs sit at VREF (1.6 V), which leaves too little room for a PMOS pair at 3.0 V and -40 C.

| Port | Function |
|---|---|
| INP | from VTIA |
| INN | from VREFB (see below) |
| OUTP, OUTN | differential output, OUTP - OUTN = 20 x (INN - INP) |
| VREFB | output common-mode reference |
| IB_POST | 5 uA sunk by the bias cell |
| PD_H, PDB_H | power-down at VDDA levels, PD_H high = off |
| VDDA, VSSA | supply |

The feedback network is one `postamp_feedback` cell per side. Rin is 165 kohm so that it stays at 150 kohm or more at the bcs resistor corner, and Rf is 20 x Rin in the same rppd width. A 15 fF cap_cmim across each Rf cancels the pole of the summing node (Rin parallel Rf against the input pair's gate capacitance).

Currents are mirrored from the 5 uA IB_POST diode:

| Branch | Current (uA) |
|---|---|
| IB_POST diode and NMOS bias diode | 5 + 5 |
| input pair tail | 40 |
| second stage, both sides | 100 |
| CMFB pair tail | 10 |
| Total from VDDA | 160 |

Each first-stage load is split into a fixed 15 uA mirror and a 5 uA device driven by the CMFB. The CMFB senses the output common mode with two 1 Mohm rppd (each bypassed by 200 fF to cancel the sense pole) and compares it with VREFB in a small NMOS pair whose diode load drives the 5 uA devices. Giving the CMFB only a quarter of the load current keeps its loop crossover near 3.7 MHz, where it still has 59 degrees of margin.

The Miller capacitor is 1.0 pF with a 2.4 kohm rppd in series to move its zero into the left half plane.

In power-down, PMOS switches pull IB_POST, the CMFB diode node and both first-stage outputs to VDDA, and an NMOS switch grounds the NMOS bias line. The outputs are then held only by the resistors, and no branch conducts.

## Demodulator

| Port | Function |
|---|---|
| INP, INN | from the post-amplifier outputs |
| OUTP, OUTN | filtered differential output |
| CLK_H, CLKB_H | complementary clock at VDDA levels |
| VDDA, VSSA | supply |

Four transmission gates (NMOS 2/0.45 um, PMOS 4/0.45 um) connect INP to the OUTP filter and INN to the OUTN filter while CLK_H is high, and cross them while it is low. Each filter is a 1.5 Mohm rppd into an 8.1 pF cap_cmim to VSSA, so with the 10 pF load and 200 fF of estimated wiring the time constant is 27.7 us. We chose this over 1 Mohm with 17 pF because it halves the capacitor area, and the longer resistor adds little. The switch resistance is about 1.3 kohm, so it stays below 0.12% of the filter resistor at every corner.

Because the filter carries no DC current into a capacitive load, its DC gain is exactly 1 and R or C mismatch only moves the time constant. I/Q gain match then depends on the clocks. No dummy switches are placed, since the commutator switches do not move at a release.

## Benches

- `benches/backend.sp` drives the post-amplifier and both demodulators as in the chain. INP comes from 1.6 V plus the test signal through 100 ohm, and INN and VREFB both come from 1.6 V, as INN takes VREFB in the macro. The clocks are ideal 150 kHz pulses with 2 ns edges through 200 ohm, and CLKQ lags by a quarter period. Three transients of 40 periods (no signal, in phase, quadrature, each 2.4 mV peak, the TIA output for 10 nA) are read as the mean over the last whole period. A signal in phase with CLKI is applied as a falling VTIA, so the I output is positive.
- `benches/dev/postamp_loops.sp` opens the differential loop at both summing nodes and the CMFB loop between the CMFB diode and the load gates. Each loop gain comes from a voltage and a current injection combined as in Tian's method ("Striving for small-signal stability", IEEE Circuits and Devices Magazine, 2001). The combination was checked on a one-pole circuit with a known return ratio. The demodulators are in place with static clocks.

## Results (schematic, tt)

| Figure | Value | Run |
|---|---|---|
| I gain per peak in-phase input (gain_i) | 12.756 V/V | A |
| Equivalent transimpedance with Rf = 240 kohm (zt_equiv_mohm) | 3.06 Mohm | A |
| Offset at the I output, nominal | -3.4e-5 nA | A |
| I/Q gain mismatch, nominal | 0.0013 % | A |
| Q output per I output for an in-phase input | -1.6 % | A |
| Post-amplifier supply current | 163.5 uA | A |
| DC current into INN, nominal | 0.007 nA | A |
| Offset at the I output, 3 sigma of 30 samples | 0.0014 nA | B |
| I/Q gain mismatch, 3 sigma of 30 samples | 0.0020 % | B |
| DC current into INN, 30 samples | -0.27 to 0.29 nA | B |
| Differential loop gain at 150 kHz | 17.9 | C |
| Differential phase margin | 68.3 deg at 2.0 MHz | C |
| CMFB phase margin | 59.1 deg at 3.7 MHz | C |

The runs are:
- A: `signoff sim DEV backend --corner tt --samples 0`
- B: `signoff sim DEV backend --corner tt` (30 mismatch samples)
- C: `signoff sim DEV loops --corner tt`

DEV is a developer configuration that includes the limits, lists the cells `postamp` and `demod` with the options `reltol=1e-4 method=gear`, and names the two decks above as the benches `backend` and `loops`.

The following were measured with short decks that are not kept in the project:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Filter time constant, 10 pF load (us) | 27.7 | 31.5 | 24.1 |
| Switch resistance at 1.6 V (kohm) | 1.33 | 1.63 | 1.21 |
| Power-down current, post-amplifier and demodulators (nA) | 0.07 | | 0.43 |
| DC current into INN with both inputs held at 1.6 V, 3 sigma of 30 samples (nA) | 13.6 | | |

The time constant is measured from a 100 mV step on one input with the clock static. The last row holds both inputs at a stiff 1.6 V, which is the DC situation in the chip once the DC loop has brought VTIA to VREF.

## Corners

At ss_cold and ff_hot the backend bench gives gain_i of 12.760 and 12.737, I/Q mismatch of 0.0047% and 0.0006%, and offsets below 0.001 nA. The differential phase margin is 71.1 and 65.6 degrees and the CMFB margin 63.0 and 54.9 degrees, with loop gains of 18.1 and 18.0 at 150 kHz. The filter time constant leaves the 25 to 30 us window at both corners because it follows the rppd and cap_cmim corners. A tighter spread would need a trim or a larger nominal margin, which the window does not allow.

## Known issues

- INN takes VREFB in the macro, not the filtered VREF. With INN on VREF, the post-amplifier's own offset (1.0 mV rms, from the 30 samples) appears as 21 x that at the output, and half of it drives about 4.3 nA rms through Rin + Rf into INN. Through the 10 Mohm VREF filter resistor that moves VREF by about 43 mV rms after FS_REF falls, far beyond the 40 uV that the wake-up budget allows. VREFB's noise reaches the input only divided by Rf, about 0.04 pA/rtHz for 10 nV/rtHz. The results above were taken with INN on a 10 Mohm and 25 pF stand-in for VREF, before this change.
- The post-amplifier and the INN source impedance rotate the signal by about 0.9 degrees at 150 kHz in this bench (the Q output shows -1.6% of the I output, and -3.7% at ff_hot). The rotation is common to I and Q, so it costs about 0.01% of transimpedance and nothing in I/Q match.
- The bench clocks are ideal, so the offset and I/Q figures leave out the level shifters' duty error and skew. Those will dominate both figures once the level shifters are in place.

## Design failures

- The first loop fixture reported a differential phase margin of 64 degrees. The sign of the current-injection ratio in Tian's formula was wrong, which we found by running the formula on a one-pole circuit with a known return ratio. With the sign corrected the margin was 47 degrees, set by the pole of the summing node. A 10 fF capacitor across Rf raised it to 66 degrees, and 15 fF brought it to 68 degrees after the input pair was doubled.
- With a 1.35 pF Miller capacitor the loop gain at 150 kHz was 11, too close to the required 10. We reduced it to 1.0 pF and doubled the input pair, which gives 17.9.
- The first backend deck lost its measured values, because each `tran` opens a new plot. The values are now carried across runs as control variables.
