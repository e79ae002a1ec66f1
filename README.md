# LAWN

LAWN is an 8-bit, 100 MS/s current-steering DAC for the waveform output of a
microcontroller, on SKY130 at 1.8 V. It sinks a 2 mA full scale from two outputs, each
loaded by 100 ohm of res_high_po to VDD and 1 pF. Every switch pair has a cascode pair
stacked above it, so that the switch drains barely move over the output swing and the
switching delay does not depend on the output voltage.

```
 code[7:0] -> lawn_decoder (sky130_fd_sc_hd) -19-> 19 x lawn_driver -38-> lawn_core -> outp, outn
 clk ------> lawn_clock (latch clock, delayed decoder clock) -----^            ^
 vref, trim[4:0] -> lawn_bias (lawn_opamp, lawn_replica) -> vbn vbc vbs vbh ---+
```

The blocks are hand-written SPICE subcircuits in `cir/`, one a file. The decoder is
SystemVerilog in `rtl/`, synthesised by Yosys to the kit's standard cells and written as
SPICE by `lawn/netlist.py`. The core (unit array, source cascodes and the 19 switch quads)
is drawn by `layout/lawn_core.py` with gdstk. Benches are in `bench/`, measurements in
`lawn/`.

## Results

The figures were printed by one CI run, `.ci/run` on a clean clone of commit f31542a, and
can be read again in `build/signoff/lawn/spec/values.csv`, `build/signoff/lawn_core/` and
each bench's log under `build/signoff/lawn/spec/`. Every bench that uses the core simulates
its extraction (Magic, capacitance only) with every other block as its schematic, so the
netlist column says "extracted core". Devices are nominal unless a row says otherwise.

| figure | tt | ss_cold | ff_hot | limit | bench | netlist |
|---|---|---|---|---|---|---|
| level error, tone at bin 3 of 64 | 0.035 LSB | 0.041 LSB | 0.033 LSB | 1 LSB | tone | extracted core |
| SFDR at 4.6875 MHz (quantization floor 55.36 dBc) | 55.67 dBc | 55.68 dBc | 55.58 dBc | 50 dBc | tone | extracted core |
| power during the tone, load current included | 4.31 mW | 3.44 mW | 5.65 mW | 10 mW at tt | tone | extracted core |
| worst INL, 30 mismatch samples | 0.183 LSB | | | 0.8 LSB | linearity | extracted core |
| worst DNL, 30 mismatch samples | 0.162 LSB | | | 0.5 LSB | linearity | extracted core |
| full scale at trim 16 | 1.954 mA | 1.779 mA | 2.302 mA | 1.6 to 2.4 mA | trim | extracted core |
| full scale after the trim search (code) | 2.015 mA (18) | 1.997 mA (24) | 1.991 mA (4) | 1.95 to 2.05 mA | trim | extracted core |
| headroom of unit source and source cascode | 87.6 mV | 102 mV | 56.4 mV | 50 mV | trim | probe stack in the deck |
| the same at 1.62 V | | | 55.1 mV | 50 mV | trim | probe stack in the deck |
| delay spread of one cell over the swing | 1.31 ps | 1.09 ps | 1.26 ps | 10 ps | switching | extracted core |
| the same for a plain pair, no cascodes | 16.8 ps | 26.3 ps | 13.6 ps | | switching | bench fixture, schematic |
| differential delay, steering one way less the other | 2.68 ps | 1.31 ps | 2.82 ps | 10 ps | switching | extracted core |
| common source dip, each direction | 52.5, 52.0 mV | 37.7, 37.2 mV | 63.4, 63.2 mV | | switching | extracted core |
| glitch area, 127 to 128 and 128 to 127 | 1.13, 1.15 pV·s | 1.09, 1.11 pV·s | 1.23, 1.25 pV·s | 3 pV·s | glitch | extracted core |
| first sample after a full-scale step | 0.180 LSB | 0.187 LSB | 0.190 LSB | 0.5 LSB | settling | extracted core |
| phase margin, reference loop | 101.0 deg | 107.6 deg | 96.2 deg | 60 deg | stability | extracted core |
| phase margin, replica vbs and vbh loops | 74.8, 85.6 deg | 87.0, 87.7 deg | 71.6, 87.7 deg | 60 deg | replica_loop | extracted core |
| start-up after a 1 us supply ramp | 1.29 us | 1.55 us | 1.11 us | 5 us | startup | extracted core |
| start-up from the zero-current state at full supply | 1.89 us | 1.92 us | 2.03 us | 5 us | startup | extracted core |

The rows of the differential delay, the settling, the headroom and the replica loops are
the project's own; the others are the specification's. The delay spread is judged twice,
in `signoff/lawn.toml` and on lawn_core alone in `signoff/lawn_core.toml` (same figures),
which also passes the core's DRC (KLayout and Magic), LVS (netgen) and extraction.

Three faults are planted by signoff's fault pass in that run, and each is caught:
`tests/faults/swapped_binary_weights.patch` (cells 2 and 3 exchange units in the schematic
and the layout) fails the dnl row at 7.9 to 8.0 LSB, `tests/faults/no_startup_sink.patch`
leaves the bias at zero current after the zero-current state and fails
startup_zero_state_final, and `tests/faults/open_unit_gate_strap.patch` leaves one unit
row's gate strap open and fails LVS of lawn_core.

