CACUS datasheet
===============

CACUS is a continuous-time, 1-bit sigma-delta modulator for the voice channel of a digital MEMS
microphone, on IHP SG13G2 with sg13_lv MOS only. The input voltage becomes a current in a
compensated PMOS pair, whose compensation paths shed current into the pair as the input grows so
that its gm stays flat. That current and the current of a 1-bit feedback DAC are integrated on a
floating MIM capacitor in a folded-cascode integrator. A StrongARM comparator decides at each rising
edge of the 4.096 MHz clock, and a flip-flop on a delayed clock (clkd, 6 to 16 ns after the edge)
retimes the decision, so that the DAC switches at a fixed instant and the bit that leaves the macro
is the bit that the DAC used. A sinc3 decimator by 256 turns the bitstream into 25-bit words at
16 kHz.

The macro has two modes, set by the ``order2`` pin. First-order mode is the loop above; every row of
the specification is judged in it. Second-order mode adds a transconductor and a second integrator
(``cacus_gm2``, ``cacus_integrator2`` and its common-mode loop ``cacus_cmfb2``), a second input pair
of the comparator on the second state (feed-forward), and a ninth DAC unit of one eighth of the DAC
current that a pseudo-random dither bit from the logic steers. The logic adds the dither back
(subtractive dither). In first-order mode the second path is powered down and the dither unit's
current goes to vssa.

Every figure below names its source. *Extracted* is the whole circuit on transistors with the drawn
core (``cacus_vi`` and ``cacus_dac``) extracted by Magic (capacitance only) and the other blocks as
schematics with estimated wire loads. *Model* is the real-number loop model in Icarus, with the
parameters that its characterization measured on that same netlist at the corner. *Logic* is the
RTL in Icarus, and *flow* its routed netlist from the kit's stock OpenROAD flow. The figures come
from two kinds of run. *Sim* is ``signoff run signoff/cacus.toml`` in the last clean-clone CI run
for the two performance tables, and ``signoff sim signoff/cacus.toml BENCH`` at the corners, with
the same netlists, for the other figures; CI prints its own figures for every row. *Records* is ``make records`` followed by ``make plots``, whose
results are in ``doc/records/``.

The corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot
(ff, 1.32 V, 85 C, bcs passives).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``vdda``, ``vssa``
     - supply
     - analog supply, 1.08 to 1.32 V, and ground
   * - ``inp``, ``inn``
     - in
     - differential input at a 0.3 V common mode, through a 1 kohm source impedance each side
   * - ``clk``
     - in
     - clock, 4.096 MHz; the comparator decides on the rising edge
   * - ``iref``
     - in
     - reference current, 2 uA pushed into the pin
   * - ``order2``
     - in
     - mode: low for first-order mode, high for second-order mode; driven from the logic's supply
   * - ``dith``
     - in
     - dither bit from ``cacus_dither`` (the logic), retimed with the decision; the logic holds
       it low in first-order mode (its LFSR rests at the seed), and the retiming block ignores it
       there
   * - ``bs``, ``bsb``
     - out
     - bitstream and its complement; ``bs`` is high for a one, and a positive input gives more ones
   * - ``rst_n``
     - in
     - logic reset, asserted asynchronously, released at the second rising edge of ``clk``; it
       also sets the dither LFSR to its seed
   * - ``data[24:0]``
     - out
     - decimator word at 16 kHz, unsigned, 2^23 for a zero input and a DC gain of 2^24; in
       second-order mode the dither is added back, and the word runs from 0 to 2^24 + 2^21, so it
       never wraps
   * - ``valid``
     - out
     - one-clock pulse with each new word

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - supply
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 85 C
   * - clock
     - 4.096 MHz, oversampling ratio 256 for a 20 Hz to 8 kHz band
   * - full scale
     - 140 mV peak differential, the input at which the V/I output equals the DAC current at
       typical
   * - input common mode
     - 0.3 V
   * - reference current
     - 2 uA

Performance
-----------

