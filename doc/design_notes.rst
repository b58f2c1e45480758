Design notes
============

Each entry is a design failure met while building CACUS, with its cause and the fix that was made.
Every figure here is from the schematic. Where no bench of the repository is named, it comes from a
block bench that was run while designing and is not kept in the repository.

V/I compensation paths with long channels
-----------------------------------------

The first compensation paths used the pair's 10 um channel length at widths of 1 to 4 um. They
carried too little of the tail current to shed any, and HD3 moved by only 4 to 5 dB from the plain
pair's -47 dBc at typical (schematic, a DC sweep of the V/I into fixed 0.2 V outputs with an ideal
18 uA tail, a block bench kept outside the repository). The paths must carry about a third of the
tail at balance and turn off over the input range, so they were made 1 um long. A width of 1.8 um
puts the HD3 null between the corners: wider paths over-compensate and HD3 rises again (-61 dBc at
2.4 um, -54 dBc at 3.2 um, typical).

Ground for the DAC drivers
--------------------------

The plan's port lists give ``cacus_dac`` and ``cacus_core`` no ground, but the inverters that drive
the steering pair need one. Both cells carry a ``vssa`` port after ``vdda``. A global ground inside
a cell would not survive layout-versus-schematic.

Comparator hysteresis from the SR latch
---------------------------------------

In the first comparator the StrongARM outputs drove the top device of each NAND stack, so their load
depended on the latch state, and a 1 mV input always gave q = 1. The outputs now drive the bottom
device of each stack. A residual hysteresis of 0.35 mV at typical and 0.65 mV at fast_hot remained,
because the losing output sagged to about 0.5 V, near the NAND threshold, and the switching NAND
pushed back on it. A weaker clocked tail (0.5/0.5 um instead of 1/0.13 um) slows the common sag and
leaves a band of about 0.15 mV in which the decision follows the previous bit, well inside the 98 mV
step of one clock.

Common-mode compensation to a rail
----------------------------------

With 5 pF from each integrator output to vssa the common-mode loop had -1.5 degrees of phase margin
(schematic, a block bench of integrator, CMFB and bias outside the repository), because the gates of
the PMOS loads put about 18 pF on ``vcmfb`` and that node cannot also be the dominant pole. The
compensation capacitors (1.2 pF each) now run from each output to ``vcmfb`` as Miller capacitors,
which adds about 0.6 pF across the integrating capacitor and gives 65 to 80 degrees over the corners
in the ``cmfb`` bench.

Bias currents high from a low Early voltage
-------------------------------------------

The NMOS sinks in the bias block first ran at a higher drain voltage than the reference diode, and
at 10 um these devices have an Early voltage of only about 2 V, so the replica currents were 15 to
23% high in the same block bench. The sinks that feed ``vbp`` and ``vbpd`` are now cascoded by
``vbnc``.

Reference mirror error at the corners
-------------------------------------

A plain NMOS diode at the reference pin sits at 0.13 to 0.28 V over the corners while the folding
sinks sit at 0.2 V, which gave mirror errors of -8% at slow_cold and +5% at fast_hot. The reference
device is now cascoded and its gate is reached through a level shift fed from the pin, not from
vdda, so the supply does not enter the reference.

Folding nodes too high
----------------------

The folding nodes first sat at 0.27 V instead of 0.2 V, because the ``vbnc`` replica used 2 um
fingers against the 10 um fingers of the integrator cascodes and the narrow-width effect moved its
threshold. The replica now uses the cascodes' finger width and an rppd-defined drop.

Low integrator output resistance
--------------------------------

With shorter sinks the differential output resistance was 5.3 Mohm, under the 6 Mohm that keeps the
leak below one part in 256 per clock. Sinks and NMOS cascodes at 10 um give 8 to 13 Mohm. The
architecture's 50 Mohm target would need a regulated cascode and is not met.

Slow start-up of the bias
-------------------------

The bias first took over 40 us to settle after the supply ramp, because ``vbn`` overshot while
``vbnc`` was still low and the large sink gates discharged slowly. The level shift now draws from
the reference pin, so ``vbn`` cannot overshoot, and the ``vbn`` filter resistor was cut to 30 kohm.

Metastable latch at the operating point
---------------------------------------

The first whole-modulator run started from an operating point with q and qb both at 0.55 V, the
metastable state of the SR latch. Both DAC switches were then off, the integrator sat at its rails,
and the transient stopped with a time step too small at the first clock edge. A ``.nodeset`` did not
hold, so the bench now sets ``.ic v(bs)=0 v(bsb)=vdda``, which the operating point keeps.

Noise of the steering pair in the split state
---------------------------------------------

The noise bench holds the DAC split (d = db = vdda), so both steering switches conduct and act as a
differential pair whose flicker noise splits the DAC current. That alone reads about 190 uVrms at
the input (``vin_dac_switches_uvrms`` of the ``noise`` bench at typical). In operation one switch is
off and the other is a cascode above the cascoded unit sources, so the bench reports the steering
pair's share apart (``vin_dac_switches_uvrms``) and leaves it out of ``vin_uvrms``. The first
compensation paths (1.8/1 um) then gave 16 uVrms of flicker noise on their own in the same bench. At
5.6/3 um they have ten times the gate area, give 5.7 uVrms at typical, and keep the HD3 null.

Time step too small after a reset
---------------------------------

At fast_hot the second transient of the modulator bench, which follows a ``reset``, stopped at 56 us
with a time step too small at the reference pin, while the same run alone finished. A 2 ns limit on
the time step keeps both runs going.
