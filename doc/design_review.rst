Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation only. The
first review gave R1 to R9, the second S1 to S5. Each row names the test or run that covers it
now. A row whose cover is a part not built yet stands in ``signoff/pending`` as well.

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
       The planted fault ``tests/faults/inverting_reducer.patch`` gave -123 deg at tt. It joins the
       configuration once its runs at the other corners are checked (pending).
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