First-order mode: the binding rows of the specification, with the project's own rows beside them.
SNDR rows are the model's at 70 mV peak and 1 kHz on 2^18 clocks.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - Source
   * - SNDR at -6 dBFS, 1 kHz, 20 Hz to 8 kHz
     - at least 60 dB (stretch 64)
     - 63.77
     - 64.18
     - 63.44
     - model, sim
   * - V/I HD3 at -6 dBFS, 1 kHz, the folded current into outputs held at the common mode, DAC
       current split
     - at most -63 dBc (stretch -70)
     - -98.27
     - -78.10
     - -85.10
     - extracted, sim
   * - input noise, 20 Hz to 8 kHz, a ``.noise`` estimate
     - at most 20 uVrms
     - 10.76
     - 9.42
     - 11.76
     - extracted, sim
   * - supply rejection, 1 Hz to 1 MHz, worst of 20 mismatch samples
     - at least 40 dB
     - 54.27
     -
     -
     - extracted, sim
   * - bitstream offset before trim
     - within +-0.01 FS
     - 0
     - 0
     - 0
     - extracted, sim
   * - bitstream offset, 8 mismatch samples
     - within +-0.01 FS
     - -0.0039 to +0.0039
     -
     -
     - extracted
   * - CMFB phase margin
     - at least 55 deg
     - 76.0
     - 82.7
     - 64.6
     - extracted, sim
   * - analog supply current
     - at most 80 uA at typical
     - 69.69
     - 66.82
     - 72.12
     - extracted, sim
   * - model against transistors, +-70 mV means
     - at most 0.02 FS (at every corner, the project's row)
     - 0
     - 0
     - 0
     - extracted and model, sim
   * - span of the +-70 mV means
     - 0.5 to 1.5 FS
     - 1.016
     - 1.172
     - 0.906
     - extracted, sim
   * - start-up, output common mode error 20 us after a 10 us supply ramp from 0 V
     - within +-30 mV
     - 0.77
     - -4.65
     - -3.38
     - extracted, sim
   * - input offset sigma, 20 mismatch samples
     - at most 0.35 mV
     - 0.279
     -
     -
     - extracted, sim
   * - reference loop phase margin
     - at least 55 deg
     - 106.6
     - 114.4
     - 100.2
     - extracted, sim
   * - delayed clock clkd after the edge
     - 6 to 16 ns
     - 9.77
     - 9.04
     - 11.29
     - schematic, sim
   * - dither unit to DAC unit, sigma of 20 mismatch samples
     - at most 0.3%
     - 0.217%
     -
     -
     - extracted, sim
   * - decimator outputs that differ from the reference, both modes
     - 0
     - 0 of 190
     -
     -
     - logic, sim
   * - logic output bits unknown after reset
     - 0
     - 0
     -
     -
     - logic, sim
   * - routing violations, worst slack at the slow and the fast corner with a 5% derate
     - 0, at least 0 ns
     - 0, 0.535 ns, 0.194 ns
     -
     -
     - flow, sim

The agreement row of the specification binds at typical only; the project's row
``agreement_every_corner`` holds it at every corner in first-order mode. The model's V/I transfer
is now the mean of the sweeps with the DAC into either folding node, which brought fast_hot from
0.0234 FS to 0.0078 FS (design notes). The eight mismatch samples of the ``modulator`` bench read -0.0039 to
+0.0039 FS. The input offset row reads 0.279 mV with the degenerated folding sinks and the split
loads (0.479 mV before, design notes, The folded stack on the drawn core). The SNDR of a first-order
loop is tonal, so it moves by about 1 dB with a small change of amplitude.

The pair's HD3 sits near a cancellation and depends on the folding nodes' swing, which the loop
keeps small in the band, so the HD3 row is not the V/I's distortion in operation. The start-up row
holds for the ``startup`` bench's 10 us ramp. After a 1 us ramp the common mode is still outside
the row's +-30 mV 20 us later (a transient of the same extracted circuit outside the sign-off, at
typical, fast_hot and ss, 1.08 V, 85 C), and the loop converts once it settles.

