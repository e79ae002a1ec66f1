Design failures
===============

Each note names the run behind its figures, and whether the core in it was the schematic or
the extraction of the drawn core; notes from before the core was drawn are on the schematic.
A figure of a circuit that has since changed comes from a one-off run on that circuit and
cannot be repeated now. A figure after a fix in the older notes comes from the CI run of
commit 768f657 unless the note names another run.

Tone bench wrote no data
------------------------

Symptom: the tone bench exited with "tone.txt is missing".
Cause: the deck saved no supply voltages, so the power expression in ``wrdata`` named
vectors that did not exist, and ngspice only printed an error.
Fix: save v(vdda) and v(vddd), and name each written vector with ``let`` first.
Bench: tone.

Whole-DAC transients too slow
-----------------------------

Symptom: the glitch deck took 12 minutes of CPU for 116 ns (one-off ``signoff sim`` at tt
of the first deck).
Cause: the transient step of 5 ps also set the largest time step.
Fix: a 20 ps step for the glitch deck and 100 ps for the tone; ngspice still shortens
its steps at every edge.
Bench: glitch, tone.

Linearity sweep too slow for CI
-------------------------------

Symptom: one mismatch sample of the linearity deck had reached 64 of its 256 codes after
8.5 minutes of a CI run on a clean clone of an earlier commit.
Cause: every code's operating point fails dynamic gmin stepping and falls back to true
gmin stepping.
Further cause: a single ``.dc`` sweep from each code's last solution failed Newton at every
code too while the bias generator was in the circuit, with or without looser tolerances,
KLU, a shunt or more iterations. With the first replica, holding vbs with a source let the
bias converge at tt. After the replica's loops were rebuilt, the whole-circuit sweep still
took gmin stepping at 253 of its 256 codes at tt (a copy of the linearity deck without the
pins, run once with ``signoff sim`` on the schematic), so the cause in the bias generator
is not found yet.
Fix: the deck solves the whole circuit at codes 0 and 255, then pins vbn, vbc, vbs and
vbh at that solution, cuts the generator off and sweeps the 256 codes of the core in one
``.dc``. The core draws no DC current from the four bias nodes, so the pinned sweep is the
same solution. The post checks the sweep against the free solution at both end codes
(within 0.01 LSB) and fails on an operating point taken from a transient. One run now
takes about 2.5 s of CPU in ngspice (one-off timing of the run deck at each corner).
Bench: linearity.

Switch cascode bias loop rings
------------------------------

Symptom: with lawn_bias and lawn_core at a static code at tt, a 10 fC kick into vbs
(10 uA for 1 ns, a one-off kick deck on the first replica) started an oscillation of vbs from 1.429 to 1.551 V with a 35.8 ns
period, still running at 1 us. In the switching bench one cell edge moved vbs by about
5 mV, and the movement grew.
Cause: the vbs loop of lawn_replica fed vbs from a current output, so vbs (with the
bottom of the margin chain) was a second integrating node beside the amplifier output o2.
Broken at o2 in a one-off loop-gain deck, the loop had 53 dB of gain, 47.6 MHz unity gain
and -24.8 degrees of margin at tt. A gate capacitor on o2 only slowed the oscillation.
Fix: vbs is driven by a PMOS source follower, and o2 carries a 1 pF MIM capacitor as the
one dominant pole. The margin is now 70 to 85 degrees over the corners, and a kick settles
within 1 mV in 9 to 12 ns.
Bench: replica_loop (rows vbs_stability and vbh_stability).

Turn-on slower than turn-off, and history-dependent
---------------------------------------------------

Symptom: in the switching bench on the first quads (one-off ``signoff sim`` at tt), the
cascoded unary cell turned on 510 ps after the latch clock edge and off after 283 ps.
In a one-off copy with a second turn-on, it turned on after 439 ps after 10 ns off.
Cause: while a switch is off, the node between it and its cascode creeps up to about
1.32 V through the cascode's leakage, and at turn-on the cell current first pulls it down
to about 0.75 V.
Fix: keep-alive bleeds from each switch drain to the cell's common source, gated by vbs,
about 0.4% of the cell current and the same share in both states. The turn-on delay after
a long off and after 10 ns off now differ by 0.07 ps at tt (1.0 ps at ss_cold). The turn-on
is still 169 ps slower than the turn-off at tt, because the driver's edges are not
symmetric. The driver of T1 later brought it to 27 to 88 ps on one output, which both
outputs see alike, so the differential output does not (T1 in the design review).
Bench: switching, which turns the cell on a second time after 10 ns off and prints the
change as delay_history_ps.

Static gates tied to vbh ring
-----------------------------

Symptom: in the first switching deck (one-off run at tt), vbh rang for over 20 ns (about 6 ns period, 7 mV)
and put about 5 uA into the measured output currents.
Cause: the static cells' gates were tied straight to vbh, so 18 switches hung on the
follower of lawn_replica without the driver's own supply path.
Fix: the static gates sit behind 2 kohm of res_high_po and 0.8 pF, as each driver's gates
do in lawn_dac.
Bench: switching.

Replica's vbh amplifier at its rail
-----------------------------------

Symptom: in a one-off run of the linearity deck at tt on the first replica, nominal devices,
with the replica's nodes printed, the vbh loop amplifier's
output o1 sits at 85 mV, and its inputs stay 64 mV apart (a at 0.367 V, t at 0.431 V), so
vbh is not regulated to its target.
Cause: the level-shift device of the flipped follower was the high-threshold pfet_01v8,
which needed o1 below about 30 mV, so vbh was set by that device's V_SG and the loop gain
was 0.8.
Fix: a pfet_01v8_lvt source follower puts o1 near 0.45 V, and the reference resistor of
the margin chain was lengthened so that vbh at ss_cold and trim 16 stays where the stack
headroom was planned. The flipped follower was dropped too: its own local loop had 30
degrees of margin near 200 MHz.
Bench: replica_loop.

Bleed devices of 20 um length stop the operating point
------------------------------------------------------

Symptom: "Transient op failed, timestep too small" at ss_cold in one-off runs of the replica
loop, switching and headroom decks.
Cause: nfet_01v8 bleeds of l 20 in the binary quads.
Fix: bleeds of l 10 at most, two in series for the quads of cells 0 to 2.
Bench: replica_loop and switching at ss_cold.

Switch gates one inverter apart
-------------------------------

Symptom: in a one-off scratch copy of the switching deck at tt, one output level (both
outputs 0.125 V down), on the driver of commit 7279b38, the cell's differential current
reached 50% 430 ps after the clock edge when steering to outp and 470 ps when steering to
outn. The gates crossed at 1.19 V and 0.30 V, and the common source dipped 64 mV and
168 mV. With the glitch bench playing both directions on that driver (one-off
``signoff sim`` at tt), 128 to 127 read 3.45 pV·s against 0.87 pV·s for 127 to 128.
Cause: gp was driven from qb and gn from q, one inverter later. Steering to outn, the weak
pull-down on gp started before the strong pull-up on gn, so both switches were off for a
while.
Fix: each output stage has a latch of its own, one on d and one on its inverse, so both
gates move at one depth after the edge. The figures that the benches print now are in the
last note of this group.
Bench: switching (direction_difference_ps, source_dip_on_mv, source_dip_off_mv) and glitch
(energy_up_pvs, energy_down_pvs).

