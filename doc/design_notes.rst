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

2.4 Pad capacitance cost the match
---------------------------------

The kit's bondpad model has no capacitance, so the first input network was
matched to a bare die. With an estimate of 40 fF a pad at the die side of the
bond wire, the extracted LNA gave S11 of -7.38 dB and a noise figure of
4.53 dB at ss_hot (lna bench). The input-to-emitter capacitors were cut from
15.5 to 13 um a side (0.36 to 0.26 pF), which gave -7.75 dB, 3.69 dB and
1.0 dB more port-to-tank gain at ss_hot in a scratch run of the same deck.
Sides of 11, 12, 12.5, 13.5 and 17 um gave S11 of -6.92, -7.45, -7.63,
-7.79 and -6.70 dB with noise figures of 3.28, 3.46, 3.57, 3.83 and 5.20 dB,
so 13 um keeps the most of both.

2.5 Switch fingers cost run time
-------------------------------

Magic writes every gate finger as a device of its own, so the bank's switches
and the LNA's mute were 114 PSP devices in each wake run of the drawn core. The
bank's switches are now drawn with 15 and 20 um fingers (2, 3, 6 and 12
fingers) and the mute with 12 fingers of 10 um, which leaves 35 devices at the
same widths and lengths.

The first redrawn mute had Metal2 over the whole of each stripe, and the straps
of neighbouring stripes added 28 fF across the port (12.6 to 40.7 fF
extracted), which took S11 at ss_hot to -6.77 dB (lna configuration). The
bank's straps had tripled the MSB's switch-node capacitance in the same way
(28.9 to 83.2 fF). Each strap now covers only its own spine's half of the
stripe, which gives 14.4 fF across the port and 28.7 fF for the MSB.

With the final layout the tank resonance moves by at most 0.16 % over the 16
codes at tt and ss_hot, S11 is -7.68 dB at ss_hot, and bank_recovery gives 6.86
to 9.13 ns over the four corners (lna and bank benches, extracted core). The
first 60 ns of the tt wake deck took 62.3 CPU-s against 85.7 CPU-s for the old
core, both run side by side. The poly of the longer fingers adds at most 34 ohm
a bit at the gate, which sits at the differential signal's virtual ground. By
hand estimate the longer stripes add about 0.6 ohm of metal to the MSB's 3 ohm,
about 0.1 dB of gain at codes 8 to 15, which the capacitance-only extraction
does not show.

2.6 A forced code muted the antenna
-----------------------------------

The mute was driven by busy or force, so a chain run at a forced code read the
received signal about 27 dB low, and a code set from outside was useless for
reception. The mute is now driven by a kit buffer from busy alone, and force
only selects fcode. The wake bench's tone still follows busy or force, and is
driven 9.1 dB lower (0.35 of its EMF) while only force is high, since the open
port lets that much more of it reach the tank (mute_tone_db of -9.07 dB, lna
bench at tt). The tt wake run after the change (signoff sim, extracted core)
gave 133.2 mV at the peak code of the forced sweep against 132.7 mV before,
the same code and 20.88 dB of gain, and a largest VCE of 1.38 V. The
sweep-only run at ff_cold and 85 C gave 1.437 V, as before the change. The lna bench
prints the mute pin at busy low as mute_forced_v (0.06 uV at tt).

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

3.5 IF common mode rang at code changes
---------------------------------------

The V-I pair has no tail, so a common-mode kick on the tank at a code change
or at the mute edge reaches the quad's collectors. The IF coils and the small
capacitance of the IF nodes resonate near 2 GHz for the common mode with a Q
near 25. In the mixer bench with b3 stepped, the IF common mode swung from
2.27 to 2.56 V and the quad's VCE from 0.78 to 1.46 V. Each IF node now meets
the other through a 0.15 pF cap_cmim, and the midpoint goes to ground through
400 ohm of rppd, which damps the common mode and leaves the differential IF
75 fF more. The same step then gave 2.35 to 2.44 V and 0.93 to 1.31 V. The IF
coil was retuned from 71 to 47 nH a side, and the mixer bench gives an IF
resonance of 0.961 GHz at tt on the schematic. The smaller coil costs about
0.45 dB of mixer gain (6.49 to 6.04 dB at tt, mixer bench). The wake run at tt
on the extracted core gives a largest VCE of 1.463 V and a smallest of
0.902 V, against 1.566 and 0.608 V before the damper (schematic).

3.6 Gain margin at ss_hot
-------------------------

The aim before drawing was 17.5 dB of conversion gain and at most 4.0 dB of
noise figure at every corner on the schematic. The attempts were recorded as
follows.

1. The drawn core with the V-I coil at 3.7 nH gave 18.27 dB at tt and
   16.12 dB at ss_hot (extracted core, scratch runs of the wake deck). The
   extraction costs about 0.7 dB at tt.
2. The V-I coil at 3.0 nH raises the mixer's gain at ss_hot from 5.65 to
   7.29 dB (mixer bench) and lowers the port-to-tank gain by 0.07 dB (lna
   bench), and the quad's VCE does not see it. The class-A limit of the V-I
   stage falls from 0.30 to 0.25 V a side, which moves the compression point
   about 1.5 dB lower.
3. The smaller input-to-emitter capacitors of 2.4 add about 1 dB of
   port-to-tank gain and take the noise figure at ss_hot from 4.53 to
   3.69 dB, pad estimate included.

The figures of every corner after these changes are those of the CI run in
the results table of the README.

4. Bias cell
============

4.1 Currents spread past 10 % over the corners
----------------------------------------------

A core current set by VBE or delta-VBE across rppd carries the resistor's
spread of plus or minus 10 % and its drift, which alone fills the window of
the collector-current rows. The reference is now an NMOS gate-source voltage
across rppd. The gate-source voltage rises at ss and falls at ff together
with the resistor, so the core current moves by about 2 % over the corners.
The startup bench gives LNA and mixer currents of 2.34 to 2.69 mA over the
four corners (schematic).

4.2 Start-up kick too weak
--------------------------

The kick transistor's gate coupled the kick node into the running signal, and
an enable-driven gate injected charge there as well, so running rose to 0.6
to 0.7 V, the kick weakened and the core started 8 to 10 ns after en. The
PMOS gated by running now sits at vddl and is smaller, and the gate that was
driven by en is tied to vddl. The core settles 6 to 9 ns after en.

4.3 Replica gate settled slowly
-------------------------------

The replica PMOS gate carries about 5 pF, which 120 uA charged with a time
constant near 3.3 ns and an overshoot. The diode current of that gate was
doubled, and the gate settles about 10 ns after en.

4.4 Stage currents followed HBT area mismatch
---------------------------------------------

The kit draws each npn13G2 instance's emitter area with a 10 % sigma whatever
its Nx, so every current copied by VBE matching scatters by about 14 % sigma
a copy. The three mismatch samples of the cal_loss runs gave LNA currents of
1.88 to 4.35 mA (CI run of the first build). The emitter coils of each pair
now meet at a sense node (lsen, msen) with eight 82 ohm rppd units in
parallel to ground, and a servo holds that drop to a copy of the core current
in ten units in series. The replicas remain as the servos' presets.

4.5 First servo had a loop gain near 2
--------------------------------------

