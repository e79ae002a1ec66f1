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
figures below come from the CI run (`.ci/run`) of commit adf46e8 on the extracted core, each
the worst over tt, ss_cold and ff_hot unless it names a corner or gives the range:

| figure | CI run of adf46e8 | limit |
|---|---|---|
| SFDR at 4.6875 MHz (quantization floor 55.36 dBc) | 55.58 dBc | 50 dBc |
| worst INL and DNL of 30 mismatch samples, tt | 0.183, 0.162 LSB | 0.8, 0.5 LSB |
| full scale after the trim search | 1.991 to 2.015 mA | 1.95 to 2.05 mA |
| delay spread of one cell over the swing | 1.31 ps | 10 ps |
| glitch area, 127 to 128 and back | 1.25 pV·s | 3 pV·s |
| power during the tone, tt | 4.31 mW | 10 mW |

The delay spread is judged twice, in `signoff/lawn.toml` and on lawn_core alone in
`signoff/lawn_core.toml` (same figures), which also passes the core's DRC (KLayout and Magic),
LVS (netgen) and extraction.

Three faults are planted by signoff's fault pass in that run, and each is caught:
`tests/faults/swapped_binary_weights.patch` (cells 2 and 3 exchange units in the schematic
and the layout) fails the dnl row at 7.9 to 8.0 LSB, `tests/faults/no_startup_sink.patch`
leaves the bias at zero current after the zero-current state and fails
startup_zero_state_final, and `tests/faults/open_unit_gate_strap.patch` leaves one unit
row's gate strap open and fails LVS of lawn_core.

The linearity sweep still holds the four bias lines with voltage sources at the free
solution, because the bias generator's operating point needs gmin stepping at every point
of a sweep (pending `bias_convergence`, and the design failures). The model, the decoder's
own bench and its flow are not built yet. Every row and part still open is listed, with its
reason, in `signoff/pending`, which CI prints.

Clean-clone runs of commit f31542a and of commit 2365f6b (whose circuits and benches are
those of f31542a) printed the same figures, the second in 26.3 minutes. The first whole CI run (`.ci/run`,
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
