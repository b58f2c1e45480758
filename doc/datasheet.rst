CACUS datasheet
===============

CACUS is a continuous-time, first-order, 1-bit sigma-delta modulator for the voice channel of a
digital MEMS microphone, on IHP SG13G2 with sg13_lv MOS only. The input voltage becomes a current in
a compensated PMOS pair, whose compensation paths shed current into the pair as the input grows so
that its gm stays flat. That current and the current of a 1-bit feedback DAC are integrated on a
floating MIM capacitor in a folded-cascode integrator. A StrongARM comparator decides at each rising
edge of the 4.096 MHz clock, and an SR latch holds the bit for the whole period. A sinc3 decimator by
256 turns the bitstream into 25-bit words at 16 kHz.

Every figure below names its source. *Extracted* is the whole circuit on transistors with the drawn
core (``cacus_vi`` and ``cacus_dac``) extracted by Magic (capacitance only) and the other blocks as
schematics with estimated wire loads. *Model* is the real-number loop model in Icarus, with the
parameters that its characterization measured on that same netlist at the corner. *Logic* is the
decimator's RTL in Icarus, and *flow* its routed netlist from the kit's stock OpenROAD flow. The
figures come from two runs. *CI* is ``make test``, which runs ``signoff run signoff/cacus.toml`` and
``signoff run signoff/cacus_core.toml``. *Records* is ``make records`` followed by ``make plots``,
whose results are in ``doc/records/``.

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
   * - ``bs``, ``bsb``
     - out
     - bitstream and its complement; ``bs`` is high for a one, and a positive input gives more ones
   * - ``rst_n``
     - in
     - decimator reset, asserted asynchronously, released at the second rising edge of ``clk``
   * - ``data[24:0]``
     - out
     - decimator word at 16 kHz, unsigned, 2^23 for a zero input and a DC gain of 2^24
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

The binding rows of the specification, with the project's own rows beside them. SNDR rows are the
model's at 70 mV peak and 1 kHz on 2^18 clocks.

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
     - 62.26
     - 63.18
     - 61.32
     - model, CI
   * - V/I HD3 at -6 dBFS, 1 kHz
     - at most -63 dBc (stretch -70)
     - -101.8
     - -77.4
     - -77.4
     - extracted, CI
   * - input noise, 20 Hz to 8 kHz, a ``.noise`` estimate
     - at most 20 uVrms
     - 13.96
     - 12.34
     - 15.56
     - extracted, CI
   * - supply rejection, 1 Hz to 1 MHz, worst of 20 mismatch samples
     - at least 40 dB
     - 64.3
     -
     -
     - extracted, CI
   * - bitstream offset before trim
     - within +-0.01 FS
     - 0
     - 0
     - 0
     - extracted, CI
   * - bitstream offset, 8 mismatch samples
     - within +-0.01 FS
     - -0.0039 to +0.0039
     -
     -
     - extracted, CI
   * - CMFB phase margin
     - at least 55 deg
     - 73.3
     - 79.3
     - 63.7
     - extracted, CI
   * - analog supply current
     - at most 80 uA at typical
     - 62.7
     - 61.0
     - 64.1
     - extracted, CI
   * - model against transistors, +-70 mV means
     - at most 0.02 FS at typical
     - 0
     - 0.0078
     - 0.0234
     - extracted and model, CI
   * - span of the +-70 mV means
     - 0.5 to 1.5 FS
     - 1.016
     - 1.172
     - 0.953
     - extracted, CI
   * - start-up, output common mode error
     - within +-30 mV
     - -2.46
     - -1.12
     - -2.15
     - extracted, CI
   * - input offset sigma, 20 mismatch samples
     - at most 0.35 mV
     - 0.287
     -
     -
     - extracted, CI
   * - reference loop phase margin
     - at least 55 deg
     - 147.5
     - 160.5
     - 135.3
     - extracted, CI
   * - decimator outputs that differ from the reference, of 89 checked
     - 0
     - 0
     -
     -
     - logic, CI
   * - decimator output bits unknown after reset
     - 0
     - 0
     -
     -
     - logic, CI
   * - routing violations, worst slack at the slow and the fast corner with a 5% derate
     - 0, at least 0 ns
     - 0, 0.536 ns, 0.194 ns
     -
     -
     - flow, CI

The agreement row binds at typical only. At fast_hot the model's means are 0.0234 FS under the
transistors', because its gain there is about 5% lower. The SNDR of a first-order loop is tonal, so it
moves by about 1 dB with a small change of amplitude. At 70.17 mV (exactly -6 dBFS) the records read
61.93, 62.50 and 62.51 dB.

Gain error and overload
-----------------------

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
     - +1.0%
     - 138.1 mV
   * - slow_cold
     - +17.2%
     - +15.6%
     - 120.5 mV
   * - fast_hot
     - -4.7%
     - -8.4%
     - 152.6 mV

The transistor gain error is the span of the ``modulator`` bench's means at +-70 mV less one, from
256 clocks, so it is good to about 0.8%. The model's is its mean over 2^18 clocks at +70 mV DC.

