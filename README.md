# CACUS

CACUS is a continuous-time, current-steering, first-order 1-bit sigma-delta modulator for the voice
channel of a digital MEMS microphone, on IHP SG13G2 with sg13_lv MOS only. It converts a 20 Hz to
8 kHz band at a 4.096 MHz clock (oversampling ratio 256) from a 1.08 to 1.32 V analog supply, over
-40 to 85 C. The input voltage becomes a current in a linearized V/I converter, a compensated PMOS
pair whose compensation paths shed current into the pair as the input grows, so its gm stays flat.
That current and a 1-bit DAC current are summed at the folding nodes of a folded-cascode integrator
and integrated on a floating MIM capacitor. A StrongARM comparator decides at each rising clock
edge, and its SR latch holds the bit for the whole period, so the DAC is non-return-to-zero. Nothing
samples the input, so digital supply spikes are averaged rather than aliased into the band.

```
            iref                                       clk
              |                                         |
        +-----------+ vbp vbpd vbpc vbn vbnc vcm        |
        | bias      |--------------------+              |
        +-----------+                    |              v
inp -1k-+  +-----------+ foldp  +--------------+ outp +------------+ bs
inn -1k-+->| core:     |------->| integrator   |----->| comparator |--+-->
           | V/I + DAC | foldn  | folded       | outn | StrongARM  |  |
           | sources   |------->| cascode, MIM |----->| + SR latch |--|-+ bsb
           +-----------+        +--------------+      +------------+  | |
                 ^                  ^   | outp outn                   | |
                 |           vcmfb  | +------+                        | |
                 |                  +-| CMFB |<- vcm                  | |
                 |                    +------+                        | |
                 +---------------- d, db (DAC drive) -----------------+-+
```

## Blocks

Each block is one hand-written SPICE subcircuit in `circuits/`.

| cell | ports | contents |
|---|---|---|
| `cacus_core` | vdda vssa inp inn d db foldp foldn vbp vbpd vbpc | `cacus_vi` and `cacus_dac` |
| `cacus_vi` | vdda inp inn foldp foldn vbp | main PMOS pair (4 x 10/10 um a side) with its well on the common source, four compensation paths of two 12.2/6 um devices, six 3 uA tail units |
| `cacus_dac` | vdda vssa d db foldp foldn vbpd vbpc | four 2 uA PMOS unit sources, PMOS cascodes, a steering pair in its own well, and its drivers |
| `cacus_integrator` | vdda vssa foldp foldn outp outn vcmfb vbn vbnc vbpc | NMOS folding sinks (each three 900/10 um devices in series) and cascodes, cascoded PMOS loads, 10 pF of floating cap_cmim in two anti-parallel halves, Miller common-mode compensation to vcmfb |
| `cacus_cmfb` | vdda vssa outp outn vcm vcmfb vbn | differential-difference amplifier with degenerated NMOS pairs |
| `cacus_comparator` | vdda vssa clk inp inn q qb | clock buffer, StrongARM latch with 0.5 um regenerative devices, NAND SR latch |
| `cacus_bias` | vdda vssa iref vbp vbpd vbpc vbn vbnc vcm | `cacus_bias_reference` (cascoded NMOS reference at the iref pin, closed through a level shift) and `cacus_bias_replicas` (replica bias lines with RC filters, a 0.52 x vdda divider), joined at the level shift so that a bench can open the reference loop |
| `cacus_modulator` | vdda vssa inp inn clk iref bs bsb | the whole modulator; decks include it |

`cacus_dac` and `cacus_core` carry a `vssa` port for the DAC drivers. The bitstream `bs` is high for
a one, and a positive input (inp above inn) gives more ones.

## Model

`model/cacus_modulator_model.sv` is a real-number SystemVerilog model of the loop for Icarus. Between
rising clock edges it integrates

    dv/dt = (i_vi(vin + VIN_OFFSET + noise) - IDAC * b(t - t_d)) / C_INT - v / (R_OUT * C_INT)

in a fixed number of steps a clock and holds v within [V_LOW, V_HIGH]. At each edge the bit becomes
sign(v - V_OS), and the DAC takes it t_d(v) later. Every parameter comes from block simulations at
the corner, made by `cacus/characterize.py` with the decks in `benches/model/`.