Latch on d beside a latch on an inverter
----------------------------------------

Symptom: the first two-latch driver, in the one-off scratch deck at tt, steered to outp
after 409 ps and to outn after 419 ps.
Cause: one latch took d straight from the bench's 50 ohm source and the other took the
output of a minimum inverter. When a latch opens, its node pushes charge back into its
source, so the latch behind the weaker source flipped later.
Fix: both latch inputs come from inverters of one size.
Bench: switching.

Gates of equal depth crossed low
--------------------------------

Symptom: with both latches behind equal inverters and the output stages unchanged, the
directions agreed within 1 ps in the scratch deck, but at ff_hot the gates crossed at
0.72 V and 0.82 V and the common source dipped 127 mV and 121 mV.
Cause: V_H lies well below vdda, so the lvt pull-up turns on only once qb falls below
V_H less its threshold, while the pull-down turns on as soon as qb rises past an nfet
threshold. The falling gate therefore left before the rising one arrived.
Further cause: the switch runs only 50 to 110 mV above its threshold at V_H (0.70, 0.80
and 0.58 V with body effect at tt, ss_cold and ff_hot, from one-off operating points), so
the gates must cross close to V_H to keep both switches on. A skewed qb inverter with a
1 um nfet and a 0.42/0.15 pfet put the crossing at 1.14 V at ff_hot, still 28 to 53 mV
short of the source plus that threshold.
Fix: the qb inverter has a 1 um nfet and a 0.42/0.3 pfet, so the pull-up starts early and
the pull-down waits. In the scratch deck with the final driver, the gates cross 14 to
21 mV above the source plus threshold at tt, 10 mV at ss_cold and 25 to 38 mV at ff_hot.
Bench: switching (source_dip_on_mv, source_dip_off_mv).

Direction difference at ss_cold from a disturbed latch input
-------------------------------------------------------------

Symptom: ``signoff sim signoff/lawn.toml switching --corner ss_cold -j 1`` at commit
df70705 printed direction_difference_ps = 14.01 (turning on after 954.5 ps on average,
off after 965.3 ps), against 3.34 ps at tt.
Cause: the inverter that drove the latch of gp took its input from db, which the other
latch's node moves by 0.18 V when both open. That latch then flipped later in both
directions. At ss_cold the gates wait near V_H until the falling one leaves, so the falling
gate's start sets the delay, and the slow latch showed only when gp fell.
Fix: each latch input is driven by its own inverter from a quiet node (db from d, dd from
x, which only feeds that inverter), at twice the latch's inverter size.
Bench: switching at ss_cold.

Driver figures after the fixes
------------------------------

From ``signoff sim signoff/lawn.toml switching|glitch --corner X -j 1`` at commit d5753da,
schematic, nominal devices, trim 16:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - direction_difference_ps
     - 1.81
     - 3.30
     - 1.40
   * - delay_difference_ps
     - 1.28
     - 0.93
     - 1.11
   * - differential delay, on and off (ps)
     - 597.8, 597.1
     - 924.5, 921.9
     - 464.9, 464.5
   * - source dip, on and off (mV)
     - 42.7, 42.1
     - 32.2, 31.3
     - 52.8, 52.2
   * - glitch area, 127 to 128 and 128 to 127 (pV·s)
     - 0.81, 0.80
     - 0.94, 0.93
     - 0.80, 0.78

The outp current alone still gains the cell later than it loses it (delay_on_ps less
delay_off_ps is 58, 39 and 78 ps). In a one-off scratch run at tt, the drain of the switch
turning on falls from 0.97 V to 0.75 V before its cascode passes the current, while the
other side loses its current as soon as its gate falls. Both outputs see this alike, so
the differential current does not. The plain pair's spread (delay_difference_plain_ps) rose
to 16.5, 26.0 and 13.6 ps, from 6.8, 8.9 and 6.3 ps in the README's CI run of commit
768f657. Its cause has not been looked into, since that pair is printed only for
comparison.

Dp comb of the one-unit quad left open
--------------------------------------

Symptom: the first LVS of the whole drawn core (``signoff run signoff/lawn_core.toml --only lvs``)
found 128 nets in the layout against 126 in the schematic, with the dp and dn nets of quads 0 and 1
unmatched.
Cause: in the quads of one and two units the switch's drain strip lies right of the cascode's source
strip, and the dp comb was drawn across the cascode's strips only.
Fix: the dp comb spans the strips of both devices.
Bench: lvs of lawn_core.

Gaps in the array's tap li
--------------------------

Symptom: drc of the first whole core failed li.3 at every tile boundary of the array (306 places in
KLayout, 1836 in Magic).
Cause: each tile's tap li stopped 0.04 um short of the tile edge, so neighbouring tiles left 0.08 um
gaps.
Fix: the tap li runs across the whole tile, and neighbours abut.
Bench: drc of lawn_core.

Via pad notches a comb
----------------------

Symptom: met1.2 beside the dp comb in the first drawn unary quad (drc of that quad alone on a scratch
configuration, not kept).
Cause: the via pad where a bleed link lands on the comb was 0.32 um tall on a 0.30 um comb, leaving a
0.01 um step and a 0.06 um notch beside the next strip.
Fix: pads that land on a comb are as tall as the comb.
Bench: drc of lawn_core.

Extracted core too slow with one finger a unit
----------------------------------------------

Symptom: the switching bench at tt took 915 s of CPU on the extracted core against 184 s on the
schematic (``signoff sim signoff/lawn.toml switching --corner tt -j 1``, with and without
``--schematic``, commit bde65a6, run beside one other ngspice process of the same size).
Cause: every drawn finger is a device of its own in the extracted netlist, so the 1 um and 2 um
fingers (one a unit) of the switches, cascodes and source cascodes made 1643 devices, where the
schematic has one instance with nf for each.
Fix: those devices are drawn with fingers of four units (4 um and 8 um) and the schematics follow.
The extracted core has 693 devices, and the same run took 295 s at commit bb4a306 (delay spread
1.297 ps extracted against 1.006 ps on the schematic). With the quads drawn at their final 11 um pitch
(commit 8b388e4) it took 312 s extracted and 163 s on the schematic (1.334 ps and 1.098 ps).
Bench: switching, CPU time from ``/usr/bin/time`` around ``signoff sim``.

Bias lines slow after a full-scale step
---------------------------------------

