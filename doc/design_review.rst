Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation only. The
first review gave R1 to R9, the second S1 to S5. The first transistor chain was reviewed later
and gave T1 to T12, P1 to P4 and Q1 to Q3. Each row names the test or run that covers it now.
A row whose cover is a part not built yet stands in ``signoff/pending`` as well.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A reducer built as a plain 1:N mirror reverses its current. With C_Z into int2's summing
       node the loop zero lands in the right half plane and the DC loop oscillates near 240 Hz
       once FS_LOOP falls.
     - blocks dc_shift, wake_up, transimpedance
     - Each reducer has a 1:N stage followed by a 1:1 mirror, so current enters the summing node
       when its input is above VREF, as with the resistor it replaces.
     - ``loops`` (dcloop_pm_deg, dcloop_fast_pm_deg) and ``chain`` after release, every corner.
       The planted fault ``tests/faults/inverting_reducer.patch`` is a [[fault]] of
       ``signoff/ketlia.toml`` and fails dcloop_stability at every corner (see T8).
   * - R2
     - The TIA drives about 80 kohm with a noise gain of about 37. With 1.2 mS its gain is about
       100 and Zt falls under 2.0 Mohm.
     - blocks transimpedance, function
     - Open-loop gain of at least 300 at 150 kHz into the real load, Rf raised to 240 kohm,
       current budget revised to 960 uA.
     - ``chain`` zt_mohm and ``loops`` tia_bw_mhz, every corner
   * - R3
     - In power-down int2's output drifts up to the detector's bias, and fast-settle slews it back
       too slowly for the wake-up time.
     - blocks wake_up
     - int2's output is held at the park tap (0.375 VREF) while FS_REF is high.
     - ``chain`` wake_us from a settled power-down, every corner
   * - R4
     - Bypassing the reducers in fast-settle leaves their offsets out of the fast equilibrium, so
       VTIA steps and ramps at release on mismatched parts.
     - blocks wake_up on mismatched parts
     - Fast-settle divides C1, C2 and C_Z by 25. The reducers stay in the loop.
     - Make target for the chain's wake-up over 30 mismatch seeds at tt (not built yet, pending)
   * - R5
     - Only PD resets the sequencer, so a supply ramp with PD low leaves flops and shifter latches
       random.
     - blocks startup
     - A power-on reset on VDDA holds PD and the sequencer's reset until both supplies are up.
       Level shifters power up asserted.
     - ``startup`` supply-ramp case, every corner. The Icarus reset test is pending.
   * - R6
     - A short VREF bypass window with a small filter leaves VREF millivolts off at release.
     - blocks wake_up at ss_cold
     - FS_REF is released at cycle 6, and the filter is sized for settling at ss_cold and noise
       at ff_hot together.
     - ``chain`` wake_us at ss_cold, ``noise`` at ff_hot
   * - R7
     - The noise table left out the post-amplifier's input resistors, int2's noise gain with int1
       through C_Z, and the VREFB buffer.
     - costs margin
     - Lines added, total 1.92 pA/rtHz at ff_hot.
     - ``noise`` in_parthz every corner, with the contributions grouped by block
   * - R8
     - No stability was shown for the reducer loops, the VREFB buffer, or int2 at 0 uA.
     - verification gap
     - Row aux_stability added, int2_stability is the worst of 0 and 100 uA.
     - ``loops`` aux_pm_deg and int2_pm_deg, every corner
   * - R9
     - A ripple target under 1% and settling within 150 us ask for incompatible filter time
       constants.
     - costs margin
     - No ripple target. The I output is read as its mean over each clock period, with a
       25 to 30 us filter.
     - ``chain`` wake_us definition, and ``tests/test_measure.py`` on known signals

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - With 1 mV of int2 input offset, reconnecting the parked part of C2 at FS_LOOP's fall moves
       int2's output by about 1 mV and VTIA by about 24 mV, which the normal-mode loop takes
       about 1.5 ms to remove.
     - blocks wake_up on mismatched parts
     - Not built yet. The parked plates must sit at their own summing node's voltage (an
       offset-cancelled buffer), and wake-up must be gated over mismatch.
     - Pending, with R4's mismatch run
   * - S2
     - The power-on reset on VDDA would drive a 1.2 V standard-cell input of the sequencer with
       up to 3.6 V.
     - overstress in silicon
     - A down-shifter of sg13_hv inverters on VDDD in the bias cell gives an active-low reset,
       so an absent VDDA holds the reset.
     - ``chain`` and ``startup`` with the down-shifter as transistors, every corner
   * - S3
     - Parked capacitors returned to the filtered VREF drag it while FS_REF is low, and the
       resulting path through the detector cancels the DC loop's feedback.
     - blocks wake_up
     - The parked plates return to VREFB, a buffered low-impedance copy of VREF.
     - ``chain`` wake_us, every corner, with the real bias cell. ``loops`` dcloop_fast_pm_deg
       still uses a stand-in VREF.
   * - S4
     - A tap of the VREF string can't hold int2's output while R_DC carries 100 uA, and int2 as a
       follower of 0.6 V would cut off its NMOS input pair.
     - blocks wake_up
     - A PMOS-input park amplifier compares int2's output with the unloaded tap and drives int2's
       summing node, so int2's own output stage sinks the bias. int1 is held at VREF meanwhile.
     - ``chain`` wake_us from a settled power-down, every corner
   * - S5
     - The noise bench without the bias cell misses VREF and VREFB noise, so the row can pass
       above 3 pA/rtHz.
     - verification gap
     - The noise bench contains the transistor-level bias cell with FS_REF and FS_LOOP low.
       Only the detector resistor is noiseless.
     - ``noise`` in_parthz, every corner

