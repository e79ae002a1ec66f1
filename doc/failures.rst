Design failures
===============

Tone bench wrote no data
------------------------

Symptom: the tone bench exited with "tone.txt is missing".
Cause: the deck saved no supply voltages, so the power expression in ``wrdata`` named
vectors that did not exist, and ngspice only printed an error.
Fix: save v(vdda) and v(vddd), and name each written vector with ``let`` first.
Bench: tone.

Whole-DAC transients too slow
-----------------------------

Symptom: the glitch deck took 12 minutes of CPU for 116 ns.
Cause: the transient step of 5 ps also set the largest time step.
Fix: a 20 ps step for the glitch deck and 100 ps for the tone; ngspice still shortens
its steps at every edge.
Bench: glitch, tone.

Linearity sweep too slow for CI
-------------------------------

Symptom: one mismatch sample of the linearity deck had reached 64 of its 256 codes after
8.5 minutes of a CI run on a clean clone.
Cause: every code's operating point fails dynamic gmin stepping and falls back to true
gmin stepping.
Fix: not made yet. The deck stays out of the configuration, and inl and dnl stay pending.
Bench: linearity.