Symptom: after a full-scale step the first four samples sat -0.60, -0.36, -0.20 and -0.08
LSB from the level of the fifth (0 to 255), and +0.62, +0.36, +0.18 and +0.07 LSB (255 to 0),
at tt, trim 16. In the first sample's settled window vbh sat 18 mV (rise) and 30 mV (fall)
below its level in the fifth, and vbc 7 to 8 mV. Both directions pulled the full scale down
(one-off copy of the settling deck with the bias nodes saved, schematic of commit 7279b38).
Cause: a full-scale step takes about 0.5 pC from the 19 drivers' local supply capacitors,
which refill from vbh through their 2 kohm. The replica's 45 uA source follower drives vbh
with several kohm against those 15 pF, and the vbh loop's amplifier (3 to 4 MHz unity gain)
restores the rest slowly. The lower switch gates move every common source, and with vbs the
gate drive of the keep-alive bleeds, so the off side takes more of each cell's current. The
dips of the common sources at every edge also kick vbc through 510 um of source cascodes,
and vbn follows vbc by about 4%. At the units' gm/ID of 7.8, 0.3 mV on vbn is 0.6 LSB.
One-off copies of the same run at tt showed the shares: 10 pF on vbc alone gave 0.33 LSB,
10 pF on vbh alone 0.43 LSB, ideal 1 nF capacitors on vbh and vbc 0.06 LSB, and on vbs too
0.04 LSB.
Fix: 10 pF of gate capacitance on vbc in lawn_bias, and the vbh follower at 180 uA (tt)
with a wide high-threshold pfet_01v8 follower, so that o1 stays between 0.4 and 0.7 V.
In one-off runs with the first cut's cascode chain, a follower at 270 uA gave 0.066 LSB
against 0.110 LSB at 180 uA.
step_settling_lsb is now 0.105 (tt), 0.112 (ss_cold) and 0.121 LSB (ff_hot), with the rise the
worse direction (``signoff sim signoff/lawn.toml settling --corner CORNER -j 1``, schematic,
commit c9d36ed). The vbh loop's margin rose to 86 to 88 degrees. The 10 pF lengthen start-up
to 1.0 to 1.5 us after the ramp and 1.8 to 2.0 us from the zero-current state.
Bench: settling (row step_settling), replica_loop, startup.

Unit source short of headroom when fast and hot
-----------------------------------------------

Symptom: the probe stack of the trim bench left the unit source 38 mV above V_DSAT at ff_hot
and trim 16 (``signoff sim signoff/lawn.toml trim --corner ff_hot``, schematic, commit
4da354b). The review of the first cut had found 43 mV at ff, high resistance, 105 C, 1.62 V
and trim 31.
Cause: the cascode chain holds the unit drains near 0.38 V at every corner, set by resistor
ratios, while the unit's V_DSAT grows from 0.26 V at tt to about 0.34 V at ff_hot.
Fix: 18 fingers in place of 17 on the chain's mirror raise the chain by 24 mV. The smallest
margin is now the source cascode's at low trim codes. headroom_mv is 87.6 (tt), 102 (ss_cold),
58.2 (ff_hot) and 55.1 mV (ff_hot at 1.62 V), and 71.4 and 71.0 mV at the two crossings of
``make crossings`` (schematic, commit c9d36ed). Full scale before and after trim stays in
its windows at every corner and crossing.
Bench: trim (rows headroom and headroom_low_supply), crossings.

Bias generator's operating point needs gmin stepping
----------------------------------------------------

Symptom: with the bias generator in the circuit, every DC operating point falls back to
gmin stepping, and after it every code of a ``.dc`` sweep does too, so the linearity sweep
still pins the bias lines.
Cause, as far as found: Newton needs more than its 100 iterations from 0 V (132 at tt with
the new vbh follower, 958 once the cascode chain had 18 fingers, and more than 3000 at
ss_cold), and even from the last point's
solution it takes 25 to 50 iterations a point of a 2 mV supply sweep, against a limit of 50.
The reference loop without the replica took 27 a point, and 9 without its trim legs: an
off trim leg leaves its mirror at a V_DS of 0 with the drain node at vdda. The core alone on
the load fixture with ideal bias sources also needed gmin stepping at its first point. All
figures are from one-off operating-point decks of bias and core at code 255, nominal devices.
Attempts, none adopted:

1. ``.nodeset`` on vbs and vbh at the tt solution: 60 iterations at tt, nominal. 40 to 60 mV
   away from the solution it fails again, no nodeset on vbs, vbh, the replica's amplifier
   outputs or the reference loop's gate, ibias and nbias avoided gmin stepping at ss_cold,
   and the first mismatch sample of the linearity deck at tt still fell back to gmin
   stepping at its first point and at every code after it.
2. Iteration limits raised to 3000 (first point) and 300 (each code) in the linearity deck:
   no gmin stepping, but one nominal run took 9 minutes 19 s against about 15 s a sample
   pinned (both through ``signoff sim`` at tt).
3. Trim legs that pass their current to ground while off, so that no mirror sits at V_DS = 0:
   the reference loop alone took 72 iterations for six points of the supply sweep against 154,
   but the whole linearity sweep still fell back to gmin stepping at every code.

The linearity deck keeps the pinned sweep and its check against the free solution.
Bench: linearity.

Every DC point starts from scratch
----------------------------------

Symptom: the bias generator falls back to gmin stepping at every point of a ``.dc`` sweep,
even when nothing in the circuit changes from point to point, and at every ``op``. A
linearity sweep without the pins took 87 s of CPU for 16 codes at tt (2773 Newton iterations
a code), so 256 codes would take about 23 minutes (one-off copy of the linearity deck with the
bias lines joined to the extracted core, commit e573a08).
Cause: with ``ngbehavior=hsa``, ngspice solves each point of a ``.dc`` sweep as a new operating
point from its junction initial values and never starts from the previous point. An 11-point
sweep of an unconnected source over lawn_bias with ideal vbs and vbh took 319 iterations at tt,
11 times the 29 of one ``op``. The question is therefore how many iterations Newton needs from
scratch, against ``itl1`` of 100. The table gives the counts with ``itl1`` raised to 5000, so that
no stepping starts.

.. list-table::
   :header-rows: 1

   * - circuit
     - tt
     - ss_cold
     - ff_hot
   * - lawn_bias
     - 1493
     - 331
     - 1001
   * - lawn_bias, ideal vbs and vbh in place of the replica
     - 29
     - 838
     - 526
   * - reference loop alone (op-amp, mirror, resistor, ideal op-amp bias)
     - 7
     - no end
     - 532
   * - lawn_opamp as a unity-gain buffer, ideal 1.9 uA bias
     - 7
     - no end
     - 6

