# Chain integration

The top netlist `circuit/ketlia.sp` connects the five leaf cells and the sequencer. The sequencer
runs in ngspice through d_cosim and Icarus, compiled by `make rtl` into
`build/rtl/sequencer.vvp`. Its one input vector is {PORB_D, PD, CLKI} and its output vector is
{FS_LOOP, FS_REF}, both most significant bit first in the instance's port lists. The outputs
drive the FS_REF and FS_LOOP level shifters through bridges at VDDD levels.

| Net | From | To |
|---|---|---|
| PD, CLKI, CLKQ | pins (VDDD) | level shifters, and PD and CLKI also to the sequencer |
| PORB_D | bias (VDDD down-shifter) | sequencer reset |
| FS_REF, FS_LOOP | sequencer (VDDD) | level shifters, then bias and frontend |
| PDX_H, PDXB_H | bias | frontend, postamp |
| VREF | bias (filtered) | TIA, integrators, reducers |
| VREFB | bias (buffer) | postamp INN and CMFB reference, parked capacitor plates |

## Sequencer

`rtl/sequencer.sv` holds FS_REF and FS_LOOP high while PD is high or PORB_D is low, with
asynchronous assertion. The release passes through two flops on CLKI, and a counter then counts
CLKI rising edges.

| Parameter | Value | Effect |
|---|---|---|
| REF_CYCLES | 6 | FS_REF falls on the 6th counted edge (8 edges after the release) |
| LOOP_CYCLES | 20 | FS_LOOP falls on the 20th counted edge (22 edges, 21 to 22 CLKI periods after the release) |

The counter stops once FS_LOOP has fallen. If CLKI stops, the loop stays in fast-settle.

## Testbench

`benches/harness.sp` holds what the `chain` and `supply` benches share. IREF is sunk by a kit
NMOS mirror of 8/16 um devices fed with 10 uA. The detector is 15 kohm with 5 pF, returned to a
source 1.5 V above VREF. That VREF comes from a replica bias cell that stays powered from its own
supply, so the chain can start from a settled power-down without a second run. Clocks and PD come
from VDDD sources with 2 ns edges through 200 ohm, and each output carries 10 pF.

The chain releases PD at 20.5 us and runs to 500 us. `scripts/measure.py chain` takes the mean of
each output over every CLKI period, takes the last ten periods as final after checking them
against the ten before (0.3%), and reports the end of the first period from which the I output
stays within 1% of final.

## Design failures

- Sequencer counting two edges per clock edge. The adc_bridge had a band between in_low and
  in_high, so each edge passed through x, which Icarus took as a second rising edge. FS_REF fell
  after four counted cycles instead of six. The bridges now switch at one threshold, VDDD/2.
- Post-amplifier current into the filtered VREF. The post-amplifier's offset (about 1 mV rms)
  appears 21 times at its outputs and drives about 4 nA rms through its INN input resistor. Into
  the 10 Mohm VREF filter that is tens of millivolts. INN now takes VREFB, the buffered copy.
- Park current 2% above the detector bias. The bench's IREF mirror of 4/2 um devices gave
  10.37 uA, because its output sits 1.3 V above its diode. VREF and the park current followed.
  The bench mirror now uses 8/16 um devices (10.02 uA).
- Park current 1.3% off from the string. R_DC had its own length for 10 kohm, while VTAP comes from
  a string of other 10 kohm units. The park current is 5 units of string current over R_DC, so
  R_DC is now one string unit (2 x 76.6 um), and the ratio holds at every corner.
- DC operating points of the front end. Newton's method and its stepping fail on the DC loop. The
  `noise` and `loops` benches take their operating point from a pseudo-transient (`optran`), which
  must be long enough for int2 to slew to its park level. A detector source changed with `alter`
  after a first operating point broke the second one. The noise bench now sets it with
  `alterparam` and `reset`.
- Fast-settle window too short for the park residual. The DC loop's fast-settle time constant is
  about 17 us, and the park level leaves a residual of up to a few hundred millivolts at VTIA when
  FS_REF falls. With FS_LOOP falling 4 cycles after FS_REF, the residual was still tens of
  millivolts at release and took the normal loop's 0.4 ms tail to clear. The chain at tt gave
  wake_us of 154, 140 and 221 us for LOOP_CYCLES of 10, 16 and 20 (the run with 10 stopped at
  323 us on a time-step failure, so its figure rests on a shorter final window). LOOP_CYCLES is
  now 20.
- Chain run time. The whole macro takes about 15 to 20 CPU minutes a corner for 500 us, at about
  10 Newton iterations a time point. The chain was shortened from 650 to 500 us.

## Results of this revision

One run of `.ci/run` on a clean clone of revision 125ba70 (schematic) gave the figures in the
README's table. At tt the chain reads 2.96 Mohm in phase, 3.01 Mohm in magnitude and wakes in
207 us, and at ss_cold 3.21 Mohm, 3.28 Mohm and 261 us. Every loops row is met at every corner.
Two benches gave no figure at one corner each, and the rows concerned stand in
`signoff/pending`:

