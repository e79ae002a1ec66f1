Design review
=============

The plan was reviewed before design work by working concrete cases through it. The
table keeps each finding, and the test or run that covers it now. A case marked open has
no covering run yet and stands in ``signoff/pending``. Every simulated figure in the table is
from the schematic; the core is not drawn yet, and the model is not built.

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
     - Open: the core is not drawn yet (pending ``core_layout``).
   * - R2
     - medium
     - Code launched on the rising edge can reach the bin inputs before the therm inputs, so 127 to 128 plays 112 for a sample.
     - Code changes on the falling edge of clk in every bench; the flow will give clk its source latency.
     - ``lawn/stimulus.py`` launches code on the falling edge for the tone bench, and ``bench/glitch.sp`` does the same. The flow is not built yet.
   * - R3
     - medium
     - A glitch area against an ideal step counts a static step error as glitch.
     - The step runs between the settled 127 and 128 levels of the same run, at the latency of that run's 0 to 255 step.
     - ``tests/test_glitch.py``: an RC step with a 0.1 LSB static error reads only the RC area; a 1 pV·s damped sine reads 1 pV·s within 5%.
   * - R4
     - high
     - CI time was undercounted.
     - Faults aim at short rows; the first tone run at ss_cold is timed.
     - A whole ``.ci/run`` of commit 768f657 on 8 cores took 14.1 minutes (555 s for the spec rows, 256 s for the fault pass), and the tone bench at ss_cold alone (``signoff sim``, commit bc859ff) took 311 s of CPU; both are in the README. Both planted faults aim at short rows (dnl and the start-up window).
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
     - The trim bench at every corner, and ``make crossings``: 2.368 mA untrimmed (trim 6 reaches 1.998 mA) with ss transistors, low resistance and -40 C, and 1.723 mA (trim 31 reaches 2.008 mA) with ff transistors, high resistance and 105 C, both at 1.62 V. The second crossing needs the top trim code, so it has no trim left over.
   * - R8
     - medium
     - The kit's pfet_01v8 drops too much for a PMOS input pair at 0.6 V.
     - pfet_01v8_lvt wherever headroom matters.
     - The stability bench prints tail_margin_mv and loop_gain_db at every corner (210 mV and 79.6 dB at ss_cold in the CI run of commit 768f657). ``make vref_sweep`` runs it at ss_cold with vref at 0.55, 0.60 and 0.65 V: the tail keeps 269, 210 and 152 mV, the DC loop gain stays 78.8 to 79.6 dB and the margin 104.8 to 110.2 degrees.
   * - R9
     - medium
     - Quantization hides wrong dynamic parameters in the model agreement at bin 3 of 64.
     - The tone bench also prints residual_error_db.
     - Open: the model is not built yet.
   * - R10
     - low
     - Point sampling at 16 points a sample misses short glitches.
     - A boxcar over each sixteenth of a sample of the piecewise-linear waveform.
     - ``tests/test_spectrum.py``: one waveform with a glitch at four grid phases agrees within 0.1 dB.
   * - S1
     - medium
     - A self-biased loop started by a 1 us ramp may stay off on a 10 ms ramp.
     - A start-up path that works at DC, and a run from a zero-current state.
     - The startup bench releases the loop from its zero-current state at full supply (project row ``startup_zero_state``). The planted fault ``no_startup_sink`` removes the start-up sink; the loop then stays off at tt in the fault pass of that CI run. A 10 ms ramp started the loop with or without the branch in one-off runs at the three corners, so the forced state is the case the row holds.
   * - S2
     - medium
     - A DC linearity sweep on a capacitance-only extraction cannot see IR drop on vssa.
     - Extract wire resistance of vssa and the unit sources for the linearity bench.
     - Open: pending ``core_layout_rc``; the core is not drawn yet.