The replica is therefore not the only cause, and the reference loop converges quickly only
at tt. At ss_cold the reference loop returns to the same iterate every 1500 iterations, and
the buffer every 15. With the ss models at 27 C the same buffer converges in 8 iterations.
Node traces (the same decks run with ``itl1`` of N and all stepping off, which print the node
voltages after iteration N; an ``itl1`` below 100 acted as 100) show the pattern: while an
amplifier sits at a rail its loop is open in the linearization, so the next step throws its
output and the nodes under the cascodes tens to thousands of volts away, and the amplifier
lands on the other rail. In the replica, ideal amplifiers of gain 3 in place of the two OTAs
converged in 62 iterations at tt, gain 10 in 222, and gain 30 or 100 not within 5000. Each loop's
plant also changes sign: with both replica loops open at tt, t - a falls from 0 to -127 mV as
vbh rises from 0.4 to 1.08 V and then rises to +154 mV at 1.8 V, and i - f rises from 0 to
144 mV as vbs rises from 0 to 1.1 V and then falls. All counts are from one-off operating-point
decks of the schematic bias generator without the core, nominal devices, the signoff header of
each corner, commit e573a08.
Attempts, none adopted (iterations from scratch at tt, ss_cold and ff_hot):

1. Replica loops on plants of one sign: one PMOS unit from pb feeds the margin resistor into
   the units' node, so that u sits one margin above a, and both amplifiers compare against u
   (loop 1 against i, loop 2 against f). XT moves under a, a third unit under XC, and XC widens
   to three units. 668, 527 and 3176.
2. Replica loops without a cascode node inside: a reference chain (one PMOS unit over the
   margin resistor into a source cascode with its drain at vdda) gives the target of i, loop 1
   holds the source of a separate switch and switch cascode on three units at it, and loop 2
   holds f at that source. 89, 2517 and 234, with vbh 19 mV above the present replica's at tt
   before any tuning.
3. The op-amp's second stage into a PMOS diode, so that the mirror gate is a diode node and
   not the amplifier's output: 519, 703 and 1394 with the present replica, and 79, 750 and 684
   with attempt 2. The reference loop alone still did not end at ss_cold.

Source stepping in place of gmin stepping (``noopiter``, ``gminsteps=0``, ``srcsteps=1``)
brought lawn_bias alone to 352, 468 and 161 iterations, but in the unpinned linearity copy 4
of 16 codes at tt fell back to a transient operating point. ``.nodeset`` on every node of the
reference loop at its solution brought it to 5 iterations at ss_cold. Two more tries on the
unpinned linearity deck at tt, nominal, extracted core, commit faaf857 (one-off copies of the
run deck of ``signoff sim``):

4. ``.nodeset`` on all 65 nodes of the bias generator at the free solution of code 0: 87 of
   the first 87 codes still fell back to dynamic and then true gmin stepping, because the
   core's nodes start from scratch at every code too.
5. ``optran 0 0 0 100n 10u 0``, an operating point from a transient at every code: no gmin
   stepping and 150 s a run, but the levels differ from the pinned sweep by 0.26 LSB at
   code 0 and by a drifting 0.031 to 0.037 LSB at every other code, so the transient does
   not reach the DC solution.

The circuit and the pinned linearity sweep stay as they were.
Bench: linearity; one-off operating-point decks.

Binary cells switch ahead of the unary cells
--------------------------------------------

Symptom: in a one-off scratch deck of the drivers with the schematic core at tt and ss_cold
(commit d5753da), the gates of the binary cells crossed 13 to 27 ps before those of a unary
cell, against the plan's target of 10 ps between cells.
Cause: every cell has the same driver, and a binary quad's switches carry one to eight
fingers where a unary quad's carry sixteen, so the drivers of the binary cells see far less
gate load.
Fix: none. The binary cells carry 15 of the 255 units, so their timing error is small: an
ideal NRZ output of the 45 MHz tone (bin 1843 of 4096) with the binary cells 20 or 27 ps early
puts the error at -84.6 and -82.0 dBc, at the carrier's own bin (a one-off numpy calculation
of that code sequence, not a circuit run). Equal gate loads on the binary quads would remove
it, at the cost of their area.
Bench: none holds it; the figures come from the scratch deck and the calculation named above.

Magic crashes when HOME is unset
--------------------------------

Symptom: ``.ci/run`` on a clean clone of commit 050d80f, started with HOME unset, ended every
row that uses the core with "magic exited with -11" at the extraction of lawn_core.
Cause: Magic segfaults at start-up, right after its system start-up file, when HOME is not
set. With HOME set to an empty folder it runs.
Fix: ``.ci/run`` gives an unset HOME an empty folder of its own.
Bench: every bench on the extracted core, through signoff's extraction.


Linearity sweep run as a staircase
----------------------------------

Symptom: the linearity sweep pinned the four bias lines with voltage sources at the free
solution, because every point of the unpinned ``.dc`` sweep fell back to gmin stepping
(the two notes above, eight attempts).
Cause: a ``.dc`` point in hsa mode starts from scratch, and from scratch the bias
generator needs hundreds of Newton iterations. A transient starts from scratch once.
Fix: the deck steps the codes in a transient, bias generator, core and loads together with
no pins, each code held 20 ns (60 ns where the 8-unit cell switches, 200 ns where a unary
cell switches, because those steps kick the bias lines) and read over the last 30% of its
step. The post fails a run whose level moved by more than 0.05 LSB between the 30% before
that window and the window itself. On the first tries with 20 ns at every code, the unary
steps read up to 0.02 LSB from the pinned sweep and were still moving by 0.03 LSB. With the
longer holds, samples 1 and 2 at tt (extracted core, ``signoff sim signoff/lawn.toml
linearity --corner tt --samples 2``, commit adf46e8 with the new deck) read INL 0.0781 and
0.0724 LSB and DNL 0.104 and 0.111 LSB, against 0.0775 and 0.0696, and 0.100 and 0.108 LSB
from the pinned sweep of the CI run of adf46e8; every level lies within 0.0034 LSB of the
pinned one, and the worst movement inside a reading window is 0.012 LSB. A run takes about
60 s of CPU, against 45 to 55 s for the pinned sweep. All 30 samples at tt (same command
without ``--samples``) read INL 0.059 to 0.186 LSB and DNL 0.053 to 0.165 LSB, against worst
figures of 0.183 and 0.162 LSB pinned, with at most 0.015 LSB of movement in a window.
For CI time the ordinary codes were then held 12 ns in place of 20 ns: samples 1 and 2 read
INL 0.0792 and 0.0733 LSB and DNL 0.105 and 0.112 LSB, within 0.002 LSB of the 20 ns
staircase, with at most 0.0115 LSB of movement in a window (same command, commit ba23336
with the shorter steps).
Bench: linearity.

Decoder setup margin short of the plan at ss_cold
-------------------------------------------------

Symptom: the flow bench printed a setup slack of 2.684 ns from the register to the latches at
ss_cold (ss, 1.62 V, -40 C, Liberty ss_n40C_1v60), against the plan's 3 ns margin there.
The locked row decoder_setup (at least 0) is met.
Cause: lawn_clock's clkd rises 1.15 ns after the pin at ss_cold, where the plan counted on
about 1 ns, and the clock tree (0.46 ns) and the register's clock-to-output (0.90 ns) follow
it, all within the 5.2 ns to the falling edge of clkl.
Attempts (`make flow`, the last on commit 1cb1ece through `signoff sim signoff/lawn.toml flow`):

1. The flow's default port buffers, delay cells: 2.369 ns at the slow corner (ss, 1.60 V,
   100 C); ss_cold was not timed yet.
