=======================================
tanrx5 5.2 GHz receive front end
=======================================

1. Description
==============

tanrx5 is a 5.2 GHz receive front end for a duty-cycled 802.11a WLAN chip on
IHP SG13G2. A differential cascode LNA with coil degeneration drives an LC
tank with a 4-bit cap_cmim bank, and the tank drives a Gilbert mixer with a
coil-degenerated V-I stage down to a 950 MHz IF. At every rising edge of en
the bias starts, the synthesizer's 5.2 GHz tone is injected at the LNA input,
and a peak search steps the bank through its 16 codes and applies the code
with the largest tank swing. The conversion gain is delivered within 400 ns of
en, with the tank's resonance anywhere within 10 % of its nominal value.

The signal path follows "A 5-GHz Monolithic Silicon Bipolar Down-converter
with a 3.2-dB Noise Figure" (A. Italia, E. Ragonese, G. Girlando and
G. Palmisano), Section II. The same paper's measurement section reports a
10 % shift of the operating frequency from one layout slip on a capacitor of
the inter-stage network. That is the error which the wake-up calibration of
tanrx5 removes.

The blocks are connected as shown below.

::

                bond wire                 vcc                       vcc
  rfp/rfn ──────L──────┐                   │                         │
                       │            Ltank (centre tap)         Lif (centre tap)
  calp/caln ── Ccal ──[ lna ]─── tankp/tankn ───[ mixer ]──── ifp/ifn ──► next stage
                       │ Le          │      │       │ Lm  ▲ lop/lon (4.25 GHz)
                      gnd        [ bank ] [ detector ]
                                     ▲ b[3:0]    │ cmp       ▲ sel trk det_en
                                     └── buffers ◄── [ cal_search ] ◄── clk en force fcode[3:0]
  en ──► [ bias ] ──► vbl vcas vbm vlo idet   ◄── lsen msen (stage current sense)

The blocks are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Block
     - Function
     - View
   * - lna
     - Cascode pair with coil degeneration, calibration coupling, antenna mute
     - Drawn, extracted (C)
   * - bank
     - 4-bit binary cap_cmim bank, sg13_lv switches held at ground by rppd
     - Drawn, extracted (C)
   * - mixer
     - Coil-degenerated V-I pair, Gilbert quad, LO termination, IF damper
     - Drawn, extracted (C)
   * - bias
     - Reference, start-up, stage current servos, cascode and quad stacks
     - Schematic with wire estimates
   * - detector
     - Squarer, ping-pong hold capacitors, preamplifier and clocked comparator
     - Schematic with wire estimates
   * - cal_search
     - Peak search at 100 MHz, enable synchronizer, code override
     - SystemVerilog, routed with sg13g2_stdcell

2. Pin description
==================

The pins of the top level (ip/tanrx5.spice) are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - rfp, rfn
     - Input
     - RF
     - Antenna input, 100 ohm differential, through bond wires
   * - calp, caln
     - Input
     - RF
     - Synthesizer tone for calibration at 5.2 GHz, 0.97 V peak differential
       EMF (0.485 V a side, +0.7 dBm available) from 50 ohm a side, on while
       busy is high and off once it falls
   * - lop, lon
     - Input
     - RF
     - LO at 4.25 GHz, -3 dBm from 100 ohm differential
   * - ifp, ifn
     - Output
     - vcc
     - IF at 950 MHz into 1 kohm and 0.2 pF differential
   * - en
     - Input
     - vddl
     - Enable; a rising edge starts the bias and a full calibration
   * - clk
     - Input
     - vddl
     - Calibration clock, 100 MHz, free-running
   * - force
     - Input
     - vddl
     - Applies fcode to the bank instead of the calibrated code
   * - fcode0 to fcode3
     - Input
     - vddl
     - Forced bank code
   * - busy
     - Output
     - vddl
     - High from the synchronized en until the best code is applied
   * - vcc
     - Supply
     -
     - Analog supply, 2.5 V
   * - vddl
     - Supply
     -
     - Logic and switch supply, 1.2 V
   * - gnd
     - Supply
     -
     - Ground

3. Operating conditions
=======================

The design is simulated over the conditions in the following table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Analog supply vcc
     - 2.375
     - 2.5
     - 2.625
     - V
   * - Logic supply vddl
     - 1.14
     - 1.2
     - 1.26
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Calibration clock
     -
     - 100
     -
     - MHz
   * - Tank resonance offset corrected by the search
     - -10
     -
     - 10
     - %

The sign-off corners are tt (2.5 V, 1.2 V, 27 C), ss_hot (ss, 2.375 V, 1.14 V,
85 C, resistors, capacitors and HBTs at their worst case), ss_cold (the same at
-20 C) and ff_cold (ff, 2.625 V, 1.26 V, -20 C, every passive and HBT at its
best case). Coils and bond wires are lumped with a Q of 10 and lie outside the
drawn core.

4. Electrical characteristics
=============================