The first servo sank current from the feed mirror's diode. The replica at the
base feed node is a 54 ohm load, so the path from the sink's gate to the sense
node gained only 0.15 V/V, and with a five-transistor amplifier of about
10 V/V the currents stayed 8 % from their target. The servo output now drives
the replica source's gate directly through a folded cascode, whose output sits
near that gate's voltage, and the loop gain is about 30 dB at tt.

4.6 Loop broken at the wrong node
---------------------------------

The stability bench first broke the servo loop at a link on the amplifier's
output, where the injected source hid the replica source's 1 pF of gate load.
It showed 173 MHz and a negative margin, while the transient settled with a
time constant of about 20 ns. The link now sits ahead of the input pair's gate,
which a 10 ohm sense node drives, and the bench gives 33 MHz with 59 deg for
the LNA servo and 66 deg for the mixer servo at tt (stability bench,
schematic).

4.7 Wind-up at the servo's release
----------------------------------

The stage currents overshot to 4 to 6 mA after the servos were released. While
held, the sense node was far below the reference, the output mirror's diode
carried no current and drifted to vddl, and the fold sinks' bias was still
charging. At release the mirror was off and the output fell for several
nanoseconds. The fold sinks now carry 60 uA against a 40 uA tail, their bias
is four times stronger, and the pair's gates are tied together while held.
The startup bench gives 31.6, 31.1, 34.4 and 31.9 ns at tt, ss_hot, ss_cold
and ff_cold (schematic bias cell).

4.8 Power-down operating point of the servos
--------------------------------------------

With en low the servos' fold nodes sat between off devices, and the pdn
bench's operating point failed at tt and 85 C. A minimum-size NMOS on each
fold node, gated by enb, defines them. The pdn bench then gives 5.46 uA at tt
and 7.12 uA at ff_cold, both at 85 C (schematic).

4.9 Servo offset set by the fold sinks
--------------------------------------

The stage currents scattered by 7 to 8 % sigma over mismatch samples 1 to 8
(startup bench, schematic bias cell): 2.38 to 2.91 mA in the LNA and 2.18 to
2.72 mA in the mixer at tt. Operating-point runs with the mismatch of one
device group switched off at a time showed that the fold sinks xnfa and xnfb
set most of it (6 to 8 %), since their gm of 0.61 mS stands against the input
pair's 0.29 mS, while the output mirror, the input pair and the reference copy
each add 1 to 2 %. The startup bench read one side of each pair, and now reads
the mean of both, as the wake bench does.

1. Sinks of W=16u L=4u, a sense drop doubled to 0.1 V and a reference of two
   core units cut the spread to about 2 %, but the larger sink gates held the
   fold bias low after the release, and start-up took 37 to 44 ns at tt and
   46 to 53 ns at ss_hot. It also took 50 mV from the LNA's and V-I pair's
   VCE. Not kept.
2. A 4.2 kohm rppd under each sink and under the bias diode xnbn drops 0.25 V
   and cuts the sinks' gm by about 3.5 with no gate capacitance added. ncas
   was raised to about 0.93 V (xnbc 1u/5u) to keep the sinks saturated, and
   its feed doubled to 20 uA, because at 10 uA it lagged the release at
   ss_cold and stretched start-up to 43.8 ns on sample 3. Over samples 1 to 8
   the LNA current spans 2.47 to 2.68 mA at tt and 2.53 to 2.76 mA at ff_cold
   (sigma 2.8 and 3.0 %), the mixer current 2.47 to 2.63 and 2.52 to 2.70 mA,
   and start-up stays within 36.3 ns at every corner on samples 1 to 3. The
   servo's gain at 1 kHz fell from 25 to 15 dB at ss_hot, where the cascode
   xnca keeps only 0.11 V of VDS, and the phase margins stay at 59 deg or more.
   Kept.

4.10 VCE window of the cascode and quad stacks
----------------------------------------------

The largest VCE of the signal path reached 1.634 V at ff, 85 C and 2.625 V
(the cascode, sweep-only wake run), and the smallest 0.644 V at ss_cold with
the resonance 10 % low. vcas and vlo come from VBE multipliers of 2 VBE +
0.35 V with a low output impedance, which hardly follow vcc and fall by about
1.9 mV/K while the collectors stay near vcc, so the DC VCE spreads by 0.32 V
(cascode) and 0.34 V (quad) over the corners.

One attempt hung each multiplier from vcas or vlo through a series resistor
(3.3 and 4.2 kohm under the 3.6 kohm top resistor), without the diode under
it, at 2 VBE and 1.7 VBE. vcas then followed 0.48 and vlo 0.54 of a vcc step,
the DC spread fell to 0.10 and 0.09 V, and every wake run of a CI run gave
0.73 to 1.55 V, with 1.449 V in the sweep-only run at ff, 85 C. But the pdn
bench's power-down operating point then failed at tt, ss_hot and ss_cold
(gmin and source stepping and the transient fallback), where the multiplier
sits with its emitter on the open foot switch and every stack node floats at
vcc. rshunt at 100 Gohm in place of 1 Tohm did not help at ss_hot and ss_cold.
The stacks were put back. A scratch op-only copy of the pdn deck showed the
cause: 10 Mohm across the old stack's lower diode, which ties the foot
switch's collector to vcc through resistors in the same way, gives the same
failure at tt and at ss, 85 C.

The second attempt hangs two diodes from vcas or vlo through 3.3 kohm under
the 3.6 kohm top resistor, with the foot switch still under the diodes. vcas
and vlo follow about 0.48 of a vcc step and fall with temperature as the
cascode's and quad's VBE do. In power-down the diodes stand between the
resistors and the switch, whose collector floats at 1.66 to 2.15 V instead of
vcc, and the pdn bench's operating point converges at every corner. Over the
four corners and ff at 85 C the DC VCE spread fell from 0.32 to 0.11 V
(cascode) and from 0.33 to 0.12 V (quad), startup bench, schematic bias
cell. The sweep-only wake run at ff, 85 C and 2.625 V gave 1.444 V against
1.639 V, and the one at ss_cold with the resonance 10 % low gave 0.661 V
against 0.644 V, now set by the quad (scratch runs on the extracted core).
The stacks hold two rppd fewer. The V-I pair keeps 0.93 V at ss_cold, so vlo
could still come down by about 45 mV for the quad's low end.

4.11 Servos dead at the low vddl
--------------------------------

make crossings on this revision gave servo loop gains of -1.0 dB (LNA) and
-1.5 dB (mixer) at ff, 85 C with vddl at 1.14 V, so neither servo worked
there, and 10.8 and 7.8 dB at ss with fast passives. The sign-off corners
gave 15.2 dB at ss_hot and 24.1 dB at ss_cold (stability bench, schematic
bias cell). The cascode bias ncas came from a long-L diode to ground at 0.96
to 1.03 V, which did not follow the sinks. At the low vddl it put the fold
nodes at 0.50 V, 58 mV under the pair's tail, so the pair ran in triode, and
at ss_hot it left the cascodes 0.10 to 0.11 V of VDS. ncas now stands on the
sink replica's source, so the fold nodes sit about 0.15 V above the sinks'
drop at every corner. The sinks run at 50 uA over 0.16 V and are wider, which
keeps their share of the offset, the cascodes are wider for a lower VDSAT,
the mirror runs at 30 uA with its VSG still near the replica source's, and
the tail at 35 uA. The loop gains are now 26.1 to 34.6 dB and the phase
margins 49.2 to 78.8 deg over the four sign-off corners and the four
crossings, with at least 0.19 V on the pair's VDS (scratch runs of the
stability bench, schematic bias cell). The vddl current falls by about
38 uA.