2. Plain buffers (buf_4) at the ports: 2.526 ns at the slow corner and 2.414 ns at ss_cold.
3. No port buffers: 2.741 ns at the slow corner and 2.684 ns at ss_cold. A one-cluster clock
   tree (CTS_CLUSTER_SIZE 20) left the tree at two levels, and SETUP_SLACK_MARGIN 3.2 left
   every figure as it was.

Fix: attempt 3 is kept, and lawn_clock's first two delay stages are shortened from l=0.5 to
l=0.25. clkd now rises 0.795 ns after the pin at ss_cold (0.52 ns at tt), setup at ss_cold
reads 3.040 ns and hold at ff_hot 0.648 ns, against the plan's 3 ns and 100 ps
(``signoff sim signoff/lawn.toml flow``, commit f3c1745). The logic bench's decoder clock
follows the new tt delay.
Bench: flow (setup_slack_ss_cold_ns).

Unknown bits at the instant of reset
------------------------------------

Symptom: the first run of the logic bench with the unchanged decoder printed
unknown_bits = 19.
Cause: the bench's bit count woke in the same time step as the first reset assertion and ran
before the register's asynchronous reset, while code was still unknown.
Fix: the count runs on a 0.5 ns grid offset by 0.255 ns, which never meets a stimulus edge
(all lie on multiples of 10 ps).
Bench: logic.

Model output ramped across its held stretches
---------------------------------------------

Symptom: the ideal model played the tone at bin 3 of 64 at 54.1 dBc, 1.3 dB under the
quantization floor of 55.36 dBc (a pytest run of tests/test_model.py against the uncommitted
testbench that followed commit acd7db2).
Cause: the model's testbench wrote the output only where it changed, so a level held from
the end of one edge's stepping to the start of the next was read by the boxcar as a straight
ramp between the two.
Fix: the testbench writes a point at every model step and at every falling clk edge.
Bench: model, and the ideal-model test in tests/test_model.py.

Model fit started outside its bounds at ss_cold
-----------------------------------------------

Symptom: the model bench at ss_cold stopped with "Initial guess is outside of provided bounds"
(``signoff sim signoff/lawn.toml model --corner ss_cold``, commit e850c04, extracted core).
Cause: the starting tau comes from the 20% to 80% time of the edge, and at ss_cold the first
stage of the cell's two-stage transition (below) puts that at 700 ps, a tau of 505 ps over the
500 ps bound.
Fix: the starting point is clipped into the bounds, and tau and t_glitch may reach 2 ns.
Bench: model.

A tanh fits the cell's two-stage transition loosely
---------------------------------------------------

Symptom: the least-squares fit of the model's shape to one cell's differential current leaves
an rms error of 6% of the half step at tt and ff_hot and 11% at ss_cold, with a tanh width
of 254 ps (tt) to 433 ps (ss_cold) where the main edge itself takes some tens of ps (model
bench at each corner, commit e850c04 at tt and ff_hot and 122d4c5 at ss_cold, extracted core).
Cause: the driver's rising gate turns its switch on first, and with both switches on the
cell's current splits, so the differential current moves by about a sixth of its step some
400 ps before the falling gate completes the steer (the high crossing of the note "Gates of
equal depth crossed low" above). One tanh and one odd glitch centred on one instant
cannot draw both stages.
Fix: none in the circuit. The fit keeps the area of each edge, which is what the spectrum
reads, so the model's SFDR at 45.0 MHz sits within 0.1 dB of its quantization floor at every
corner.
Bench: model.

Model residual misses the transistors' by 5 to 7.5 dB
------------------------------------------------------

Symptom: the project's model_residual row (at most 3 dB) is missed at tt (5.07 dB) and ff_hot
(7.49 dB), and met at ss_cold (1.89 dB), in ``signoff sim signoff/lawn.toml tone --corner C``
at commit fef8308 (tt) and e784db7 (ss_cold, ff_hot), extracted core.
Cause: the transistors' residual at bin 3 of 64 holds spurs in bins 17, 21 and 29 at 76 to
78 dBc under the carrier, where the model's lie at 88 to 93 dBc, and late-sample errors of up
to 0.037 LSB that follow the size of the step before. The model's largest residual spurs
(bins 7 and 9, 81 to 85 dBc) come from its static cell currents, and the one-cell block
simulations show no effect that would put transition-dependent spurs at 76 dBc: the cell's
two directions differ by under 1 ps, its delay over the swing by under 0.7 ps, and the
binary cell switches within 4 ps of the unary cell.
Attempts at tt, on the extracted core:

1. Gain, offset and delay of the ideal fitted over the whole boxcar record
   (``signoff sim signoff/lawn.toml tone --corner tt``, commit 122d4c5): residual_error_db
   14.33 dB (transistors 75.74 dBc, model 61.41 dBc, the model's largest residual bin being
   the carrier).
2. The fit on the bins from DC to fs/2 alone, because the edge shapes above fs/2 pulled the
   fitted gain and delay off the carrier and leaked it into the model's residual. The
   measurement of commit 100a68a, run on the waveforms of attempt 1, read 5.07 dB
   (transistors 75.99 dBc, model 81.07 dBc).
3. The binary cells with a tanh and glitch of their own from the binary edges of the same
   block simulation. The model of commit fef8308 rerun in Icarus on the parameters of
   attempt 1 read model 81.05 dBc, and the tone run at that commit printed 5.07 dB
   (transistors 75.99 dBc, model 81.05 dBc): unchanged. The binary cell's tanh width and
   glitch time lie within 5% of the unary cell's and its glitch, scaled to a unary cell's
   current, is 22% smaller, but the binary cells carry 15 of the 255 units.

4. Two slow tails after every switching instant, fitted in Python from the late part of the
   model bench's own switching record (2.5 to 4.8 ns and 7.5 to 9.8 ns after each of the four
   unary edges that no level ramp follows, around the rising clock edge and the data inputs'
   move). I(outp) - I(outn) lags each step by a_lag of the step, decaying with t_lag, and
   I(outp) + I(outn), all cells together, rises after either direction by a_kick of the
   switched cell's current, decaying with t_kick: 0.83%, 1.45 ns, 0.79% and 4.05 ns at tt,
   1.42%, 1.12 ns, 1.32% and 2.05 ns at ss_cold, 0.66%, 1.72 ns, 0.64% and 5.18 ns at ff_hot.
   Each fit holds the tails of the edges before it. At the record's code the kick lands on
   both outputs about equally whichever way the cell switches, so the model treats it as the
   bias lines' kick (T3 of the design review) and divides it among all cells as their settled
   currents. The lag is linear, and in Icarus on the tt parameters with a_kick at zero it moved
   the five largest residual bins by under 0.4 dB. The kick multiplies the output by the size
   of the step before, which makes harmonics.
   ``signoff sim signoff/lawn.toml tone --corner C -j 1`` at commit 876aef1 (tt, ss_cold) and
   c95ac5c (ff_hot, the same model output), extracted core: residual_error_db 2.66 dB at tt
   (transistors 75.99 dBc, model 73.33 dBc), 3.69 dB at ss_cold (76.40, 72.71 dBc) and 1.74 dB
   at ff_hot (75.65, 73.91 dBc). Read bin by bin (the same fit, each bin's residual taken
   from those runs' waveforms by a one-off script), the model's largest residual spur is now
   the third harmonic (bin 9), 4 to 5.5 dB above the transistors' bin 9 and 60 to 90 degrees
   from it in phase, and the model still lacks the transistors' spurs in bins 17, 21 and 29 by
   6 to 16 dB. So
   the figures at tt and ff_hot agree in the level of the largest spur, not bin by bin.
   model_agreement reads 0.26, 0.20 and 0.19 dB, and the model's SFDR at 45.0 MHz moves from
   65.46, 65.43 and 65.47 dBc to 63.50, 64.96 and 63.19 dBc at tt, ss_cold and ff_hot
   (``signoff sim signoff/lawn.toml model --corner C -j 1``, commit c95ac5c at tt, 876aef1 at
   the others).

Attempt 4 is not kept (its commits 7e100b8 to 876aef1 stay in the history, undone right after
the merge that brought them). It meets the row at tt and ff_hot only through a third harmonic
that the transistors do not have at that level and phase, it misses at ss_cold, it lowers the
model's SFDR at 45.0 MHz by a harmonic of its own making, and it stretches the model's Icarus
run from 15 s to 83 to 109 s at every model and tone run. The model stays as in attempt 3, and
the row stays pending with that model's figures, 5.07 dB at tt, 1.89 dB at ss_cold and 7.49 dB
at ff_hot. One exponential fitted to one cell's edge at mid-scale is the most that the 80 ns
record gives. The transistors' tail has at least two time constants (near 1.2 ns and above 4
ns in the sum of the currents), and the tone switches two or three unary cells at once at
other codes, so a kick model that fits the tone's bins would need a longer hold and edges of
several cells at several codes in the block simulation.
Bench: tone, model.

