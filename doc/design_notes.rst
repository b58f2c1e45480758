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

Time step too small at a clock edge
-----------------------------------

At fast_hot the second transient of the ``modulator`` bench stopped at 56 us with a time step too
small at the reference pin, and a 2 ns step limit seemed to keep it going. Later one mismatch sample
at typical stopped at 44.7 us in the same way, and at the crossings the ``modulator`` and ``startup``
benches stopped at ff with -40 C and 1.32 V and at ss with 85 C and 1.08 V. The reference loop is not
the cause: its ``ref_loop`` bench shows at least 135 degrees of phase margin at every corner. With
the floating-point trap unmasked, the run stops inside PSP103's junction model, which takes the
square root of a small negative rounding residue once a Newton iterate at a clock edge drives a
junction far past forward bias (a V/I input device at typical, a latch device at fast_hot). Every
shorter step then fails too, and ngspice names the first free node of the deck, ``iref``. A change of
step limit, gmin, integration order or shunt resistance only moved the stop. The ``modulator`` and
``startup`` benches now solve with KLU at a relative tolerance of 1e-5, and with these options every
run of their sign-off set (three corners and eight mismatch samples) and of the five crossings
finished. This is a workaround for a fault of the model, not a cure, and a transient that stops still
fails its rows.

Offset from the folding sinks
-----------------------------

The plan put most of the input-referred offset on the compensation devices. A DC mismatch run of
the ``offset`` bench (20 samples at typical, schematic) read 0.71 mV of sigma, and a run that stepped
each device's gate by 1 mV gave the shares: folding sinks 0.83 mV, loads 0.21 mV, compensation
devices 0.19 mV and the main pair 0.16 mV. The sinks carry 23 uA at a gm/Id near 20, so their gm is
about eight times the converter's Gm. Each compensation stack degenerates itself, so sigma_vth x
gm/Gm with each device's own gm overstates its share by about 2. Each sink is now three 900/10 um
devices in series (27,000 um2 a sink), which cuts its share to 0.28 mV, and the compensation
devices have 4.4 times their area (12.2/6 um), which cuts theirs to 0.10 mV. The same bench then
reads 0.384 mV with the core as its schematic and 0.287 mV in the CI run with the drawn core
extracted, two 20-sample estimates of one sigma.

Mirror ratio lost with longer sinks
-----------------------------------

A 900/30 um sink carried 48 uA instead of 23 uA against the 10 um reference, and 18.75 um fingers
gave 37 uA, because the short-channel and narrow-width effects differ from those of the reference.
The sinks are therefore stacks of the reference's own 6.25/10 um fingers, which keep the ratio.

Larger loads and the common-mode loop
-------------------------------------

The loads give 0.21 mV of the remaining offset. At four times their area (220/20 um) the CMFB phase
margin fell to 43.6 degrees at typical, and at twice their area (154/14 um) to 49.1 degrees at
fast_hot, because their gates are the capacitance on ``vcmfb``. The loads stay at 110/10 um, which
leaves the offset sigma near the 0.35 mV aimed at, over it on the schematic and under it extracted.

The HD3 null of the larger compensation devices
-----------------------------------------------

At 6 um the compensation devices' HD3 null lies at a W/L of about 2.0 (12.2 um), not at the 1.87 of
the 3 um devices. At 11.2/6 um HD3 was -69.1 dBc at fast_hot. A sweep of the width put the null at
12.2 um, where the worst corner reads -77.4 dBc in ``vi_hd3``.

Steering pair mismatch in the split state
-----------------------------------------

With the DAC split, the steering pair's threshold mismatch divides the DAC current unequally, which
reads 9.5 mV of sigma at the input and never happens in operation. The ``offset`` bench therefore
averages the nulling inputs with the DAC fully on either side.

Probes frozen after a reset
---------------------------

In ngspice, ``reset`` reloads ``.ic`` with the new parameter values, but a saved device probe such as
``@n.xdut.xint.xcasp.nsg13_lv_nmos[ids]`` keeps the previous run's last value through the next run.
The cascode currents of the minus run were therefore those of the end of the plus run. The
``modulator`` bench saves its probes again after each reset.

False operating point of the cmfb bench
---------------------------------------

With an unbounded servo, the full-scale state of the ``cmfb`` bench could converge with the inputs
at about 207 V and the differential output at -57 mV instead of 300 mV, so the margin was read at
the wrong state. The servo is now bounded by a tanh of 0.6 V, and every corner reaches 300 mV.

Noise of the DAC bias lines
---------------------------

The split state of the ``noise`` bench hides the noise of the DAC current as common mode. With the
DAC on one side it showed 16.9 uVrms from the bias block at typical, mostly from the ``vbpd``
generator, a diode of one unit's size whose noise reached the four units at a gain of four. The
generator now carries the DAC's full 8 uA in a diode of all four units' size, and its filter
resistor is 50 kohm instead of 200 kohm. At the crossing of ss with 85 C and 1.08 V the total then
read 20.2 uVrms, with 14.5 uVrms from the ``vbpc`` generator's 2/1 um diode and the ``vbnc`` mirror
that shares its drop resistor. Both are now 4/2 um, which leaves ``vbpc`` within 3 mV. In the CI run
the DAC current's share (the unit sources and both generators) reads 8.5, 7.5 and 9.7 uVrms at
typical, slow_cold and fast_hot, and ``vin_uvrms``, which takes that share from the state with the
DAC on one side, reads 13.96, 12.34 and 15.56 uVrms. The flicker part of this share is counted in
full, although in operation the bitstream moves most of it out of the band.

Stale cells on a second layout run
----------------------------------

Run over its own output, the layout script loaded the previous device cells from disk and drew on
top of them, which doubled the area and gave hundreds of DRC errors. The script now deletes its
``.mag`` and ``.gds`` files before it draws.

Via spacing in the generated 0.5 um NMOS
----------------------------------------

With full source and drain vias, the kit's generator puts their Metal2 0.12 um from the gate via's
Metal2, against a rule of 0.21 um (M2.b). The driver NMOS has its source and drain vias drawn at
the end away from the gate.

Metal2 area at the ring ties
----------------------------

The 0.3 um Metal2 pad of each guard ring's via stack was under the 0.144 um2 minimum area (M2.d).
The pads are now 0.4 um.

Unequal neighbours on differential wires
----------------------------------------

In the first layout the order of tracks and straps gave ``foldp`` 30 fF to ``s`` against 8 fF for
``foldn``, and ``gp`` 48 fF against 33 fF for ``gn``. With supply straps and shield tracks on both
sides of each pair, the extraction gives 29.6 and 30.0 fF, and 55.7 and 55.9 fF.

Grouping the noise of the extracted core
----------------------------------------

Magic's extraction numbers the core's devices (``x0``, ``x1``), so the ``noise`` bench's grouping
by instance name stopped at the first device of the drawn core. The post-processing now reads the
extracted netlist of the run and groups the core's devices by the nets on their terminals.

Bias block split for the reference loop
---------------------------------------

