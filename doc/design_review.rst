Design review
=============

The plan was reviewed before design work by working concrete cases through it, and the
first cut was reviewed again from its netlists and waveforms. The tables keep each finding,
and the test or run that covers it now. A case marked open has no covering run yet and
stands in ``signoff/pending``. A figure named as from the CI run comes from ``.ci/run`` on a
clean clone of commit 26167cd, with the core extracted from its layout and every other
block as its schematic, and the model's figures from the model.

.. list-table::
   :header-rows: 1

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - Rows set on the extracted core would run on the schematic, and no DRC, LVS or extraction would be judged.
     - The drawn core gets its layout key and a configuration of kind analog of its own.
     - ``signoff/lawn_core.toml`` passes drc, lvs and extraction, and its delay_difference row reads 1.31, 1.09 and 1.26 ps on the extracted core (CI run). Every row of ``signoff/lawn.toml`` that uses the core simulates the extraction. The planted fault ``open_unit_gate_strap`` fails lvs of lawn_core in the fault pass of that run.
   * - R2
     - medium
     - Code launched on the rising edge can reach the bin inputs before the therm inputs, so 127 to 128 plays 112 for a sample.
     - Code changes on the falling edge of clk in every bench. The flow times code from a virtual clock at the pin, and the register's clock carries lawn_clock's simulated delay as its source latency.
     - ``lawn/stimulus.py`` launches code on the falling edge for the tone bench, and ``bench/glitch.sp`` does the same, as does the logic bench. The flow bench reads a setup slack of 3.117 ns and a hold slack of 0.586 ns, the worse of its slow and fast corners (``signoff sim signoff/lawn.toml flow``, commit 9bdf842).
   * - R3
     - medium
     - A glitch area against an ideal step counts a static step error as glitch.
     - The step runs between the settled 127 and 128 levels of the same run, at the latency of that run's 0 to 255 step.
     - ``tests/test_glitch.py``: an RC step with a 0.1 LSB static error reads only the RC area; a 1 pV·s damped sine reads 1 pV·s within 5%.
   * - R4
     - high
     - CI time was undercounted.
     - Faults aim at short rows; the first tone run at ss_cold is timed.
     - A clean-clone CI run of commit c8abd90 took 25.9 minutes on 8 cores with ``signoff/lawn_core.toml`` on two cores beside lawn. The CI run of 26167cd, with lawn_core on one core, took 37.1 minutes. The rows of ``signoff/lawn.toml`` took 1407 s and its fault pass 216 s, so lawn ended after 28.5 minutes, while ``signoff/lawn_core.toml`` on one core beside it ran 36 minutes. The tone at ss_cold took 719 s of wall time there, its model running beside its transient, with seven other runs around it. The glitch bench plays the settling steps too, so no long run is scheduled last (design failures). The circuit faults aim at the model's 45.0 MHz row and the start-up window, the logic fault at the decoder bench, the layout fault at lvs.
   * - R5
     - high
     - A dead or inverted DAC fits gain and offset perfectly.
     - Every normalising measurement checks that its full scale is positive and within 1.6 to 2.4 mA.
     - ``tests/test_levels.py`` and ``tests/test_tone.py`` fail flat, inverted and half-gain records.
   * - R6
     - high
     - A bias generator stuck at zero current settles at once.
     - Start-up counts only with a final full scale in 1.6 to 2.4 mA.
     - ``tests/test_startup.py`` fails a flat, a low and a negative record. The startup bench prints fs_final_ma at every corner.
   * - R7
     - medium
     - A 2.00 mA centre gives 2.43 mA at res low and -40 C.
     - Untrimmed full scale centred at 1.95 mA at tt, trim 16.
     - The trim bench at every corner, and ``make crossings`` (see Crossings): 2.373 mA untrimmed (trim 6 reaches 2.002 mA) with ss transistors, low resistance and -40 C, and 1.729 mA (trim 30 reaches 1.997 mA) with ff transistors, high resistance and 105 C, both at 1.62 V.
   * - R8
     - medium
     - The kit's pfet_01v8 drops too much for a PMOS input pair at 0.6 V.
     - pfet_01v8_lvt wherever headroom matters.
     - The stability bench prints tail_margin_mv and loop_gain_db at every corner (210 mV and 79.6 dB at ss_cold in the CI run of commit 768f657). ``make vref_sweep`` runs it at ss_cold with vref at 0.55, 0.60 and 0.65 V: the tail keeps 269, 210 and 152 mV, the DC loop gain stays 78.8 to 79.6 dB and the margin 104.8 to 110.2 degrees.
   * - R9
     - medium
     - Quantization hides wrong dynamic parameters in the model agreement at bin 3 of 64.
     - The tone bench also prints residual_error_db, held to 3 dB by the project row ``model_residual``.
     - model_residual reads 1.41, 0.52 and 0.60 dB at tt, ss_cold and ff_hot since the model takes each cell's timing from the cell-timing record (CI run of commit ed0695d), and has left the pending list. Four earlier attempts are recorded in the design failures. The planted fault ``driver_unequal_depth`` now fails direction_difference of the switching bench, a shorter run than the model's (P5).
   * - R10
     - low
     - Point sampling at 16 points a sample misses short glitches.
     - A boxcar over each sixteenth of a sample of the piecewise-linear waveform.
     - ``tests/test_spectrum.py``: one waveform with a glitch at four grid phases agrees within 0.1 dB.
   * - S1
     - medium
     - A self-biased loop started by a 1 us ramp may stay off on a 10 ms ramp.
     - A start-up path that works at DC, and a run from a zero-current state.
     - The startup bench releases the loop from its zero-current state at full supply (project row ``startup_zero_state``). The planted fault ``no_startup_sink`` removes the start-up sink; in the fault pass of the CI run the loop then stayed off at two of the three corners (2e-7 mA at ss_cold against 1.6 to 2.4 mA). A 10 ms ramp started the loop with or without the branch in one-off runs at the three corners, so the forced state is the case the row holds.
   * - S2
     - medium
     - A linearity sweep on a capacitance-only extraction cannot see IR drop on vssa.
     - The layout script computes the static drop on the drawn vssa mesh, and the mesh keeps the unit sources within 0.3 mV of each other at full scale. Extraction stays capacitance-only.
     - ``make layout`` prints vssa_source_spread_mv = 0.0695 (2 mA, the kit's worst sheet and via resistance), and ``tests/test_layout.py`` holds it below 0.3 mV and tests the solver on a rail with a known answer.

Review of the first cut
-----------------------

A second review read the first cut's netlists and benches at commit 7279b38 and simulated
the shortest case of each finding. Every figure in the failing cases is from those runs
(schematic, nominal devices, trim 16).

.. list-table::
   :header-rows: 1

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - T1
     - high
     - lawn_driver fed gp from qb and gn from q, one inverter later. Steering to outn, both gates fell below the common source node (crossing at 0.26 V against 0.43 V at ff_hot), the node dipped 176 mV against 90 mV the other way, and the differential delay differed by 34 to 44 ps between the directions.
     - Each output stage has a latch of its own, one on d and one on its inverse, each behind its own inverter, so both gates move at one depth. A skewed inverter keeps the crossing near V_H, above the source plus a threshold, in both directions.
     - The switching bench prints each direction's differential delay and their difference, held by the project row ``direction_difference`` (at most 10 ps): 2.68, 1.31 and 2.82 ps at tt, ss_cold and ff_hot in the CI run. The common source dips 52.5 and 52.0 mV at tt, alike both ways. The outp current alone still turns on 27 to 88 ps later than it turns off, which both outputs see alike, so the differential output does not.
   * - T2
     - high
     - The glitch bench played 127 to 128 only. 128 to 127 read 3.52 pV·s at tt and 4.95 at ss_cold.
     - T1, and the bench plays both directions. energy_pvs is the worse one.
     - The locked glitch row on both directions: 1.13 and 1.16 pV·s at tt, 1.09 and 1.11 at ss_cold, 1.22 and 1.26 at ff_hot (CI run).
   * - T3
     - medium
     - After a full-scale step the next four samples sat -0.55, -0.29, -0.12 and 0.00 LSB from the final level at tt. vbc moved 6.6 mV and vbh 27 mV with the same shape.
     - The drivers' local supplies refill from vbh, whose follower now runs at 180 uA, and 10 pF of gate capacitance on vbc takes the kicks of the common sources (see the design failures).
     - The glitch bench first holds full-scale steps both ways. Project row ``step_settling`` (at most 0.5 LSB): 0.180, 0.187 and 0.190 LSB at tt, ss_cold and ff_hot (CI run), the rise being the worse direction.
   * - T4
     - medium
     - Every DC operating point with the bias generator in the circuit needs gmin stepping, so the linearity sweep pins the bias lines with ideal sources.
     - A DC point in the hsa mode that every bench runs starts from scratch, and from scratch the bias generator's high-gain loops need hundreds of Newton iterations (eight attempts at the DC point are recorded in the design failures). The linearity bench therefore steps the 256 codes in a transient from one operating point, with the bias generator driving the core and no pins between them, and holds each code until it has settled.
     - The linearity bench unpinned: its post fails a code that moves by more than 0.05 LSB within its reading window (settle_lsb). Its levels lie within 0.0034 LSB of the pinned sweep's for the two samples compared (design failures). The CI run reads INL 0.188 and DNL 0.166 LSB, the worst of 30 samples, and ``bias_convergence`` has left the pending list.
   * - T5
     - medium
     - The unit source sat -1.4 mV above V_DSAT at ff_hot and trim 31, and 43 mV at ff, 105 C, 1.62 V with high resistance.
     - 18 fingers in place of 17 on the cascode chain's mirror raise the unit drains by 24 mV.
     - The trim bench's probe stack prints headroom_mv at trim 16 and at the chosen code. Project rows ``headroom`` and ``headroom_low_supply`` (at least 50 mV): 87.6, 102 and 56.4 mV at tt, ss_cold and ff_hot, and 55.1 mV at ff_hot with 1.62 V (CI run). 71.4 and 73.0 mV at the two crossings (see Crossings).

Review of the landed design
---------------------------

A third review read the landed netlists, layout script and model at commit beb0300 and
simulated the shortest case of each finding in one-off decks, with the core extracted from a
signoff run.

.. list-table::
   :header-rows: 1

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - U1
     - medium
     - At bin 15 of 32 (46.875 MHz) the whole DAC's output less its fitted ideal quantized NRZ held a third harmonic at -61.9 dBc at tt, where the model gave -78.4 dBc. One-off decks with one part made ideal did not add up to a cause.
     - One-off runs of a decoder-free deck named three mechanisms (design failures): the latches' clock load moved with the number of latches flipping, vbh walked with the drivers' activity, and the binary cells' own small currents charged their cascodes' gate. Each driver has a local clock buffer, the vbh follower runs at 900 uA, and the binary switch cascodes are l 0.15. The model bench runs a cell-timing record (each cell alone, after holds of 1, 2 and 8 samples, and in groups), and the model takes each cell's delay and a crowd slope from it.
     - The tone bench plays bin 15 of 32 beside bin 3 of 64. Project row ``residual_bin15`` (at least 70 dBc) reads 71.50, 68.10 and 72.54 dBc at tt, ss_cold and ff_hot, and ``model_residual_bin15`` (at most 3 dB) 2.91, 5.55 and 1.77 dB, in the CI run of commit ed0695d. Both stay pending at ss_cold. The cell-timing record reads a unary spread of 0.70, 0.50 and 0.81 ps (row ``unary_spread``, at most 2 ps) and binary offsets up to 210.7, 209.7 and 190.1 ps (row ``binary_offset``, at most 10 ps, pending).
   * - U2
     - low
     - The replica's vbs loop stopped regulating at the trim codes that the search uses at the edges: at ss_cold and trim 24, 28 and 31, vbs sat 24 to 38 mV under vdda with its follower's pull-up XPO2 in triode at 8 to 12 uA, and i - f read 2.3, 10.1 and 25.1 mV. At ff, high resistance, 105 C, 1.62 V and trim 30 it read 17.7 mV. The vbh loop's t - a read -3.4 to -5.9 mV there.
     - The switch margin chain is sunk by the untrimmed cascode bias current, so its target stays under vdda at trim 31. XPO2 has a low-density reference of its own, and the follower is sized so that the amplifier's output stays in its range at every corner (see the design failures). t - a at the fast, hot crossing is the vbh amplifier's own offset, which the fix does not move.
     - The trim bench prints i - f and t - a at its chosen code and at trim 31. Project row ``vbs_regulation`` (at most 5 mV): 1.99, 0.64 and 2.37 mV at tt, ss_cold and ff_hot, and 2.09 and 3.85 mV at the two crossings (``signoff sim`` and ``python3 -m lawn.crossings`` at commit c634f33). Project row ``vbh_regulation`` (at most 5 mV) reads 5.67, 6.81 and 3.63 mV (8.14 and 7.03 mV at the crossings) and stays pending. ``vbs_stability`` keeps 75.3, 86.2 and 73.7 degrees.

Review of the plan beyond the specification
-------------------------------------------

The same review read the plan for the near-Nyquist work, the power-down mode and the drawn
drivers. P1 and P2 were withdrawn with the part of the plan they answered, and P4 comes with
the drawn drivers.

.. list-table::
   :header-rows: 1

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - P3
     - medium
     - A timing term fitted on one step size (every step flipping all 19 cells) would be extrapolated to the tones' steps of 1 to 15 unary cells, with the cell count confounded with the gate charge.
     - The model's crowd slope is fitted on groups of 8 and 15 unary cells and on the four binary cells, both ways, and each cell's offset on that cell alone. The model is judged on the tones, never on that record.
     - Rows ``model_residual`` (bin 3 of 64) and ``model_residual_bin15`` (bin 15 of 32), whose figures are in U1 and R9.
   * - P5
     - medium
     - The bin-15 tone, a whole-DAC record in the model bench and two faults that rerun the model's row would take CI past 30 minutes.
     - Bin 15 runs in a thread of the tone bench beside bin 3, the model bench's cell-timing record is decoder-free at a 50 ps step limit, and ``driver_unequal_depth`` aims at direction_difference. The switching bench runs at a 10 ps step limit, which halved it.
     - The CI run is timed in the sign-off run page, and ``ci_time`` stands in the pending list while a run takes over 30 minutes.
