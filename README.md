# LAWN

LAWN is an 8-bit, 100 MS/s current-steering DAC for the waveform output of a
microcontroller, on SKY130 at 1.8 V. It sinks a 2 mA full scale from two outputs, each
loaded by 100 ohm of res_high_po to VDD and 1 pF. Every switch pair has a cascode pair
stacked above it. The switch drains barely move over the output swing, so that, at a fixed
code, the switching delay barely depends on the output voltage.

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

The [datasheet](doc/datasheet.md) holds every row at each corner, with its source (schematic,
extracted core or model), its run and the main curves. `make datasheet SIGNOFF_BUILD=build/signoff
LABEL="..."` writes it from the build folder of a whole signoff run, and `make trim_sweep` and
`make model_sweep` add two sweeps on that run's files. The headline figures come from the CI run
(`.ci/run` on a clean clone) of commit ed0695d, each the worst over tt, ss_cold and ff_hot unless
it names a corner:

| figure | CI run of ed0695d | limit | from |
|---|---|---|---|
| SFDR at 4.6875 MHz (quantization floor 55.36 dBc) | 55.47 dBc | 50 dBc | extracted core |
| worst INL and DNL of 30 mismatch samples, tt | 0.182, 0.143 LSB | 0.8, 0.5 LSB | extracted core |
| full scale after the trim search at each corner | 1.990 to 2.015 mA | 1.95 to 2.05 mA | extracted core |
| delay spread of one cell over the swing, outputs held, code fixed | 1.23 ps | 10 ps | extracted core |
| glitch area, 127 to 128 and back | 0.61 pV·s | 3 pV·s | extracted core |
| power during the tone, tt | 5.70 mW | 10 mW | extracted core |
| SFDR at 45.0 MHz (floor 65.52 dBc) | 65.43 dBc | 42 dBc | model |
| model against transistors at 4.6875 MHz | 0.07 dB | 3 dB | model |
| decoder setup and hold slack, slow and fast | 3.117, 0.586 ns | 0 ns | OpenROAD flow |

Near Nyquist, at bin 15 of 32 (46.875 MHz), and from the model bench's cell-timing record, the
same run gives these project rows at each corner:

| figure | tt | ss_cold | ff_hot | limit | from |
|---|---|---|---|---|---|
| residual at bin 15: carrier over the largest bin of the output less its ideal | 71.50 dBc | 68.10 dBc | 72.54 dBc | 70 dBc | extracted core |
| the same of the model | 74.41 dBc | 73.66 dBc | 70.77 dBc | | model |
| their difference | 2.91 dB | 5.55 dB | 1.77 dB | 3 dB | model |
| spread of the 15 unary cells' delays | 0.70 ps | 0.50 ps | 0.81 ps | 2 ps | extracted core |
| largest binary cell offset from the unary mean | 210.7 ps | 209.7 ps | 190.1 ps | 10 ps | extracted core |

Four project rows are missed and stand in `signoff/pending` with their figures: the two bin-15
rows at ss_cold, the binary offsets and the replica's vbh loop error. Four of the five planted
faults were caught in that run and the fifth is mended since, and the run took 45.7 minutes, as
the [sign-off run](doc/signoff.md) page tells.
The [model](doc/model.md), the [decoder bench and flow](doc/decoder.md) and the [layout and
crossings](doc/layout.md) have pages of their own, and the [design failures](doc/failures.rst)
name the near-Nyquist mechanisms.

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