Second-order mode: the project's own rows, with the dither on.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - Source
   * - SNDR at -6 dBFS, 1 kHz
     - at least 68 dB
     - 72.95
     - 72.04
     - 72.16
     - model, sim
   * - SNDR at -60 dBFS, 1 kHz
     - at least 10 dB
     - 19.20
     - 20.35
     - 18.49
     - model, sim
   * - mean of 2^18 clocks at 0.0005 FS DC, over that input
     - 0.7 to 1.3
     - 1.022
     - 1.175
     - 0.931
     - model, sim
   * - mean after 1.2 FS held for 600 clocks, less the same clocks without it
     - within +-0.01 FS
     - 0
     - 0
     - 0
     - model, sim
   * - span of the +-70 mV means of y + g d
     - 0.5 to 1.5 FS
     - 1.021
     - 1.209
     - 0.928
     - extracted, sim
   * - bitstream offset, y + g d
     - within +-0.01 FS
     - 0
     - -0.0156, not met
     - 0
     - extracted, sim
   * - analog supply current
     - at most 80 uA at typical
     - 76.93
     - 76.98
     - 79.65
     - extracted, sim
   * - model against transistors
     - at most 0.02 FS at typical
     - 0
     -
     -
     - extracted and model, sim
   * - second CMFB phase margin
     - at least 55 deg
     - 78.7
     - 83.0
     - 71.8
     - extracted, sim
   * - start-up of both integrators' common mode
     - within +-30 mV
     - 6.75
     - -3.12
     - -10.94
     - extracted, sim
   * - g2, second integrator's gain a clock
     - reported
     - 0.244
     - 0.219
     - 0.279
     - model characterization, sim
   * - a, comparator weight of the second state
     - reported
     - 1.018
     - 0.997
     - 0.995
     - model characterization, sim

The figures of this table are those of the last clean-clone CI run. The bitstream offset at
slow_cold misses its row: the operating point that starts the -70 mV run there takes the bias in
its zero state, so that run begins with the bias still starting and the two runs are no longer
mirror images. The row is on the pending list. The ``modulator2`` bench compares the model with the
transistors at typical alone, where the agreement row binds.

Gain error and overload
-----------------------

The records below come from a ``make records`` run on this design (``doc/records/runs.csv``),
whose last step, ``python -m cacus.records`` with its 146 model runs, was run on its own after the
make run had been stopped. Its ``model`` step (580 s) and its ``overload`` step (1,032 s) ran in
full and all 146 model runs ran. Its ``span`` step lost slow_cold to the step's former 30-minute limit, after a transient
that stopped at the loose truncation bound was run again at the default one, so the transistor gain
error at slow_cold is missing; its ``dead_zone`` step was stopped before it ended, to give a
CI run the cores, so the dead zone has not been recorded on transistors for this design.

Gain error is reported, not bound, because the DSP trims it. It follows the pair's mobility, since
the reference current is fixed. The overload input is the input at which the fitted V/I curve
reaches the DAC current.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain error, transistors
     - Gain error, model
     - Overload input
   * - typical
     - +1.6%
     - +2.5%
     - 136.2 mV
   * - slow_cold
     - not recorded (see above); span 1.172 FS in the CI run, +17.2%
     - +17.1%
     - 119.1 mV
   * - fast_hot
     - -4.7%
     - -6.1%
     - 148.8 mV

The transistor gain error is the span of the ``modulator`` bench's means at +-70 mV less one, from
256 clocks, so it is good to about 0.8%. The model's is its mean over 2^18 clocks at +70 mV DC.

The model holds the integrator within the swing measured at each corner. One overload point was
compared with the whole modulator on transistors at slow_cold, from the same starting states, over
256 clocks after 32 (records). At 130 mV both read a mean of exactly +-1, so the comparator never
toggles. At 110 mV, where the integrator still switches, the transistors read +-0.9297 and the model
+-0.9453, four counts of the window apart.

SNDR against amplitude
----------------------

.. image:: cacus_sndr_amplitude.png