CI past 30 minutes with the model, the decoder and the flow
-----------------------------------------------------------

Symptom: with the model bench, the tone bench's model part, the logic and flow benches and
the linearity staircase added, and both configurations started together at full priority,
the rows of ``signoff/lawn.toml`` took 1737 s in a clean-clone run of commit 7df8e8f (``.ci/run``
on 8 cores, stopped in its fault pass), against 833 s before. The fault pass ran the
swapped-weights fault's 30 linearity samples two at a time, about 15 minutes alone.
Cause: for its first 1000 s the machine ran up to 14 simulations on 8 cores (eight runs of
lawn, a second ngspice in each tone run for its model, and lawn_core's three switching runs),
and each ran two to three times slower than alone. The settling bench, scheduled after every
locked row, then ran alone for its last 330 s. signoff's fault pass shares the cores among its
faults, two each with four faults.
Fix: the glitch bench plays the settling steps first and prints step_settling_lsb, so one
whole-DAC transient serves both rows and no long run is left for the end (0.1797 and 0.1874
LSB and 1.155 and 1.111 pV·s at tt and ss_cold, as the two benches gave apart). lawn_core's
configuration runs on one core beside lawn, its three runs one after another. At the lowest
priority in place of that (clean-clone run of commit ba23336), its runs waited for cores until
lawn had ended and then took four more minutes alone, 34 minutes in all. With lawn_core on one
core and the linearity and model runs shortened, the clean-clone run of commit 26167cd took
37.1 minutes: lawn ended after 28.5 minutes (rows 1407 s, fault pass 216 s), but lawn_core's
three runs one after another took 36 minutes. lawn_core now gets two cores; no CI run has timed
that yet, and pending ``ci_time`` stays until one does within 30 minutes. The swapped-weights fault aims at sfdr_45mhz, which reads the swapped cell
currents from the extracted core in three short model runs, in place of dnl's 30 samples. A
one-off Icarus run of the model on that run's tt parameters, with the currents of cells 2 and
3 exchanged, read 37.3 dBc at 45.0 MHz.
Bench: the whole CI run.

Replica's vbs loop lost at the trim extremes
--------------------------------------------

Symptom: in one-off decks of the bias generator with the extracted core at code 127 on the
load fixture (commit beb0300), the vbs loop error i - f read 2.3, 10.1 and 25.1 mV at ss_cold
and trim 24, 28 and 31, with vbs 38 to 24 mV under vdda, and 8.96 to 18.7 mV at ff, high
resistance, 105 C, 1.62 V and trim 16 to 31. The follower's pull-up XPO2 was in triode in
both cases, at 8.4 to 12.5 uA at ss_cold.
Cause: two things, found with the same decks. At ss_cold the loop's target itself lay above
vdda at trim 31: with XPO2 fed from an ideal 2.5 V source (a diagnostic copy only), vbs settled
at 1.627 V against a 1.62 V supply, because the switch margin chain was sunk by a unit on vbn
and its drop grew with the trim code. XPO2 on pb had a V_DSAT of 0.19 to 0.20 V there. At the
fast, hot crossing the pull-up had 0.17 V of V_DS against a V_DSAT of 0.31 V, and a stronger
pull-up alone left the amplifier's output o2 at the top of its swing (0.92 to 0.97 V under a
tail at 1.11 to 1.14 V), because the lvt follower's V_SG falls to 0.46 V there. A first fix shortened
the chain's resistor to l 34 for all codes; it regulated, but the switch then kept about 30 mV
less V_DS at trim 16, and the direction difference at tt grew from 2.68 to 4.10 ps
(``signoff sim`` switching at tt on commit b0ea51f, and on a copy with the first replica).
Fix: the chain is sunk by XV, a copy of lawn_bias's cascode diode XCD on the same five resistor
segments with vbc on its gate, which carries the untrimmed branch current at every trim code,
and RS is l 43.5, so vbs at trim 16 is where the unit left it or up to 12 mV higher. XPO2 has
its own low-density reference at one unit and mirrors seven (V_DSAT about 72 mV at ss_cold),
and the follower XF3 is w 4.5, l 0.5 in three fingers, which keeps o2 at 0.66 to 0.80 V. The
trim bench prints both loops' errors at its chosen code and at trim 31: i - f is -1.51 and
-1.99 mV at tt (code 18), -0.64 and 0.17 mV at ss_cold (code 24) and -0.22 and -2.37 mV at
ff_hot (code 4), ``signoff sim signoff/lawn.toml trim --corner C`` at commit c634f33. The vbh
loop's t - a is not moved by the fix (5.7, 6.8 and 3.6 mV at the chosen codes); it is that
amplifier's own offset, since its output o1 sits about 0.2 V under its load diode, and its row
stays pending. The figures ride on the trim bench rather than the replica loop bench because
the search is already there: two echoes per operating point and one more point at trim 31,
where a search of its own in the replica bench would add about a minute a corner.
Bench: trim (rows vbs_regulation and vbh_regulation), replica_loop (vbs_stability,
vbh_stability), and the crossings.