The model holds the integrator within the swing measured at each corner. One overload point was
compared with the whole modulator on transistors at slow_cold, from the same starting states, over
256 clocks after 32 (records). At 130 mV both read a mean of exactly +-1, so the comparator never
toggles. At 110 mV, where the integrator still switches, both read +-0.9297.

SNDR against amplitude
----------------------

.. image:: cacus_sndr_amplitude.png

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak SNDR
     - at
     - SNDR at -6 dBFS
     - Dynamic range, estimated
   * - typical
     - 63.6 dB
     - -3 dBFS
     - 61.9 dB
     - 55.7 dB
   * - slow_cold
     - 62.5 dB
     - -6 dBFS
     - 62.5 dB
     - 50.5 dB
   * - fast_hot
     - 65.6 dB
     - 0 dBFS
     - 62.5 dB
     - 51.8 dB

All figures are from the model (records). The dynamic range runs from 0 dBFS down to the input at
which a line fitted to the SNDR from -40 to -20 dBFS reaches 0 dB. That line rises by 1.4 to 1.7 dB
per dB, not by one, because of the dead zone below, so the figure is an estimate. At -50 dBFS and
below the tone is lost. At slow_cold the overload input (120.5 mV) lies below full scale, so SNDR
falls from -2 dBFS upward.

.. image:: cacus_spectrum.png

The spectrum is the model's at typical with a 1 kHz tone at -6 dBFS, 2^18 clocks and a
Blackman-Harris window.

Idle channel and the dead zone
------------------------------

.. image:: cacus_idle_tones.png

With no input, the model idles at fs/2 for an input offset between -0.0025 and +0.0025 FS (-0.35
and +0.35 mV) at typical, and no line rises above -165 dBFS in the band. Just outside this dead zone
the loop puts its loudest in-band line, -67.0 dBFS at 7.97 kHz for -0.0035 FS. From +-0.0045 FS
outward the largest in-band line lies between -84 and -91 dBFS. An ideal first-order loop with a
bitstream mean u puts its lines at multiples of u x fs, so once the mean leaves the dead zone the
first line lies above the band. The input offset sigma is 0.287 mV (``input_offset``), so most parts
idle inside the dead zone.

The dead zone comes from the loop, not from the input. The comparator decides faster on a larger
state, so the DAC's opposing pulse takes more of the clock when the state is larger, and the state
is pulled back towards zero each clock, as the integrator's leak does. In model runs outside the
records, a constant delay shrank the zone below 0.001 FS, while removing the leak did not remove it.
The same zone stops small inputs, which is why the tone is lost at -50 dBFS and below.

The whole modulator on transistors shows the same zone. At +-0.35 mV DC (+-0.0025 FS) at typical,
the runs started from mirrored states read a bitstream mean of exactly 0 over 1024 clocks after 64,
and so does the model, with and without its noise (records). Without the zone the two means
would differ by about 0.005 FS, five counts of the window. The input noise of 14 uVrms is too small
to dither the zone away. The specification's later work, a second-order loop with subtractive
dither, would remove it. Retiming the DAC's drive to a fixed instant after the decision would shrink
it to the leak's share, below 0.001 FS in the model.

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
     - 0.002%
     - 0.145% at -140 mV
     - 0.156% at -150 mV
   * - slow_cold
     - 0.013%
     - 0.300% at +135 mV
     - 0.300% at +135 mV
   * - fast_hot
     - 0.009%
     - 0.062% at +140 mV
     - 0.134% at -160 mV

Model parameters
----------------

As the ``model`` bench measured them (extracted, records):

.. list-table::
   :header-rows: 1

   * - Parameter
     - typical
     - slow_cold
     - fast_hot
   * - i_vi / IDAC at 70 mV
     - 0.506
     - 0.580
     - 0.459
   * - IDAC
     - 7.36 uA
     - 7.30 uA
     - 7.28 uA
   * - C_INT
     - 21.6 pF
     - 23.7 pF
     - 19.5 pF
   * - R_OUT
     - 7.06 Mohm
     - 6.63 Mohm
     - 5.69 Mohm
   * - swing, V_HIGH = -V_LOW
     - 0.862 V
     - 0.736 V
     - 1.002 V
   * - comparator delay, 100 mV to 0.1 mV
     - 1.32 to 2.27 ns
     - 2.19 to 3.75 ns
     - 1.01 to 1.83 ns
   * - DAC current lag behind its drive
     - 27.5 ns
     - 23.0 ns
     - 33.2 ns
   * - step per clock, IDAC x T / C_INT
     - 83.2 mV
     - 75.1 mV
     - 91.3 mV
   * - noise
     - 13.96 uVrms
     - 12.34 uVrms
     - 15.56 uVrms

IDAC and i_vi are both ip - in at the folding nodes, and C_INT refers the differential output to
that current, so C_INT is about twice the floating 10 pF capacitor.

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