A Middlebrook probe needs the loop opened at a node inside the bias block, which a bench cannot do
inside one subcircuit. ``cacus_bias`` is now ``cacus_bias_reference`` (the reference, its cascode,
the level shift and the ``vbn`` filter) and ``cacus_bias_replicas``, joined at the level-shift
output and the reference gate, so the ``ref_loop`` bench can open the loop between them. The sink
gates on ``vbn`` behind the level shift set the loop's dominant pole and the pin capacitor the
second, not the other way round as the first comment had it.

The DAC current lags its drive
------------------------------

The first model took the bit delay from the comparator alone (1.3 to 2.3 ns at typical). At zero
input the transistors' step from edge to edge was then 63 mV, where IDAC x T / C_INT gives 83 mV,
although the slopes between edges agreed within 2%. The folded current follows the DAC drive about
27.5 ns late at typical (23.0 ns at slow_cold, 33.2 ns at fast_hot). The lag is the delay that
stands for the charge the DAC current misses while it settles after each switch. The V/I
characterization deck
now measures this lag with a short transient and the model adds it to t_d. The model's SNDR fell by
1.3 dB at typical and 3.5 dB at fast_hot (``model`` bench, drawn core extracted), and its idle step
now matches the transistors.

Operating-point warnings read as failures
-----------------------------------------

The first ``modulator`` command failed every run, because it read ngspice's "gmin stepping failed"
and "singular matrix" warnings as errors. They are logged on the way to the railed operating point
that the starting state asks for. The command now fails a run only on an error line, an aborted run
or "timestep too small".

Comparator step limit in the characterization
---------------------------------------------

With a 20 ps step limit the comparator's delay transient took 58 s of CPU, most of the
characterization's time. A 200 ps limit moves the delays by less than 3 ps and takes 7 s.

A model fault that did not move SNDR
------------------------------------

The first planted fault for the model drew the integrator's NMOS cascodes at 1 um. It only halved
r_out (7.06 to 3.68 Mohm at typical), because the cascodes do not set it alone, and the model's SNDR
stayed at 63.2 dB. At the kit's shortest channel, 0.13 um, r_out falls to 1.15 Mohm and SNDR to
56.3 dB, so that slip is the planted fault.

Decimator flow settings
-----------------------

OpenSTA on this machine has no ``-digits`` option for ``worst_slack`` (Error 562), so the timing run
prints the slack unformatted. At 55% core utilization the decimator routed clean, but three
violations lingered until the sixth detailed-routing iteration. At 45% it is clean after four.

Figures split by ngspice's notes
--------------------------------

In the first CI run with the model, two of the eight mismatch samples of ``modulator`` failed with
"the run printed no vout_dac_n_v". ngspice wrote its gmin-stepping note on stderr in the middle of
the echoed line (``vout_dac_n_v = -0.Note: Starting dynamic gmin stepping``), and both streams went
to one log. The characterization now reads figures from stdout alone and checks both streams for
errors. The decimator's bench keeps its streams apart for the same reason.

Dead zone of the loop
---------------------

The idle-tone sweep of ``make records`` showed the loop idling at fs/2 for input offsets within
about +-0.0025 FS at typical, where the leak alone would give about 0.001 FS. The comparator decides
faster on a larger state, so the DAC's opposing pulse grows with the state and holds the loop on the
fs/2 pattern. The whole modulator on transistors shows the same zone at +-0.35 mV. It is recorded
in the datasheet and left in the design, because removing it needs a change of the loop (a DAC
drive retimed to a fixed instant, or dither), which is later work.

V/I transfer taken with the DAC split
-------------------------------------

The model's bitstream mean at +70 mV was 0.453 FS at fast_hot against the transistors' 0.477, about
5% of gain low. The V/I transfer had been swept with the DAC split (d = db high), where both
steering switches conduct and both folding nodes sit at their balanced voltage. In operation the DAC
is fully on one side at every instant, and the folding nodes sit about 20 mV apart. At fast_hot the
V/I's output conductance then adds about 89 nA at +70 mV, whichever side the DAC is on, so the loop
sees 2.6% more signal current than the split sweep shows. Open-loop transients of the front end,
with the DAC driven by fixed patterns, showed the same excess of 87 nA at +70 mV, independent of the
number of DAC transitions, and none at 0 mV. The characterization now sweeps the V/I with the DAC
fully into foldp and fully into foldn and takes the mean of the two, which moves i_vi / IDAC at
70 mV from 0.459 to 0.471 at fast_hot and the model's mean to within one count of the transistors'.

Reserved words in the model
---------------------------

Icarus rejected the model's integration step because two of its real variables were named
``before`` and ``after``, and ``before`` is a SystemVerilog keyword. They are now ``current_old``
and ``current_new``.

Dither reset at time zero
-------------------------

The model's testbench first declared the dither reset low from time zero. Icarus then saw no
falling edge, so the reset synchronizer and the LFSR stayed unknown and the dither file read ``x``.
The testbench now drives the reset low at 0.5 ns and releases it at 1 ns.

Numbering of the dither sequence
--------------------------------

The LFSR first advances at the third rising edge with ``rst_n`` high, which is the edge at which the
decimator takes its first sample. So that period n carries bit n of the sequence, with bit 0 the
value held in reset, the model's testbench gives the LFSR one clock before the model's first edge.
The transistor benches write ``dith`` from ``cacus.lfsr`` with the same numbering.

Retiming flip-flop pass gates
-----------------------------

The first transmission gates of the retiming flip-flops had their gate and source terminals swapped,
so a master node sat at 0.21 V with q low. The terminal order was corrected.

False bias point at a tight tolerance
-------------------------------------

At reltol 1e-6 the DC operating point of the dither-ratio bench did not converge. ngspice then fell
back on a transient operating point that had not settled and left ``vbpd`` and ``vbnc`` off their
diodes, so the DAC step read 11.2 uA instead of 14.8 uA. The bench solves at reltol 1e-5, which
converges and agrees with 1e-4 to a few ppm.

Spread of the delayed clock
---------------------------

With PMOS pull-ups as the slow edge, the clkd chain spread by 2.5 times over the corners and
crossings, and with two long NMOS stages by 2.24 times at 0.36 uA. One long NMOS stage (0.15/25 um)
driven from ``clk`` gives 6.46 to 14.45 ns over the three corners and three crossings, at about
40 fF of extra load on the ``clk`` pin.

DAC cascodes at half the current
--------------------------------

Eight 1 uA units on the former 4/1 um cascodes lowered the cascodes' gate-source voltage, so at
slow_cold their drain-source voltage fell from 0.17 V to 0.14 V. Cascodes of 2/1 um restore the
``vbpc`` replica's current density and the former headroom (0.30 V on the unit, 0.17 V on the
cascode).

Two wells shorted in the layout
-------------------------------

The ring spurs of the ``com`` and ``comd`` wells ran to their straps at the same height and crossed,
and LVS merged the two nets. The ``comd`` spur is now 0.8 um higher and its group 3 um further away.
A single ring around the three unit rows also left the middle row more than 20 um from a well tie
(rule LU.a), so each row has its own ring.

Capture limit by polarity
-------------------------

The retiming flip-flop takes a rising q later than a falling one, because in the NAND latch q falls
only after qb has risen. The ``retime`` bench therefore walks the decision's arrival in 250 ps and
then 25 ps steps and takes the last decision taken before the first one missed.

Second integrator's folding nodes
---------------------------------

