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

The figures below come from `signoff sim signoff/lawn.toml model --corner C -j 1` and
`signoff sim signoff/lawn.toml tone --corner C -j 1` at commit e784db7 (the tt tone run at
fef8308, whose code is the same), on the extracted core with the other blocks as schematics.
The parameters come from the block simulations and every SFDR of the model from the model.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| model SFDR at 45.0 MHz, bin 1843 of 4096 (floor 65.52 dBc) | 65.46 dBc | 65.43 dBc | 65.47 dBc | 42 dBc (55 stretch) |
| unary cell current, cells 4 to 18 | 122.28 uA | 111.24 uA | 144.05 uA | |
| binary cells 0 to 3 against 1, 2, 4 and 8 sixteenths of a unary cell | 0.975, 0.992, 1.000, 1.000 | 0.966, 0.990, 1.000, 0.999 | 0.980, 0.993, 1.000, 1.000 | |
| tau, t_glitch, e_glitch of the unary cell | 254 ps, 655 ps, 2.07 pV·s | 433 ps, 1041 ps, 2.77 pV·s | 168 ps, 509 ps, 0.96 pV·s | |
| the same of the binary cell | 246 ps, 689 ps, 1.62 pV·s | 438 ps, 1006 ps, 2.23 pV·s | 152 ps, 461 ps, 0.57 pV·s | |
| t_delay at drops of 0, 0.1 and 0.2 V | 629.2, 628.6, 629.1 ps | 934.4, 934.2, 934.6 ps | 489.0, 488.4, 488.8 ps | |
| t_direction, turning on less turning off | 0.71 ps | -0.13 ps | 0.82 ps | |
| t_binary, binary cell less unary cell | -0.14 ps | 3.87 ps | -0.97 ps | |
| load fixture r_load, c_load | 99.9 ohm, 1.000 pF | 111.5 ohm, 1.124 pF | 88.3 ohm, 0.882 pF | |
| model SFDR at 4.6875 MHz, tone bench (transistors beside it) | 55.51 dBc (55.67) | 55.56 dBc (55.68) | 55.48 dBc (55.58) | |
| model_error_db | 0.17 dB | 0.11 dB | 0.10 dB | 3 dB |
| residual of transistors, of the model | 75.99, 81.05 dBc | 76.40, 78.29 dBc | 75.65, 83.13 dBc | |
| residual_error_db | 5.07 dB | 1.89 dB | 7.49 dB | 3 dB (project's row) |

t_delay counts from the driver's latch clock in the block simulation. The clock buffer's delay
in front of it is the same for every cell, so it moves no spectral figure. The fitted tanh is
wider than the cell's main edge because one cell's transition has two stages (see the design
failures), and the fit keeps each edge's area.

The model's SFDR at 45.0 MHz sits within 0.1 dB of its quantization floor at every corner:
the cells' directions differ by under 1 ps, their delay moves by under 0.7 ps over the swing,
and the binary cells switch within 4 ps of the unary cells. The transistors' residual at bin 3
of 64 holds spurs in high bins (17, 21 and 29 at tt) that the one-cell model lacks, so
model_residual is met at ss_cold only and stays pending, with three attempts recorded in the
design failures.

CPU time of each part, from the same model runs (two of them at once on the machine):

| part | tt | ss_cold | ff_hot |
|---|---|---|---|
| model_cells (DC) | 23.8 s | 17.1 s | 12.1 s |
| model_switch (80 ns transient) | 157.2 s | 104.2 s | 93.8 s |
| Icarus, 4104 samples | 17.2 s | 25.0 s | 14.2 s |

An earlier run at tt of the same decks (commit e850c04, beside one other run of this bench) took
79.7 s for model_switch, 18.9 s for model_cells and 11.8 s for Icarus, so these CPU times vary
by up to a factor of two with what else the machine runs. The tone bench runs the same block simulations
in a thread beside its transient, so its wall time is still that of the transient (8.5 to
8.8 minutes in these runs).

The planted fault `tests/faults/driver_unequal_depth.patch` feeds a driver's gn output stage
from the gp latch's feedback inverter, one inverter after gp, as in the first cut (T1 of the
design review). On a patched copy of commit beb0300, `signoff sim signoff/lawn.toml switching
--corner C` printed direction_difference_ps = 438.6, 746.9 and 310.7 at tt, ss_cold and ff_hot
(extracted core), far over the 10 ps of direction_difference, so the [[fault]] entry names that
short row rather than sfdr_45mhz, which the model bench took to 33.67, 28.68 and 36.58 dBc on the
same fault (commit e784db7 at tt, 84727b0 at the others).
