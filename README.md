# tanrx5

tanrx5 is a 5.2 GHz receive front end for a duty-cycled 802.11a WLAN chip on
IHP SG13G2. A differential cascode LNA drives an LC tank with a 4-bit
capacitor bank, and the tank drives a Gilbert mixer to a 950 MHz IF. At every
rising edge of `en` the bias starts, the synthesizer's 5.2 GHz tone is
injected at the LNA input, and a peak search steps the bank through its 16
codes and keeps the one with the largest tank amplitude. The front end
delivers its conversion gain within 400 ns of enable.

## 1 Block diagram

The signal path and the calibration loop are shown below.

```
               bond wire                 vcc                       vcc
 rfp/rfn ──────L──────┐                   │                         │
                      │            Ltank (centre tap)         Lif (centre tap)
 calp/caln ── Ccal ──[ lna ]─── tankp/tankn ───[ mixer ]──── ifp/ifn ──► 1 kohm || 0.2 pF
                      │ Le          │      │       │ Lm  ▲ lop/lon (4.25 GHz)
                     gnd        [ bank ] [ detector ]
                                    ▲ b[3:0]    │ cmp       ▲ sel trk det_en
                                    └── kit buffers ◄── [ cal_search ] ◄── clk en force fcode[3:0]
 en ──► [ bias ] ──► vbl vcas vbm vlo idet   ◄── lsen msen (emitter coils' common nodes)
 busy (kit buffer) ──► lna mute: shorts rfp/rfn while the search runs
```

The blocks are listed in the following table.

| Block      | File                  | Function |
|------------|-----------------------|----------|
| lna        | ip/lna.spice, layout/lna.py | Cascode pair with coil degeneration, DC block, calibration coupling, antenna mute |
| bank       | ip/bank.spice, layout/bank.py | 4-bit binary cap_cmim bank with sg13_lv switches |
| mixer      | ip/mixer.spice, layout/mixer.py | Coil-degenerated V-I pair and Gilbert quad, terminated LO port, IF common-mode damper |
| bias       | ip/bias.spice         | Reference, start-up, stage current servos with replica presets, cascode and quad stacks |
| detector   | ip/detector.spice     | Squarer, ping-pong hold capacitors, clocked comparator |
| tanrx5     | ip/tanrx5.spice       | Top level with the coils, the kit buffers and the logic |
| cal_search | rtl/cal_search.sv     | Peak search, synchronizer, code override |

## 2 Results

The full table of every row is written by `signoff run` to
build/signoff/tanrx5/spec/table.md. The main figures at the typical corner and at
the worst of the four corners (tt, ss_hot, ss_cold, ff_cold) are listed in the
following table. LNA, bank and mixer are simulated from their extracted
layouts (capacitance only) in every figure below; the bias cell and the
detector are schematics.

| Row | Limit | tt | Worst corner | Run |
|-----|-------|----|--------------|-----|
| Conversion gain after calibration | at least 16 dB | 20.88 dB | 18.78 dB (ss_hot) | wake, extracted core |
| Chosen code against the best forced code | within 1.5 dB | 0.00 dB | 0.02 dB (ff_cold, shift -10, sample 2) | wake, extracted core |
| Enable to gain within 1 dB | at most 400 ns | 388.5 ns | 390.2 ns (ss_hot, en late, shift -10) | wake, extracted core |
| Supply current, both supplies | at most 18 mA | 12.6 mA | | wake, extracted core |
| LNA collector current | 2.25 to 2.75 mA | | 2.40 to 2.64 mA (all corners and mismatch samples) | wake, extracted core |
| Mixer collector current | 2.25 to 2.75 mA | | 2.39 to 2.64 mA (all corners and mismatch samples) | wake, extracted core |
| S11 at 5.2 GHz | at most -7 dB | | -7.66 dB (ss_hot) | lna, extracted core |
| Noise figure, .noise estimate, source at 290 K | at most 4.5 dB | 3.20 dB | 4.26 dB (ss_hot) | lna, extracted core |
| Image rejection at 3.3 GHz into the mixer input, AC estimate (stretch) | at least 15 dB | | 15.41 dB (ss_hot) | lna, extracted core |
| Power-down current at 85 C | at most 10 uA | 5.03 uA | 7.43 uA (ff_cold) | pdn, extracted core, routed logic |
| Bias start-up | at most 40 ns | 28.4 ns | 33.6 ns (ss_cold) | startup, extracted core |
| Bias loop phase margin | at least 45 deg | | 63.1 deg (ff_cold) | stability, schematic bias |
| Current servo phase margin | at least 45 deg | | 57.3 deg (ss_cold, LNA) | stability, schematic bias |
| Largest VCE of a biased NPN | at most 1.6 V | | 1.51 V (ff_cold, shift -10, sample 1); 1.44 V at ff, 85 C | wake, extracted core |
| Smallest VCE of a biased NPN | at least 0.6 V | | 0.64 V (ss_cold, shift -10, sample 1) | wake, extracted core |
| Detector and comparator offset, worst of 30 | at most 18 mV | | 10.79 mV (ff_cold, sample 27) | detector_mismatch, schematic detector |
| Detector and comparator offset, sigma of 30 | at most 3 mV | | 3.27 mV (ff_cold), open | detector_mismatch, schematic detector |
| Model gain less the transistors' | within 1 dB | 0.25 dB | 0.25 dB (tt) | model bench, model fitted on the extracted core |
| Input 1 dB compression point (stretch) | at least -22 dBm | -19.78 dBm | -21.15 dBm (ff_cold) | model |
| Logic checks and failures | at least 100, none | 85,510, 0 | | logic bench, RTL against the model, Icarus |
| Unknown outputs after reset | none | 0 | | logic bench, RTL and routed gates, Icarus |
| Setup and hold slack, slow and fast libraries | at least 0 ns | | 0.13 ns (hold, fast) | flow, routed, OpenSTA |
| Route violations | none | 0 | | flow |
| CPU time of one wake run | at most 300 s | 535 s | open | wake |