| parameter | measured by |
|---|---|
| K1 to K7, i_vi as a polynomial to the seventh power | DC sweep of the core into the folding stage, -160 to +160 mV, outputs held at the common mode; ip - in |
| IDAC | the same bench, half the change of ip - in between the DAC fully on either side |
| C_INT, R_OUT | the integrator's free differential output over the held folded current, 1 to 10 kHz |
| V_LOW, V_HIGH | the integrator's output with the DAC on one side |
| V_OS, TD_1MV, TD_SLOPE | the comparator alone, clocked, inputs from 0.1 to 100 mV of either sign |
| DAC lag, added to t_d | a short transient of the V/I bench, the folded current against the DAC drive |
| VIN_OFFSET | the input that nulls the integrator in the `offset` bench |
| NOISE_UVRMS | `vin_uvrms` of the `noise` bench; seeded input noise in the model |

The `model` bench characterizes the blocks and runs the model on 2^18 clocks with a 70 mV peak,
1 kHz tone (bin 64) and prints `sndr_db`. The `modulator` bench runs the transistor deck at plus and
minus 70 mV, characterizes the blocks again, runs the model without noise from the same starting
states over the same 32 settling and 256 averaged clocks, and prints `agreement_fs`, the larger
difference of the two means. SNDR is measured in `cacus/sndr.py` over 20 Hz to 8 kHz with a
Blackman-Harris window, the mean removed and the DC lobe left out.

## Decimator

`rtl/cacus_sinc3.sv` is a sinc3 decimator by 256 with three 25-bit integrators at the modulator clock
and three 25-bit combs on a clock enable every 256 clocks. It reads `bs` as 0 and 1, so its words are
unsigned with a DC gain of 2^24, and mid-scale (2^23) is a zero input.

| port | direction | function |
|---|---|---|
| `clk` | in | modulator clock, 4.096 MHz |
| `rst_n` | in | reset, asserted asynchronously, released on the second rising edge |
| `bs` | in | bitstream, 1 for a positive input |
| `data[24:0]` | out | output word at 16 kHz, unsigned |
| `valid` | out | one-clock pulse with each new word |

`rtl/tb/cacus_sinc3_tb.sv` drives the model with a tone, DC inputs and overloads, and compares every
word with a reference that convolves the same bits with the sinc3 impulse response. A bit is taken
from the third rising edge with `rst_n` high, and the word after edge 255 + 256 m (counting those
edges from 0) is the sum over the bits of edges j - 768 to j - 3. The testbench also counts unknown
output bits at every clock after reset and asserts a second reset in the middle of the run.
`flow/run.py` takes the decimator through the kit's stock OpenROAD flow (`$FLOW_HOME`, platform
ihp-sg13g2) and times the routed result in OpenSTA at the slow and the fast corner, one at a time,
with the flow's parasitics and a 5% derate.

## Layout of the core

![layout of cacus_core](doc/cacus_core_layout.png)

`cacus_core` is drawn by `layout/cacus_core.tcl`, a Magic script that places the kit's generated
devices and wires them. The tail units sit in one row with a dummy at each end, the main pair is
interdigitated A B B A A B B A in its own n-well on the common source with its own guard ring, the
compensation devices are mirrored about the pair's centre line in the same well, the DAC unit
sources form a common-centroid row with dummies under their cascodes, the steering pair has its own
n-well on `com`, and the drivers' NMOS sit in a vssa tap ring. Differential wires run side by side
with the same neighbours. In the CI run, `signoff run signoff/cacus_core.toml` reads 12,712 um2,
zero DRC errors, an LVS match of 36 devices and 11 ports, and 693 fF of extracted wiring. Its
planted fault, one DAC unit with its gate on vdda, is caught by LVS.

Once drawn, the core's estimated wire loads left `cacus_vi` and `cacus_dac`, and `signoff/cacus.toml`
names the layout, so every bench below simulates the core's extraction (C only) with the other
blocks as schematics. signoff's own table writes "met on the schematic" for these rows, but the
netlist that each run includes holds the extracted core.

## Results

Every figure below is from the CI run of this repository (`.ci/run`, that is `make test`, which runs
`signoff run signoff/cacus.toml` and `signoff run signoff/cacus_core.toml`), at the corners typical
(tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, passives wcs) and fast_hot (ff, 1.32 V, 85 C,
passives bcs). The source column says where each figure comes from. *Extracted* is the whole circuit
on transistors with the drawn core extracted (C only) and the other blocks as schematics, *model* the
loop model with the parameters that its characterization measured on that netlist at the corner,
*logic* the decimator's RTL in Icarus, and *flow* the routed decimator. The noise figure is a
`.noise` estimate, since ngspice has no periodic noise analysis. `doc/datasheet.rst` gives the
longer records.