Near Nyquist: every edge's timing moved with the code
-----------------------------------------------------

Symptom: at bin 15 of 32 (46.875 MHz, 8 warm-up and 32 samples, trim 16) the whole DAC's
output less its fitted ideal quantized NRZ held a third harmonic at -61.9 dBc at tt, where the
model gave -78.4 dBc (``signoff sim signoff/lawn.toml tone --corner tt``, commit 427e623,
extracted core).

The runs that named the cause are one-off decks at tt on the extracted core of commit beb0300,
each reading the same residual from the differential output current. The shortest of them
drives lawn_clock, the 19 drivers, the bias generator, the core and the load fixture, with each
driver's d from a 50 ohm source that moves 1 ns after the rising clock edge, as the decoder's
register does, and no decoder. It gave -62.2 dBc at a 100 ps step limit in 2.4 minutes of CPU,
so the decoder takes no part. One part at a time was then changed:

.. list-table::
   :header-rows: 1

   * - run
     - change against that deck
     - residual, largest bin
   * - base
     - none
     - 62.2 dBc (bin 13, the third harmonic)
   * - ideal clock
     - clkl from an ideal 80 ps edge
     - 65.0 dBc
   * - schematic core
     - the core's schematic in place of its extraction
     - 65.3 dBc
   * - bias lines
     - 1 nF on vbs, vbc and vbn
     - 60.0 dBc
   * - held outputs
     - both outputs held at 1.7 V
     - 61.8 dBc
   * - ideal gates
     - every gp and gn from a source that replays that cell's own edges from a record of
       each cell switching alone, at every edge, so no driver or clock is left
     - 67.6 dBc
   * - local clock
     - a clock buffer of two inverters in every driver
     - 65.4 dBc
   * - stiff vbh
     - 1 nF on vbh
     - 63.3 dBc
   * - both
     - local clock and 1 nF on vbh
     - 67.5 dBc
   * - both, then short cascodes
     - local clock, the vbh follower at five times its current, the binary quads' switch
       cascodes at l 0.15
     - 70.9 dBc

A record of every cell switching alone, then in groups (the same deck, 20 ps step limit), gave
the rest. Every unary gate crossed within 0.2 ps of the others when alone, and the latch clock
moved by 1.7 ps between one and 15 cells switching. Across the bin-15 edges the drivers' gate
crossings moved by 8.6 ps for the unary cells and 17 ps for binary cell 0, and the area of each
edge (the time at which an ideal step would hold the same area) grew by about 16 ps from 5 to 15
unary cells. Alone, the binary cells' current crossed 50% 153, 74, 33 and 5 ps after the unary
mean (cells 0 to 3) and their area delay lay 277, 137, 48 and 9 ps behind, although their gates
cross 13 to 30 ps early.

Cause: three mechanisms, each of which moves an edge's timing with the code, so that a step of
size d carries an error near d times a delay that grows with d, an odd function that lands on
the third harmonic.

1. The latches' clock gates take a charge that depends on whether their nodes flip, and all 19
   latches hung on clkl, so the latch clock's edge moved with the number of cells switching.
2. The drivers' average draw from vbh follows the switching activity, faster than the replica's
   vbh loop (about 3.7 MHz), and at 180 uA the follower's 1/gm turned it into a walk of vbh
   that moved every gate's high level, and with it every edge.
3. A binary cell's own small current must move the gate charge of its switch cascode on dp and
   dn when it turns on, and at l 0.25 that took up to 280 ps in cell 0. That is a fixed per-cell
   delay, and with the binary cells' code pattern it alone gives -73.9 dBc (the measured 50%
   delays in an ideal NRZ calculation).

The bias lines' own kick partly cancels the first two, which is why ideal bias lines made the
residual worse, and why the review's runs with one part made ideal did not add up.

Fix: each driver has a local clock buffer of two inverters, so clkl sees a fixed load; the vbh
follower runs at 900 uA at tt (the power at tt rises from 4.3 to 5.7 mW); the binary quads'
switch cascodes are l 0.15. With those, the whole DAC at bin 15 read 71.50 dBc at tt and
72.54 dBc at ff_hot (commits 3e2c5d1 and 7554cb3) and 68.10 dBc at ss_cold (a01b2bc), all with
``signoff sim signoff/lawn.toml tone`` on the extracted core. The next note takes up ss_cold.

A fourth effect is the simulator's. At the tone bench's 100 ps step limit the whole DAC, decoder
included, read 63.4 dBc on the circuit with the first two fixes, while the same deck at a 20 ps
limit read 67.9 dBc, as did the decoder-free deck at both limits (67.9 and 68.0 dBc). The
decoder's gates switch while the cells do, so at a loose limit the time steps around each edge
change with the code. The bench at bin 15 runs at a 20 ps limit.
Bench: tone (rows residual_bin15 and model_residual_bin15), model (the cell-timing figures).

The model's edge fit stopped at ff_hot
--------------------------------------