The image rejection row is an AC estimate of the LNA and tank into the loaded
mixer input. Through the mixer to the IF, the image rejection at 3.3 GHz misses
the stretch row's 15 dB at every corner, because the coil-degenerated V-I stage
has more transconductance at 3.3 GHz than at 5.2 GHz. That is a hand estimate;
no bench takes the rejection through the mixer. The lna bench reads S11, the
noise figure and the image rejection at the code whose tank peak lies nearest
5.2 GHz, one or two codes above the code that the search keeps, and without the
detector's load on the tank.

Every figure above comes from one run of .ci/run on a fresh clone of commit
1d99601 (3,815 s of wall time on 8 cores), the model's from the model bench on
the extracted core and the logic's from Icarus and OpenSTA in the same run, which ended SIGNOFF OPEN with
every failing row on signoff/pending and its three planted faults caught. The
datasheet, doc/datasheet.rst, lists every row at every corner from the same
run. The drawn cells are signed off on their own by signoff/lna.toml,
signoff/bank.toml and signoff/mixer.toml (DRC, LVS and one row each), which
ended SIGNOFF PASS in that run. The rows still open, with their reasons and
best figures, are listed in signoff/pending.

## 3 Set-up and use

Two commands do all the set-up on a fresh machine with the tools of this
workplace installed:

```
make typ     # builds the logic and runs the whole front end at tt
make test    # Python tests, logic tests and signoff run on every configuration
```

`make typ` prints the chosen code, the IF power and the conversion gain from
one wake run at tt (code 5, 20.88 dB on the extracted core). `make cal
SHIFT=-10` moves the tank resonance 10 % low and prints each search step, the
chosen code, the forced-code sweep and the gain. `make core` draws the core
with layout/core.py, runs each cell's DRC, LVS and row, and runs the lna bench
on the extracted core. `make model` runs the real-number model's regression
(gain against code at each corner and shift, the compression sweep, and the
wake-up timing over en phases and shifts) from the parameters that the model
bench fitted at each corner, and writes its tables to build/model/.
`make logic-bench` runs the calibration logic against the model's tank and
detector, and its reset test in Icarus on the RTL and on the routed gate
netlist. `make all` takes the logic through the stock OpenROAD flow
(flow/run_flow.sh), and the pdn bench simulates the routed netlist. `make
crossings` runs the block benches at the crossings of the specified ranges,
outside CI. `make worst-sample` runs the detector's 30-sample mismatch run at
ss_hot and ff_cold and then the wake deck at each corner's worst seed at both
shifts, also outside CI.

## 4 Sign-off

The project needs `signoff`, the sign-off command of this workplace. It runs
every bench at every corner of signoff/tanrx5.toml and holds each figure to
the specification. Only its last line `SIGNOFF PASS` signs the design off.
Items not yet met or not yet built are listed, with their reasons and best
figures, in signoff/pending; while any remains, the verdict is
`SIGNOFF OPEN`.

## 5 Documents

The datasheet is doc/datasheet.rst. Its tables are generated by
doc/characteristics.py and its curves by doc/plots.py, both from the output
of a sign-off run, and the layout views by layout/png.py. The design review
table is doc/design_review.rst, and the design failures met so far, with
their causes and fixes, are in doc/design_notes.rst.

The signal path follows "A 5-GHz Monolithic Silicon Bipolar Down-converter
with a 3.2-dB Noise Figure" (A. Italia, E. Ragonese, G. Girlando and
G. Palmisano): a differential cascode LNA, an inter-stage tank and a Gilbert
mixer with a coil-degenerated V-I stage (Section II, "Circuit Description").
Its section "Measurement Results" reports a 10 % shift of the operating
frequency from one layout mistake on a capacitor of the inter-stage network,
which is the failure that the wake-up calibration of tanrx5 removes.
