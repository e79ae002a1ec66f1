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

The [datasheet](doc/datasheet.md) holds the full table: every row of the specification and of
the project at each corner, whether it comes from the schematic, the extracted core or the
model, the run that made it, the rows that have no figure yet with the reason, and the main
curves. `make datasheet SIGNOFF_BUILD=build/signoff LABEL="..."` writes it, with its PNGs, from
the build folder of a whole signoff run. Two of its curves come from sweeps outside CI on that
run's files, `make trim_sweep` (full scale at all 32 trim codes at tt) and `make model_sweep`
(model SFDR at eight tone frequencies), which take the same two variables. The headline
figures below come from the CI run (`.ci/run` on a clean clone) of commit 26167cd, each the
worst over tt, ss_cold and ff_hot unless it names a corner:

| figure | CI run of 26167cd | limit | from |
|---|---|---|---|
| SFDR at 4.6875 MHz (quantization floor 55.36 dBc) | 55.57 dBc | 50 dBc | extracted core |
| worst INL and DNL of 30 mismatch samples, tt | 0.188, 0.166 LSB | 0.8, 0.5 LSB | extracted core |
| full scale after the trim search | 1.991 to 2.015 mA | 1.95 to 2.05 mA | extracted core |
| delay spread of one cell over the swing | 1.31 ps | 10 ps | extracted core |
| glitch area, 127 to 128 and back | 1.26 pV·s | 3 pV·s | extracted core |
| power during the tone, tt | 4.31 mW | 10 mW | extracted core |
| SFDR at 45.0 MHz (floor 65.52 dBc) | 65.43 dBc | 42 dBc | model |
| model against transistors at 4.6875 MHz | 0.12 dB | 3 dB | model |
| decoder setup and hold slack, slow and fast | 3.109, 0.623 ns | 0 ns | OpenROAD flow |

The delay spread is judged twice, in `signoff/lawn.toml` and on lawn_core alone in
`signoff/lawn_core.toml` (same figures), which also passes the core's DRC (KLayout and Magic),
LVS (netgen) and extraction.

Five faults are planted by signoff's fault passes in that run, and each is caught:
`tests/faults/swapped_binary_weights.patch` (cells 2 and 3 exchange units in the schematic
and the layout) and `tests/faults/driver_unequal_depth.patch` (a driver's two output stages
fed from signals of unequal depth again) fail sfdr_45mhz, `tests/faults/no_startup_sink.patch`
leaves the bias at zero current after the zero-current state and fails
startup_zero_state_final, `tests/faults/decoder_off_by_one.patch` fails decoder_bench, and
`tests/faults/open_unit_gate_strap.patch` leaves one unit row's gate strap open and fails LVS
of lawn_core.

One project row is missed: model_residual, which compares the residual spurs of the model and
the transistors at bin 3 of 64, reads 5.65 and 7.85 dB at tt and ff_hot against 3 dB after
four recorded attempts (the design failures). It stands in `signoff/pending` with the other
open items, which CI prints, as does one row whose reason starts with 'tool:'.

The linearity bench steps the 256 codes in a slow transient with the bias generator driving
the core, because each point of a `.dc` sweep would start from scratch and fall back to gmin
stepping (T4 in the design review, and the design failures).

That CI run took 37.1 minutes on 8 cores, with `signoff/lawn_core.toml` on one core beside
lawn. With lawn_core on two cores, a clean-clone run of commit c8abd90 (same circuits and
benches) took 25.9 minutes: lawn's rows 1318 s and its fault pass 190 s, lawn_core's rows
1439 s beside them.

## Decoder bench and flow

The decoder has two benches of its own in `signoff/lawn.toml`, both command benches with no
corners, whose rows sit at tt. `make logic` and `make flow` run the same scripts outside
signoff, into `build/logic` and `build/flow`.

### Logic bench

`lawn/logic.py` compiles `tb/lawn_decoder_tb.sv`, the decoder RTL and the real-number model
(`model/lawn_model.sv`, ideal without a parameter file) with Icarus (`iverilog -g2012`), runs
it, and reads the bench's own counts. The bench drives the pin clock at 100 MHz and launches
code on its falling edge. The decoder's clock is the pin clock delayed by 0.52 ns, which is
clkd's rising edge at tt in the flow bench's clock deck, and the model runs on the pin clock,
so code m reaches the register on the next rising edge and plays from the falling edge after
that. The register is checked 0.5 ns before that falling edge, and the output 0.5 ns before
the next one.

The stream has four parts, from one fixed seed:

| part | samples | contents |
|---|---|---|
| power-up | 4 | code unknown while reset holds, released mid-period |
| steps | 2,511 | every code to and from the codes 1, 15, 16 and 17 above it, then to its complement, so each code is reached from both sides |
| random | 2,000 | uniform codes |
| reset | 1,500 | uniform codes with 24 reset pulses at random times, short (0.2 to 4 ns) and long (12 to 150 ns) |

The reference is written plainly in the bench: therm is (1 << code/16) - 1, bin is the low
nibble, iout_p is code x I_LSB, iout_n is (255 - code) x I_LSB, and their sum is 255 x
I_LSB, each within 0.05 LSB. Wherever a reset pulse covers a whole period, code is driven
unknown, so a register that ignores reset takes x. A window whose latches are open wholly
inside a reset must play code 0, and a window with a reset edge between its launch and the
closing of its latches is skipped. From the first reset on, every x or z bit on therm and bin
is counted on a 0.5 ns grid.

