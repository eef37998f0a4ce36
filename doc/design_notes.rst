============
Design notes
============

Each entry is a design failure met while building tanrx5, with its cause and
its fix.

1. Logic
========

1.1 Comment read as a pragma
----------------------------

The d_cosim wrapper did not build. A comment that began with the word
Verilator was taken by Verilator as a malformed pragma. The comment was
rephrased.

1.2 Random start state survived the enable clear
------------------------------------------------

The logic test started from random register contents with en already low,
and the first search began at step 48 instead of 0. An RTL clear written as
``negedge en`` acts only on an edge, while a real flip-flop's clear acts on
its level. The test now starts en unknown and drives it low, which gives the
edge that the level clear stands for in simulation.

2. LNA and bank
===============

2.1 Input-to-emitter capacitor shunted the base feed
-----------------------------------------------------

The first input network placed the capacitor that sets the real part of the
input impedance from the base to the emitter. It had to charge through the
base feed resistor at enable and added to the base's time constant. The
capacitor now sits on the pad side of the DC block, where it needs no charge
at enable and does not shunt the feed.

2.2 Base settled too slowly for the first code
----------------------------------------------

With a 2 pF DC block the base time constant reached several nanoseconds, and
code 0 was sampled with the LNA current still rising. The DC block was cut to
1.0 pF with the base feed at 1.5 kohm, which gives a time constant of 1.9 ns
or less at every corner in the lna bench.

2.3 Bank switch nodes recovered slowly
--------------------------------------

With every switch-node resistor at 13.6 kohm, the MSB's nodes took about
20 ns to come back within 1 mV of ground after a b3 edge, so a just-switched
code read low. The resistors now scale with the bit's capacitor, 1.7 kohm for
the MSB, and the bank bench gives 7.0 to 9.1 ns over the four corners
(schematic, bank bench). The deliberate test bug in tests/faults restores the
slow MSB pair and must fail the bank_recovery row.

3. Mixer
========

3.1 Open LO port drove the quad past 1.6 V
------------------------------------------

The LO port was first left unterminated, so the 100 ohm source delivered
twice its matched swing. The rectified second harmonic at the quad's common
emitters and at the IF nodes raised the quad's VCE past 1.6 V at tt and
ff_cold in the wake bench. The port is now terminated in 100 ohm, which sets
0.32 V peak at the quad for -3 dBm.