The main figures are listed in the following table. The LNA, bank and mixer
are simulated from their extracted layouts (capacitance only), and the bias
cell and the detector are schematics with wire estimates. Model figures come
from the real-number model with parameters from block simulations at the same
corner.

.. include:: characteristics_summary.rst

Every row of every sign-off configuration, at each corner, is listed in the
following tables, generated from the same run. Margin is the distance to the
nearer limit at the worst corner, positive when the row is met.

.. include:: characteristics.rst

5. Calibration
==============

A rising edge of en is synchronized by two flip-flops on the free-running
clock. Four wait cycles let the bias and the tank settle. The search then
spends one cycle tracking and one cycle holding on each code from 0 to 15, so
the 16 codes take 320 ns. Code 0 is taken as best without a comparison. For
every later code the free hold capacitor tracks the squared tank swing, and
the comparator decides whether the new sample is larger. A larger sample
flips the pointer to the capacitor that now holds the best sample and stores
the code. After code 15 the best code is applied, busy and det_en fall, and
the search clock is gated off.

While busy is high the antenna pins are shorted by a 120 um sg13_lv switch, so
that a received signal beating with the tone cannot move the search. force
selects fcode combinationally. The search still runs after every rising edge
of en and the antenna is shorted while busy is high, so reception at a forced
code starts when busy falls. A search made with force high stores no
calibrated code, and that code is applied if force falls before the next
rising edge of en. en low clears the search state, busy and the code
register.

The search compares the squared tank swing that the tone makes at each code,
so it depends on the tone's level at calp and caln, given in section 2. Every
figure in this datasheet that follows a search is taken with the tone at that
level. A weaker tone shrinks the detector's step with the square of its level,
and can leave the search at a wrong code. The tone must stop when busy falls,
because it converts to the IF at 950 MHz.

The wake-up at tt is shown below, with the IF power in windows of four IF
periods and the code applied to the bank.

.. image:: plot_wake.png

The conversion gain against the bank code at each corner, read from the
forced-code sweep that follows each wake-up, is shown below. The circle marks
the code that the search chose.

.. image:: plot_gain_code.png

6. Input match and noise
========================

S11 and the noise figure of the LNA and tank into the loaded mixer input are
shown below. The lna bench takes them at the code whose tank peak lies nearest
5.2 GHz, which is one or two codes above the code that the search keeps (7
against 5 at tt, one code above at the other corners), and without the
detector's load on the tank. The
noise figure is a .noise estimate, since ngspice has no periodic noise
analysis, and takes the source's noise at 290 K at every corner.

The image rejection at 3.3 GHz in section 4 is an AC estimate of the LNA and
tank into the loaded mixer input. Through the mixer to the IF, the image
rejection at 3.3 GHz misses the stretch row's 15 dB at every corner, because
the coil-degenerated V-I stage has more transconductance at 3.3 GHz than at
5.2 GHz. That is a hand estimate; no bench takes the rejection through the
mixer.

.. image:: plot_s11_nf.png

7. Model
========

model/tanrx5_model.sv is a real-number SystemVerilog model of the front end
with rtl/cal_search.sv in the loop. Its parameters are fitted at each corner
by the model bench from block simulations on the same netlists, and its
conversion gain at the calibrated code is compared with a forced-code run of
the whole top level at the same corner. The model agrees with that run within
0.17 to 0.25 dB at the four corners. Its regression (make model, run on the
parameters of the CI run of commit 1a9fb48, whose model_gain figures the CI
run named in section 4 repeated) chose the best code at every corner and shift
of -10, 0 and +10 % within 0.007 dB, gave a wake time of 385.96 to 386.46 ns
over 20 en phases, and an input 1 dB compression point of -16.76 to -22.46
dBm, the last at ff_cold with the resonance 10 % low, which is below the
stretch row's -22 dBm. The curves below are the model's gain against code at
shift 0 from that regression, with the transistors' forced sweeps and chain
runs of the CI run of commit 1a9fb48.

.. image:: plot_model.png

8. Power-down
=============

With en low every vcc branch is opened at its foot, vbl and vbm are held low,
and the logic's clock tree keeps switching at 100 MHz. The pdn bench
simulates the whole front end with the routed logic as kit cells. The
power-down current is listed in section 4.

9. Layout
=========

The three drawn cells are placed from the kit's PCells by layout/core.py, each
symmetric about one vertical axis. Their areas, as signoff/lna.toml,
signoff/bank.toml and signoff/mixer.toml measured them on the drawn cells in
the run named in section 4, are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - View
   * - lna
     - 7007
     - doc/layout_lna.png
   * - bank
     - 7861
     - doc/layout_bank.png
   * - mixer
     - 4448
     - doc/layout_mixer.png

.. image:: layout_lna.png

.. image:: layout_bank.png

.. image:: layout_mixer.png

10. Open items
==============

The items that are not met or not built are kept, with their best figures, in
signoff/pending. They are listed in the following table as they stood at the
run named in section 4.

.. include:: open_items.rst
