Crossings
=========

The sign-off corners pair slow devices with cold and low supply and fast devices with hot and high
supply. Before the corners were closed, each block's shortest bench was run once at the crossings
that the specification's ranges allow, outside CI, with ``make crossings``. The corners are defined
in ``crossings/cacus_crossings.toml``, which includes the sign-off configuration and adds them, so
every figure below simulates the drawn core's extraction with the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Passives
   * - ss_hot_low
     - ss
     - 1.08 V
     - 85 C
     - typical
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - typical
   * - ff_cold_high
     - ff
     - 1.32 V
     - -40 C
     - typical
   * - slow_cold_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - fast_hot_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs

Runs at the breakpoint clock and reltol 1e-4
--------------------------------------------

The figures of this section are of the circuit before the folded stack's new lines (the degenerated
folding sinks, the split integrator loads and their bias lines) and have not been run again on the
present circuit. ``make crossings`` has not been run since the whole-modulator and start-up decks
moved to reltol 1e-4 with the clock's corners as breakpoints (design notes, Stops of the
whole-modulator transients at reltol 1e-4), so the crossings of ``modulator_crossing``,
``modulator2`` and ``startup2`` with that setting are not recorded; the tables below are of the
earlier setting. What was run at crossings with it, from the composed sign-off decks, is the two
crossing rows of the first-order bench (ff at -40 C and 1.32 V: means of +-0.5938 FS, 63.90 uA; ff
at 85 C and 1.08 V: +-0.4766 FS, 64.83 uA) and ``startup`` at ss, 85 C, 1.08 V and ff, -40 C, 1.32
V, all without a stop and within 0.03 mV of the earlier start-up figures. The ``dither_ratio``
bench, new to ``make crossings``, read 0.9969 to 0.9988 at the five crossings (``signoff sim`` of
that bench alone), inside the 0.995 to 1.005 of the ``dither_weight`` row.

Headroom and noise of the folded stack at 85 C and 1.08 V
---------------------------------------------------------

The ``headroom`` and ``noise_crossing`` benches were run once at ss and ff at 85 C and 1.08 V, the
crossings where the integrator's stacks are tightest, on the design with the folded stack's new
lines (``signoff sim crossings/cacus_crossings.toml`` of the two benches at ``ss_hot_low`` and
``ff_hot_low``, drawn core extracted, outside CI). The noise meets the project's 12.5 uVrms. The
headroom misses the row's 50 mV at both, and the miss is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_hot_low
     - ff_hot_low
   * - ``vin_uvrms``
     - 12.21 uVrms
     - 11.71 uVrms
   * - ``headroom_mv``, first-order and second-order mode
     - -66.6, -77.3 mV
     - 14.9, 7.7 mV
   * - smallest group
     - the dither unit's cascode, -77.3 mV
     - the load cascodes, 7.7 mV
   * - DAC units, DAC cascodes
     - 19.5, -67.3 mV
     - 41.0, 13.9 mV
   * - folding-node cascodes, load cascodes
     - 24.7, 5.9 mV
     - 27.0, 7.7 mV
   * - CMFB sense devices, V/I tail
     - -4.3, 46.4 mV
     - 20.7, 147.2 mV
   * - integrator 2's PMOS and NMOS cascodes
     - 44.3, 34.1 mV
     - 31.3, 36.0 mV

At 1.08 V and 85 C the folding-node and load cascodes keep 6 to 27 mV at the held states, and at
ss the DAC cascodes, below a com that rests on the steering switch's vsg, leave saturation. The
sign-off corners, which pair the low supply with -40 C, read 53.0 to 55.2 mV.

Results with the retimed DAC and the second path
------------------------------------------------