The first 8/10 um loads of the second integrator carried less than the pair's current at the
``vcmfb2`` of a balanced common-mode loop, so ``ip2`` fell to 0.06 V and the pair went into triode.
The loads and the mirror of the second common-mode loop now have one density (16/2 um), so
``vcmfb2`` rests where the loads carry 2 uA. A weak 1/4 um PMOS cascode then left the folding node
only 0.14 V below ``vdda``, the loads lost their output resistance and Gm2 fell from 1.88 uS at
slow_cold to 1.57 uS at fast_hot. 2/2 um cascodes put the node 0.27 V below ``vdda`` and Gm2 reads
1.98 to 2.09 uS (second path as schematic, ``second.sp`` characterization deck).

Second common-mode loop margin
------------------------------

With 0.1 pF of Miller compensation from each output of the second integrator to ``vcmfb2`` the
loop's phase margin was 60.8, 42.8 and 18.6 degrees at slow_cold, typical and fast_hot. 0.6 pF gives
72 degrees or more. Each compensation capacitor adds its own value to C2 referred to the differential
current, so each floating half was cut from 0.49 pF to 0.33 pF.

Weight of the second comparator pair
------------------------------------

A NAND-gated clock of its own drove the lightly loaded tail of the v2 pair early, which weighted v2
about 30% above v1 (A_WEIGHT 0.73 to 0.82). Passing the latch's own clock through a pass gate
over-corrected to 1.15 to 1.20. A 1 um pass gate with the v2 pair at 1.2 um gives 0.995 to 1.018.
Sharing each v2 drain with the v1 device beside it removed part of the 80 ps that the v2 pair's
drains first added to the first-order decision at slow_cold. The remaining 1 to 2% comes from the
pair's drain capacitance.

A second-path fault that no row saw
-----------------------------------

The first fault planned for the second path drew the second integrator's capacitor halves at the
first integrator's size, as if copied. C2 rose tenfold (2.00 to 20.85 pF at typical) and g2 fell to
0.024, but the model's second-order SNDR only moved from 71.6 dB to 70.4 dB, because the loop is
limited by the input noise at -6 dBFS. A tenfold leak of the second integrator, a comparator weight of
0.25 or 4, and a tenth of C2 through the degeneration (which the characterization's polynomial then
refuses) did not give a clean catch either. The planted fault is the dither unit left at the former
unit length, which doubles its current: the add-back then leaves half the dither unshaped and the
model's second-order SNDR reads 34.0 dB at typical.

That fault reran the ``model`` bench at three corners, so it is now aimed at the ``dither_weight``
row, which holds the ``dither_ratio`` bench's ratio (1 for exactly an eighth) within 0.995 to 1.005
at every corner without mismatch. Run alone with ``signoff sim`` on the extracted core, the bench
read 0.9984, 0.9988 and 0.9969 at typical, slow_cold and fast_hot, and 0.9969 to 0.9988 at the
five crossings. With the fault planted in a copy and its layout rebuilt it read 1.967, 1.987 and
1.936. Each run of the deck took 2.1 to 2.5 CPU-seconds with the 8 cores under a load of about 8.
The window keeps the add-back's residual e g d from the systematic part at -85 dBFS or below,
under the -83 dBFS that the mismatch's 3-sigma share is allowed.

Time spent in the retimed modulator
-----------------------------------

The first-order ``modulator`` transient took 9.5 minutes a polarity at typical once the retiming
block and the second path were in, against 3 minutes before, with 1.46 times the time points and
about 2.2 times the cost a point (245 MOS devices against 101). A leaner retiming block of 54
devices saved only 9%. A looser truncation bound (trtol=50, reltol kept at 1e-5) gives the same bits
and supply current within 0.004 uA at 6.2 minutes, but one transient at ss, 85 C and 1.08 V then
stopped on the PSP103 junction fault at 18.7 us, where the default bound ran through. The
whole-modulator command benches therefore run with trtol=50 and run a transient that stops once
more with the default bound, and print ``solver_reruns``. reltol 1e-4 (2.8 minutes) stopped at
typical and is not used.
The second-order deck stopped on the junction fault within its first 20 us with trtol=50 in each
run at typical that was looked at, so every ``modulator2`` run took the default bound in the end,
after a wasted start; the deck now keeps the default bound. The two runs of each whole-modulator
bench (plus and minus half scale) now go side by side, one
ngspice process each, so that a bench ends in the time of one transient. Under the sign-off run
the 8-sample mismatch run and the second-order bench were the last to end: the sign-off run of the
last CI took 6,262 s in all (spec 4,488 s, faults 1,726 s), far over the 30 minutes aimed at.

Where the sign-off run spends its time
--------------------------------------

Runs of single benches at typical with ``signoff sim`` (beside two other benches, 8 cores) took:
the ``model`` bench 16.0 minutes, of which the comparator's weight search of the second path
(14 runs of its deck, one after another) took 9.7 minutes and the first-order characterization
3.5; the ``modulator`` bench about 11 minutes a transient, the two side by side, then 4 minutes
of characterization; the ``modulator2`` bench 20.5 minutes for its two transients side by side,
then 11 minutes of characterization, 31.7 minutes in all. The sign-off run needs 13 ``modulator``
runs (three corners, two crossing rows and eight mismatch samples), three ``modulator2`` runs and
three ``model`` runs, and one fault runs the ``model`` bench at three corners once more.

Three changes cut the time without touching a deck or a limit. The characterization of the
whole-modulator benches now runs beside their two transients, one ngspice process at a time, and
the ``model`` bench runs the first-order and second-path characterizations side by side and its
model runs side by side: the ``model`` bench at typical took 9.2 minutes with the same
figures (SNDR 62.73 dB, sndr2 71.47 dB). A mismatch sample of the ``modulator`` bench leaves the
characterization and the model out, since only its offset is held (one sample: 9.6 minutes, the
same means as the corner run). The block decks within one characterization stay one after
another: with each deck in its own process, up to nine processes a bench would share the 8 cores
with every other bench of the sign-off run, and the longest serial parts (the weight search and
the second-order transients) would come near their benches' time limits.

A clean-clone CI run of these changes was stopped after 25 minutes: of the first 16 first-order
transients (three corners and five mismatch samples), five had stopped with the loose truncation
bound (trtol=50) after 9 to 19 minutes and started again at the default bound, so that a bench
would take a stopped start and a whole run at the default bound, near its 60-minute limit under
that load. A ``make records`` run beside it lost its ``span`` step at slow_cold to the same double
run (its 30-minute limit). The first-order deck now keeps the default bound, as the second-order
deck does: about 1.5 times the time of a run that goes through, with no stopped start, and the
``modulator`` bench has 75 minutes. The ``modulator2`` bench now compares the model with the
transistors at typical alone, where its agreement row binds, so the two other corners skip the
two characterizations (about 15 minutes of a core each).