The linearity sweep still holds the four bias lines with voltage sources at the free
solution, because the bias generator's operating point needs gmin stepping at every point
of a sweep (pending `bias_convergence`, and the design failures). The decoder's own bench and
its flow are not built yet. Every row and part still open is listed, with its
reason, in `signoff/pending`, which CI prints.

A second clean-clone run, of commit 2365f6b (whose circuits and benches are those of
f31542a), printed the same figures and took 26.3 minutes. The first whole CI run (`.ci/run`,
on 8 cores) took 27.1 minutes of wall time: 912 s for the
rows of `signoff/lawn.toml`, 284 s for its fault pass, about 7 minutes for
`signoff/lawn_core.toml`, the rest for the build and the tests. The longest single bench is
the tone at ss_cold: 480 s of wall time in that run with seven other runs beside it, and
300 s of CPU run alone on one thread on the extracted core
(`signoff sim signoff/lawn.toml tone --corner ss_cold`, commit 8b388e4).

## Layout

![lawn_core](doc/lawn_core.png)

The core measures 212.5 by 166.6 um (35,394 um², signoff's lawn_core.area_um2 in the CI run of f31542a). The units
sit in a 16 by 16 common-centroid grid inside a ring of dummies, with the binary cells at
the centre and each unary cell in four mirror-symmetric groups. The quads stand in a row
above, each cell's source cascode below its own quad, so the long route from the array runs
on the cascode's source node. `make layout` writes `build/layout/lawn_core.gds` and prints
the largest difference between unit source potentials on the drawn vssa mesh at 2 mA
(0.0695 mV). `make layout_png` draws the picture.

## Crossings

`make crossings` runs each block's shortest bench at the two crossings of transistors
against passives (ss with low resistance at -40 C, ff with high resistance at 105 C, both at
1.62 V), outside CI. The figures, and the command and commit that made them, are in
`doc/crossings.rst`. Every row of those benches is met at both.

## Model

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
of t_direction for a cell turning on and minus half for one turning off, plus t_binary for a
binary cell. The binary cells have a tanh and glitch of their own (tau_binary,
e_glitch_binary, t_glitch_binary). Each output follows its current through its load RC,
solved exactly over 20 ps steps while anything moves. Without `+params=FILE` the model is the
ideal DAC (I_LSB = 2 mA / 255, no glitch, no delay); a file (lines of `name value`) must set
every parameter exactly once, or the simulation stops with an error.

The model bench (`signoff sim signoff/lawn.toml model --corner tt`, `lawn/model.py`) makes
the parameters at its corner from two short ngspice runs, and fits them in Python with no
figure typed in:

| run | circuit | parameters |
|---|---|---|
| model_cells | bias generator (trim 16) and core at 20 codes that turn the cells on one at a time, outputs held 0.1 V under vdda, bias lines pinned at their free solution as in the linearity bench; the load fixture at DC and at 100 MHz | i_cell_0 to i_cell_18 (half the step of I(outp) - I(outn)), r_load, c_load |
| model_switch | one 80 ns transient: unary cell 7 (quad 11) and binary cell 3 behind their own drivers in the core, the other cells at code 119, outputs held at drops of 0, 0.1 and 0.2 V under vdda (outn at 0.2 V less) | a least-squares fit of every edge of the differential current to the model's shape gives tau, t_glitch, e_glitch (means of the unary edges), the binary cell's three, t_direction (unary on less off), t_binary (binary less unary at 0.1 V), and t_delay at each drop |

It writes the parameters to `model_parameters.txt` in the run folder, prints each as a
figure, plays the 45.0 MHz tone (bin 1843 of 4096, 8 warm-up samples) through
`rtl/lawn_decoder.sv` into the model (`model/lawn_model_tb.sv`), and prints `sfdr_dbc` with
`sfdr_floor_dbc`, the SFDR of the ideal quantized NRZ of the same codes, beside it. Both come
from `lawn/spectrum.py` (boxcar over sixteenths of a sample, then the FFT).
`direction_difference_ps` is the magnitude of t_direction.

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
design review). On a patched copy, `signoff sim signoff/lawn.toml model --corner C -j 1`
printed a direction difference of 353, 625 and 246 ps and a model SFDR of 33.67, 28.68 and
36.58 dBc at tt, ss_cold and ff_hot (commit e784db7 at tt, 84727b0 at the others, whose model
code is the same), so sfdr_45mhz fails; its [[fault]] entry names that row.

## Use

The tools come with the machine: ngspice, Yosys, the SKY130 kit under `$PDK_ROOT`, and
`signoff`, the sign-off command that the project needs. Only a run whose last line is
SIGNOFF PASS is signed off.

Set-up, then the main job (the whole DAC playing its tone at tt, printing SFDR and level
error):

```
python3 -m venv .venv && .venv/bin/pip install -r requirements.txt && export PATH=$PWD/.venv/bin:$PATH
make && signoff sim signoff/lawn.toml tone --corner tt
```

The tests (pytest, then a whole `signoff run` of every configuration in `signoff/`):

```
make check
```