Symptom: in the CI run of commit a01b2bc the model bench exited at ff_hot ("the fit of the
edge at 5.505e-08 s did not converge"), so sfdr_45mhz had no value there and the fault pass
could not use that row for ``swapped_binary_weights``.

Cause: after the binary cascodes went to l 0.15, the binary cell's differential current
ends its edge with a slow tail of about 2 uA over 2 ns, which the model's tanh and glitch
cannot follow. The glitch's amplitude and length then trade against each other along a
shallow valley, and the binary cell's falling edge needed 3411 evaluations of the fit,
against least_squares' default limit of 600 for six parameters. The fitted delay (484.8 ps)
lies where the edge's 50% point does.

Fix: the fit may take 10000 evaluations, still a limit by count. ``tests/test_model.py``
fits that edge, recorded in ``tests/cases/model_binary_edge_ff_hot.txt``.

Bench: model (``signoff sim signoff/lawn.toml model --corner ff_hot`` at commit 3e2c5d1
gives sfdr_45mhz 65.48 dBc).

Near Nyquist at ss_cold: 68.1 dBc after the fix
-----------------------------------------------

Symptom: after the three fixes of the note above, the whole DAC at bin 15 of 32 read 68.10
dBc at ss_cold against the project's 70 dBc, while tt and ff_hot read 71.50 and 72.54 dBc.

The same decoder-free deck as above, now on the circuit of commit 7554cb3 at ss_cold (a 20 ps
step limit, extracted core of a signoff run), read 68.11 dBc, so the decoder still takes no
part. One part at a time was changed (one-off runs, about 470 s of CPU each):

.. list-table::
   :header-rows: 1

   * - change against that deck
     - residual
   * - none
     - 68.11 dBc
   * - clkl from an ideal edge shaped by lawn_clock's own output
     - 68.24 dBc
   * - 1 nF on vbh
     - 67.23 dBc
   * - 1 nF on vbs, on vbc, on vbn (three runs)
     - 67.95, 68.02 and 68.50 dBc
   * - the core's schematic in place of its extraction
     - 69.66 dBc
   * - both outputs held 0.1 V under vdda (residual of the output current)
     - 70.50 dBc, against 68.25 dBc on the same current without the hold

So the clock and the bias lines no longer set it. The core's wiring costs 1.5 dB and the
output swing about 2.3 dB. The cell-timing record of the model bench (commit 600710f) then showed
the binary cells' currents late against the unary mean by 215.5, 76.9, 6.5 and -22.7 ps
(cells 0 to 3, area delays at ss_cold), which alone, in an ideal NRZ of the bin-15 codes,
limits the residual to 73.8 dBc. The unary cells lie within 0.51 ps of each other, cells 11
and 3 move by at most 0.44 ps with their hold, and a cell moves by -0.40 ps per further unary
cell at its edge, so the rest of
the gap is in the output swing and the core's wiring, which the model does not carry.

Attempts at the binary cells' lateness, whose row ``binary_offset`` reads 216.3, 215.5 and
188.6 ps at tt, ss_cold and ff_hot (model bench, commit 600710f at tt and ss_cold, 340b0c2 at
ff_hot):

1. The binary switch cascodes at l 0.15 (kept, above): cell 0 from 277 to 216 ps at tt.
2. A deck of the schematic core at tt with two drivers (one-off, 36 s of CPU) without the
   binary quads' keep-alive bleeds: cell 0 moved from 91 ps late to 49 ps early, and every
   binary cell then turned on about 20 ps later than it turned off, because the off node
   creeps up without a bleed. Not kept. The bleeds of cells 0 to 2 are two l 10 devices in
   series, whose channel on dp and dn the cell's own small current must charge.
3. The same deck with the bleeds of cells 0 and 1 as single l 5 devices, a quarter of the
   gate area: cell 0 from 91 to 27 ps late and cell 1 from 22 ps late to 15 ps early, but
   their weights fell by 9% and 4% of an LSB step's size, and the extraction adds about 125 ps
   on cell 0 (216 against 91 ps), which a bleed cannot remove. Not kept.

What is left sits on the binary quads' dp and dn in the extraction, about 125 ps on cell 0.
Magic's extraction of the core (capacitance only, read from a tone run of commit 7554cb3) puts
4.32, 5.04, 6.47 and 8.31 fF of wiring on the dp nets of cells 0 to 3 and 12.90 fF on that of
unary cell 7 (quad 11), so cell 0 carries five times a unary cell's wiring per unit of current,
and its dp couples 0.50 fF to the tail of the next quad. A binary quad drawn with short dp and dn
nets, and bleeds of small area on them, is the mend that this points to. residual_bin15 at ss_cold and binary_offset stay pending.

Bench: tone (residual_bin15 and model_residual_bin15), model (unary_spread, binary_offset).

The model at bin 15 misses the transistors by 5.6 dB at ss_cold
-------------------------------------------------------------------

Symptom: with every cell's timing from the cell-timing record, the model's residual at bin 15
of 32 reads 74.41, 73.66 and 70.77 dBc at tt, ss_cold and ff_hot against the transistors'
71.50, 68.10 and 72.54 dBc, so model_residual_bin15 reads 2.91, 5.55 and 1.77 dB (CI run of
commit ed0695d). Before the record, with one binary cell's offset for all four, the model read
16.86, 11.22 and 15.56 dB from the transistors.

Attempts, each a one-off run of the model in Icarus with that CI run's parameters at ss_cold
and its own bin-15 codes, against the same transistor record:

1. Each cell's delay from the area of its step, and the crowd slope from the groups (kept):
   5.55 dB.
2. Each cell's delay from its 50% crossing instead: 4.98 dB. Not kept, because an edge's area
   is what sets its spectrum, and the binary cells' 50% points lie 50 to 100 ps before their
   area centres.
3. Three times the fitted crowd slope: the model's residual fell to 63.22 dBc, 4.88 dB on the
   other side. Not kept, as no record supports that slope.
4. The binary cells' offsets set to zero: 69.65 dBc, 1.55 dB. Not kept: it drops a measured
   delay of up to 210 ps, so it would fit the model to this tone by hand, which P3 of the
   design review rules out.

So the part that the model lacks is not in the cells' own timing. One-off decks put 2.3 dB of
the transistors' residual at ss_cold in the output swing and 1.5 dB in the core's wiring (note
above); neither is a term of the model yet. model_residual_bin15 stays pending at ss_cold.

Bench: tone (model_residual_bin15).

The swapped-weights fault stopped the model bench
-------------------------------------------------

Symptom: in the CI run of commit ed0695d the fault pass did not count
``swapped_binary_weights``: with cells 2 and 3 exchanging units, the model bench exited at
every corner ("the full scale found is 0.9701 mA"), so sfdr_45mhz had no value, where the fault
pass needs a value that fails.

Cause: the cell-timing record checked each edge's step against the cell's nominal weight, so a
cell of eight units in place of four read as a 4 mA full scale and the record was refused.

Fix: the record checks each step against that cell's own current from the model's cell
staircase, which still fails a dead cell, a swapped edge or a step of twice its size
(``tests/test_cell_timing.py``). On a patched copy of commit 180f374 the model bench (``signoff sim signoff/lawn.toml model --corner tt``) at tt then
read sfdr_45mhz 37.34 dBc, under its 42 dBc.

Bench: model (the fault pass of ``signoff/lawn.toml``).

The cell-timing record scattered at a 100 ps step limit
-------------------------------------------------------

Symptom: in a clean-clone CI run of commit 5d04013 (stopped after its rows) unary_spread read
3.60 ps at ff_hot against 2 ps, where the same record at a 20 ps step limit had read 0.80 ps.

Cause: the step limit was raised from 20 to 100 ps after a comparison at ss_cold alone, whose
edges are slow. At ff_hot the unary cells' area delays then moved by up to 2.8 ps with the time
steps around each edge.

Fix: a 50 ps limit, compared at ss_cold and at ff_hot against 20 ps (one-off runs of
``lawn/cell_timing.py`` on the circuit of commit 340b0c2): the unary cells' delays moved by
under 0.03 ps and the unary spread read 0.811 against 0.802 ps at ff_hot, in half the CPU.
The CI run of ed0695d read 0.70, 0.50 and 0.81 ps.

Bench: model (unary_spread).

The tone bench timed out in CI
------------------------------

Symptom: in the same CI run of 5d04013 the tone bench at tt had not finished after signoff's
30 minutes, so every tone row had no value. Alone it takes about 16 minutes.

Cause: its model thread ran the two cell-timing decks and the switch deck side by side, beside
the bench's own two transients, so five ngspice runs shared one of signoff's slots, with the
model benches doing the same at the other corners.

Fix: the tone bench runs its model's decks one after another, and ``signoff/lawn.toml`` doubles
signoff's time-outs. The CI run of ed0695d finished every tone run. The CPU both benches spend on
the same block simulations is what keeps CI over 30 minutes (``ci_time`` in the pending list).

Bench: tone.
