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

Results after resizing
----------------------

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