4.12 Preset switch left the drive off its preset
------------------------------------------------

Bias start-up took 40.4 ns at ss, -20 C and the high supply. At release the
servo's drive node was up to 60 mV away from its preset, because the
PMOS-only preset switch barely conducts at ss, where drive sits near 0.5 V,
and its charge pushed drive up by another 15 to 27 mV at release. The servo
then rang by +6 and -2 % before settling. The preset switch is now a
transmission gate, whose NMOS half passes the low presets and takes back most
of the PMOS half's charge. Start-up now takes 26.8 to 33.5 ns over the four
sign-off corners and the four crossings (startup bench, schematic bias cell).

4.13 Power-down operating point after the servo change
------------------------------------------------------

With ncas on the sink replica's source, ncas, nsrc and nbias formed a floating
group in power-down and the pdn bench's operating point failed at tt, ss_hot
and ss_cold. A minimum-size NMOS gated by enb now holds ncas at ground in
power-down. With the new stacks and servos together, the operating point
still failed at tt, 85 C (gmin and source stepping and the transient
fallback, trouble at the LNA's input device, whose collector floats under the
cascode in power-down). An op-only copy of the deck converged at reltol 1e-3
and failed at the header's 1e-4 with rshunt at 1 Tohm, 10 Gohm or none, as the
stability bench did (6.10). The pdn bench now runs at reltol 1e-3 and its
operating point converges by dynamic gmin stepping at all four corners. The
power-down current reads 5.67, 4.88, 4.88 and 8.01 uA at tt, ss_hot, ss_cold
and ff_cold at 85 C, against 5.48 to 7.40 uA before the changes of this
section, the preamplifier of 5.7 and the new servos (pdn bench, schematic
bias cell and detector). At 1e-4 the same cell gave 7.86 uA at ff_cold.

5. Detector
===========

5.1 Sink gate node without a diode
----------------------------------

The follower sinks and the cascode gate hung on a node fed by 5 uA with no
diode, which drifted to vddl. The detector drew 357 uA and the squarer drains
sat at 0.6 V. A diode now sets the node, and a separate 5 uA reference with
two stacked diodes sets the cascode gate, so the squarer drains sit at the
replica's drain voltage.

5.2 Comparator repeated its last decision
-----------------------------------------

The latch nodes drove the output set-reset latch directly, whose load
depended on its state, so the comparator repeated its previous decision.
Equal inverters now follow the latch nodes and drive a NAND set-reset latch.

5.3 Detector step below 30 mV
-----------------------------

At a 0.10 V tank amplitude the step was 29 mV. The load resistor was raised
from 13 to 20 kohm, which puts the idle output near 0.85 V and gives a step
of 44 to 58 mV over the corners in the detector bench (schematic).

5.4 Idle output still settling at code 0
----------------------------------------

A 20 uA replica slewed the squarer gates through the coupling capacitors and
left the idle output 2.6 mV off 30 ns after det_en. The replica now runs at
40 uA with the same current density.

5.5 Bench results followed the time step
----------------------------------------

Without a maximum step, ngspice took long steps and moved the held levels by
8 mV and the step by 2 mV. The detector bench now holds the step to 5 ps.

5.6 Bench read the decision with the wrong sense
------------------------------------------------

The comparator output is high when hold A has the larger amplitude, which is
the lower voltage. The first detector bench counted the wrong decision as a
pass. The bench now checks all four cases (new sample on A or B, larger or
smaller) against the logic's own reading of cmp and sel.

5.7 Comparator offset above its budget
-------------------------------------

The detector_mismatch bench (30 samples, schematic detector and bias cell on
the extracted core) gave a sigma of 4.31 mV at ss_hot and 4.33 mV at ff_cold
for the input-referred offset of the sampling switches and comparator, against
the 3 mV of the detector's error budget. The worst sample, seed 12 at both
corners, read 10.4 and 12.5 mV (0.33 and 0.36 dB), inside the 18 mV limit.
Almost all of it is the comparator's threshold, since the held offset of the
switches has a sigma of 0.4 to 0.6 mV. At seed 12 and ss_hot, the regeneration
devices Xsa_pa, Xsa_pb, Xsa_na and Xsa_nb set to their nominal values took the
offset from -10.4 to -2.6 mV, while the followers, sinks and input pair set
the same way took it only to -9.2 mV. The 0.2 um2 NMOS pair has about 8.7 mV
of threshold sigma a device, and the budget had counted only the followers and
the input pair. These figures are of the netlist before the switch fingers
were widened. ngspice draws in netlist order, and the bias cell and the bank
come ahead of the detector, so every change there draws other samples; on
the widened fingers the same bench gave 5.91 mV of sigma at ss_hot with the
worst sample at 10.1 mV, and on commit 358fa45 the CI run gave 4.35 mV at
ss_hot and 4.50 mV at ff_cold with the worst sample at 10.90 mV.

One attempt was made. Regeneration pairs of 0.8 um2, the input pair doubled
to 7.2 um2 and the tail to 8 um took the sigma from 5.91 to 4.37 mV on the
same draws at ss_hot, with all four decisions of the detector bench correct
at every corner. It raised the kickback of a strobe to 6.0 mV at ss_hot and
7.5 mV at ss_cold, and the ff_cold and wake runs it needed did not fit, so it
was not kept. Longer regeneration devices missed the bench's 1.4 ns strobe.
Each strobe lifts the follower outputs by about 190 mV through the input
pair's gate capacitance, which turns the followers off and slows decisions
near the threshold, so the next step is to keep that kick off the followers.

The second attempt puts a PMOS preamplifier between the followers and the
latch: a 12 um2 input pair on 40 uA from pbias, 16 kohm rppd loads and a gain
of about 6, with the latch unchanged. The latch's offset is divided by the
gain, and its kick lands on the loads, which recover within the reset. At
5 uA the followers took more than 1 ns to charge the preamplifier's 80 fF of
gate and lagged each decision, so their sinks now carry 20 uA. The bench's
strobes came each 2.5 ns, which left 0.25 ns between a step and the next
strobe, too short for the follower and preamplifier to settle, and sent one
sample's search off by 12 mV. The wake run strobes once each 20 ns, so the
bench now strobes each 4 ns, and its clk and en are real edges behind 200 ohm
as in the wake deck. On that bench the sigma was 2.63 mV at ss_hot and
2.22 mV at ff_cold, with the worst sample at 6.50 and 4.89 mV, against 5.29
and 10.43 mV for the old comparator at ss_hot (scratch runs of the
detector_mismatch bench, 30 samples, schematic detector). The detector bench
decides correctly four times at every corner with steps of 45.5 to 60.5 mV.
The cost is 3 MOS, 2 rppd and 70 uA, which takes the detector to 295 to
326 uA over the four corners (detector bench), about the 0.3 mA of the plan's
current budget and within the supply row's margin.