First-order mode:

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak SNDR
     - at
     - SNDR at -6 dBFS
     - Dynamic range, estimated
   * - typical
     - 65.5 dB
     - -2 dBFS
     - 63.0 dB
     - 60.1 dB
   * - slow_cold
     - 64.8 dB
     - -4 dBFS
     - 64.4 dB
     - 71.4 dB
   * - fast_hot
     - 65.3 dB
     - 0 dBFS
     - 63.0 dB
     - 66.5 dB

Second-order mode, with dither, y + g d:

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak SNDR
     - at
     - SNDR at -6 dBFS
     - Dynamic range, estimated
   * - typical
     - 72.9 dB
     - -4 dBFS
     - 71.5 dB
     - 77.7 dB
   * - slow_cold
     - 71.1 dB
     - -6 dBFS
     - 71.1 dB
     - 78.8 dB
   * - fast_hot
     - 73.8 dB
     - -2 dBFS
     - 70.2 dB
     - 76.6 dB

All figures are from the model (records), with the parameters of the records' ``model`` step. The
dynamic range runs from 0 dBFS down to the input at which a line fitted to the SNDR reaches 0 dB,
from -40 to -20 dBFS in first-order mode and from -60 to -20 dBFS in second-order mode. In
second-order mode that line rises by 1.00 dB per dB, so the estimate holds; in first-order mode it
rises by 1.04 to 1.38 dB per dB, and the tone sinks into the loop's idle tones below -50 dBFS
(about 10 to 12 dB of SNDR at -50 dBFS, about 0 dB at -60 dBFS), so the first-order figure is an
upper estimate. The SNDR at -6 dBFS of these records differs from the ``sndr`` row's (62.73, 64.18
and 62.63 dB) because the records' tone runs at each amplitude with its own seeded noise; the row
is the specification's figure. At slow_cold the overload input (119.1 mV) lies below full scale, so
SNDR falls from -3 dBFS upward.

.. image:: cacus_spectrum.png

The spectrum is the model's at typical with a 1 kHz tone at -6 dBFS, 2^18 clocks and a
Blackman-Harris window.

Idle channel and the dead zone
------------------------------

.. image:: cacus_idle_tones.png

With the DAC retimed to a fixed instant, the first-order dead zone of the model without noise runs
from -0.00054 to +0.00054 FS at typical, -0.00048 to +0.00048 FS at slow_cold and -0.00073 to
+0.00073 FS at fast_hot (records, ``dead_zone_model.csv``), against -0.0025 to +0.0025 FS for the
circuit before the retimed DAC (an earlier records run, on the idle sweep). It shrank to the
leak's share, as planned. The first-order ``dc_small_ratio`` at 0.0005 FS (0.458, 0.732 and 0.015 at
the three corners, ``model`` bench) shows the zone's remainder; in second-order mode the same figure
reads 1.038, 1.175 and 0.946.

With the zone this narrow, a first-order part idles with in-band lines for small offsets: over the
idle sweep at typical (offsets from -0.01 to +0.01 FS with no input) the loudest in-band line is
-55.8 dBFS at 6.09 kHz for an offset of -0.0015 FS, lines of -72 to -75 dBFS stand at +-0.0005 FS,
and from about +-0.0045 FS outward they lie between -89 and -92 dBFS. Only an offset of exactly
zero idles at fs/2 in this sweep. The second-order mode with subtractive dither is the mode for
small signals: its SNDR follows the input down to about -80 dBFS.

V/I transfer
------------

.. image:: cacus_transfer_error.png

The error of the V/I's folded current against its chord through +-70 mV, in % of the DAC current,
from the DC sweep that characterizes the model (extracted, records):

.. list-table::
   :header-rows: 1

   * - Corner
     - within +-70 mV
     - within +-140 mV
     - within +-160 mV
   * - typical
     - 0.0015% at -55 mV
     - -0.129% at -140 mV
     - -0.133% at -145 mV
   * - slow_cold
     - 0.0127% at -50 mV
     - -0.268% at -135 mV
     - -0.268% at -135 mV
   * - fast_hot
     - 0.0032% at +35 mV
     - -0.033% at -140 mV
     - -0.034% at -145 mV

