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
SPICE by `lawn/netlist.py`. Benches are in `bench/`, measurements in `lawn/`.

## Results

Every figure is from the schematic (first-cut transistors, estimated wire loads), at tt.

| figure | value | limit | source and run |
|---|---|---|---|
| level error, tone at bin 3 of 64 | 0.52 LSB | 1 LSB | schematic, `signoff sim signoff/lawn.toml tone --corner tt` |
| SFDR at 4.6875 MHz | 55.7 dBc (quantization floor 55.4 dBc) | 50 dBc | schematic, the same tone run |
| power during the tone, load current included | 3.97 mW | 10 mW | schematic, the same tone run |
| full scale fitted in the tone | 1.951 mA | 1.6 to 2.4 mA | schematic, the same tone run |
| glitch area, 127 to 128 | 1.37 pV·s | 3 pV·s | schematic, `signoff sim signoff/lawn.toml glitch --corner tt` |
| full scale at trim 16 | 1.952 mA | 1.6 to 2.4 mA | schematic, the same glitch run |
| output latency after the falling clock edge | 0.77 ns | | schematic, the same glitch run |

The tone run at tt took 6.3 minutes of CPU on one thread. The other rows are listed in
`signoff/pending` until a whole `signoff run` prints them. The CI time and the CPU time of
the first tone run at ss_cold are not recorded yet.

## Use

The tools come with the machine: ngspice, Yosys, the SKY130 kit under `$PDK_ROOT`, and
`signoff`, the sign-off command that the project needs. Only a run whose last line is
SIGNOFF PASS is signed off.

Set-up, then the main job (the whole DAC playing its tone at tt, printing SFDR and level
error):

```
python3 -m venv .venv && .venv/bin/pip install -r requirements.txt && export PATH=$PWD/.venv/bin:$PATH
make decoder && signoff sim signoff/lawn.toml tone --corner tt
```

The tests (pytest, then a whole `signoff run` of every configuration in `signoff/`):

```
make check
```
