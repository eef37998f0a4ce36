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