| row | limit | typical | slow_cold | fast_hot | source | bench |
|---|---|---|---|---|---|---|
| SNDR at -6 dBFS, 1 kHz | at least 60 dB (stretch 64) | 62.26 | 63.18 | 61.32 | model | `model` |
| model against transistors, +-70 mV means | at most 0.02 FS (typical) | 0 | 0.0078 | 0.0234 | extracted and model | `modulator` |
| converts (span of the +-70 mV means) | 0.5 to 1.5 FS | 1.016 | 1.172 | 0.953 | extracted | `modulator` |
| bitstream offset | within +-0.01 FS | 0 | 0 | 0 | extracted | `modulator` |
| bitstream offset, 8 mismatch samples at typical | within +-0.01 FS | -0.0039 to +0.0039 | | | extracted | `modulator` |
| analog supply current | at most 80 uA (typical) | 62.7 | 61.0 | 64.1 | extracted | `modulator` |
| V/I HD3 at -6 dBFS, 1 kHz | at most -63 dBc (stretch -70) | -101.8 | -77.4 | -77.4 | extracted | `vi_hd3` |
| input-referred supply rejection, 1 Hz to 1 MHz | at least 40 dB | 64.3 (worst of 20 mismatch samples) | | | extracted | `psrr` |
| CMFB phase margin, worse of balanced and full-scale state | at least 55 deg | 73.3 | 79.3 | 63.7 | extracted | `cmfb` |
| input noise, 20 Hz to 8 kHz | at most 20 uVrms | 13.96 | 12.34 | 15.56 | extracted | `noise` |
| start-up, output common mode error 20 us after the ramp | within +-30 mV | -2.46 | -1.12 | -2.15 | extracted | `startup` |
| decimator words that differ from the reference | 0 | 0 | | | logic | `decimator` |
| decimator words checked | at least 64 | 89 | | | logic | `decimator` |
| decimator output bits unknown after reset | 0 | 0 | | | logic | `decimator` |
| decimator routing violations | 0 | 0 | | | flow | `flow` |
| decimator worst slack, 5% derate, slow and fast corner | at least 0 ns | 0.536 and 0.194 | | | flow | `flow` |

The agreement row binds at typical only, and the `modulator` bench prints it at the other corners.
The logic rows are judged once, at typical, because their benches simulate no corner. The flow
times the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell corners, and hold is
the worst check at both. The stretch row on SNDR is missed by 0.8 to 2.7 dB.

The project adds rows of its own, also judged in CI:

| row | limit | figure | bench |
|---|---|---|---|
| `input_offset`, sigma of the input that nulls the integrator, 20 mismatch samples at typical | at most 0.35 mV | 0.287 mV | `offset` |
| `ref_loop_phase_margin`, the reference loop at the iref pin | at least 55 deg | 147.5, 160.5 and 135.3 deg at typical, slow_cold and fast_hot | `ref_loop` |
| `noise_slow_hot`, noise at ss, 1.08 V, 85 C | at most 20 uVrms | 16.49 | `noise` |
| `converts_fast_cold`, span at ff, 1.32 V, -40 C | 0.5 to 1.5 FS | 1.203 | `modulator` |
| `converts_fast_low_supply`, span at ff, 1.08 V, 85 C | 0.5 to 1.5 FS | 0.953 | `modulator` |
| `startup_slow_hot`, start-up at ss, 1.08 V, 85 C | within +-30 mV | -4.22 | `startup` |
| `startup_fast_cold`, start-up at ff, 1.32 V, -40 C | within +-30 mV | -2.71 | `startup` |

The five crossing rows keep the cases recorded in `doc/crossings.rst`. The `offset` bench is a
20-sample estimate of one sigma, good to about 16%. With the core as its schematic it read 0.384 mV
in an earlier run (`signoff sim signoff/cacus.toml offset --schematic`), so the row has little margin.
That run and the other schematic-core comparisons of the earlier CI run moved no figure by more than
its last digit but the supply current (0.2 uA higher when extracted), the cascode current and the
latch time.

