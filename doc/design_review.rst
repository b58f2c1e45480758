Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working from the
requirements and the plan alone. A second reading of the plan added the cases numbered S1 and on.
A second round, R10 to R17, read the first transistor circuit and the plan for the model, layout and
logic. A third round, R18 to R22, read the plan of the second-order mode, the retimed DAC drive and
the subtractive dither against the signed-off first-order circuit, with a loop model of its own. A
fourth round, R23 to R40, read the plan for the headroom, offset and noise of the folded stack,
first by hand calculation and then against an operating-point audit of the signed-off circuit. Its
figures marked as from the CI run are of the clean-clone CI run (``bash .ci/run``) of the design
with the folded stack's new lines, drawn core extracted. Each
finding below was worked by hand calculation or from a run of the first circuit; the last
column names the test or run that now covers it.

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
     - ``modulator`` prints ``cascode_min_ua`` at every corner for both half-scale inputs (4.2 to
       5.0 uA, drawn core extracted); the agreement row, which waits for the model.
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
     - ``vi_hd3`` at every corner, and at the crossings (``make crossings``), where the worst is
       -76.0 dBc at fast_hot with wcs passives (the drawn core extracted).
   * - R4
     - Open-loop AC and noise benches rail on the first millivolts of offset, since the integrator's
       DC gain is about 1,400 and kit mismatch gives about 3 mV sigma.
     - blocks psrr and noise
     - DAC split (d = db) and a testbench DC servo from the integrator output to the input source,
       gain 1,000 and corner at 0.01 Hz, input-referred figures as ratios of responses.
     - ``psrr`` (20 samples), ``noise`` and ``cmfb`` print ``vout_op_mv``, the differential output at
       the operating point. It is printed, not bounded by a row; over the 20 psrr samples at typical
       it lies between -0.012 and 0.017 mV in the CI run.
   * - R5
     - The drawn core's analog configuration could not include the models limits file and had no
       locked limits of its own.
     - blocks use case 2
     - A locked ``cacus_core.limits.toml`` of kind analog with the three corners and the hd3 row.
     - ``signoff run signoff/cacus_core.toml`` in CI: zero DRC errors, an LVS match and HD3 of
       -101.8, -77.4 and -77.4 dBc on the extracted core at typical, slow_cold and fast_hot.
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
     - ``modulator`` prints ``latch_equal_ns`` at every corner (0.14 to 0.43 ns, drawn core
       extracted, with 0.5 um regenerative devices).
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
     - ``vi_hd3`` prints ``hd5_dbc`` beside ``hd3_dbc`` at every corner. With the drawn core
       extracted the fifth harmonic is -95.9, -90.0 and -100.2 dBc at typical, slow_cold and fast_hot, so the case
       does not arise with the compensation paths at 12.2/6 um. The model takes the V/I as a
       polynomial to the seventh power fitted to its DC transfer at each corner.
   * - R10
     - Offset with mismatch. Of eight fixed-seed samples of ``modulator`` at typical, two read
       +-0.0117 FS against the 0.01 limit and one did not simulate. The two half-scale runs also
       started from the same latch state, so their window errors did not cancel.
     - blocks offset_mismatch
     - A DC mismatch run of the ``offset`` bench showed the folding sinks, not the compensation
       devices, as the largest share. Each sink is now three 900/10 um devices in series (nine
       times the area), the compensation devices are 12.2/6 um (4.4 times the area), and the -70 mV
       run starts with the latch set the other way.
     - Locked row offset_mismatch: the eight samples read -0.0039 to +0.0039 FS. The project's row
       ``input_offset`` (sigma of the ``offset`` bench over 20 samples, at most 0.35 mV) read
       0.287 mV with the drawn core extracted before the retimed DAC, and reads 0.479 mV in the
       last CI run with the new devices' draws; a 100-sample run reads 0.414 mV (0.349 mV for the
       earlier design). The row is on the pending list, with the shares and three attempts in the
       design notes (Input offset with the new draws).
   * - R11
     - A mismatch sample stopped with "timestep too small, trouble with node iref".
     - blocks offset_mismatch
     - The reference loop is well damped. The stop is a NaN in the junction model of PSP103, taken
       when a Newton iterate at a clock edge drives a junction far into forward bias; ngspice names
       the first free node of the deck. The ``modulator`` and ``startup`` benches solve with KLU
       and a relative tolerance of 1e-5, which kept every run of their sign-off set and of the
       crossings going. The bias block is split into its reference and its replicas, so that a
       bench can open the loop.
     - Project row ``ref_loop_phase_margin`` (``ref_loop`` bench, at least 55 degrees):
       147.5, 160.5 and 135.3 degrees at typical, slow_cold and fast_hot. All eight samples of offset_mismatch
       simulate.
   * - R12
     - The ``noise`` bench held the DAC split, where the noise of the DAC current is common mode. In
       operation it reaches the input whatever the bit.
     - understates noise
     - The bench also runs with the DAC fully on one side. ``vin_uvrms`` takes the DAC sources and
       the generators of ``vbpd`` and ``vbpc`` from that state. That state showed the bias lines'
       noise, so the ``vbpd`` generator now carries the DAC's full current and the ``vbpc``
       generator's devices have four times their area.
     - ``noise`` at every corner prints both states and their groups; ``vin_uvrms`` reads 12.78, 11.30 and 14.33
       uVrms at typical, slow_cold and fast_hot (runs of ``signoff sim`` on the present design; 13.96,
       12.34 and 15.56 before the DAC became eight units), and the model takes it as its seeded
       input noise.
   * - R13
     - The comparator's clock-to-bit delay depends on the state (1.2 to 2.2 ns at typical), so the
       NRZ DAC's charge per clock moves with it.
     - model accuracy
     - The model applies the DAC a delay t_d(v) after the edge, from the comparator's bench.
     - The agreement row and ``model`` at every corner. The comparator bench of the model's
       characterization reads 1.32 to 2.27 ns at typical. The folded current was found to lag the
       DAC drive by a further 23 to 33 ns, which the model now adds to t_d (design notes).
   * - R14
     - The integrator's differential output resistance is 8 to 13 Mohm, so the loop leaks about
       1/400 per clock.
     - model accuracy
     - The model carries r_out from the integrator bench.
     - The agreement row. The integrator bench of the model's characterization reads 7.06, 6.63
       and 5.69 Mohm at typical, slow_cold and fast_hot; with the 0.13 um cascodes of the planted
       fault it reads 1.15 Mohm and the model's SNDR falls to 56.3 dB.
   * - R15
     - idac taken as one side less the split state is half of i_vi's scale, so the model's mean at
       +70 mV would read 1.0 against the transistors' 0.52.
     - blocks agreement and sndr
     - Both currents as ip - in from one bench, idac as half the change between the DAC fully on
       either side.
     - A pytest case with the known answer i_vi / idac = 0.52 at 70 mV from a synthetic curve. The
       V/I bench of the model reads 0.506, 0.580 and 0.459 at typical, slow_cold and fast_hot, and
       the agreement row reads 0 FS at typical.
   * - R16
     - The model's integrator never saturates, so SNDR near overload would be wrong.
     - datasheet
     - The model holds v within the swing measured at each corner.
     - ``make records``: at slow_cold the transistors and the model read exactly +-1 at 130 mV and
       +-0.9297 at 110 mV, from the same starting states (datasheet, gain error and overload).
   * - R17
     - A model without input offset idles with no in-band tone, while a real part's offset puts a
       tone at u0 x fs/2 in the band.
     - datasheet
     - An input offset term in the model, swept over +-0.01 FS.
     - The idle-tone sweep of ``make records`` at typical. The finding's tone frequency is half
       the right one: an ideal first-order loop puts its lines at multiples of u x fs, with u the
       bitstream mean (a pytest case on an ideal loop). The sweep also shows a dead zone of
       +-0.0025 FS, wider than the leak's, from the comparator's state-dependent delay (datasheet,
       idle channel).
   * - R18
     - The add-back as first planned, sinc3(bs) + (sinc3(dith) - 2^23)/8, reaches -2^20. At -1.2 FS
       held for 20,480 clocks in second-order mode, 40 of 76 words are negative and a 25-bit
       unsigned word wraps to about twice positive full scale.
     - wrong output in overload
     - g x sinc3(dith) is added without its mid-scale. ``cacus_logic`` runs one sinc3 on
       8 bs + (order2 and dith) with 28-bit registers and outputs bits 27 to 3, so the word runs
       from 0 to 2^24 + 2^21 in second-order mode and never wraps.
     - The ``decimator`` bench runs both modes, each with a tone, DC inputs and overloads of
       +-0.2 V that drive the word to both rails, and fails a mode whose words never reach a rail:
       0 failures in 190 words, 0 unknown output bits. The planted fault
       ``dither_midscale_subtracted`` gives 97 failures, all in second-order mode.
   * - R19
     - The second-order offset read from bs alone carries minus g times the dither's 256-clock mean,
       and both half-scale runs used the same seed, so each corner's verdict was luck (sigma
       0.0077 FS over 300 seeds).
     - blocks the second-order offset and span rows
     - Means of y + g d over the same clocks, the -70 mV run fed the complemented dither and
       started from the mirrored latch state.
     - ``modulator2`` at every corner: the retimed dither read back on transistors must equal the
       sequence fed, clock for clock, or the run fails. Offset 0 FS at typical, slow_cold and
       fast_hot, span 1.037, 1.178 and 0.943 FS (rows ``offset2`` and ``converts2``).
   * - R20
     - A dither unit of one eighth of the DAC's width has a ratio sigma of about 0.3%, which leaves
       -80 dBFS of dither in the band on a 3-sigma part.
     - costs margin
     - Eight equal 1 uA DAC units (4/20 um) and a ninth identical unit for the dither, in a 3 x 3
       common-centroid array of the drawn core with the dither unit at the centre.
     - ``dither_ratio`` over 20 mismatch samples at typical, drawn core extracted: sigma 0.148%
       (row ``dither_ratio_sigma``, at most 0.3%), samples from -0.46% to +0.04%.
   * - R21
     - C2 of 2 pF floating appears as about 4.3 pF referred to the differential current, so g2 would
       be 0.11, half the design value.
     - costs margin
     - C2 is two anti-parallel 0.33 pF halves, which with the common-mode compensation
       capacitors give about 2 pF referred to the differential current, against Gm2 of 2 uS.
     - The ``model`` bench prints g2 and a at every corner: g2 0.245, 0.220 and 0.281 and a 1.018,
       0.997 and 0.995 at typical, slow_cold and fast_hot (``signoff sim`` of the final design).
   * - R22
     - First-order supply was budgeted within 1 uA of 62.7 uA, but the dumped dither unit alone
       draws 0.91 uA and the delayed-clock chain and flip-flops about 0.25 uA more.
     - cosmetic
     - Budget of 2 uA over the first-order figure, the dither unit counted in the second-order list.
     - Locked row ``supply_current`` in first-order mode: 63.99 uA at typical; ``supply_current2``
       in second-order mode: 71.56 uA at typical.
   * - R23
     - Loads of twice the area at half the gm/Id double the load gates on vcmfb and halve the loads'
       gm, so the common-mode loop's second pole falls fourfold (about 30 degrees at fast_hot by a
       two-pole fit).
     - blocks a row
     - Each load split into a fixed PMOS with the offset area on the filtered line vbpl and a small
       PMOS on vcmfb (R37).
     - ``cmfb`` at every corner in both states: 75.98, 82.68 and 64.56 degrees at typical, slow_cold and fast_hot (clean-clone CI run, drawn core extracted); gm/C on vcmfb 15.5, 16.3 and 14.5 uS/pF (schematic, design notes, Folded stack on lines of its own).
   * - R24
     - With the output at 150 mV a side the load stack needs 0.48 V at slow_cold and has 0.37 V.
     - costs margin
     - Superseded by R30 and R38.
     - The ``headroom`` row; the full-scale state of ``cmfb``.
   * - R25
     - Loads at a higher overdrive than the CMFB mirror make vcmfb rest below the mirror's diode and
       pull the output common mode 9 to 25 mV low.
     - costs margin
     - The part on vcmfb is drawn at the mirror's density.
     - ``startup`` at every corner: 0.77, -4.65 and -3.38 mV (CI run); output common mode within 1 mV of vcm in the held bench.
   * - R26
     - Deeper stacks of the reference's finger share mismatch less than their area, so the plan's
       sinks would read about 0.26 mV and the total above 0.35 mV one time in four.
     - costs margin
     - The sinks get a line of their own, so their unit is not the reference's finger; degenerated
       units chosen from a run of the sinks alone.
     - ``offset`` over 20 samples: 0.279 mV sigma at typical (CI run, limit 0.35); 100 samples and the 60-sample runs of the sinks and
       loads alone in the design notes (Input offset of the degenerated stack).
   * - R27
     - 430 pF of sink gate charged from a 2 uA reference reaches the sinks' current 45 to 50 us after
       the reference starts, past the start-up bench's 30 us.
     - blocks rows
     - A charging path from vdda that turns off once a copy of the sink unit passes nine tenths of
       its current.
     - ``startup``, ``startup2``, ``startup_slow_hot``, ``startup_fast_cold``: -4.65 mV at worst, 6.75, -3.12 and -10.94 mV for ``startup2``, -24.87 and 3.55 mV at the two crossings (CI run). The lines overshoot their final values during the ramp, which the plan does not allow; this is written down in the design notes.
   * - R28
     - The folding sinks keep 10 mV of vds - vdsat at fast_hot and -8 mV mid-clock on the side
       without the DAC.
     - costs margin
     - vbnc tracks the sinks' saturation voltage, their degeneration drop and 60 mV.
     - The ``headroom`` row at every corner: sinks 64, 60 and 70 mV at typical, slow_cold and fast_hot; the folding nodes at 0.267, 0.235 and 0.299 V (schematic).
   * - R29
     - The DAC units keep 20, 51 and -11 mV at the fixed 0.3 V vbpc, so the DAC current follows vbpc.
     - costs margin
     - vbpc tracks the unit's saturation voltage plus about 55 mV; the comment corrected.
     - The ``headroom`` row: DAC units 55, 59 and 53 mV; ``noise`` and ``psrr`` at every corner.
   * - R30
     - The load cascodes on vbpc read -12, -39 and +33 mV with the output at +150 mV.
     - costs margin
     - A line of their own, vbplc, from a load fed nine tenths of its current, and a wider cascode.
     - The ``headroom`` row: load cascodes 112, 97 and 137 mV; ``cmfb`` full-scale state.
   * - R31
     - Integrator 2's PMOS cascodes read -14 to +29 mV at v2 = 0.3 V differential.
     - costs margin
     - Kept on the fixed-drop line vbpf (R40); integrator 2's devices are judged in the ``headroom``
       row in second-order mode.
     - ``cmfb2``; the ``headroom`` row: PMOS cascodes 104, 69 and 151 mV with v2 held at 0.142 V differential, once ``vbpf``'s drop was set to 0.26 V (design notes, Integrator 2's cascode line at the held states); ``cmfb2`` 78.7, 83.0 and 71.8 degrees (CI run).
   * - R32
     - The V/I tail units keep 41 mV at slow_cold.
     - costs margin
     - Twice the W/L a unit, the vbp replica following.
     - The ``headroom`` row: V/I tail 219, 70 and 386 mV; ``vi_hd3`` -78.1 dBc at slow_cold and ``psrr`` 54.3 dB on the worst of 20 samples (CI run).; ``psrr``, ``vi_hd3`` at slow_cold.
   * - R33
     - The on steering switch keeps 1 mV at fast_hot, since com is its own vsg.
     - blocks the first version of the plan
     - The switch drivers' low level from the clamp line vlow (R39).
     - The ``headroom`` row: steering switch 131, 225 and 59 mV on the on side
   * - R34
     - The CMFB sense device and tail share too little room at slow_cold to move the output common
       mode.
     - costs margin
     - The output common mode stays; the CMFB devices are judged at the largest stable input.
     - The ``headroom`` row: CMFB sense 107, 90 and 143 mV, tails 227, 110 and 345 mV.
   * - R35
     - Comments on the DAC unit's overdrive and the gm2 tail's room disagree with the operating point.
     - cosmetic
     - Corrected with the operating point's figures.
     - none needed
   * - R36
     - A degeneration resistor in vbn's reference would multiply every replica and tail current on
       vbn 2 to 3 times; degenerating the sinks alone on vbn drops them below the DAC side's current.
     - blocks rows
     - The sinks on their own line vbns from a degenerated replica fed off vbn; vbn unchanged.
     - ``supply_current`` and ``supply_current2``: 69.69 and 76.93 uA at typical (CI run, limits 80 uA), above the plan's 68 and 76 uA, since the new lines draw about 5.9 uA against the planned 4 (design notes).; ``startup``
   * - R37
     - The part of the loads on vcmfb was in no budget, and sized for its offset it puts 7 pF on
       vcmfb.
     - blocks a row
     - About 2 uA at the mirror's density, gm/C on vcmfb at least 13 uS/pF, a resistor in series
       with each compensation capacitor.
     - ``cmfb`` at every corner in both states (see R23); the loads' 60-sample offset run, 0.140 mV
       for both parts together (design notes); the loads' noise share 5.21 uVrms at typical, above
       the plan's 4.5 uVrms (schematic).
   * - R38
     - At the full-scale state the top stack cannot keep 50 mV, and a 0 dBFS sine overloads the loop,
       so the states of a 0 dBFS sine are past the stable range.
     - blocks the headroom row as first written
     - A wider load cascode; the headroom row held at the peak states of the largest stable input of
       each mode, taken from the model.
     - The ``headroom`` bench: 55.2, 53.6 and 53.0 mV at typical, slow_cold and fast_hot (CI run).
       At ss and ff at 85 C and 1.08 V it reads -77.3 and 7.7 mV, a miss listed in
       ``signoff/pending`` (Crossings).
   * - R39
     - The drivers' low level cannot go below vssa, so at slow_cold com stays at the switch's vsg; the
       dither pair would keep too little at fast_hot; each turn-on dumps about 66 fC into the line.
     - blocks the headroom row at slow_cold
     - vlow is a decoupled clamp line that also drives the dither pair and dump switch.
     - The ``headroom`` bench with the DAC on each side (steering switch 59 mV at fast_hot, DAC
       cascode 69 mV at slow_cold); the agreement rows at every corner, 0 FS (CI run). The 3-sigma
       switch sample and the DAC lag at fast_hot were not run.
   * - R40
     - Moving vbpc for the DAC units would take integrator 2's cascodes out of saturation.
     - costs margin
     - Integrator 2's cascodes on a fixed-drop line of their own, vbpf.
     - ``cmfb2`` at the three corners (see R31); the ``headroom`` row in second-order mode, 55.2, 53.6
       and 53.0 mV (CI run).