| figure | value | row |
|---|---|---|
| failures | 0 | decoder_bench, at most 0 |
| unknown_bits | 0 | decoder_reset, at most 0 |
| windows checked against their code | 5,876 | |
| windows checked for code 0 during reset | 92 | |

These come from `signoff sim signoff/lawn.toml logic` on commit f3c1745 (the same counts on
commit 1cb1ece with the first model, in 21 s). The planted fault
`tests/faults/decoder_off_by_one.patch` (>= in place of > in the thermometer compare) gave
failures = 16628 on commit 1cb1ece. One-off copies of the decoder with bin[3] left undriven
gave 11827 failures and 120367 unknown bits, and with the reset removed 3030 failures and
33421 unknown bits.

### Flow

`lawn/flow.py` first simulates lawn_clock in ngspice with the loads that lawn_dac gives it
(the decoder's gates on clkd, the 19 drivers and the 20 fF wire estimate on clkl), driven
through 50 ohm with 100 ps edges, at the flow's two corners. It writes one SDC per corner from
`flow/lawn_decoder.sdc` with that corner's delays, runs the stock OpenROAD flow on sky130hd
(`flow/config.mk`, 10 ns, CORNERS = slow fast, two threads, WORK_HOME in the bench's folder)
with the slow corner's SDC, and then times the routed decoder (6_final.odb and .spef) in
OpenSTA once for each corner, with that corner's Liberty and SDC alone. signoff gives a
bench with no corners only the tt model header, so the script writes its own headers for the
kit's library (ss or ff section, supply and temperature) and takes the cells from
`$SIGNOFF_NETLIST`.

The code is launched at the pin, while the register runs on clkd and the drivers' latches on
clkl. A source latency on the port clock alone would move launch and capture together, so
the constraints use three clocks of 10 ns whose latencies differ:

| clock | stands for | source latency |
|---|---|---|
| clk_pin (virtual) | the pin; code and rst_n change 0 to 0.1 ns after its falling edge | none |
| clk (port clk) | the register's clkd | pin to clkd, rising and falling |
| clk_latch (virtual) | the drivers' latches | falling: pin to clkl falling (latches open); rising: pin to the drivers' own clock inverter falling (latches closed) |

therm and bin have a max output delay of 0 on the falling edge of clk_latch, so setup means
settled before the latches open on the edge that switches the cells, and a min output delay
of 0 on its rising edge, so hold means unchanged until the latches have closed. Every delay
is derated by 5% (early 0.95, late 1.05, cells and nets). The flow leaves out its port
buffers, whose delay cells added 0.45 ns to every output at the slow corner.

| corner | Liberty | clkd rise | latch open | latch closed | setup slack | hold slack |
|---|---|---|---|---|---|---|
| slow (ss, 1.60 V, 100 C) | ss_100C_1v60 | 0.752 ns | 0.199 ns | 0.289 ns | 3.109 ns | 1.578 ns |
| fast (ff, 1.95 V, -40 C) | ff_n40C_1v95 | 0.385 ns | 0.125 ns | 0.149 ns | 4.291 ns | 0.623 ns |
| ss_cold (ss, 1.62 V, -40 C) | ss_n40C_1v60 | 0.795 ns | 0.199 ns | 0.289 ns | 3.040 ns | 1.676 ns |
| ff_hot (ff, 1.98 V, 105 C) | ff_100C_1v95 | 0.398 ns | 0.130 ns | 0.159 ns | 4.255 ns | 0.648 ns |

The rows take the worse of slow and fast: 0 route violations (decoder_route), setup slack
3.109 ns (decoder_setup) and hold slack 0.623 ns (decoder_hold). The last two lines time the
plan's margins at ss_cold and ff_hot on the nearest Liberty and gate nothing: setup at
ss_cold keeps its 3 ns (3.040 ns) and hold at ff_hot its 100 ps (0.648 ns), since lawn_clock's
first two delay stages were shortened (see the design failures). The figures come from
`signoff sim signoff/lawn.toml flow` on commit f3c1745, in 4.9 minutes of wall time beside a
whole CI run (the OpenROAD flow alone 121 s of wall time and 66 s of CPU). The slacks are
timed on the routed decoder with the flow's own SPEF, and the clock delays come from the
schematics of lawn_clock and lawn_driver and the decoder's gates.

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
| model_cells | bias generator (trim 16) and core stepped in a transient through 21 codes that turn the cells on one at a time and code 255, 200 ns each as the linearity bench steps its codes, outputs held 0.1 V under vdda; the load fixture at DC and at 100 MHz | i_cell_0 to i_cell_18 (half the step of I(outp) - I(outn)), r_load, c_load |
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
design review). On a patched copy of commit beb0300, `signoff sim signoff/lawn.toml switching
--corner C` printed direction_difference_ps = 438.6, 746.9 and 310.7 at tt, ss_cold and ff_hot
(extracted core), far over the 10 ps of direction_difference, so the [[fault]] entry names that
short row rather than sfdr_45mhz, which the model bench took to 33.67, 28.68 and 36.58 dBc on the
same fault (commit e784db7 at tt, 84727b0 at the others).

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
