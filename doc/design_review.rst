Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working from the
requirements and the plan alone. A second reading of the plan added the cases numbered S1 and on.
Each finding below was worked by hand calculation; the last column names the test or run that now
covers it. Where that test is not built yet, the finding stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Integrator loads of 5 uA on 17 uA sinks. At +70 mV one clock in four lands the 8 uA DAC on the
       side that already carries 10 uA, so 18 uA enters a 17 uA sink, the NMOS cascode cuts off and
       about 0.04 FS is lost at half scale.
     - blocks agreement
     - Loads of 10 uA, sinks of about 23 uA, so a load exceeds Idac/2 + Gm x vin/2.
     - ``modulator`` prints ``cascode_min_ua`` at every corner for both half-scale inputs (5.1 to
       5.5 uA on the schematic); the agreement row, which waits for the model.
   * - R2
     - A PMOS-input CMFB amplifier at slow_cold leaves under 0.1 V for its tail, and the pairs steer
       fully at the state peaks, so the loop gain falls 23 dB.
     - phase margin and start-up at risk
     - NMOS input pairs on NMOS tails (``vbn``), ``vcm`` at about 0.52 x vdda.
     - ``cmfb`` at every corner, balanced and with the outputs held at the full-scale state;
       ``startup`` at every corner.
   * - R3
     - The plain pair is in moderate inversion and gives -44.3 dBc at slow_cold and worse at ff and
       -40 C, so a compensation of "more than 20 dB" leaves no margin on the HD3 row.
     - blocks hd3 at slow_cold
     - Pair at 12 uA with a smaller W/L, well tied to the common source, compensation designed at
       slow_cold for at least 19 dB, gain error reported per corner.
     - ``vi_hd3`` at every corner; the crossing runs (ff at -40 C and 1.32 V, ss at 85 C) before the
       corners are closed, not run yet.
   * - R4
     - Open-loop AC and noise benches rail on the first millivolts of offset, since the integrator's
       DC gain is about 1,400 and kit mismatch gives about 3 mV sigma.
     - blocks psrr and noise
     - DAC split (d = db) and a testbench DC servo from the integrator output to the input source,
       gain 1,000 and corner at 0.01 Hz, input-referred figures as ratios of responses.
     - ``psrr`` (20 samples), ``noise`` and ``cmfb`` print ``vout_op_mv``, the differential output at
       the operating point. It is printed, not bounded by a row; over the 20 psrr samples at typical
       it lies between -0.02 and 0.03 mV.
   * - R5
     - The drawn core's analog configuration could not include the models limits file and had no
       locked limits of its own.
     - blocks use case 2
     - A locked ``cacus_core.limits.toml`` of kind analog with the three corners and the hd3 row.
     - ``signoff run signoff/cacus_core.toml`` once the core is drawn (not built yet).
   * - R6
     - Flicker noise of small sinks, loads and the vbp diode gives about 26 uVrms against 20.
     - blocks noise
     - Least gate areas per device, long-channel bias diodes with RC-filtered lines, the DAC on its
       own bias ``vbpd``.
     - ``noise`` at every corner, with the contributions of pair, sinks, loads, DAC and bias.
   * - R7
     - A StrongARM with short channels at slow_cold: both outputs sag, both NAND inputs read low and
       q = qb = 1 for about 2 ns, which the offset row cancels.
     - margin at slow_cold
     - Regenerative devices long enough that the thresholds add to under 0.9 V at slow_cold.
     - ``modulator`` prints ``latch_equal_ns`` at every corner (0.14 to 0.42 ns on the schematic,
       with 0.5 um regenerative devices).
   * - R8
     - A PMOS diode at the reference pin lets the bench's 10 Mohm draw 0.1 uA/V of vdda into the
       reference, which alone gives 43 dB of supply rejection.
     - costs most of the psrr margin
     - The reference is pushed into an NMOS diode.
     - ``psrr`` with the 10 Mohm in place.
   * - R9
     - The step per clock was given as 0.2 V; the floating capacitor carries half of the current, so
       it is 98 mV.
     - cosmetic
     - Number corrected.
     - none needed
   * - S1
     - The model takes only HD3 from the V/I. With compensation paths near weak inversion, a fifth
       harmonic about 17.6 dB under the plain pair's third would remain at 5 kHz, so the model's
       SNDR would read 2 to 4 dB high.
     - could hide an sndr miss
     - The V/I characterization for the model records the static transfer curve at each corner,
       and the model uses the curve rather than a cubic term.
     - ``vi_hd3`` prints ``hd5_dbc`` beside ``hd3_dbc`` at every corner. On the schematic the fifth
       harmonic is -96.4, -90.5 and -100.9 dBc at typical, slow_cold and fast_hot, so the case does
       not arise with the compensation paths at 5.6/3 um. The model's use of the curve is not
       built yet.