These figures are of the circuit before the folded stack's new lines and have not been run again
on the present circuit. They are from one ``make crossings`` run (``make crossings JOBS=6``) on the
circuit with the retimed DAC, the nine DAC units and the second path, run beside two other
simulation jobs on the same 8 cores. ``modulator`` is the first-order bench (``modulator_crossing``,
a copy with no rows), and ``modulator2`` the second-order bench with the dither. Every figure that
was read meets its row.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot_low
     - ff_hot_low
     - ff_cold_high
     - slow_cold_bcs
     - fast_hot_wcs
   * - ``vi_hd3.hd3_dbc``
     - at most -63
     - -94.9
     - -78.1
     - -82.9
     - -77.4
     - -76.0
   * - ``vi_hd3.hd5_dbc``
     -
     - -101.1
     - -100.1
     - -89.6
     - -89.9
     - -100.8
   * - ``cmfb.phase_margin_deg``
     - at least 55
     - 71.1
     - 70.5
     - 76.0
     - 71.4
     - 74.8
   * - ``noise.vin_uvrms``
     - at most 20
     - 15.8
     - 14.4
     - 10.6
     - 11.4
     - 13.9
   * - ``startup.cm_error_mv``
     - within +-30
     - -3.47
     - -3.30
     - -2.64
     - -1.42
     - -3.61
   * - ``ref_loop.phase_margin_deg``
     - at least 55
     - 139.4
     - 140.3
     - 160.6
     - 149.7
     - 145.5
   * - ``retime.clkd_ns``
     - 6 to 16
     - 14.45
     - 13.90
     - 6.46
     - 8.63
     - 11.61
   * - ``retime.capture_ns``
     -
     - 13.75
     - 13.40
     - 6.14
     - 7.88
     - 11.29
   * - ``modulator.span_fs``
     - 0.5 to 1.5
     - 0.922
     - 0.938
     - 1.188
     - 1.188
     - 0.922
   * - ``modulator.offset_fs``
     - within +-0.01
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``modulator.idd_ua``
     -
     - 63.9
     - 64.6
     - 63.5
     - 62.6
     - 65.0
   * - ``modulator.cascode_min_ua``
     -
     - 5.32
     - 5.05
     - 3.90
     - 4.52
     - 4.69
   * - ``modulator.latch_equal_ns``
     -
     - 0.24
     - 0.16
     - 0.09
     - 0.24
     - 0.08
   * - ``modulator.agreement_fs``
     -
     - 0.0000
     - 0.0078
     - 0.0000
     - 0.0000
     - 0.0000
   * - ``modulator.solver_reruns``
     -
     - 1
     - 0
     - 0
     - 1
     - 1
   * - ``cmfb2.phase_margin_deg``
     - at least 55
     - 76.2
     - 76.3
     - 81.4
     - 77.9
     - 79.4
   * - ``startup2.cm_error_mv``
     - within +-30
     - -2.41
     - -2.38
     - -4.10
     - -0.84
     - -2.53
   * - ``modulator2.span_fs``
     - 0.5 to 1.5
     - 0.912
     - 0.943
     - 1.193
     - 1.186
     - 0.928
   * - ``modulator2.offset_fs``
     - within +-0.01
     - 0
     - 0
     - 0
     - 0.0039
     - 0
   * - ``modulator2.idd_ua``
     -
     - 71.4
     - 72.1
     - 71.2
     - 69.7
     - 72.8
   * - ``modulator2.agreement_fs``
     -
     - not read
     - not read
     - not read
     - not read
     - not read
   * - ``modulator2.solver_reruns``
     -
     - not read
     - not read
     - not read
     - not read
     - not read


