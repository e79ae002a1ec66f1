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

Every figure below is from the schematic (first-cut transistors, estimated wire loads),
nominal devices unless a row says otherwise. The figures were printed by one CI run, `.ci/run`
on a clean clone of commit 768f657 (`make check`, whose `signoff run signoff/lawn.toml`
ended SIGNOFF OPEN), and can be read again in `build/signoff/lawn/spec/values.csv` and in
each bench's log under `build/signoff/lawn/spec/`.

| figure | tt | ss_cold | ff_hot | limit | bench |
|---|---|---|---|---|---|
| level error, tone at bin 3 of 64 | 0.129 LSB | 0.106 LSB | 0.192 LSB | 1 LSB | tone |
| SFDR at 4.6875 MHz (quantization floor 55.36 dBc) | 55.41 dBc | 55.26 dBc | 55.26 dBc | 50 dBc | tone |
| power during the tone, load current included | 4.03 mW | 3.26 mW | 5.24 mW | 10 mW at tt | tone |
| full scale fitted in the tone, trim 16 | 1.944 mA | 1.769 mA | 2.285 mA | 1.6 to 2.4 mA | tone |
| worst INL, 30 mismatch samples | 0.172 LSB | | | 0.8 LSB | linearity |
| worst DNL, 30 mismatch samples | 0.149 LSB | | | 0.5 LSB | linearity |
| full scale at trim 16 | 1.950 mA | 1.775 mA | 2.291 mA | 1.6 to 2.4 mA | trim |
| full scale after the trim search (code) | 2.010 mA (18) | 1.993 mA (24) | 2.010 mA (5) | 1.95 to 2.05 mA | trim |
| delay spread of one cell over the swing | 1.25 ps | 0.97 ps | 1.28 ps | 10 ps | switching |
| the same for a plain pair, no cascodes | 6.8 ps | 8.9 ps | 6.3 ps | | switching |
| turn-on after a long off less after 10 ns off | 0.07 ps | 1.00 ps | 0.61 ps | | switching |
| turn-on and turn-off delay of one cell | 442, 274 ps | 580, 375 ps | 378, 224 ps | | switching |
| glitch area, 127 to 128 | 0.87 pV·s | 2.15 pV·s | 0.67 pV·s | 3 pV·s | glitch |
| phase margin, reference loop | 101.0 deg | 107.6 deg | 96.2 deg | 60 deg | stability |
| phase margin, replica vbs and vbh loops | 73.8, 69.3 deg | 84.9, 75.0 deg | 70.4, 67.8 deg | 60 deg | replica_loop |
| start-up after a 1 us supply ramp | 0.63 us | 0.86 us | 0.48 us | 5 us | startup |
| start-up from the zero-current state at full supply | 0.98 us | 1.14 us | 1.03 us | 5 us | startup |

The rows set on the extracted core (SFDR, glitch, delay spread, INL and DNL) are met on the
schematic only. The core is not drawn yet, and the model, the logic bench and the decoder's
flow are not built yet. Every row and part still open is listed, with its reason, in
`signoff/pending`, which CI prints.

Two circuit faults are planted by signoff's fault pass in that CI run, and both are caught:
`tests/faults/swapped_binary_weights.patch` fails the dnl row, and
`tests/faults/no_startup_sink.patch` leaves the bias at zero current after the
zero-current state and fails the row on its final current (startup_zero_state_final).

The untrimmed full scale at the two crossings of transistors against resistors, from
`make crossings`, is 2.368 mA (ss, low resistance, -40 C, 1.62 V; trim 6 reaches 1.998 mA)
and 1.723 mA (ff, high resistance, 105 C, 1.62 V; trim 31 reaches 2.008 mA).

The whole CI run (`.ci/run`, on 8 cores) took 14.1 minutes of wall time: 555 s for the
spec rows and 256 s for the fault pass, the rest for the build and the tests.

The longest single bench is the tone at ss_cold. Run alone on one thread
(`signoff sim signoff/lawn.toml tone --corner ss_cold`) at commit bc859ff, whose circuit
differs from the one above only in the length of the reference resistor, it took 311 s of
CPU.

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
