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
 en ──► [ bias ] ──► vbl vcas vbm vlo idet
 busy | force (kit OR gate) ──► lna mute: shorts rfp/rfn while the tone is on
```

The blocks are listed in the following table.

| Block      | File                  | Function |
|------------|-----------------------|----------|
| lna        | ip/lna.spice          | Cascode pair with coil degeneration, DC block, calibration coupling, antenna mute |
| bank       | ip/bank.spice         | 4-bit binary cap_cmim bank with sg13_lv switches |
| mixer      | ip/mixer.spice        | Coil-degenerated V-I pair and Gilbert quad, terminated LO port |
| bias       | ip/bias.spice         | Reference, start-up, base-current replicas, cascode and quad stacks |
| detector   | ip/detector.spice     | Squarer, ping-pong hold capacitors, clocked comparator |
| tanrx5     | ip/tanrx5.spice       | Top level with the coils, the kit buffers and the logic |
| cal_search | rtl/cal_search.sv     | Peak search, synchronizer, code override |

## 2 Results

The full table of every row is written by `signoff run` to
build/signoff/tanrx5/spec/table.md. The main figures at the typical corner and at the worst of the four corners
(tt, ss_hot, ss_cold, ff_cold) are listed in the following table.

| Row | Limit | tt | Worst corner | Run |
|-----|-------|----|--------------|-----|
| Conversion gain after calibration | at least 16 dB | 18.96 dB | 16.62 dB (ss_hot) | wake, schematic |
| Chosen code against the best forced code | within 1.5 dB | 0.00 dB | 0.14 dB (ss_hot, shift -10, sample 3) | wake, schematic |
| Enable to gain within 1 dB | at most 400 ns | 387.7 ns | 388.2 ns (ss_hot) | wake, schematic |
| Supply current, both supplies | at most 18 mA | 11.94 mA | | wake, schematic |
| LNA collector current | 2.25 to 2.75 mA | 2.53 mA | 2.70 mA (ff_cold) | wake, schematic |
| S11 at 5.2 GHz | at most -7 dB | -11.26 dB | -9.27 dB (ss_hot) | lna, schematic |
| Noise figure, .noise estimate | at most 4.5 dB | 3.24 dB | 3.96 dB (ss_hot) | lna, schematic |
| Image rejection at 3.3 GHz (stretch) | at least 15 dB | 15.26 dB | 14.99 dB (ss_hot) | lna, schematic |
| Power-down current at 85 C | at most 10 uA | 5.36 uA | 6.91 uA (ff_cold) | pdn, schematic |
| Bias start-up | at most 40 ns | 32.9 ns | 38.0 ns (ff_cold) | startup, schematic |
| Bias loop phase margin | at least 45 deg | 83.1 deg | 76.2 deg (ff_cold) | stability, schematic |
| Detector step at 0.10 V | at least 30 mV | 47.2 mV | 43.7 mV (ss_hot) | detector, schematic |
| Largest VCE of a biased NPN | at most 1.6 V | 1.57 V | 1.71 V (ff_cold), open | wake, schematic |
| Calibration loss, signal 5 MHz off the tone | at most 1.5 dB | 0.00 dB | | wake, schematic |
| Calibration loss, en dropped for 30 ns | at most 1.5 dB | 0.00 dB | | wake, schematic |
| CPU time of one wake run | at most 300 s | 339 s | 364 s (ff_cold, shift -10), open | wake |

Every figure above comes from the schematic, since the core is not drawn
yet, and none comes from the model, which is not built yet. All of them were
read from one run of .ci/run on a fresh clone (`signoff run
signoff/tanrx5.toml`, 1841 s on 8 cores), which ended SIGNOFF OPEN. The rows
still open, with their reasons and best figures, are listed in
signoff/pending.

## 3 Set-up and use

Two commands do all the set-up on a fresh machine with the tools of this
workplace installed:

```
make typ     # builds the logic and runs the whole front end at tt
make test    # Python tests, logic test and signoff run on every configuration
```

`make typ` prints the chosen code, the IF power and the conversion gain.
`make cal SHIFT=-10` moves the tank resonance 10 % low and prints each search
step, the chosen code, the forced-code sweep and the gain.

## 4 Sign-off

The project needs `signoff`, the sign-off command of this workplace. It runs
every bench at every corner of signoff/tanrx5.toml and holds each figure to
the specification. Only its last line `SIGNOFF PASS` signs the design off.
Items not yet met or not yet built are listed, with their reasons and best
figures, in signoff/pending; while any remains, the verdict is
`SIGNOFF OPEN`.

## 5 Documents

The design review table is doc/design_review.rst, and the design failures met
so far, with their causes and fixes, are in doc/design_notes.rst.

The signal path follows "A 5-GHz Monolithic Silicon Bipolar Down-converter
with a 3.2-dB Noise Figure" (A. Italia, E. Ragonese, G. Girlando and
G. Palmisano): a differential cascode LNA, an inter-stage tank and a Gilbert
mixer with a coil-degenerated V-I stage (Section II, "Circuit Description").
Its section "Measurement Results" reports a 10 % shift of the operating
frequency from one layout mistake on a capacitor of the inter-stage network,
which is the failure that the wake-up calibration of tanrx5 removes.