These figures came from a bench that started from the enabled operating point
with 1 Tohm of rshunt, which one sample needed to converge. On the merged
revision another sample's operating point failed there with NaN in an NPN's
self-heating. 10 Gohm of rshunt converged every sample but moved the held
offset of one sample by 13 mV and its kick from 0.8 to 4.7 mV, and the CI run
of commit 5953451 then read a worst offset of 26.5 mV and kicks of 2.6 to
4.7 mV on every sample. 0.3 Tohm moved the offsets by 1 to 2 mV. No droop of
a hold capacitor accounts for that, so some node of the run is set by
leakage-sized currents, and the bench now has no rshunt. It starts in
power-down instead, as the wake deck does, and raises en at 1 ns, so that A
tracks until 50 ns and B until 60 ns, when the wake run samples its first
code. Every sample then converges, at about 75 CPU-s a sample against 34.
The sigma reads 2.55 mV at ss_hot and 3.21 mV at ff_cold, with the worst
sample at 9.97 and 10.79 mV (detector_mismatch bench, 30 samples a corner,
run by signoff sim on this revision). ff_cold still misses the budget's
3 mV, and detector_offset_sigma stays on the pending list.

A third attempt doubled the followers to 32 um2 (about 1.0 mV of threshold
sigma each). At ff_cold the sigma fell from 3.21 to 2.55 mV and the worst
sample from 10.79 to 8.81 mV, but at ss_hot it rose from 2.55 to 3.18 mV
(detector_mismatch bench, 30 samples a corner, scratch copies of this
revision). The larger gates on the hold nodes also cut the detector bench's
step from 45.4 to 40.0 mV at ss_hot and from 48.1 to 45.4 mV at tt, while the
fast, hot crossing with the low supplies read 32.3 mV against 31.8 mV. The
change was not kept, and its wake run was stopped before it finished.

5.8 A bench with measures and a control block ran twice
-------------------------------------------------------

Under ngspice -b, a deck with dot-measures and a control section that calls
run repeats the transient. The first detector_mismatch deck took 204 s instead
of about 100 s, and its second set of measures printed "failed". The measures
now sit in the control section.

5.9 Strobes pull the held samples down
--------------------------------------

Over five strobes of the detector_mismatch bench, both held samples fell by 18
to 27 mV at ss_hot and by about 13 mV at ff_cold, against 0.2 mV with the
clock held high, which is about 4.7 mV a strobe at ss_hot against the 2 mV of
kickback in the budget. In the search the held best sample sees one strobe per
code and the fresh sample none, which favours the earlier code. This was
measured with the bench's 1.5 ns strobes, not over the search's 5 ns strobe.

With strobes each 4 ns (5.7) the old comparator's mean held level moved by
about -1.6 mV over a strobe at ss_hot, so most of the earlier fall was the
followers not recovering within 2.5 ns, not a lasting kick. With the
preamplifier it moves by +0.2 to +1.3 mV. The bench now prints the shift of
the mean held level over the first strobe as kick_mv, and the
detector_kickback row holds it within 2 mV on every sample. With the bench
started from power-down (5.7) it reads -0.26 to +0.16 mV over the 30 samples
at ss_hot and at ff_cold.

6. Whole front end
==================

6.1 Wake runs stopped with a time step too small
------------------------------------------------

Wake runs stopped at a logic output event, 1.15 ns after a clock edge, with
"timestep too small" naming a saturated NPN of the bias cell. The stop came at
the same instant whatever the bridge's edge rate, the integration method,
gmin, abstol, rshunt or the HBT self-heating, and moved when the input
bridge's delay was changed, so it is tied to the event time and not to a
device. The accepted time point had landed within about 1 fs of the event.
The wake bench now sets minbreak to 0.1 ps, which merges such a point with
the event, and the runs go to the end.

6.2 Wake run cost
-----------------

A wake run took about 9.5 CPU-minutes at reltol 1e-4 with a 5 ps step. At
reltol 1e-3 the time points fall by half. In the last CI run the wake bench
took 339 CPU-s at tt and 299 to 364 CPU-s over its 520 ns runs at all
corners, shifts and samples, and 460 CPU-s for the 750 ns run with en
dropped (cpu_s, read by the bench from /proc, schematic). An earlier CI run
gave 325 to 426 CPU-s, so the figure moves by about 15 % with the load. That is still above the goal of
300 CPU-s, and the wake_cpu row stays open. A 10 ps step saves little, because the
step-size control then rejects a fifth of the points. The device
evaluations take about 90 % of the time. ngspice's own "rusage" gives
elapsed time in this build, which read 998 s for a run that shared its core,
so the bench reads its CPU time from /proc instead.

6.3 Inductor currents and a silent IF
-------------------------------------

The first wake runs finished the transient and then wrote nothing, because
an inductor inside the top level is named l.xtop.ltp#branch and not
i(xtop.ltp). The extractor then failed on the first settling window, where
the balanced mixer is still off and the IF is exactly zero. The IF level of
such a window is now minus infinity, and a test covers it.

6.4 RF at the antenna moved the search
--------------------------------------

A received signal 5 MHz from the tone beats with it through the squaring
detector. At -40 dBm it reaches the tank at about half the tone's amplitude,
so by hand calculation the detector reading can swing by up to 9.5 dB along
the search. A wake run
at tt with the signal starting 270 degrees from the tone kept code 4 against
a best code of 7, 2.81 dB down (schematic, wake bench, before the mute). The
LNA now shorts its pads with a 120 um sg13_lv switch whenever busy or force
is high. The lna bench (schematic) gives 25.0 to 28.8 dB less signal at the tank and
7.8 to 9.2 dB less tone over the four corners, and the bench's synthesizer
level was raised by 8.6 dB to keep about 0.12 V at the tank. The switch's
off capacitance costs 0.3 to 0.5 dB of noise figure and about 2 dB of S11.

6.5 Last step of zero length
----------------------------

With minbreak set, several wake runs wrote all their data and then stopped
with "timestep too small" and a step of zero at 520.1 ns. The end time of
520 ns fell on a rising clock edge, whose breakpoints at 520.0 and 520.1 ns
left the last step with no length. The run now ends at 516.6 ns at tt, clear
of every clock edge and 0.6 ns after the bench's code sources roll over from
code 15 to code 0, which is ahead of the roll-over reaching the bank through
the logic. The roll-over had rung the IF common mode and taken the quad's VCE
to 1.65 V for about 1 ns.

6.6 A forced code lost at ff_cold
---------------------------------

At ff_cold the forced sweep skipped codes 10 and 11. The bench's code sources
changed at 480 ns, on a rising clock edge, and the logic never saw fcode1
rise there. Every bench edge (en and the forced codes) now falls 2.5 ns from
the clock grid, and the sweep reads all 16 codes at tt and ff_cold.

6.7 Quad VCE rings at code changes
----------------------------------

The quad's VCE leaves the range of 0.6 to 1.6 V for about 1 ns when the bank
code changes and when the mute turns on: 1.71 V and 0.54 V at ff_cold and
1.76 V at ff, 85 C (wake bench, schematic). The V-I pair has no tail, so a
common-mode kick on the tank reaches the IF nodes, whose common mode only
the 71 nH coils and small capacitances hold. A 5 kohm gate resistor on each
bank switch slowed the kick but moved the bank's recovery from 9.1 to
15.1 ns at ss_hot, past the 10 ns of the bank_recovery row, and was taken
out. The IF common mode is now damped at the IF port (3.5).

6.8 Collector currents spread with mismatch
-------------------------------------------