A second clean-clone run, with the default bound, was stopped after 33 minutes: its first 16
transients had each taken over 15 minutes of a core and not ended, against about 9.5 minutes for a
transient alone on the machine. With 16 to 20 simulator processes on the 8 cores, each takes about
1.6 to 1.8 times its own time of a core, and the same was seen with 9 processes, so the cores'
shared cache and memory, not the number of processes, set the pace: the sign-off run's length
follows the total work, about 420 core-minutes of lone-process time for the ``cacus``
configuration, and the whole-modulator transients are about 80% of it. Two cuts followed. The second
comparator pair's null search runs eight rounds in place of twelve, which bracket each null to
0.23 mV in place of 15 uV, and the ``cacus`` and ``cacus_core`` configurations now run side by
side. A third cut failed: a 1 ns step limit in the search's deck, in place of 0.2 ns, took 24 in
place of 43 seconds of a core at typical and changed one decision there at 15 uV from the null,
but in the next clean-clone CI run the ``model`` bench stopped at slow_cold, where the last check
of the search found the null at v1 = -50 mV after a zero outside its bracket of 0.04961 to
0.04984 V: the coarser step moved a decision of the slower latch by more than the bracket. The
step is back at 0.2 ns, and the ``model`` bench at the three corners with ``signoff sim`` then gave
every figure. That CI run took 5,018 s in all (the ``cacus`` rows 4,308 s, its faults 632 s), and
its other rows were as listed in the README. The 30 minutes aimed at for the whole CI run are not
reachable with the rows as they stand: the first-order transients that the specification's rows
need (three corners, two crossing rows and eight mismatch samples, two polarities each) alone are
about 250 core-minutes.

A looser maximum step does not help: with 20 ns in place of 2 ns the first-order transient made
168 points a clock against the clock's, the comparator's and the DAC's edges, took about as long,
and stopped at 41 us on a time step too small at the reference node.

Latch offset of a mismatch sample
---------------------------------

In the last CI run the ``modulator`` bench of mismatch sample 1 at typical stopped in the model's
characterization: "only 5 decisions changed the bit". Since the comparator's two settling clocks
are left out of the delay reading, the steps of 0.1 to 5 mV about zero cannot toggle a latch whose
offset is larger, and this sample's offset is -10.4 mV. The comparator deck is now run again, at
most three times in all, with its steps centred on the middle of the bracket that the decisions
give, whenever fewer than six decisions change the bit. A run of the comparator deck alone on the
mismatch samples 1 to 8 at typical (the kit's mismatch libraries, the extracted core's netlist)
took two runs for samples 1 and 5 and one for the rest, with offsets from -10.44 to 6.92 mV. The
corners without mismatch take one run, as before, and the ``model`` bench prints ``comparator_runs``.

Input offset with the new draws
-------------------------------

The last CI run read ``input_offset`` at 0.479 mV (20 samples, limit 0.35 mV). The earlier 0.287 mV
was a lucky draw: the kit draws each device's mismatch in netlist order, so the new devices changed
every sample. 100-sample runs of the ``offset`` bench with the extracted core read 0.414 mV for
this design and 0.349 mV for the design before the retimed DAC, so the row never had the margin
that its 20-sample reading showed.

60-sample runs of the ``offset`` bench on the schematic cells, with each block's mismatch switched
on alone through the devices' ``mm_ok``, give the shares: the folding sinks 0.355 mV, the
integrator's loads 0.237 mV, the V/I converter 0.165 mV, the integrator's cascodes 0.014 mV, the DAC
0.0007 mV, and nothing from the bias, the common-mode loop or the comparator. The sinks run at a
gm/Id near 16 to 25 (vbn 0.22 V at typical), with the folding nodes at 0.19 V (0.17 V at ss, -40 C,
1.08 V), so there is no headroom to run them at a lower gm/Id from vbn. Three attempts, each a
60-sample run of the whole bench on the schematic:

1. Sinks as six 1800/10 um devices in series (four times the area, same ratio to the reference):
   0.286 mV, the integrator's share 0.328 mV. A stack shares its mismatch less than its area says.
2. Loads at 55/20 um (same area, twice the overdrive): 0.307 mV, the integrator's share 0.377 mV.
   The loads then sit at the edge of saturation (0.279 V across them against a saturation voltage
   of 0.266 V at typical, 0.298 V against 0.292 V at ff, 85 C, 1.32 V).
3. Both: 0.239 mV, the integrator's share 0.223 mV.

The third meets the limit on its own samples, but it is not adopted: the sinks would take
216,000 um2, their drain capacitance on the folding nodes grows fourfold, and the loads lose their
margin, and the rows that these move (DAC lag and agreement, start-up, HD3, the common-mode loop)
have not been run again with it. The row stays on the pending list. The way on is a bias of the
sinks' own, with the folding nodes raised through vbnc, so that the sinks can run at a lower gm/Id
in the area they have.

Weight search in two runs
-------------------------

The second comparator pair's weight search bisected its six nulls in eight rounds and checked the
ends of every bracket in two more, ten transients of 14 clocks one after another, 4.6 minutes of a
core at typical, and the ``model`` bench waited for them. The search now runs two transients. The
first sweeps a grid of 3.75 mV steps up and back down at each v1. On the way up every test before
the first one follows a zero, and on the way down every test before the first zero follows a one,
so the presets are no longer needed. The second sweeps each coarse bracket in 16 steps from the end
of the search's range, which sets the last bit, and brackets each null to 0.234 mV, as the eight
rounds did. Every decision of both runs enters the brackets, so a second run that contradicts the
first fails the bench, as does a null outside the range.

With the 0.2 ns step limit of the old deck the two runs (180 clocks against 140) would have taken
longer than the ten. A plain 1 ns limit moved the null at typical by one fine step (a of 1.01562
against 1.01797), and reltol 1e-4 with the clock's corners below moved a to 1.0203, 1.0109 and
1.0039 at the three corners. The deck now writes the clock as a PWL whose corners fix the time steps,
every 0.2 ns for 5 ns after each edge and in the 2 ns before the rising one and every 0.5 ns while
clkd and the flip-flops switch, with 1 ns between them. With it, ``signoff sim signoff/cacus.toml model
--corner typical,slow_cold,fast_hot`` gave a of 1.01797, 0.996875 and 0.994531 and every other model
figure as the bisection did (the extracted core, the other blocks as schematics). Run alone on the
deck, the two transients took 95 and 128 seconds of a core at typical (180 clocks, about 780 time
points a clock).

A capacitor of 4 fF on q and qb in place of the retiming block would have cut the two runs to 33
seconds with a 1 ns limit, and it gave the same a at the three corners, but 2 fF gave a different a
at typical, and the comparator would no longer be loaded by its next stage. The retiming block
stays as the load.

The same change shortened the other characterization decks: the first-order comparator deck at a
1 ns step limit (no delay moved by more than 7 ps against 0.2 ns at any corner, and no decision
changed), the ``retime`` deck's runs cut to end shortly after their last measured clock (every
printed figure the same at the three corners), and the model's integration step written as a
function (the same bits in both modes, 6 to 10% less Icarus time). The ``model`` bench at typical
took 200 CPU-seconds with the capacitors and takes about 400 with the retiming block, against 493
before, with up to six other simulator processes on the 8 cores.

Stops of the whole-modulator transients at reltol 1e-4
------------------------------------------------------

