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

## Results

Every figure below is from the schematic (no layout is drawn yet), from `signoff run
signoff/cacus.toml` on this repository, at the corners typical (tt, 1.2 V, 27 C), slow_cold (ss,
1.08 V, -40 C, passives wcs) and fast_hot (ff, 1.32 V, 85 C, passives bcs). The noise figure is a
`.noise` estimate, since ngspice has no periodic noise analysis.

| row | limit | typical | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| converts (span of the +-70 mV means) | 0.5 to 1.5 FS | 1.039 | 1.188 | 0.953 | `modulator` |
| bitstream offset | within +-0.01 FS | -0.0039 | 0 | 0 | `modulator` |
| analog supply current | at most 80 uA (typical) | 57.9 | 56.4 | 59.5 | `modulator` |
| V/I HD3 at -6 dBFS, 1 kHz | at most -63 dBc (stretch -70) | -75.1 | -79.2 | -72.4 | `vi_hd3` |
| input-referred supply rejection, 1 Hz to 1 MHz | at least 40 dB | 55.9 (worst of 20 mismatch samples) | | | `psrr` |
| CMFB phase margin, worse of balanced and full-scale state | at least 55 deg | 74.2 | 79.6 | 65.3 | `cmfb` |
| input noise, 20 Hz to 8 kHz | at most 20 uVrms | 14.3 | 13.0 | 15.2 | `noise` |
| start-up, output common mode error 20 us after the ramp | within +-30 mV | -0.86 | -0.68 | -1.42 | `startup` |
| SNDR at -6 dBFS, 1 kHz | at least 60 dB | not built | | | `model` |
| model against transistors | at most 0.02 FS | not built | | | `modulator` |

The bitstream means of the whole modulator at +70 mV and -70 mV are 0.516 and -0.523 FS at
typical. Gain error follows the pair's mobility, since the reference current is fixed, and is
reported, not bound: the span is 19% high at slow_cold and 5% low at fast_hot. The `modulator`
bench also prints the least current of either integrator cascode (5.3, 5.1 and 5.5 uA) and the
longest time in any clock for which q and qb are equal (0.23, 0.42 and 0.14 ns).

The `noise` bench holds the DAC split, where both steering switches conduct and their flicker noise
would read about 190 uVrms. In operation one switch is off and the other is a cascode, so that
share is printed apart and left out of the figure above. Of the 14.3 uVrms at typical, the
folding sinks give 9.4, the loads 7.4, the compensation paths 5.7 and the main pair 5.3 uVrms.

One run of the `modulator` bench (two transients of 288 clocks) takes 184 s of CPU at
typical, 184 s at slow_cold and 193 s at fast_hot, on one thread.

## Use

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`), Magic, Netgen
and KLayout, Python 3.11 with `venv`, GNU make, patch, and the sign-off command `signoff`. `signoff`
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
| `make test` | pytest on the measurement code, the layout, then `signoff run` on each configuration in `signoff/` |

They set up a Python virtual environment in `.venv` with the packages in `requirements.txt`.
`.ci/run` installs make and patch, checks for the other tools, runs `make test` and prints
`signoff/pending`. Its verdict today is SIGNOFF OPEN for `signoff/cacus.toml`, where the rows that
wait for the model, the decimator and its flow stand in `signoff/pending` with the parts not built
yet, and SIGNOFF PASS for `signoff/cacus_core.toml`.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one subcircuit a file |
| `benches/` | ngspice decks, one per bench |
| `layout/` | the core's Magic script and the generator of its picture |
| `cacus/` | Python that turns simulator output into figures |
| `tests/` | pytest cases; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults |
| `signoff/` | the configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners, which CI does not run |
| `doc/` | design review, design notes, the crossing record and the layout picture |