Review of the first transistor chain
------------------------------------

The first schematic chain was reviewed from the circuit side and the verification side, with
short decks of the reviewers' own. T1 to T12 come from that review, P1 to P4 from the review of
the changed park and reducer plan, and Q1 to Q3 from the review of the tracking reference.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - int1's x10 reducer gave 16.5 nA of offset current at 3 sigma, 165 mV of VTIA.
     - blocks transimpedance on real parts
     - Reducer 1 divides 0.6 uA instead of 2 uA, with 4/20 um NMOS units, a 6/24 um PMOS mirror
       and 4/16 um bias sources.
     - ``make vtia-mismatch`` (doc/records/vtia-mismatch.md, dcloop over 30 seeds at tt and
       ss_cold, schematic at 86c9aef): VTIA - VREF at 100 uA is -2.4 mV mean and 11.0 mV sigma at
       tt (35 mV at absolute mean plus 3 sigma) and 41.5 mV at ss_cold, within the 100 mV aim.
   * - T2
     - A fixed park tap left the macro waking in milliseconds at 0 uA.
     - blocks wake_up away from 100 uA
     - The park transconductor senses VTIA against VREF and drives int2's summing node.
     - ``make wake-bias`` (chain at 0, 50 and 100 uA, tt and ss_cold, schematic),
       doc/records/wake-bias.md: wake-up 241 to 261 us at tt and 207 to 241 us at ss_cold
   * - T3
     - Releasing FS_LOOP steps VTIA, and int2's offset through the parked C2 plates adds to it.
     - may cost wake_up on real parts
     - Not mended. The step is printed by ``dcloop`` (release0_mv, release1_mv).
     - ``dcloop`` at every corner (release0_mv, release1_mv at 0 and 100 uA): 3.0 and -0.8 mV at
       tt, -1.8 and -5.3 at ss_cold, 10.0 and 5.6 at ff_hot on the schematic with nominal devices
       (clean-clone CI run at d8dadff); sigma 55 to 59 mV over 6 seeds at tt (pending)
   * - T4
     - Stability rows came from rebuilt copies of the front end.
     - rows that could not fail on the cell they name
     - ``loops`` opens every loop on the cells at the driver and load pins that the parent joins,
       with the bias cell, the post-amplifier as load and the detector at 0 and 100 uA.
     - ``loops``, every corner. The C2 switch slip, tried once by hand at tt, stopped the settling
       transient with VTIA 1.59 V below VREF, so dcloop_pm_deg failed (doc/loops.md).
   * - T5
     - A tail that shrinks 15% between windows read as settled.
     - wake_up could pass while missed
     - The final value comes from three windows with the geometric tail extrapolated, bounded at
       0.2%, and the last step at 0.3%. Q gets the same check.
     - ``tests/test_measure.py``: a 3% tail decaying with 417 us, windows 0.5% apart, an unsettled
       Q, a known residual
   * - T6
     - The park loop's stability was not shown.
     - verification gap
     - aux_pm_deg includes the park loop at 0 and 100 uA. It was the worst aux loop at ff_hot
       (43.3 deg) until the park transconductor's degeneration became 4 Mohm of rhigh (P1).
     - ``loops`` aux_pm_deg, every corner
   * - T7
     - An open item with no colon left rows judged met.
     - open items that held nothing
     - Unfinished benches keep their rows as NAME:spec:ROW.
     - ``signoff/pending``
   * - T8
     - The inverting-reducer patch was never applied.
     - planted fault never applied
     - A [[fault]] on the loops bench with fails = "spec:dcloop_stability". The bench's settling
       transient stops once VTIA is 0.25 V from VREF after 200 us, so the fault's rerun is short.
     - the faults check of ``signoff run``: the settling transient stopped at 200 us with VTIA
       1.59, 0.46 and 1.45 V below VREF at tt, ss_cold and ff_hot (schematic, ``signoff sim`` on a
       patched copy)
   * - T9
     - The offset bench used ideal clocks and references.
     - offset row unproven
     - ``backend`` clocks the demodulators through the level shifters and takes VREF, VREFB and
       IB_POST from the bias cell.
     - ``backend``, 30 samples at tt: offset 0.0021 nA and I/Q mismatch 0.051% at 3 sigma, every
       sample with a figure once the shifters' latches got node sets (``signoff sim``, schematic).
       After the later bias and front-end changes sample 3 has no operating point (pending).
   * - T10
     - The chain stopped at ff_hot and the noise bench failed at tt.
     - rows without a figure
     - The chain's power-down operating point failed Newton's method on nodes that hang on off
       transistors; a 1 Tohm shunt on every node mends it. The loops and noise benches take their
       operating point by Newton's method from the node sets of a settled wake-up transient, with
       a 1e15 ohm shunt on every node in that second pass, which Newton's method needs at ss_cold.
     - ``chain`` at ff_hot (2.66 Mohm, 261 us, clean-clone CI run at d8dadff); ``noise`` at every
       corner (2.16 pA/rtHz at tt, 1.80 at ss_cold); ``loops`` at every corner
   * - T11
     - 49% clock duty read the transimpedance 15% low.
     - blocks transimpedance with a real chip's clocks
     - INN takes a buffered 10 us low-pass copy of VTIA.
     - ``make duty`` (still 0.3 to 2.1% off at 500 us with 49% and 51% duty, pending);
       ``backend`` postamp_dc_mv (70 mV, absolute mean plus 3 sigma, 29 of 30 samples, clean-clone
       CI run at d8dadff)
   * - T12
     - 10 mV of VDDA ripple at 150 kHz moved the I output by 20 mV.
     - blocks use next to a modulated source
     - Cut in the blocks (doc/supply.md): the cascode gates of the TIA and both integrators sit
       on a diode to VSSA, and the cascodes and the reducer amplifiers' input pairs have wells of
       their own. The rest comes through the fast-settle switches on SUM2 (pending).
     - ``make supply-rejection`` (doc/records/supply-rejection.md, schematic, AC at 150 kHz):
       0.140 nA per mV at tt and 0.122 at ss_cold referred to the input, from 0.715 and 0.659;
       ``make ripple`` (doc/records/ripple.md): the I output moves by 4.1 mV at tt and 3.9 mV at
       ss_cold, from 21 mV (pending)
   * - P1
     - A plain park pair is either unstable or too slow.
     - blocks wake_up
     - NMOS pair with split 0.5 uA tails and 4 Mohm of rhigh between the sources, about 0.5 uS.
       The first cut's 2 Mohm of rppd gave 43.3 deg at ff_hot (doc/frontend.md).
     - ``loops`` aux_pm_deg (park loop at 0 uA: 61.6 deg at ff_hot; aux_pm_deg 76.9 at tt and
       77.5 at ss_cold), ``chain`` wake_us
   * - P2
     - Ten fast-settle cycles left VTIA millivolts off at release.
     - blocks wake_up at ss_cold on real parts
     - The sequencer releases FS_LOOP after 20 counted cycles (14 after FS_REF).
     - ``chain`` wake_us at every corner
   * - P3
     - The reducer's four ratios gave 18 to 47 mV at 3 sigma.
     - misses the offset budget
     - Larger units at a third of the bias, see T1.
     - ``make vtia-mismatch``: 35 mV at tt and 41.5 mV at ss_cold at absolute mean plus 3 sigma,
       which includes the holding amplifier and the VREFB buffer
   * - P4
     - The wake-up budget counted too few cycles.
     - uses up the margin
     - The budget counts 2 synchronising and 20 counted cycles.
     - ``chain`` wake_us at every corner
   * - Q1
     - A VTIA step at release passes the tracking reference whole.
     - blocks wake_up past about 8 mV of step
     - Not mended, see T3.
     - ``dcloop`` release figures; ``make wake-mismatch`` (pending)
   * - Q2
     - The low-pass trails VTIA when the post-amplifier leaves clipping.
     - uses most of the wake-up margin
     - A transmission gate with a half-size dummy shorts the 1 Mohm while FS_REF is high.
     - ``chain`` wake_us at ss_cold
   * - Q3
     - The two amplifiers' offsets give about 80 mV at the output.
     - low
     - The post-amplifier's pair is 1.6 times its former area and the buffer's pair 384 um2.
     - ``backend`` postamp_dc_mv over 30 samples