- `chain` at ff_hot stopped at 268 us with a time-step failure in the CLKI level shifter's latch.
  The same corner ran to the end before Cf changed from 0.27 to 0.22 pF (2.69 Mohm, 234 us).
- `noise` at tt stopped in its pseudo-transient operating point, which now takes 100 ns steps
  because 1 us steps failed at ff_hot.

## Design failures of the corner work

- Newton's method fails on the front end in every mode, even in power-down. In power-down the
  summing nodes hang on off transistors. `.option rshunt=1e12` (2 pA at most on any node) mends
  the chain's power-down operating point, which had failed at ff_hot. In the active modes the DC
  loop's gain defeats it, and ngspice's fallback transient op ends unsettled (VTIA on a rail). The
  loops bench therefore settles a transient through the real wake-up sequence, writes every node
  as a node set and solves the operating point by Newton alone from there.
- The park transconductor's output floated while FS_REF was low, and Newton's method crawled on it
  at 0.1 mV per iteration. A small switch now holds it at VREFB while idle.
- The noise bench's 10 ms pseudo-transient ended unsettled at ss_cold (VTIA 1.72 V below VREF in
  the CI runs at d8dadff and c7b9c6c), and Newton's method from the node sets of the loops bench's
  settled transient ended without convergence at ss_cold, although no node moved by more than
  1 uV between its last two iterations. The cause is nodes with almost no conductance at -40 C
  (the parked plates behind off switches). A 1e15 ohm shunt on every node in the second reading
  only mends it. The noise bench now works as the loops bench does: a 2 ms transient through the
  wake-up sequence, then node sets, the shunt and Newton's method, with the detector source moved
  to VREF + 1.5 V by `alterparam`. At tt it gives 2.15712 pA/rtHz against 2.15713 from the
  pseudo-transient (CI run at c7b9c6c), and its first pass takes 30 s at ss_cold instead of the
  old bench's 30 minutes.
- Transients with the bias cell stopped with 'timestep too small' about 8 us after PD fell, when
  the power-on timer flips its latch. Tighter step control (`trtol=1 chgtol=1e-16`) mended it in
  the loops and dcloop benches. Wire loads of a few fF on the bias cell's logic nodes made it worse
  (the start-up bench then stopped at 18 us) and were taken out again, so the bias cell still has
  none.
- The charge tolerance of 1e-16 later proved to cost most of the run time. It doubled the chain's
  time steps, and on the extracted front end, whose wire capacitors are mostly under 0.1 fF, the
  dcloop bench had not ended after 45 minutes. With the shunt on every node the chain and supply
  benches now run at the default tolerances. In 120 us chain runs the I and Q outputs agreed with
  the old setting within 0.05 mV at 20, 60, 100 and 119 us at all three corners, and the supply
  figures within 0.1%. The dcloop, loops and noise benches keep `trtol=1`, which dcloop and loops
  still need at PD's fall, and drop the charge tolerance, which moved none of their figures at tt
  and ff_hot. The extracted dcloop run now takes 2 to 3 minutes.
- Matching the fast-settle transmission gates for equal NMOS and PMOS channel area made the release
  step worse (9.1 against 8.0 mV at tt), so the PMOS stays twice the NMOS.
- The harness's replica bias cell first took the macro's VDDD source, so its leakage counted in the
  supply figures. On a VDDD source of its own, whose branch then carries only leakage, the chain at
  ff_hot stopped with 'timestep too small' at the CLKI edge at 87.7 us, the blamed node being that
  source's branch. The same deck with the replica back on the macro's VDDD, or with 10 ohm and
  1 pF between its own source and the cell, ran to 500 us and gave the figures of the shared
  supply (2.661 Mohm, 260.5 us, schematic, ngspice on the run folder). The harness uses the
  resistor and capacitor.
- The top netlist carries estimated wire loads on the routes between cells (30 fF on VTIA, 50 to
  100 fF on the clock, mode and reference lines). With them and the park transconductor's lower gm
  (doc/frontend.md) together, the chain at tt stayed at 2.935 Mohm and woke in 247.2 us instead
  of 240.5. The two changes were not run apart. The lower gm leaves VTIA 11 mV from VREF at the
  end of park instead of 6 (loops bench, tt).
- With the wire loads above in place, the chain at ff_hot stopped again with 'timestep too small'
  at 87.67 us, the CLKI edge at which the sequencer lowers FS_REF, each time blaming a different
  source branch. The sequencer's output bridge then switches 1.1 to 1.3 ns after the CLKI edge,
  between the edge's own breakpoints. With the bridge's edges at 1 ns instead of 200 ps, or with
  the d_cosim delay at 1 ns, the same deck ran through (ngspice on copies of the run folder, 100 us).
  The bridge now has 1 ns edges, and the chain ran to its end at all three corners (2.943, 3.213
  and 2.665 Mohm; 247, 214 and 261 us at tt, ss_cold and ff_hot, `signoff sim`, schematic).
- The bias cell now carries wire loads on its analog routes only (PBIAS, NBIAS, NCASCODE,
  VCASCODE, VSTRING and the cascode mid nodes). Start-up moved by under 0.03 us at every corner.