The cal_loss runs carry mismatch, and their LNA collector current at tt moved
from 2.02 to 3.98 mA over the three samples, with the mixer from 2.20 to
3.50 mA (wake bench, schematic, CI run). The gain followed, from 16.7 to
18.5 dB at shift +10. The kit's HBT mismatch varies each instance's area, so
the replica and its stage no longer share a current density. The currents
are now held by the servos of 4.4, and what is left is the servos' own
offset (signoff/pending).

6.9 Run time of CI
------------------

Two full runs of .ci/run on a fresh clone of the first build took 2021 s and
1841 s of wall time on 8 cores, against the aim of 30 minutes. With the drawn
core, one run took 3437 s, of which the spec check of signoff/tanrx5.toml
took 3300 s and the three cells' configurations about 2 minutes; its wake
runs took up to 624 CPU-s at tt under that load. The jobs of that run are
listed below. Only the wake runs print their CPU time, so the other jobs are
given as wall time.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Job
     - Core-seconds
     - Wall time (s)
   * - 33 wake runs (sum of cpu_s)
     - 20,861
     - about 3,200
   * - Other benches of signoff/tanrx5.toml at four corners, and the bank
       fault
     - not read
     - about 100
   * - lna, bank and mixer configurations (DRC, LVS, extraction, one row)
     - not read
     - about 110
   * - Python tests, logic test, logic synthesis, layout
     - not read
     - about 40
   * - Whole run
     -
     - 3,437

The wake runs alone need 20,861 core-s against the 14,400 that 30 minutes on
8 cores give, so the table does not add up to 30 minutes.

With the switch fingers widened and the hot VCE row read from a sweep-only
run, a run of .ci/run on a fresh clone of commit 358fa45 took about 2,840 s.
Its jobs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Job
     - Core-seconds
     - Wall time (s)
   * - 32 wake runs and one sweep-only run (sum of cpu_s)
     - 16,027
     - within the spec check
   * - 60 detector_mismatch runs (sum of their CPU time)
     - 1,663
     - within the spec check
   * - Spec check of signoff/tanrx5.toml, every bench and the bank fault
     - not read beyond the two lines above
     - 2,704
   * - lna, bank and mixer configurations, Python tests, logic test,
       logic synthesis, layout
     - not read
     - about 130
   * - Whole run
     -
     - about 2,840

The wake and mismatch runs alone need 17,690 core-s, which is still more than
the 14,400 of 30 minutes on 8 cores, so the aim stays open. That aim stays open
as ci_wall_time on the pending list. The 31 wake runs take about 27 minutes of it,
since signoff runs eight at a time. Each wake run has a time-out of 20
minutes of wall time, so runs that share cores beyond the 8 can time out, as
they did once outside CI when 30 runs were started together.

A run of .ci/run on a fresh clone of commit 5953451 (the new stacks, servos
and preamplifier) gave the jobs below. Up to three block benches of make
crossings and of the detector's checks ran beside it for part of that time,
so its figures are high by an amount that was not measured.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Job
     - Core-seconds
     - Wall time (s)
   * - 32 wake runs and one sweep-only run (sum of their CPU time)
     - 18,831
     - within the spec check
   * - 60 detector_mismatch runs (sum of their CPU time)
     - 2,389
     - within the spec check
   * - Spec check of signoff/tanrx5.toml, every bench and the bank fault
     - not read beyond the two lines above
     - 3,314
   * - lna, bank and mixer configurations, Python tests, logic test,
       logic synthesis, layout
     - not read
     - about 150
   * - Whole run
     -
     - 3,463

The wake and mismatch runs alone need 21,220 core-s against the 14,400 of 30
minutes on 8 cores, so the table does not add up to 30 minutes. Since then the detector_mismatch bench starts from
power-down (5.7), which takes each of its runs to about 75 CPU-s.

A run of .ci/run on a fresh clone of commit 1a9fb48, with the model bench, the
logic bench, the OpenROAD flow and the routed pdn netlist added, took 3,976 s
and ended SIGNOFF OPEN. Its 33 wake runs printed 17,846 CPU-s in all, its 60
detector_mismatch runs 4,529 CPU-s and its four model bench runs 850 CPU-s.
The spec check of signoff/tanrx5.toml took 3,265 s of wall time and its three
planted faults 436 s, and make all, with the flow, took about 150 s ahead of
them. The wake and mismatch runs alone need 22,375 core-s against the 14,400 of
30 minutes on 8 cores, so the table still does not add up to 30 minutes.

A run of .ci/run on a fresh clone of commit 1d99601, which changed the lna
bench's noise-figure expression and comments only, took 3,815 s and ended
SIGNOFF OPEN. Its 33 wake runs printed 17,451 CPU-s in all (535.0 CPU-s at tt
against 535.6), its 60 detector_mismatch runs 3,874 CPU-s and its four model
bench runs 879 CPU-s. The spec check of signoff/tanrx5.toml took 3,112 s of
wall time and its three planted faults 426 s. The wake and mismatch runs alone
need 21,325 core-s, so the table still does not add up to 30 minutes.

6.10 Operating point of the stability bench
-------------------------------------------

The first build's stability bench reached its operating point only through
ngspice's transient fallback. With the rebuilt bias cell, the bench's log at
tt, ss_hot and ss_cold shows the operating point reached by dynamic gmin
stepping and no transient fallback. At ff_cold gmin and source stepping still
fail and the transient fallback finishes (sign-off run of this revision), and
.nodeset hints on the core and servo nodes made the fallback itself fail, so
they were taken out. Newton's method stalled on the header's reltol of 1e-4.
With reltol 1e-3 in the bench, as in the wake bench, dynamic gmin stepping
converges at all four corners and at the crossing of fast transistors with
slow passives, where the bench had stopped before. vbl moved by 0.7 mV
against the fallback's point, and the phase margins at ff_cold read 63.14,
58.73 and 64.69 deg against 63.14, 58.66 and 64.63 deg (stability bench,
scratch runs).

6.11 Wake run cost with the drawn core
--------------------------------------

The extracted core made a wake run dearer. Scratch runs of the tt wake deck,
each alone on a core, gave the figures below (one run each).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Deck
     - CPU-s
     - Time points
     - Iterations
     - Gain (dB)
   * - Schematic core, servos and damper
     - 341
     - 103,913
     - 352,859
     - 18.65
   * - Extracted core, 5 ps step
     - 538
     - 104,874
     - 354,087
     - 18.27
   * - Extracted core, 8 ps step
     - 471
     - 93,512
     - 315,863
     - 17.93
   * - Extracted core, 10 ps step
     - 513
     - 101,078
     - 342,908
     - 17.82
   * - Extracted core, reltol 2e-3
     - 523
     - 103,580
     - 347,530
     - 18.27

The time step is set by the truncation error near 5 ps whatever the limit, and
a longer limit moves the gain by 0.34 to 0.44 dB, so the step stays at 5 ps.
reltol 2e-3 leaves the gain unchanged and saves 3 %, which is not worth a
looser tolerance. The extraction costs 58 %, because Magic writes every finger
of the bank's four switches and the LNA's mute as a device of its own (114 in
all, against 5 in the schematic), and each is a full PSP evaluation at every
time point. Writing the fingers back as one device each gave a tank resonance
1.3 % higher and an S11 0.4 dB better than Magic's own netlist at ss_hot (lna
bench), so that netlist is not signed off and the fingers stay. The bench's
drivers are now real edges behind 200 ohm instead of kit buffers, which
removed 28 MOS. The wake_cpu and wake_iterations rows stay open with these
figures. The iteration count stays near 350,000 because the step is fixed by
accuracy, and the limit of the wake_iterations row, 112,000, scales the count
of the extracted run by 170 over 538 CPU-s.

