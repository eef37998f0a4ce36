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
```

The blocks are listed in the following table.

| Block      | File                  | Function |
|------------|-----------------------|----------|
| lna        | ip/lna.spice          | Cascode pair with coil degeneration, DC block, calibration coupling |
| bank       | ip/bank.spice         | 4-bit binary cap_cmim bank with sg13_lv switches |
| mixer      | ip/mixer.spice        | Coil-degenerated V-I pair and Gilbert quad, terminated LO port |
| bias       | ip/bias.spice         | Reference, start-up, base-current replicas, cascode and quad stacks |
| detector   | ip/detector.spice     | Squarer, ping-pong hold capacitors, clocked comparator |
| tanrx5     | ip/tanrx5.spice       | Top level with the coils, the kit buffers and the logic |
| cal_search | rtl/cal_search.sv     | Peak search, synchronizer, code override |

## 2 Results

The figures below come from the schematic (transistor level, no layout
extracted) unless marked otherwise. Each names the bench and corner of the
run that made it. The full table of every row is written by `signoff run` to
build/signoff/tanrx5/spec/table.md.

RESULTS_TABLE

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
mixer with a coil-degenerated V-I stage (Section II). Its Section III reports
a 10 % shift of the tank's resonance from one layout mistake, which is the
failure that the wake-up calibration of tanrx5 removes.