At reltol 1e-4 the whole-modulator transients stopped with a time step too small, naming a stale node
such as ``iref`` or ``inp``. A step of about 1 ns across a fast edge, while latches switch, sends the
Newton iterates to kilovolts and then to NaN, because the kit's PSP103 model does no voltage
limiting, and every retry starts from the failed iterate. Such stops were seen across the delayed
clock's edge, in the middle of the falling clock edge and 1.6 to 1.8 ns after the rising edge,
inside the comparator's decision. The decks now write the clock as a repeated PWL of the same 1 ns
edges (``td`` and ``r=0``), whose corners ngspice takes as breakpoints: every 0.25 ns through both
edges, every 1 ns for 15 ns after the rising edge and 7 ns after the falling one, and steps of up to
10 ns between them. ngspice sets no breakpoint at the first corner of a repeat, so each repeat
starts 20 ns ahead of the rising edge. A run that stops all the same is run once more at reltol 1e-5
and counted in ``solver_reruns``. The start-up decks, which signoff runs itself, have the same clock
and tolerance.

Over 37 first-order runs (three corners, the two crossing rows, eight mismatch samples), six
second-order runs and eight start-up runs, composed from the sign-off netlists and run directly with
ngspice, none stopped. Every bitstream mean equalled that of reltol 1e-5 and every supply current
lay within 0.004 uA of it. A looser truncation bound (trtol=20) saved another fifth of the time but
stopped three of six mismatch samples inside the decision, so the default bound is kept. A shorter
pull-up in the clkd chain (0.15/0.13 um) saved about 2% of the time points, and a 1/0.13 um one
stopped two runs, so the chain is unchanged. On each falling clock edge the channel charge of the
0.15/25 um pull-down takes ``chain`` to about -0.9 V for 3 ns at typical, which forward-biases its
drain junction; this is left as it is.

DAC units in triode after the bias lines moved
----------------------------------------------

When the ``vbnc`` mirror moved to ``cacus_bias_fold``, the 150 kohm drop that set ``vbpc`` and
``vbpf`` kept only its own 1 uA and fell from 0.3 V to 0.16 V. The DAC units then ran in triode at
every corner (0.18 V against a saturation voltage of 0.29 V at typical), each carried 0.80 uA
instead of 1 uA, and ``vbpc`` reached the DAC current directly. In the ``dither_ratio`` bench the
DAC step read 12.51, 13.05 and 11.91 uA at typical, slow_cold and fast_hot instead of about 15 uA,
and in the ``noise`` bench the DAC current's share read 8.66, 7.18 and 9.69 uVrms (schematic, no
mismatch samples). With 20 mismatch samples at typical the ``dither_ratio_sigma`` row read
0.51 %, above its 0.3 %. The units' cascode line now comes from a replica of its own (DAC cascode line
from a unit replica), and integrator 2's fixed-drop generator has a 300 kohm drop, which restores
its 0.3 V at 1 uA (0.303, 0.305 and 0.291 V at typical, slow_cold and fast_hot).

DAC cascode line from a unit replica
------------------------------------

``vbpc`` is taken from a PMOS diode of the unit's 20 um length, with a 131 kohm ``rppd`` drop below
it, at 1 uA. A diode of the unit's own 4 um width with a 140 kohm drop left the units 45, 51 and
40 mV above their saturation voltage at typical, slow_cold and fast_hot, because the drop does not
follow the units' overdrive and the resistor's corner spread adds to it. A diode of 3.5 um adds a
part that grows with the overdrive and closes that spread to about 5 mV. The figures below are
vds - vdsat of one unit from an operating-point deck kept outside the repository (the ``offset``
bench's circuit with its dc servo, the DAC and the dither unit steered into one folding node and
then the other, schematic), with ``vbnc`` forced so that the folding nodes sit at 0.265, 0.236
and 0.294 V, near the planned 0.24 and 0.30 V at slow_cold and fast_hot. With the present ``vbnc`` (folding nodes at 0.19 to 0.20 V) the units keep 63,
64 and 63 mV.

.. list-table::
   :header-rows: 1

   * - device
     - typical
     - slow_cold
     - fast_hot
   * - DAC unit
     - 56 mV
     - 59 mV
     - 54 mV
   * - DAC cascode
     - 164 mV
     - 69 mV
     - 256 mV
   * - steering switch, on side
     - 132 mV
     - 228 mV
     - 60 mV
   * - dither unit's cascode
     - 155 mV
     - 54 mV
     - 257 mV
   * - dither pair, on side
     - 135 mV
     - 239 mV
     - 52 mV
   * - V/I tail unit
     - 220 mV
     - 70 mV
     - 388 mV
   * - ``vbpc`` generator's sink
     - 230 mV
     - 108 mV
     - 376 mV
   * - ``vlow`` follower's sink
     - 152 mV
     - 353 mV
     - 53 mV

The units' overdrive reads 0.34, 0.30 and 0.37 V. The figures are the same with the DAC on either
side. In the ``noise`` bench the DAC current's share fell to 5.87, 5.41 and 6.18 uVrms, and the
total ``vin_uvrms`` from 14.14, 12.19 and 15.65 to 12.51, 11.16 and 13.56 uVrms at typical,
slow_cold and fast_hot (schematic). The DAC step in the ``dither_ratio`` bench is now 14.84, 14.65
and 14.84 uA. With 20 mismatch samples at typical ``dither_ratio_sigma`` reads 0.17 %. The
``input_offset`` row (20 samples, typical) reads 0.40 mV against 0.44 mV before, still above its
0.35 mV.

Cascode room at slow_cold
-------------------------

With the units at their saturation voltage plus about 55 mV, the DAC cascode kept 37 mV at
slow_cold, because ``com`` rests on the steering switch's own vsg there (0.61 V with the 2/0.13 um
switch). The switch is now 4 um wide, which lowers its vsg by 37 mV at slow_cold and gives the
cascode 73 mV (69 mV with the planned folding nodes). A dither pair of 1 um instead of 0.5 um
would have given the dither unit's cascode 93 mV at slow_cold, but it lowered ``comd`` at fast_hot
as well and left the pair 23 mV there, so the pair stays at 0.5 um.

Low level of the switch drivers
-------------------------------

``vlow`` is the output of a flipped follower. A PMOS source of 0.125 uA feeds a replica of the
integrator's NMOS cascode (gate on ``vbnc``), whose source sits on the folding node voltage, and an
NMOS diode in weak inversion below it, whose drop falls with the threshold from slow_cold to
fast_hot. The clamp device sinks what the drivers push into ``vlow``. Where the drop exceeds the
folding node (typical and slow_cold at the present folding nodes) the loop turns the clamp fully on and
``vlow`` rests at vssa. With the planned folding nodes ``vlow`` reads 0.078, 0.008 and 0.169 V at
typical, slow_cold and fast_hot, which puts ``com`` at 0.54, 0.58 and 0.53 V. In the clamped state
the follower's PMOS source has no room, which is intended. The whole line draws
0.25 uA, and with ``vbpc``'s 1 uA the new lines take 1.25 uA at typical.

Four versions failed first:

* A PMOS switch replica of 40 to 80 um at 0.13 um length as the drop still had a vsg of 0.23 to
  0.26 V at fast_hot, so ``vlow`` stayed at vssa there. The NMOS diode replaced it.