The bitstream means of the whole modulator at +70 mV and -70 mV are 0.508 and -0.508 FS at typical.
The -70 mV run starts with the latch set the other way, so the window errors of the two runs cancel
and the offset reads exactly 0 without mismatch. Gain error follows the pair's mobility, since the
reference current is fixed, and is reported, not bound: the span is 15% higher at slow_cold than
at typical and 6% lower at fast_hot. The `modulator` bench also prints the least current of either
integrator cascode (4.6, 4.2 and 5.0 uA) and the longest time in any clock for which q and qb are
equal (0.23, 0.43 and 0.14 ns). The fifth harmonic of the V/I reads -95.9, -90.0 and -100.2 dBc.

The `noise` bench runs twice. With the DAC split, both steering switches conduct and their flicker
noise would read about 190 uVrms, which never happens in operation, so that share is left out. With
the DAC fully on one side, the noise of the DAC current (the unit sources and the generators of
`vbpd` and `vbpc`) reaches the input as it does in operation, and `vin_uvrms` takes that share from
this state. Of the 13.96 uVrms at typical, the DAC current gives 8.5, the loads 7.1, the folding
sinks 5.7, the main pair 5.3 and the compensation paths 3.4 uVrms.

The model's SNDR is set by the first-order loop's quantization noise. Its characterization found
that the DAC current follows its drive about 27.5 ns late at typical, which the model adds to the
comparator's delay. In `make records` the loop idles at fs/2 for inputs within about +-0.0025 FS
(0.35 mV) at typical, on transistors and in the model alike, so tones below about -50 dBFS do not
pass. The datasheet gives the record, its cause and the ways to remove it.

The `modulator` and `startup` benches solve with KLU at a relative tolerance of 1e-5. With the
default options a transient could stop with "timestep too small" when a Newton iterate at a clock
edge drove a PSP103 junction past the point where the model returns NaN (see the design notes).
The whole CI run took 985 s on 8 cores.

## Use

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`), Magic, Netgen
and KLayout, Icarus Verilog 13, Yosys, OpenROAD and OpenSTA with OpenROAD-flow-scripts under
`$FLOW_HOME` (`/opt/orfs/flow`), Python 3.11 with `venv`, GNU make, patch, and the sign-off command
`signoff`. `signoff`
is the project's sign-off: it runs the benches at every corner, holds each figure to the
specification, checks the drawn core's DRC and LVS, and plants the faults listed in the
configurations. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list.

| command | what it does |
|---|---|
| `make sim` | the whole modulator at typical, printing the bitstream means (`CORNER=slow_cold` for another corner) |
| `make bench BENCH=cmfb CORNER=fast_hot` | one bench at one corner |
| `make layout` | the core's layout from `layout/cacus_core.tcl` into `build/layout/` |
| `make layout-png` | `doc/cacus_core_layout.png` from that layout, with KLayout's Python module (`$PYTHON_EXE`) |
| `make crossings` | each block's shortest bench at the crossings, outside CI |
| `make flow` | the decimator through the kit's stock OpenROAD flow into `build/flow/`, with its slacks |
| `make records` | the datasheet's long records from the model, and the transistor runs beside them, into `doc/records/`, outside CI |
| `make plots` | the datasheet's plots in `doc/` from those records |
| `make test` | pytest on the measurement code, the layout, then `signoff run` on each configuration in `signoff/` |

They set up a Python virtual environment in `.venv` with the packages in `requirements.txt`.
`.ci/run` installs make and patch, checks for the other tools, runs `make test` and prints
`signoff/pending`. Its verdict is SIGNOFF PASS for both configurations, and `signoff/pending` is
empty.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one subcircuit a file |
| `benches/` | ngspice decks, one per bench, and in `benches/model/` the model's characterization decks |
| `layout/` | the core's Magic script and the generator of its picture |
| `cacus/` | Python that turns simulator output into figures |
| `tests/` | pytest cases; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults |
| `signoff/` | the configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners, which CI does not run |
| `model/` | the real-number loop model and its testbench |
| `rtl/` | the sinc3 decimator and, in `rtl/tb/`, its self-checking testbench |
| `flow/` | the decimator's OpenROAD settings, constraints and flow script |
| `records/` | the configuration of the datasheet's transistor runs, which CI does not run |
| `doc/` | datasheet, design review, design notes, the crossing record, the records and the plots |
