# Model

`model/lawn_model.sv` is a real-number model of the analog part for Icarus
(`iverilog -g2012`). It takes the clk pin and the decoder's therm and bin lines, and gives
the currents sunk from outp and outn and the voltages on the 100 ohm and 1 pF loads. Each of
the 19 cells (cells 0 to 3 binary of 1, 2, 4 and 8 units, cells 4 to 18 unary of 16 units,
numbered as lawn_core's gp and gn ports) moves its current I_k from one output to the other
along a shifted tanh with a glitch, after the model of Vandebussche et al. ("Systematic Design
of High-Accuracy Current-Steering D/A Converter Macrocells for Integrated VLSI Systems") as
the slides "Recent studies on the dynamic behavior of current-steering DACs" give it in
"Simple mathematical model of a current-steering DAC's output":

    i_outp - i_outn = sum over cells of  s I_k tanh((t - t_sw) / tau) + s I_k A g(t - t_sw)  (+ the settled rest)
    g(x) = sin(2 pi x / t_gl) exp(-2 pi |x| / t_gl)

where s is +1 for a cell turning on (towards outp) and -1 for one turning off. A is set so
that a unary cell's glitch, R_load times the area of |A g|, is e_glitch; it scales with the
cell's current, and its sign says whether the lobe after t_sw goes along the step. The
switching instant t_sw is the clk falling edge plus t_delay(V_out), interpolated in a table
over outp's drop under vdd at that edge (Chen and Gielen, "The analysis and improvement of a
current-steering DAC's dynamic range-II: The output-dependent delay differences"), plus half
of t_direction for a cell turning on and minus half for one turning off, plus the cell's own
offset t_cell_k, plus t_crowd for every further unary-cell equivalent that switches at the same
edge (a binary cell of n units counts n/16). The binary cells have a tanh and glitch of their own (tau_binary,
e_glitch_binary, t_glitch_binary). Each output follows its current through its load RC,
solved exactly over 20 ps steps while anything moves. Without `+params=FILE` the model is the
ideal DAC (I_LSB = 2 mA / 255, no glitch, no delay); a file (lines of `name value`) must set
every parameter exactly once, or the simulation stops with an error.

The model bench (`signoff sim signoff/lawn.toml model --corner tt`, `lawn/model.py`) makes
the parameters at its corner from three kinds of short ngspice run, and fits them in Python
with no figure typed in:

| run | circuit | parameters |
|---|---|---|
| model_cells | bias generator (trim 16) and core stepped in a transient through 21 codes that turn the cells on one at a time and code 255, 200 ns each as the linearity bench steps its codes, outputs held 0.1 V under vdda; the load fixture at DC and at 100 MHz | i_cell_0 to i_cell_18 (half the step of I(outp) - I(outn)), r_load, c_load |
| model_switch | one 80 ns transient: unary cell 7 (quad 11) and binary cell 3 behind their own drivers in the core, the other cells at code 119, outputs held at drops of 0, 0.1 and 0.2 V under vdda (outn at 0.2 V less) | a least-squares fit of every edge of the differential current to the model's shape gives tau, t_glitch, e_glitch (means of the unary edges), the binary cell's three, t_direction (unary on less off), and t_delay at each drop |
| cell_timing_a, cell_timing_b | two decoder-free transients of 30 samples side by side (`lawn/cell_timing.py`, 50 ps step limit): lawn_clock, the 19 drivers with lawn_dac's wire loads, the bias generator and the core, outputs held 0.1 V under vdda, each driver's d from a 50 ohm source. Every cell turns on and off alone, cells 11 and 3 after holds of 1, 2 and 8 samples, and groups of 8 and 15 unary cells and the four binary cells switch both ways | each edge's area delay from clk's falling edge (where an ideal step of the same size leaves the same area) and its 50% delay; t_cell_k is cell k's delay alone (mean of on and off) less cell 11's, and t_crowd a fit through zero of each group's excess delay against its unary-cell equivalents |

It writes the parameters to `model_parameters.txt` in the run folder, prints each as a
figure, plays the 45.0 MHz tone (bin 1843 of 4096, 8 warm-up samples) through
`rtl/lawn_decoder.sv` into the model (`model/lawn_model_tb.sv`), and prints `sfdr_dbc` with
`sfdr_floor_dbc`, the SFDR of the ideal quantized NRZ of the same codes, beside it. Both come
from `lawn/spectrum.py` (boxcar over sixteenths of a sample, then the FFT).
`direction_difference_ps` is the magnitude of t_direction. From the cell-timing record it
prints `unary_spread_ps` (largest less smallest of the 15 unary cells' delays, held to 2 ps by
the project row `unary_spread`), `binary_offset_ps` (the largest magnitude of a binary cell's
delay less the unary mean, held to 10 ps by `binary_offset`) with each binary cell's offset,
`history_ps` (the largest change of cell 11's or cell 3's delay with its hold) and
`crowd_ps_per_cell` (t_crowd), each also as a 50% delay where it applies.

The crowd term is fitted on groups of 8 and 15 unary cells and on the binary cells alone, in
both directions, and the cells' offsets on each cell alone. The model is judged on the tones at
bin 3 of 64 and bin 15 of 32, never on the record that it is fitted to. The model carries no history
term. The largest history, 1.07 ps at ff_hot, is binary cell 3 turning on after one sample
against after eight (one-off run of the record at a 20 ps step limit on the circuit of commit
340b0c2), in a cell of half a unary cell's weight; at tt and ss_cold it stays under 0.6 ps.

The tone bench runs the same block simulations and the model at its own codes in a thread
beside its transient, writes the model's waveform to `tone_model_wave.txt` in its run
folder, and prints `model_sfdr_dbc`, `model_error_db` (the magnitude of model SFDR less
transistor SFDR), `residual_dbc` and `model_residual_dbc` (the carrier over the largest bin of
each output less the ideal quantized NRZ of the same codes through the load RC, whose gain,
offset and delay are fitted on the bins up to fs/2), and `residual_error_db`, the magnitude of
their difference.

The figures below come from the CI run of commit ed0695d (the model and tone benches at each
corner), on the extracted core with the other blocks as schematics. The parameters come from the
block simulations and every SFDR and residual of the model from the model.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| model SFDR at 45.0 MHz, bin 1843 of 4096 (floor 65.52 dBc) | 65.46 dBc | 65.43 dBc | 65.48 dBc | 42 dBc (55 stretch) |
| unary cell current, cells 4 to 18 | 122.2 uA | 111.2 uA | 144.0 uA | |
| binary cells 0 to 3 against 1, 2, 4 and 8 sixteenths of a unary cell | 0.974, 0.992, 1.000, 1.000 | 0.963, 0.989, 1.000, 0.999 | 0.982, 0.995, 1.001, 1.001 | |
| tau, t_glitch, e_glitch of the unary cell | 244 ps, 636 ps, 1.92 pV·s | 424 ps, 1007 ps, 2.92 pV·s | 159 ps, 475 ps, 0.83 pV·s | |
| the same of the binary cell | 222 ps, 638 ps, 1.41 pV·s | 415 ps, 957 ps, 2.25 pV·s | 117 ps, 18 ps, 0.04 pV·s | |
| t_delay at drops of 0, 0.1 and 0.2 V | 664.6, 664.1, 664.5 ps | 972.7, 972.5, 972.7 ps | 519.0, 518.3, 518.8 ps | |
| t_direction, turning on less turning off | 0.63 ps | -0.04 ps | 1.00 ps | |
| spread of the unary cells' delays | 0.70 ps | 0.50 ps | 0.81 ps | 2 ps (project's row) |
| binary cells 0 to 3 less the unary mean | 210.7, 79.9, 14.1, -14.4 ps | 209.7, 72.9, 4.8, -23.3 ps | 190.1, 79.7, 20.1, -7.2 ps | 10 ps (project's row) |
| history, crowd slope (t_crowd) | 0.54 ps, -0.14 ps | 0.43 ps, -0.39 ps | 1.06 ps, 0.01 ps | |
| load fixture r_load, c_load | 99.9 ohm, 1.000 pF | 111.5 ohm, 1.124 pF | 88.3 ohm, 0.882 pF | |
| model_error_db at 4.6875 MHz, tone bench | 0.02 dB | 0.07 dB | 0.02 dB | 3 dB |
| residual_error_db at bin 3 of 64 | 1.41 dB | 0.52 dB | 0.60 dB | 3 dB (project's row) |
| residual at bin 15 of 32, transistors and model | 71.50, 74.41 dBc | 68.10, 73.66 dBc | 72.54, 70.77 dBc | 70 dBc (transistors, project's row) |
| bin15_residual_error_db | 2.91 dB | 5.55 dB | 1.77 dB | 3 dB (project's row) |

t_delay counts from the driver's latch clock in the block simulation. The clock buffer's delay
in front of it is the same for every cell, so it moves no spectral figure. The fitted tanh is
wider than the cell's main edge because one cell's transition has two stages (see the design
failures), and the fit keeps each edge's area. At ff_hot the binary cell's edge ends in a slow
tail that its tanh cannot follow, and its glitch fit shrinks to 18 ps.

The model's SFDR at 45.0 MHz sits within 0.1 dB of its quantization floor at every corner. With
each cell's own timing the model now follows the transistors at bin 3 of 64 within 1.41 dB, and
at bin 15 of 32 within 2.91 and 1.77 dB at tt and ff_hot. At ss_cold it reads 5.55 dB above them,
because the output swing and the core's wiring cost the transistors about 2.3 and 1.5 dB there,
which the model does not carry (design failures).

The model bench's own times in that CI run, beside the other benches: the cell-timing record
took 389, 375 and 342 s of CPU at tt, ss_cold and ff_hot, the block simulations 269, 259 and
208 s of wall time, and Icarus 45, 66 and 30 s for the 4104 samples. The tone bench runs the
same simulations one after another in a thread beside its two transients, so its wall time is
that of its bin-15 transient.

The planted fault `tests/faults/driver_unequal_depth.patch` feeds a driver's gn output stage
from the gp latch's feedback inverter, one inverter after gp, as in the first cut (T1 of the
design review). On a patched copy of commit beb0300, `signoff sim signoff/lawn.toml switching
--corner C` printed direction_difference_ps = 438.6, 746.9 and 310.7 at tt, ss_cold and ff_hot
(extracted core), far over the 10 ps of direction_difference, so the [[fault]] entry names that
short row rather than sfdr_45mhz, which the model bench took to 33.67, 28.68 and 36.58 dBc on the
same fault (commit e784db7 at tt, 84727b0 at the others).