* With the clamp's gate driven straight from the replica's drain, that drain sat at the clamp's
  gate-source voltage, 0.18 V at fast_hot, so the replica cascode ran in triode and ``vlow`` came
  out 0.04 V against about 0.12 V. A 1/1 um source follower between them still left the drain at
  0.20 V. A 0.15/20 um follower with a 1/4 um clamp lifts it to 0.54 V.
* The replica cascode at the integrator cascodes' current density but 1.25 um wide sat 52 mV below
  the folding node at fast_hot. At 2.5 um wide, with half the density, it sits within 1 mV of it.
* With a 1/4 um clamp the follower's sink kept 21 mV at fast_hot, because the clamp's gate sat at
  0.16 V. A 1/8 um clamp gives it 53 mV and holds ``vlow`` at 0.008 V at slow_cold instead of
  0.005 V.

With the DAC and the dither unit toggling every clock (a transient of the same deck with the outputs
held at 0.52 vdda, 2.5 to 6 us) the loop cycled about 1 us apart and ``vlow`` swung from 0.09 to
0.20 V at fast_hot, so ``com`` fell to 0.46 V. A capacitor of 0.3 pF across the clamp made it
worse (0.04 to 0.23 V). A 1 pF capacitor on the replica's drain makes that node the loop's dominant
pole, and ``vlow`` now stays between 0.156 and 0.179 V at fast_hot, between 0.073 and 0.083 V at
typical and between 0.008 and 0.014 V at slow_cold, against the 1.35 pF on ``vlow`` that takes the
drivers' charge.

In the ``startup`` bench the rows read -2.69, -2.85 and -1.78 mV at typical, at 85 C and at -40 C
(schematic). A copy of its typical deck that saves the bias lines, run also with the fast_hot
models, supply and temperature, shows that ``vbpc`` and ``vbpf`` settle within 20 mV by 24.5 and
25 us at typical, with no more than 3 mV past their final values, but that ``vlow`` does not start
cleanly. Until the 1 pF on the replica's drain has charged, the clamp stays off and the drivers'
charge lifts ``vlow`` to 0.29 V at typical and 0.19 V at fast_hot during the ramp. It is within
20 mV of its final value by 27 us at typical and 23 us at fast_hot, but it overshoots that value,
which the plan does not allow. With the 1 pF tied to vdda instead, the ramp turns the clamp on at
once and ``vlow`` stays below 0.011 V at typical, but at fast_hot the replica's drain then has to
come down from vdda and ``vlow`` is still at 0.065 V and rising at 30 us, so the capacitor stays on
vssa.

V/I tail units
--------------

The tail units kept 41 mV of vds - vdsat at slow_cold. They are now 20/5 um, twice the former W/L,
and the ``vbp`` diode replica follows. Their saturation voltage reads 0.16, 0.13 and 0.18 V at
typical, slow_cold and fast_hot, and they keep 220, 70 and 388 mV (the deck above). The ``vi_hd3``
bench reads -106.3, -77.9 and -80.4 dBc at typical, slow_cold and fast_hot on the schematic,
against -93.8, -76.8 and -79.3 dBc before. Extracted, in the drawn core's sign-off run, it reads
-106.5, -77.9 and -80.4 dBc.

The wider units cost some supply rejection at high frequencies. In the ``psrr`` bench (20 mismatch
samples, typical) the worst sample reads 56.2 dB at 1 MHz, against 60.5 dB at 100 kHz before. The
draws differ, because the device count changed. On that sample the former 10/5 um units give
58.6 dB and 10/2.5 um units 53.6 dB, so the larger drain junctions and overlaps of the 20/5 um
units cost about 2.4 dB there, and shorter units would cost more.

Drawn core and ``vlow``
-----------------------

The drawn core had no ``vlow`` port and took its drivers to vssa, so until now the benches ran on
the schematic. The layout script now takes the five driver NMOS sources to a ``vlow`` track of their
own above the drivers, with a port on it, and draws the wider switches and tail units. DRC and LVS
pass in the drawn core's sign-off run. The wider tail units and switches make the core 12.9 um taller, and it
measures 25,049 um2 against 22,926 um2.

Sign-off cost
-------------

Lone-core minutes of one run of each bench, and the runs that the two sign-off configurations make,
before and after the work on the sign-off's length. Before is main at 1fd35f7; after is the present
design. The whole-modulator figures are ngspice's CPU time of single runs with four to ten other
simulator processes on the 8 cores, scaled where a lone run was timed beside them; the short decks
were timed with ``signoff sim`` at typical. A fault reruns its row's bench at the three corners.