6.12 First forced code read while the tone was turning on
----------------------------------------------------------

With the drawn core, the cal_loss runs at ss_hot with the resonance 10 % low
kept code 0 against a best forced code of 1, 1.24 to 1.33 dB down on all three
samples (wake bench, extracted core). During the search the tank swung 137 mV
at code 0 and 120 mV at code 1, but the forced sweep read 102 and 118 mV. The
tone is turned on by force at the start of the sweep and settles with a 2 ns
time constant, and code 0's window began 2 ns after force, so the reference
read code 0 about 2.5 dB low. The bench now holds code 0 for 10 ns more, and
the extractor reads each forced code at the end of its slot. A test with the
first 2.5 ns of code 0 at 60 % of its amplitude fails with the old window and
passes with the new one.

6.13 Crossings
--------------

make crossings runs each block's bench, on the extracted core, at four
crossings of the specified ranges, outside CI. The first run, on the bias
cell before its servos were rebuilt, found the servos without loop gain at
ff, 85 C and the low supplies (4.11), bias start-up at 40.4 ns at ss, -20 C
and the high supply (4.12), and the detector bench stopped with a time step
too small at ff with slow passives. The figures of the run on this revision
are listed below (schematic bias cell and detector). The detector bench now
runs at reltol 1e-3, as the wake deck does, and its columns come from scratch
runs of that bench with the crossing's corner.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss, -20 C, high supply
     - ff, 85 C, low supply
     - ss, fast passives
     - ff, slow passives
   * - lna: S11 (dB)
     - -8.48
     - -7.94
     - -8.37
     - -8.17
   * - lna: noise figure, source at the crossing's temperature (dB)
     - 3.59
     - 2.81
     - 3.37
     - 2.96
   * - lna: image rejection (dB)
     - 15.59
     - 15.99
     - 15.86
     - 15.72
   * - lna: LNA current (mA)
     - 2.62
     - 2.46
     - 3.34
     - 1.94
   * - bank: MSB recovery (ns)
     - 9.07
     - 6.90
     - 6.92
     - 9.19
   * - mixer: IF resonance (GHz)
     - 0.944
     - 0.972
     - 0.968
     - 0.947
   * - mixer: quad VCE, largest (V)
     - 1.415
     - 1.320
     - 1.300
     - 1.435
   * - startup: bias start-up (ns)
     - 31.7
     - 26.8
     - 32.3
     - 33.2
   * - stability: LNA servo loop gain (dB)
     - 34.6
     - 27.1
     - 29.1
     - 30.5
   * - stability: LNA servo margin (deg)
     - 49.4
     - 69.2
     - 68.2
     - 60.0
   * - detector: decisions and step (mV)
     - 4 of 4, 67.1
     - 4 of 4, 31.8
     - 4 of 4, 50.0
     - 4 of 4, 48.2

One case misses a row. The stage currents follow the core's gate-source
voltage over its rppd, and the sense resistor is rppd too, so when the
transistors and the passives take opposite corners the stage currents leave
the window of 2.25 to 2.75 mA (1.94 and 3.34 mA). The kit's rppd sheet
resistance alone spans 234 to 286 ohm over its corners, about 10 % either
way, so no reference that is not trimmed can hold a stage current sensed on
rppd inside a 10 % window at these crossings. The gain, noise figure, S11 and
VCE stay inside their limits there, and the case stays on the pending list.
The servos' loss of gain at the low supplies is kept as the rows
lna_servo_gain_low_supply and mixer_servo_gain_low_supply. The detector's
step at ff, 85 C and the low supplies, 31.8 mV, meets the 30 mV of the
detector budget with the least margin of any case, because the squarer's
gain falls with the fast, hot devices at the low vddl.

6.14 Time step, integration method and solver of the wake run
--------------------------------------------------------------

The gain read by the wake bench depends on its time step. Scratch runs of the
first 59.4 ns of the tt wake deck (extracted core, code 0 with the tone on from
about 45 ns) gave the figures below, read as the RMS differential tank and IF
voltages over 50 to 59 ns (one run each).

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - Method and step limit
     - Time points
     - Iterations
     - Tank (mV)
     - IF (mV)
   * - gear, 1.25 ps
     - 47,605
     - 138,292
     - 47.96
     - 116.46
   * - gear, 2.5 ps
     - 24,085
     - 76,560
     - 48.37
     - 117.33
   * - gear, 5 ps (the bench)
     - 12,102
     - 40,073
     - 49.99
     - 120.69
   * - trap, 6.5 ps
     - 9,232
     - 30,938
     - 48.67
     - 118.24
   * - trap, 8 ps
     - 7,622
     - 26,095
     - 49.12
     - 119.34
   * - trap, 10 ps
     - 7,013
     - 24,273
     - 49.76
     - 120.78

The gear results converge as the square of the step, so the bench's 5 ps step
reads the tank about 0.38 dB and the IF about 0.31 dB above the converged
value. Every gain figure of the wake bench carries that bias, which the gain
margin covers. A 2.5 ps step would bring it under 0.1 dB at twice the cost of
every wake run. The trapezoidal method is more accurate for a given number of
points, but at a 5 ps limit it stopped with a time step too small at the saturated
foot switch of the cascode stack, so it is not safe for the wake runs of CI.

KLU in place of the default sparse solver left every figure unchanged and
took 8 % less CPU time in two runs made side by side. vntol 1e-5 and abstol
1e-10 cut the iterations by 5 % and moved the amplitudes in the fifth digit.
Both went into the wake bench, but in the next CI run the ss_hot run's
power-down operating point failed with KLU (gmin and source stepping and the
transient fallback), and the 28 operating points of that run's decks all
converge by gmin stepping with the default solver. The bench keeps the
tolerances and the default solver. Runs made side by side with parts of the deck
replaced show where the time goes. The schematic bank and LNA (5 MOS in
place of 114 fingers) took 35 % less CPU time, the detector left out 26 % less,
and the 36 rppd units of the servos written as ideal resistors made no
difference. Each PSP transistor costs about 1.7 CPU-s in a wake run. The run
held about 300 before the switch fingers were widened (2.5) and holds 226 now,
so the goal of 170 CPU-s would need about 100. A whole tt wake run on the
widened fingers took 456.5 CPU-s and 347,030 iterations with gain_db = 20.882,
against 689.5 CPU-s, 361,053 iterations and 20.872 dB before (scratch runs of
the wake bench, extracted core, under different loads).

6.15 A wake run for the hot VCE row alone
-----------------------------------------

The vce_max_hot row took a whole wake run at ff, 85 C, and it was the 33rd
wake run of CI, which left one run alone in a fifth round of eight. The wake
bench's sweep_only parameter now starts the forced sweep 60 ns after en,
while the search still runs, so every code is visited with the tone on and the
mute shorting the port, as at the end of a normal run, and the run stops at
169 ns. At ff, 85 C the sweep-only run gave 1.635 V (cascode) against 1.640 V in
the whole run of the last CI, in 205 CPU-s (scratch run, extracted core, before
the switch fingers were widened). It prints only the VCE figures, the best
forced code and its tank amplitude, so no calibration row reads it.