Model parameters
----------------

As the ``model`` bench measured them in ``make records`` on this design (extracted core, the other
blocks as schematics):

.. list-table::
   :header-rows: 1

   * - Parameter
     - typical
     - slow_cold
     - fast_hot
   * - i_vi / IDAC at 70 mV
     - 0.513
     - 0.586
     - 0.470
   * - IDAC
     - 7.38 uA
     - 7.32 uA
     - 7.29 uA
   * - dither unit current, IDITH
     - 0.921 uA
     - 0.914 uA
     - 0.909 uA
   * - C_INT
     - 21.6 pF
     - 23.7 pF
     - 19.5 pF
   * - R_OUT
     - 7.05 Mohm
     - 6.62 Mohm
     - 5.69 Mohm
   * - swing, V_HIGH = -V_LOW
     - 0.863 V
     - 0.736 V
     - 1.002 V
   * - comparator delay, 100 mV to 0.1 mV
     - 1.19 to 2.24 ns
     - 1.98 to 3.47 ns
     - 0.92 to 1.76 ns
   * - delayed clock of the retiming flip-flops
     - 9.77 ns
     - 9.04 ns
     - 11.29 ns
   * - DAC current lag behind its drive
     - 27.6 ns
     - 23.1 ns
     - 33.3 ns
   * - DAC delay from the clock edge, T_DAC
     - 37.7 ns
     - 32.8 ns
     - 44.8 ns
   * - latest decision that is kept, T_CAPTURE
     - 9.28 ns
     - 8.40 ns
     - 10.98 ns
   * - step per clock, IDAC x T / C_INT
     - 83.4 mV
     - 75.3 mV
     - 91.5 mV
   * - noise
     - 10.76 uVrms
     - 9.42 uVrms
     - 11.76 uVrms
   * - Gm2
     - 2.01 uS
     - 1.98 uS
     - 2.09 uS
   * - C2, referred to the differential current
     - 2.00 pF
     - 2.19 pF
     - 1.81 pF
   * - R_OUT2
     - 108 Mohm
     - 91.7 Mohm
     - 119 Mohm
   * - second swing, V2_HIGH = -V2_LOW
     - 0.676 V
     - 0.442 V
     - 0.628 V
   * - g2 = Gm2 T / C2
     - 0.245
     - 0.220
     - 0.281
   * - comparator weight of v1 against v2, a
     - 1.018
     - 0.999
     - 0.995

IDAC and i_vi are both ip - in at the folding nodes, and C_INT refers the differential output to
that current, so C_INT is about twice the floating 10 pF capacitor. T_DAC is the delayed clock plus
the flip-flop's own delay and the DAC current's lag, and the model switches its DAC at that fixed
instant; a decision later than T_CAPTURE after the edge repeats the previous bit. The comparator's
slowest decision (2.24, 3.47 and 1.76 ns) lies well before the delayed clock at each corner.

Decimator
---------

The decimator's word after the edge j = 255 + 256 m is the sinc3 sum of the bits from edges j - 768
to j - 3, counting rising edges from the third one after ``rst_n`` rises. Its latency to the centre
of the impulse response is therefore about 386 clocks, or 94 us.

Through the kit's stock OpenROAD flow it has 1,775 cells (186 flip-flops, 37 clock buffers and 286
buffers from timing repair) on a 266.5 x 266.5 um die at 51.6% utilization, with no routing
violation. With a 5% derate the worst slack is the hold slack at both corners, 0.536 ns at the slow
corner and 0.194 ns at the fast corner. The setup slack is 189.5 and 192.7 ns of the 244 ns period.

Area
----

The drawn core (``cacus_vi`` and ``cacus_dac``) takes 12,712 um2 with zero DRC errors and an LVS
match (CI). The other analog blocks are not drawn yet. The folding sinks alone hold about
54,000 um2 of gate.

.. image:: cacus_core_layout.png