.. list-table::
   :header-rows: 1

   * - bench
     - runs a sign-off
     - minutes a run, before
     - minutes, before
     - minutes a run, after
     - minutes, after
   * - ``modulator`` transients, first-order (3 corners, 8 samples, 2 polarities)
     - 22
     - 8.8
     - 194
     - 5.4
     - 119
   * - ``converts`` transients, the two crossing rows (``modulator`` before)
     - 4
     - 8.8
     - 35
     - 5.4
     - 22
   * - first-order characterization beside them
     - 5 before, 3 after
     - 2.2
     - 11
     - 1.6
     - 5
   * - ``modulator2`` transients (3 corners, 2 polarities)
     - 6
     - 10.4
     - 62
     - 6.2
     - 37
   * - ``modulator2`` characterization at typical
     - 1
     - 7.0
     - 7
     - 5.4
     - 5
   * - ``model``
     - 3
     - 8.2
     - 25
     - 6.3
     - 19
   * - ``model`` for the faults (two before, ``short_integrator_cascode`` after)
     - 6 before, 3 after
     - 8.2
     - 49
     - 6.3
     - 19
   * - ``startup`` (3 corners, 2 crossing rows)
     - 5
     - 4.1
     - 21
     - 2.3
     - 12
   * - ``startup2``
     - 3
     - 4.2
     - 13
     - 2.3
     - 7
   * - ``retime``
     - 3
     - 1.2
     - 4
     - 0.9
     - 3
   * - ``psrr``, ``offset``, ``dither_ratio`` (20 samples each), ``cmfb``, ``cmfb2``, ``noise``,
       ``vi_hd3``, ``ref_loop``, ``dither_weight`` and their faults
     - about 85
     - under 0.1
     - 5
     - under 0.1
     - 5
   * - ``decimator`` with its two faults, ``flow``
     - 4
     -
     - 5
     -
     - 5
   * - ``cacus_core``: extraction, DRC, LVS, ``vi_hd3`` at 3 corners, the layout fault
     - 1
     - about 3
     - 3
     - about 3
     - 3
   * - ``headroom`` (3 corners, 20 held operating points a run; new with the folded stack's lines)
     - 3
     -
     -
     - 0.8
     - 2
   * - total
     -
     -
     - 434
     -
     - 263

The first-order transients are 141 of the 263 minutes. A first-order run makes about 270 accepted
time points a clock (78,000 in 288 clocks) against 442 before, and the device evaluation of the 245
MOS devices takes most of each point. The 200 lone-core minutes aimed at would need about 3.5 minutes
a first-order run, which neither a looser truncation bound (stops inside the decision) nor a
sharper clkd chain reached. The ``model`` bench took about 6.3 minutes of a core at typical
against the 4 aimed at, because the weight search keeps the retiming block as its load (Weight
search in two runs).

Folded stack on lines of its own
--------------------------------

The folding sinks are fifteen-unit copies of a degenerated replica (28/42 um with 33 kohm of rppd,
about 50 mV) on their own line ``vbns``. The loads are split into a fixed 170/20 um PMOS on ``vbpl``
and a 20/10 um part on ``vcmfb``, drawn at the common-mode mirror's density of about 1 uA a square.
``vbnc`` comes from a sink unit fed nine tenths of its density, a dense cascode replica and a
resistor, and ``vbplc`` from a fixed-load finger fed nine tenths of its density and a 180 kohm
margin resistor. Each compensation capacitor (2.4 pF) has 25 kohm in series. The figures below are
from the schematic. The operating points come from a held bench kept outside the repository: the
``cmfb`` deck's bounded servo holds the outputs at plus and minus 161 mV differential and at zero,
the DAC is on either side, and the comparator rests in reset.

.. list-table:: Smallest vds - vdsat over the six held states, mV
   :header-rows: 1

   * - device
     - typical
     - slow_cold
     - fast_hot
   * - folding sinks
     - 63
     - 58
     - 73
   * - folding-node cascodes
     - 147
     - 143
     - 152
   * - fixed loads
     - 79
     - 90
     - 69
   * - loads on ``vcmfb``
     - 74
     - 93
     - 61
   * - load cascodes
     - 122
     - 104
     - 148
   * - common-mode sense devices
     - 113
     - 96
     - 150
   * - common-mode tails
     - 227
     - 111
     - 344

The folding nodes sit at 0.267, 0.235 and 0.299 V at typical, slow_cold and fast_hot. The sinks carry
22.7 uA at typical with 0.110 V of overdrive (gm/Id 14.3), the fixed loads 8.6 uA (gm/Id 11.1), the
part on ``vcmfb`` 2.24 uA and the load cascodes run at gm/Id 19.6. The gm over the gate capacitance
of the part on ``vcmfb`` is 15.5, 16.3 and 14.5 uS/pF at the three corners.

.. list-table:: Rows run on the schematic
   :header-rows: 1

   * - bench
     - corner
     - figure
   * - ``offset``, 20 fixed-seed samples
     - typical
     - 0.265 mV sigma (0.479 mV in the last CI run)
   * - ``offset``, 100 fixed-seed samples
     - typical
     - 0.256 mV sigma (0.414 mV before, extracted core)
   * - ``offset``, 60 samples, sinks and their resistors alone
     - typical
     - 0.169 mV
   * - ``offset``, 60 samples, both parts of the loads alone
     - typical
     - 0.140 mV
   * - ``cmfb``, worse of balanced and full scale
     - typical, slow_cold, fast_hot
     - 79.3, 84.8, 70.3 degrees
   * - ``cmfb2``
     - typical, slow_cold, fast_hot
     - 77.6, 82.7, 67.3 degrees
   * - ``noise``
     - typical, slow_cold, fast_hot
     - 12.78, 10.76, 14.56 uVrms
   * - ``startup``
     - typical (27, -40 and 85 C)
     - -0.93 mV at 27 C, 7.51 mV at -40 C, -8.76 mV at 85 C
   * - ``startup``
     - slow_cold (-40 and 85 C)
     - -0.98 mV at -40 C, -25.38 mV at 85 C
   * - ``startup``
     - fast_hot (85 and -40 C)
     - -7.68 mV at 85 C, 3.51 mV at -40 C
   * - ``modulator``, supply current
     - typical
     - 68.04 uA
   * - ``model``, ``sndr``
     - typical, slow_cold, fast_hot
     - 63.66, 64.58, 62.99 dB
   * - ``model``, ``dc_small_ratio``
     - typical, slow_cold, fast_hot
     - 1.221, 1.328, 1.160 (at most 1.3; 1.328 at slow_cold also at 6554969)

The mismatch-alone runs switch every other device's mismatch off through its ``mm_ok``, as in Input
offset with the new draws. The sinks with their resistors stay inside their 0.19 mV. The two parts of
the loads together stay inside the root sum of their 0.11 and 0.09 mV (0.142 mV), but they were not
run apart. The bias cell of these lines draws 4.6 uA at typical (the ``vbpl`` diode, the ``vbns``
replica and one finger each for the charger's detector, ``vbnc`` and ``vbplc``), 2.6 uA more than
the two 1 uA lines it replaced. The output common mode of the held bench is within 1 mV of ``vcm`` at
every corner.

The noise is above its plan of 10.8 uVrms at typical and 12.5 uVrms at every corner. Split by
device from the ``noise`` runs' files, at typical the sinks give 2.79 uVrms and their resistors 2.79
uVrms (3.95 together), the fixed loads 4.43, the part on ``vcmfb`` 3.33 and the load cascodes 0.11,
so the loads' 5.54 uVrms misses their 4.5. The DAC current gives 8.8 uVrms of the 12.78, which is
outside these cells. Fixed loads of 255/30 um (2.25 times the area) kept every device above 58 mV
but slowed ``vbpl`` so far that the output common mode was 484 mV off at 30 us at typical in the
start-up deck below, so they were not kept.

The start-up of the new lines was run in a deck kept outside the repository: the ``startup`` deck's
10 us supply ramp with the DAC split, the inputs at 0.3 V and no clock, for 60 us. Overshoot is
taken past each line's value at 60 us.

.. list-table:: Start-up deck, schematic
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - fast_hot
   * - output common mode less ``vcm`` at 30 us
     - 1.8 mV
     - 9.8 mV
     - -5.4 mV
   * - ``vbpl`` at 30 us less its value at 60 us
     - -2.8 mV
     - -2.7 mV
     - -3.5 mV
   * - ``vbns`` overshoot, and its error at 30 us
     - 39, 26 mV
     - 60, 39 mV
     - 1, 1 mV
   * - ``vbpl`` overshoot (downward)
     - 46 mV
     - 52 mV
     - 18 mV
   * - ``vbplc`` overshoot (downward)
     - 101 mV
     - 151 mV
     - 42 mV
   * - ``vbnc`` overshoot
     - none
     - none
     - 27 mV
   * - lowest folding node
     - 2 mV
     - -4 mV
     - 1 mV

So the lines settle in time for the row (the slow process at 85 C comes within 5 mV of its 30 mV),
but they overshoot, and a folding node goes 4 mV below ``vssa`` at slow_cold. ``vbpl`` dips while
``vbn`` is still above its final value (the reference cascode waits for ``vbnc``) and while the
outputs fall from ``vdda`` and pull the fixed loads' gates down through their gate-drain
capacitance. ``vbns`` follows the dip through its feed, and with about 230 pF of sink gate and 1.5
uA of replica it takes tens of microseconds to come back.

Failures met on the way:

1. The first ``vbpl`` copy had all of its current behind a cascode on ``vbnc``, and ``vbnc`` is fed
   from ``vbpl``. From the supply ramp neither line started: ``vbnc`` stayed at 13 mV, ``vbpl`` near
   ``vdda`` and the outputs near ``vssa`` (``startup`` at typical read -614 mV). A third of the copy
   (one reference finger) now has no cascode and starts the line. With the whole copy uncascoded,
   ``vbpl`` and ``vbns`` overshot by about 110 and 150 mV, because ``vbn`` rises to about 0.30 V
   until ``vbnc`` is up.
2. The uncascoded finger adds about 4% to the line, so the sinks carry 1 uA more and the part on
   ``vcmfb`` makes up the difference at a higher overdrive. The fixed loads then kept 40 mV and the
   part on ``vcmfb`` 30 mV at fast_hot. The margin resistor of ``vbplc`` went from 112 to 180 kohm.
3. A detector of a tenth of a sink unit against 0.135 uA of pull, to save supply current, never
   pulled the charger's switch off. The narrow devices' ratio lost the 10% that separated them
   (a fifth of a unit failed the same way). The switch then regulated ``vbns`` 27 mV high with the charger on. The detector is now half
   a unit against one whole diode finger, so it trips at about two thirds of the unit's current
   and the kick node rests at 68 to 85 mV.
4. The ``noise`` bench's post stopped on the new devices, because it groups devices by name. The
   sinks' resistors are named with the sinks, and the part on ``vcmfb`` and the series resistors of
   the compensation capacitors with the loads.

With the planted short-cascode fault the ``model`` bench reads r_out 1.75 Mohm against 7.47 Mohm
without it at typical (1.15 Mohm with the fault in the design before), and SNDR stays at 63.7 dB
there, so the row is met at typical. It misses at fast_hot (58.8 dB and 0.77 Mohm, against 63.0 dB
and 5.87 Mohm without the fault), and at slow_cold the bench stops on its check of the folded
current, so the fault is still caught, though not at typical.

At slow_cold the ``model`` bench of the design before these lines (6554969) reads the same
``dc_small_ratio`` of 1.328, SNDR 64.43 dB and r_out 6.86 Mohm, against 64.58 dB and 7.83 Mohm now.

Integrator 2's cascode line at the held states
----------------------------------------------

With both cells in place, the ``headroom`` bench (schematic) left integrator 2's PMOS cascodes
38 mV at slow_cold with v2 held at +142 mV, while its loads kept 166 mV there and 108 mV at
fast_hot. The fixed drop of ``vbpf`` is now 262 kohm, about 0.26 V at 1 uA, so the room moves from
the loads to the cascodes. The cascodes keep 104, 69 and 151 mV and the loads 107, 135 and 76 mV at
typical, slow_cold and fast_hot (``headroom``, drawn core).

Zero state of the bias in the held bench
----------------------------------------

One held state of the ``headroom`` bench at slow_cold failed to reach its v1, because the
operating point had found the bias with ``vbnc`` at 39 mV, ``vbns`` at 68 mV and the DAC units off.
A transient from that point with the supply held (a copy of the composed deck, 40 us) leaves it
within the run, with ``vbnc`` at 0.50 V at the end, so the state is an unstable equilibrium that
the solver landed on, and the supply ramp of the ``startup`` benches never reaches it. The bench
gives ngspice node guesses for ``vbnc`` and ``vbns`` near their powered values.

The same state starts the -70 mV run of ``modulator2`` at slow_cold in the clean-clone CI run: at
time zero the supply draws 43 uA and both integrator outputs sit at 0.84 V, against 72 uA and a
saturated integrator in the +70 mV run. That run then spends its first microseconds with the bias
starting, the two runs are no longer mirror images, and ``offset2`` reads -0.0156 FS against its
0.01 (means 0.5889 and -0.6201 FS). The same node guesses in the ``modulator2`` deck put both runs
of slow_cold in the zero state (supply 43 uA at time zero in both, ``offset2`` -0.0039 FS,
``signoff sim`` of that bench at the three corners), so they were not kept, and the row is on the
pending list. The cure belongs in the bias: a start path that leaves no equilibrium with ``vbnc``
low, which has not been drawn yet.

Short-cascode fault after the new stack
---------------------------------------

With the integrator's NMOS cascodes at 0.13 um the ``model`` bench of the clean-clone CI run's
fault rerun read SNDR 60.39 dB at typical and 62.20 dB at fast_hot (r_out 1.74 and 2.08 Mohm), so
the ``sndr`` row stays met, and at slow_cold the bench stopped on its check of the folded current
(1.14e-05 A against twice 6.6e-06 A), which gives no value. No item of the row goes from pass to
fail, so the fault is not caught and is on the pending list. No shorter bench that sees it has been found yet.

Devices listed either way round
-------------------------------

The extraction lists a drain and source in either order, so parallel units of one group looked
like a series stack to the ``headroom`` post, which judges a stack at its top device, and every
unit was skipped (no device judged in the DAC units, their cascodes or the V/I tail). The post now
puts the source on the rail where a device touches one and takes a device as below another only
when the two are not in parallel.

The folded stack on the drawn core
----------------------------------

These are the figures of the design with both cells and the bias lines in place (main after the
merge of the three parts, ``signoff sim`` of each bench at the three corners, drawn core extracted
unless marked as schematic).

.. list-table:: Smallest vds - vdsat in the ``headroom`` bench, mV
   :header-rows: 1

   * - group
     - typical
     - slow_cold
     - fast_hot
   * - folding sinks
     - 64
     - 60
     - 70
   * - folding-node cascodes
     - 143
     - 140
     - 148
   * - loads, both parts
     - 82
     - 92
     - 72
   * - load cascodes
     - 112
     - 97
     - 137
   * - DAC units
     - 55
     - 59
     - 53
   * - DAC cascodes
     - 157
     - 69
     - 241
   * - steering switch, on side
     - 131
     - 225
     - 59
   * - dither unit
     - 55
     - 59
     - 53
   * - dither unit's cascode
     - 148
     - 54
     - 242
   * - V/I tail
     - 219
     - 70
     - 386
   * - CMFB sense devices and tails
     - 107, 227
     - 90, 110
     - 143, 345
   * - integrator 2, gm2 tails and CMFB2
     - 107 or more
     - 69 or more
     - 76 or more
   * - row ``headroom``, first-order and second-order mode
     - 55.5, 55.2
     - 59.0, 53.6
     - 53.7, 53.0

The three sign-off corners meet the row's 50 mV. The ``input_offset`` row reads 0.279 mV sigma over
its 20 samples at typical, and 100 samples (``signoff sim`` of the ``offset`` bench with
``--samples 100``) read 0.283 mV, against 0.414 mV before. The 60-sample runs of the sinks alone
(0.169 mV) and of both parts of the loads alone (0.140 mV) in Folded stack on lines of its own were
made on the integrator's branch before the bias lines of the DAC were merged, on the schematic. The ``noise`` bench (schematic) reads 10.76, 9.42 and 11.76 uVrms at
typical, slow_cold and fast_hot and 12.22 uVrms at ss, 85 C, 1.08 V, with the sinks and their
resistors at 3.95 uVrms, the loads at 5.21 and the DAC current at 5.81 uVrms at typical. The loads'
share stays above the plan's 4.5 uVrms; the total meets the plan's 10.8 uVrms at typical only
because the DAC current's share came down with ``vbpc``. The ``model`` bench at slow_cold
(schematic) reads ``dc_small_ratio`` 1.175, inside its 0.7 to 1.3 and as the design before
6554969 read, so the 1.328 of 6554969 went with its DAC units in triode.