6.16 Wake runs at the detector's worst sample
---------------------------------------------

signoff draws samples 1 to N of a row and cannot run one chosen seed, so make
worst-sample takes the worst seed of the 30-sample detector_mismatch run at
each corner and runs the wake deck at that seed with the kit's mismatch
sections, at both shifts. ngspice draws in netlist order, so every change to
a cell ahead of the detector draws other samples and the target must be run
again.

On this revision (new stacks, servos and preamplifier, bench started from
power-down) the worst seed was 28 at ss_hot (9.97 mV) and 27 at ff_cold
(10.79 mV). The drawn delvto of the detector's follower xfol_a read
7.9750606848e-04 (seed 28) and -1.413826619e-03 (seed 27) in the mismatch
deck and in both wake decks of its corner, so the detector drew the same
values in both. The wake runs gave the figures below (one run of the target's
script, extracted core, schematic bias cell and detector).

.. list-table::
   :header-rows: 1
   :widths: 20 14 22 22 22

   * - Corner and seed
     - Shift (%)
     - Code and best code
     - cal_loss (dB)
     - Gain (dB)
   * - ss_hot, 28
     - -10
     - 0 and 0
     - 0.000
     - 20.01
   * - ss_hot, 28
     - +10
     - 8 and 8
     - 0.000
     - 16.99
   * - ff_cold, 27
     - -10
     - 3 and 3
     - 0.000
     - 23.92
   * - ff_cold, 27
     - +10
     - 14 and 13
     - 0.038
     - 21.33

The gain of 16.99 dB at ss_hot, seed 28 and the resonance 10 % high is the
lowest of any run so far, 0.99 dB above the specification's 16 dB. That run
draws every device's mismatch, HBT areas included, which the gain rows of CI
do not. On commit 0dd0599 the worst seeds were 14 and 21 and the four runs
gave 0.000 dB each, and on the netlist before the switch fingers were widened
seed 12 gave 0.000, 0.245, 0.024 and 0.074 dB in the same order.

6.17 Attempts at the run cost
-----------------------------

The wake_cpu and wake_iterations rows and the 30-minute aim of CI are still
missed after the attempts listed below, each recorded in the section named.

1. reltol from 1e-4 to 1e-3 halved the time points of a wake run (6.2).
2. The bench's drivers became real edges behind 200 ohm instead of kit
   buffers, which removed 28 MOS (6.11).
3. Step limits of 8 and 10 ps and reltol 2e-3 saved at most 12 % and moved
   the gain by 0.34 to 0.44 dB, so the 5 ps step stays (6.11).
4. The bank's switches and the LNA's mute were redrawn with 10 to 20 um
   fingers, 35 extracted devices instead of 114, which took a tt wake run
   from 689.5 to 456.5 CPU-s (2.5 and 6.14).
5. KLU, looser vntol and abstol, and the trapezoidal method. KLU saved 8 %
   but lost the power-down operating point at ss_hot, and the trapezoidal
   method stopped at a saturated foot switch, so only the tolerances were
   kept (6.14).
6. The hot VCE row reads a 169 ns sweep-only run instead of a whole wake run
   (6.15).

Each PSP transistor costs about 1.7 CPU-s of a wake run, the run holds
232 of them, and the 5 ps step that the gain's accuracy asks for fixes
the time points near 105,000. 170 CPU-s would need about 100 transistors,
which the detector's switch logic, the two servos and the kit buffers of the
logic's outputs do not leave. The best figures are 456.5 CPU-s at tt (a scratch run of
6.14) and 346,946 iterations at tt, and the CI run of commit 5953451 read
563.4 CPU-s at tt under its load and 370,660 iterations at ff_cold. The rows
stay printed as unmet.

7. Model, logic bench and flow
==============================

7.1 Detector transfer fit
-------------------------

The first fit of the held level, g s^2 / (1 + g s^2 / L) solved in 1/level,
was 130 mV off at tt for swings up to 0.217 V. The held level stays square law
up to about 0.16 V (16.6 to 16.8 V/V^2) and then bends sharply as the output
runs out of headroom, and the inverse fit weighted the smallest levels most.
The model now uses L tanh(g s^2 / L) fitted in volts, with the top tone level
cut to 0.176 V at tt. The worst error is 2.3 mV at tt and 0.7 to 6.9 mV over
the corners (model bench, signoff sim at each corner).

7.2 Mixer deck operating point
------------------------------

The model bench's first mixer deck kept the LNA's bond wires and emitter coils
without the LNA. The matrix was singular at the bond wire's inner node, gmin
and source stepping failed, and ngspice fell back to a transient operating
point. Each deck now carries only its own blocks' coils, and the bench treats
a transient operating-point fallback as a failed run.

7.3 Model clock and enable
--------------------------

The model's clock first rose at 5 and 15 ns, while the wake bench's rises at
0 and 10 ns, so the model's search ended 5 ns early (372.5 against 377.5 ns).
The clock now starts high. en was declared with an initial 0, which gave no
falling edge, so the asynchronous clear of cal_search never acted and its
outputs stayed unknown. en now starts unknown and is driven low at time 0.

7.4 Mixer compression fit
-------------------------

A least-squares fit of the V-I stage's class-A limit over every level gave
0.436 V at tt and put the model's 1 dB point away from the measured one. The
V-I stage compresses more sharply than a clipped sine (-0.43 dB at 0.60 V and
-1.88 dB at 0.79 V of tank swing). The limit is now set by the measured 1 dB
point, interpolated between the two levels on either side of it, and the
remaining error is printed as mixer_fit_error_db (0.71 to 0.97 dB RMS over the
levels).

7.5 Choice of the model's planted fault
---------------------------------------

Scratch edits of the mixer netlist at tt changed the mixer's gain by -2.4 dB
for V-I coupling capacitors at a tenth of their area, -2.5 dB for LO coupling
capacitors at a tenth, -2.8 dB for collector feeds ten times as long, -0.9 dB
for a V-I pair of Nx=1, and -11 dB for IF damper capacitors ten times as
large. A V-I coupling capacitor slip alone would not take the gain below
16 dB at any corner. The fault kept shortens the V-I base feed resistors from
7.5 to 0.75 um (about 200 ohm for 2 kohm), which loads the tank through the
coupling capacitors. The tank's peak impedance falls from about 388 to 246 ohm
at tt, and the model's gain reads 16.93, 15.06, 16.83 and 18.57 dB at tt,
ss_hot, ss_cold and ff_cold, so the row fails at ss_hot. The model still
follows the transistors within 0.21 dB with the fault in place.

7.6 The logic bench's tolerance probe read a stale decision
-----------------------------------------------------------

The first run of the logic bench against the model's tank and detector gave
229 failures of 85,510 checks. Each was a wake-up whose kept code was within
the detector's error but was judged against a tolerance of zero. The bench's
probe read cmp with no falling clock edge after the second sample's hold, and
the model strobes its comparator on the falling edge. The probe now moves trk
at rising edges, strobes at the falling edge of the hold cycle and reads cmp
before the next rising edge, as the logic does, which left 2 failures.

