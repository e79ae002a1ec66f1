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

Switch cascode bias loop rings
------------------------------

Symptom: with lawn_bias and lawn_core at a static code at tt, a 10 fC kick into vbs
(10 uA for 1 ns) started an oscillation of vbs from 1.429 to 1.551 V with a 35.8 ns
period, still running at 1 us. In the switching bench one cell edge moved vbs by about
5 mV, and the movement grew.
Cause: the vbs loop of lawn_replica has two high-impedance nodes (the amplifier output
o2 and the bottom of the margin chain, f) and no compensation. A gate capacitor on o2
only slowed the oscillation.
Fix: not made yet (pending ``replica_vbs_loop``).
Bench: a scratch kick deck beside the switching bench.

Turn-on slower than turn-off, and history-dependent
---------------------------------------------------

Symptom: the cascoded unary cell turns on 510 ps after the latch clock edge and off
after 283 ps at tt. After 10 ns off, it turns on after 439 ps instead of 510 ps.
Cause: while a switch is off, the node between it and its cascode creeps up to about
1.32 V through the cascode's leakage, and at turn-on the cell current first pulls it down
to about 0.75 V.
Fix: not made yet (pending ``switch_drain_history``).
Bench: switching.

Static gates tied to vbh ring
-----------------------------

Symptom: in the first switching deck, vbh rang for over 20 ns (about 6 ns period, 7 mV)
and put about 5 uA into the measured output currents.
Cause: the static cells' gates were tied straight to vbh, so 18 switches hung on the
follower of lawn_replica without the driver's own supply path.
Fix: the static gates sit behind 2 kohm of res_high_po and 0.8 pF, as each driver's gates
do in lawn_dac.
Bench: switching.