``modulator2`` did not finish at any crossing: each run was stopped at its time limit (its log reads "had not finished
after 60 minutes") while the model's characterization was running, after both transients had
ended. Its span, offset and supply current above were read from those
transients' waveforms with the bench's own reading (``half_scale_run``), which also checks that the
retimed dither equals the sequence fed; its agreement with the model was not read at the crossings.
The second-order deck then still held the loose truncation bound, and its transients stopped early
and ran again with the default one, which the deck now keeps. ``solver_reruns`` counts those
reruns in the first-order bench. Listed as not done: ``modulator2`` agreement at the five
crossings.

Results after resizing, first-order circuit before the retimed DAC
------------------------------------------------------------------

These figures are from ``make crossings`` on the circuit as it now stands, with the ``modulator``
and ``startup`` runs repeated after their solver options changed (see the design notes, "Time step
too small at a clock edge"). Every run finished and every figure meets its row.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot_low
     - ff_hot_low
     - ff_cold_high
     - slow_cold_bcs
     - fast_hot_wcs
   * - ``vi_hd3.hd3_dbc``
     - at most -63
     - -95.1
     - -78.1
     - -82.8
     - -77.4
     - -76.0
   * - ``vi_hd3.hd5_dbc``
     -
     - -101.1
     - -100.1
     - -89.6
     - -89.9
     - -100.8
   * - ``cmfb.phase_margin_deg``
     - at least 55
     - 71.0
     - 70.4
     - 75.9
     - 71.4
     - 74.7
   * - ``noise.vin_uvrms``
     - at most 20
     - 17.0
     - 15.6
     - 11.6
     - 12.4
     - 15.3
   * - ``startup.cm_error_mv``
     - within +-30
     - -3.66
     - -3.71
     - -2.33
     - -2.25
     - -4.38
   * - ``ref_loop.phase_margin_deg``
     - at least 55
     - 139.4
     - 140.3
     - 160.6
     - 149.7
     - 145.5
   * - ``modulator.span_fs``
     - 0.5 to 1.5
     - 0.922
     - 0.938
     - 1.188
     - 1.188
     - 0.922
   * - ``modulator.offset_fs``
     - within +-0.01
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``modulator.idd_ua``
     -
     - 62.7
     - 63.2
     - 62.2
     - 61.4
     - 63.4
   * - ``modulator.cascode_min_ua``
     -
     - 5.31
     - 5.04
     - 3.89
     - 4.48
     - 4.67
   * - ``modulator.latch_equal_ns``
     -
     - 0.39
     - 0.24
     - 0.14
     - 0.41
     - 0.15

Failures met on the way
-----------------------

The first run was made on the first transistor circuit, ``vi_hd3`` and ``modulator`` with the core
as its schematic and ``cmfb``, ``noise`` and ``startup`` with the drawn core extracted. It gave HD3 of -74.6, -72.6, -76.0, -79.3 and -71.0 dBc, CMFB
phase margins of 71.6 to 76.7 degrees and start-up errors within 1.5 mV at the five crossings in the
order above. The ``modulator`` transient stopped at ff_hot_low ("timestep too small, trouble with
node iref" at 19 us), and read spans of 0.930, 1.203, 1.203 and 0.938 FS with offsets of -0.0039, 0,
0 and 0 FS at the other four. ``noise`` gave no figure, because its post-processing could not group
the extracted core's renumbered devices; it now groups them by their nets.

The second run, after the mismatch resizing and with the ``modulator`` bench on the KLU solver alone,
found three failures. ``noise`` read 20.2 uVrms at ss_hot_low, over the 20 uVrms row, with 14.5
uVrms from the ``vbpc`` generator's 2/1 um devices reaching the DAC current; those devices now have
four times their area, and the same crossing reads 17.0 uVrms. The ``modulator`` transient stopped
at ff_cold_high (33.4 us), and the ``startup`` transient stopped at ss_hot_low (12.6 us) and
ff_cold_high (14.4 us), all with the same junction-model fault; both benches now also run at a
relative tolerance of 1e-5.

Each of these cases is kept as a row of the project's own in ``signoff/cacus.toml``, run in CI at a
sign-off corner with its temperature or supply moved to the crossing's: ``noise_slow_hot`` (ss,
1.08 V, 85 C), ``converts_fast_cold`` and ``startup_fast_cold`` (ff, 1.32 V, -40 C),
``converts_fast_low_supply`` (ff, 1.08 V, 85 C) and ``startup_slow_hot`` (ss, 1.08 V, 85 C). They use
the sign-off corners' passives, not the crossings' typical ones.