7.7 Incomplete tracking flips near-ties
---------------------------------------

The two remaining failures were at 0 mV of offset. At a shift of -12.0 % the
search kept code 3 at 0.12188 V against code 2 at 0.12196 V, and at +13.5 %
code 14 at 0.12020 V against code 13 at 0.12023 V. The model's hold capacitor
tracks for one 10 ns cycle with a 2 ns time constant and keeps e^-5 (0.67 %)
of its previous level, so nearly equal samples can swap places with no offset.
The tolerance search now starts the best sample's capacitor at zero and the
free capacitor at the best level, the extremes either can hold in a search, so
that residue counts in the tolerance (0.035 dB at 0 mV). The bench then gave 0
failures in 85,510 checks. Both failures were in the bench, and the RTL failed
no check.

7.8 Power-down current of the stock clock tree
----------------------------------------------

With its stock settings the flow put eight sg13g2_buf_4 buffers on the
free-running clock, two of them latency-balancing delays, and a buf_2 dummy
load. That clock reaches only the two synchronizer flip-flops, the clock
gate's latch and its AND gate, and it keeps switching at 100 MHz in
power-down. The pdn bench on that netlist read 39.2 uA at ff_cold and 85 C
against the 10 uA limit. The tree is now built below the clock gate only
(search_clk, no dummy loads). The free-running net has four sinks, within the
fanout limit of 8, and the gated branch has five buf_4 buffers in two levels.
The pdn bench then read 5.03 uA at tt and 7.43 uA at ff_cold (signoff sim on
the routed netlist), and the flow's setup and hold slacks stayed positive at
both library corners.

7.9 Power-down operating point
------------------------------

After the mute's OR gate became a buffer, the pdn bench's operating point
failed at tt and 85 C (dynamic and true gmin stepping, source stepping and the
transient fallback), and with the routed logic it failed at ff_cold too. The
nets above the open NPN feet float up to vcc on leakage alone, and the
convergence turned on small changes of the netlist. gminsteps of 100, a gmin of
1e-11 and nodesets were tried, and nodesets were not enough at tt.
.options noopiter, which goes straight to gmin stepping, converged at all four
corners with the routed logic and with the synthesized logic at tt, and the
bench keeps it (4.26 to 7.43 uA at 85 C).

7.10 Two drawings at once raced on the kit's temporary files
-----------------------------------------------------------

The CI run of commit d3cd7ca ended SIGNOFF FAIL because the build of
fault_model_circuit stopped: layout/core.py for the mixer failed in the kit's
PCell library with FileNotFoundError on /tmp/bondpad_code_pre.py. signoff
builds the bank fault and the mixer fault side by side, and the library writes
each preprocessed module to a fixed name in the temporary folder and removes
it after loading, so one drawing removed the file that the other was about
to remove. Two drawings started together eight times failed once this way.
layout/core.py now gives the library a temporary folder of its own for each
drawing; sixteen pairs then ran with no failure, and the three drawn cells
came out with the same geometry (KLayout's layout comparison) and passed
their DRC, LVS and rows.

8. Statements in the documents
==============================

8.1 Force was said to leave the antenna open
--------------------------------------------

After the mute was moved to busy alone (2.6), the datasheet said that force
leaves the antenna open, so that a forced code can be used for reception, and
the top level's comment above the mute buffer said the same. busy comes from
the search alone, and the search starts at every rising edge of en with force
high or low, so the pads stay shorted at a forced code until busy falls. The
mute_off_forced row is taken with busy low only, so no run of the project
showed it. A search made with force high compares one bank code with itself,
so the code that it stores is arbitrary, and that code reaches the bank if
force falls before the next rising edge of en. The datasheet and the comment
now say so, and the design review's list of changes to the plan no longer
names an OR gate of busy and force.

8.2 The calibration tone's level and timing were not given
----------------------------------------------------------

The pin table gave calp and caln as 50 ohm a side with no level, and the only
level in the netlists was the comment on the LNA's coupling capacitors, 0.18 V
from 50 ohm a side, written before the mute existed and 8.6 dB below the 0.485
V a side that the wake bench drives. The detector's held-level step grows with
the square of the tank swing, so its budget (a 30 mV step for 1.5 dB at 0.10 V
on the tank, 18 mV of it for offset) holds only near that level, and every
search of the project's benches runs at it: during the search of the tt wake
run the tank swung 134.6 mV peak differential at code 5, the code kept (CI run
of commit 1d99601, extracted core, read from the run's waveforms by a scratch
script). The tone also converts to the IF at 950 MHz, so a tone left on after
busy falls corrupts the IF. The pin table now gives the level and says that
the tone is on while busy is high and off once it falls, the datasheet's
calibration section says why, and the coupling comment gives the wake bench's
level.

8.3 Noise figure referred to the corner's temperature
-----------------------------------------------------

The lna bench divided the output noise by that of the source resistors, which
ngspice holds at the circuit's temperature, so it gave the noise factor F_T
against a source at T and read low at 85 C and high at -20 C. The bench now
gives F = 1 + (F_T - 1) T / 290 K, with T read from the circuit by a B-source
on temper. An instance temp of 16.85 on the source resistors does not do it in
ngspice-45: a scratch deck of one 50 ohm resistor at .temp 85 read 0.936
nV/rtHz, the noise of 317 K. The noise figures were, at tt, ss_hot, ss_cold
and ff_cold, 3.12, 3.71, 3.59 and 2.63 dB in the CI run of commit 1a9fb48, and
are 3.20, 4.26, 3.27 and 2.37 dB with the source at 290 K (signoff sim of the
lna bench at each corner and the CI run of commit 1d99601, extracted core).
They are read at the lna bench's code, the one whose tank peak lies nearest
5.2 GHz, without the detector on the tank, which is still on the pending list
as lna_bench_tank. Each old figure becomes the new one within 0.01 dB under
the formula above. The noise_figure row still holds at ss_hot, with 0.24 dB of
margin instead of 0.79 dB. The noise figures in 2.4 and 3.6 were taken at the
corner's temperature, and so were those of the crossings in 6.13; make
crossings was not rerun, and the formula turns them into 3.27, 3.27, 3.45 and
3.03 dB, inside the 4.5 dB limit.

8.4 Image rejection stopped at the mixer's input
------------------------------------------------

The image_rejection row is an AC estimate of the LNA and tank into the loaded
mixer input, 15.41 to 16.02 dB over the four corners (lna bench, extracted
core, CI run of commit 1d99601), and the documents gave it as the front end's
image rejection. The front end's figure is the conversion gain from 5.2 GHz
over that from 3.3 GHz, both to 950 MHz at the IF load, and it also carries
the V-I stage. A V-I pair degenerated by a coil has a transconductance near 1
/ (w Le): with 3.0 nH and about 10 ohm of 1/gm, by hand 3.9 dB more at 3.3 GHz
than at 5.2 GHz (3.7 dB with the coil's series resistance at a Q of 10), more
than the estimate's margin of 0.41 to 1.02 dB, so by this hand estimate the
stretch row's 15 dB is missed through the mixer at every corner. No bench of
the project takes the image rejection through the mixer, and the miss stands
on the pending list. This is a stretch row, which gates nothing, so the
circuit stays as it is; the README and the datasheet label the row as the
estimate into the mixer input and state the miss.
