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

3.2 LO termination came out at 150 ohm
--------------------------------------

The first LO termination was sized from the rppd sheet resistance alone and
left out the resistor's end resistance, so it measured 150 ohm. Its length
was cut to 1.27 um, which gives 99.8 ohm in the mixer bench.

3.3 Quad VCE reached 1.6 V at the fast, hot crossing
----------------------------------------------------

With the port terminated, the quad still reached 1.603 V at ff_cold and
1.711 V at ff, 85 C, 2.625 V in the mixer bench. The IF swing of 155 mV a
side adds to a rectified 8.5 GHz component of about 137 mV on the quad's
emitters and on the lightly loaded IF nodes. Each quad collector pair is now
fed from its IF port through 50 ohm of rppd, which drops 0.12 V at 2.5 mA and
leaves the IF port voltage unchanged because the quad is a current source.
The mixer bench gives 1.590 V at the crossing and 0.646 V at ss_cold. The
margin is thin at both ends, because vlo falls with temperature and spreads
the quad's VCE by about 0.3 V over the corners.

3.4 IF resonance read from the impedance peak
---------------------------------------------

The first mixer bench took the IF resonance from the peak of the impedance.
With the 1 kohm load the loaded Q is near 1, so the peak sits about 4 %
above the LC resonance. The bench now reads the zero-phase frequency
(if_res_ghz) and prints the peak separately.
