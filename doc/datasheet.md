# LAWN datasheet

This file and its PNGs are written by `lawn/datasheet.py` (`make datasheet`) from the build folder of one whole signoff run, the CI run (.ci/run on a clean clone) of commit 26167cd, 2026-12-23. Edits by hand are lost when it is written again.

LAWN is an 8-bit, 100 MS/s current-steering DAC for the waveform output of a microcontroller, on
SKY130 at 1.8 V. It sinks a 2 mA full scale from two outputs, each loaded by 100 ohm of res_high_po
to VDD and 1 pF, so each side swings 0.2 V below VDD and the differential output spans 0.4 V peak to
peak.

The code is split into 4 binary LSBs and a 4-bit MSB nibble, which a synthesised decoder turns into
15 thermometer lines. The 19 lines are retimed in one register and drive 19 latched switch drivers,
which steer 255 unit current sources (4 binary cells of 1 to 8 units and 15 unary cells of 16 units,
placed in common centroid) between the two outputs. Every switch pair has a cascode pair stacked
above it, so the switch drains and the common source barely move over the output swing and the
switching delay stays nearly independent of the output voltage. In a plain pair the common source
follows the output, so the delay spreads over the swing and limits SFDR as the signal frequency
rises (the switching curves below show both). A bias generator forces the reference across a res_high_po
resistor with a two-stage Miller op-amp and sets full scale through a 5-bit trim, and a replica of
the switch stack sets the cascode and gate-drive levels of the switches.

The latches are transparent while clk is low, so every cell switches on the falling edge of clk,
half a period after the register launched its code. The decoder's skew is kept out of the output.

## Pins of lawn_dac

| port | direction | description |
|---|---|---|
| vdda, vssa | supply | analog 1.8 V for the bias generator, the array, the switches and the drivers; the loads return to vdda |
| vddd, vssd | supply | digital 1.8 V for the decoder and the clock buffers |
| clk | input | 100 MHz sample clock |
| rst_n | input | active-low reset of the decoder, which holds code 0 while it is low |
| code[7:0] | input | offset-binary sample, changed on the falling edge of clk and sampled after the rising edge |
| trim[4:0] | input | static full-scale trim, 16 is nominal |
| vref | input | 0.600 V reference, from a source of 1 kohm |
| outp, outn | output | current outputs, I(outp) = code x I_LSB and I(outn) = (255 - code) x I_LSB |

## Operating conditions

| item | condition |
|---|---|
| supply, vdda and vddd | 1.62 to 1.98 V, 1.80 V typical |
| temperature | -40 to 105 C |
| sample rate | 100 MS/s, clk from a 50 ohm source with 100 ps edges |
| reference | vref 0.600 V through 1 kohm |
| trim | full scale scales by (48 + trim)/64, 0.75 at code 0, 1.00 at 16, 1.234 at 31 |
| load, each output | 100 ohm res_high_po to vdda and 1 pF MiM capacitor (bench fixture) |
| full scale | 2.000 mA after trim, I_LSB 7.843 uA |

The rows are judged at three corners of process, supply and temperature, with nominal devices unless a row is sampled for mismatch:

| corner | process | supply | temperature | passives |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -40 C | res high, cap high |
| ff_hot | ff | 1.98 V | 105 C | res low, cap low |

## Results

Every figure below was printed by one of these runs:

| run | command and source | ended |
|---|---|---|
| A | `signoff run signoff/lawn.toml`, the CI run (.ci/run on a clean clone) of commit 26167cd, 2026-12-23 | SIGNOFF OPEN |
| B | `signoff run signoff/lawn_core.toml`, the CI run (.ci/run on a clean clone) of commit 26167cd, 2026-12-23 | SIGNOFF PASS |
| C | `python3 -m lawn.trim_sweep /work/lawn-ci4/build/signoff/lawn/spec/trim/tt --label 'the CI run (.ci/run on a clean clone) of commit 26167cd, 2026-12-23'` (`make trim_sweep`), outside CI, on the netlist of the CI run (.ci/run on a clean clone) of commit 26167cd, 2026-12-23 | no verdict, a sweep |
| D | `python3 -m lawn.model_sweep /work/lawn-ci4/build/signoff/lawn/spec/model/tt --label 'the CI run (.ci/run on a clean clone) of commit 26167cd, 2026-12-23'` (`make model_sweep`), outside CI, with the model parameters of the CI run (.ci/run on a clean clone) of commit 26167cd, 2026-12-23 | no verdict, a sweep |

The netlist column is decided from each run folder, because signoff's values.csv says schematic for
every bench of a models configuration. A figure comes from the extracted core when the run's
cells.spice carries Magic's extraction of lawn_core and the bench places lawn_core, and every other
block of that run is its schematic. The model's figures come from the real-number model, the
decoder's logic rows from its RTL in Icarus and its timing rows from its OpenROAD flow. The
headroom is read on a probe stack of kit devices in the trim deck, beside the extracted core. A
sampled row gives the worst of its mismatch samples at that corner, with the sample's number.

### Rows of the specification

| row | figure | limit | tt | ss_cold | ff_hot | worst | status | netlist | run |
|---|---|---|---|---|---|---|---|---|---|
| `function_tt` | worst settled level of the 64 tone samples against its code, after a gain and offset fit whose full scale lies in 1.6 to 2.4 mA | at most 1 LSB (at tt) | 0.03484 LSB | not held | not held | 0.03484 LSB at tt | met | extracted core | A |
| `function` | worst settled level of the 64 tone samples against its code, after a gain and offset fit whose full scale lies in 1.6 to 2.4 mA | at most 1 LSB | 0.03484 LSB | 0.0412 LSB | 0.03309 LSB | 0.0412 LSB at ss_cold | met | extracted core | A |
| `sfdr` | SFDR at 4.6875 MHz (bin 3 of 64), 100 MS/s, whole DAC with the extracted core, nominal devices | at least 50 dBc | 55.62 dBc | 55.65 dBc | 55.57 dBc | 55.57 dBc at ff_hot | met | extracted core | A |
| `power` | mean supply power during the tone at 100 MS/s, load current included | at most 10 mW (at tt) | 4.31 mW | not held | not held | 4.31 mW at tt | met | extracted core | A |
| `model_agreement` | model SFDR at 4.6875 MHz against the transistors at the same corner, magnitude | at most 3 dB | 0.1174 dB | 0.0817 dB | 0.08985 dB | 0.1174 dB at tt | met | model | A |
| `inl` | worst endpoint INL magnitude over 256 codes, before trim, extracted array | at most 0.8 LSB (at tt, worst of 30 mismatch samples) | 0.1877 LSB (sample 8 of 30) | not held | not held | 0.1877 LSB at tt | met | extracted core | A |
| `dnl` | worst DNL magnitude over 255 steps, before trim, extracted array | at most 0.5 LSB (at tt, worst of 30 mismatch samples) | 0.1662 LSB (sample 27 of 30) | not held | not held | 0.1662 LSB at tt | met | extracted core | A |
| `inl_stretch` | worst endpoint INL magnitude, before trim | at most 0.5 LSB (at tt, worst of 30 mismatch samples) | 0.1877 LSB (sample 8 of 30) | not held | not held | 0.1877 LSB at tt | stretch, met | extracted core | A |
| `fs_trimmed` | full-scale output current after the trim search | 1.95 to 2.05 mA | 2.015 mA | 1.997 mA | 1.991 mA | 2.015 mA at tt | met | extracted core | A |
| `fs_untrimmed` | full-scale output current at the mid trim code | 1.6 to 2.4 mA | 1.954 mA | 1.779 mA | 2.302 mA | 2.302 mA at ff_hot | met | extracted core | A |
| `delay_difference` | spread of one cell's switching delay over the full output swing, extracted core | at most 10 ps | 1.312 ps | 1.089 ps | 1.256 ps | 1.312 ps at tt | met | extracted core | A |
| `glitch` | glitch area of the 127-to-128 transition, differential, into the 1 pF loads, against the settled 127 and 128 levels, extracted core | at most 3 pV·s | 1.155 pV·s | 1.111 pV·s | 1.256 pV·s | 1.256 pV·s at ff_hot | met | extracted core | A |
| `sfdr_45mhz` | model SFDR at 45.0 MHz (bin 1843 of 4096), parameters from this corner's block simulations | at least 42 dBc | 65.46 dBc | 65.43 dBc | 65.47 dBc | 65.43 dBc at ss_cold | met | model | A |
| `sfdr_45mhz_stretch` | model SFDR at 45.0 MHz (bin 1843 of 4096) | at least 55 dBc | 65.46 dBc | 65.43 dBc | 65.47 dBc | 65.43 dBc at ss_cold | stretch, met | model | A |
| `stability` | phase margin of the reference loop of the bias generator | at least 60° | 101° | 107.5° | 96.2° | 96.2° at ff_hot | met | extracted core | A |
| `startup` | from the end of a 1 us supply ramp, all nodes starting at 0 V, until the full-scale current stays within 1% of a final value that lies in 1.6 to 2.4 mA | at most 5 us | 1.289 us | 1.553 us | 1.107 us | 1.553 us at ss_cold | met | extracted core | A |
| `decoder_bench` | mismatches of the self-checking decoder bench against its reference model | at most 0 (at tt) | 0 | not held | not held | 0 at tt | met | RTL in Icarus | A |
| `decoder_reset` | output bits unknown after reset | at most 0 (at tt) | 0 | not held | not held | 0 at tt | met | RTL in Icarus | A |
| `decoder_route` | violations left after detailed routing | at most 0 (at tt) | 0 | not held | not held | 0 at tt | met | decoder's OpenROAD flow | A |
| `decoder_setup` | worst setup slack at 10 ns over the slow and fast corners, 5% derate | at least 0 ns (at tt) | 3.109 ns | not held | not held | 3.109 ns at tt | met | decoder's OpenROAD flow | A |
| `decoder_hold` | worst hold slack over the slow and fast corners, 5% derate | at least 0 ns (at tt) | 0.6225 ns | not held | not held | 0.6225 ns at tt | met | decoder's OpenROAD flow | A |

### Rows of the project

| row | figure | limit | tt | ss_cold | ff_hot | worst | status | netlist | run |
|---|---|---|---|---|---|---|---|---|---|
| `vbs_stability` | phase margin of the replica's vbs loop, broken at the amplifier output, trim 16, core at code 127 | at least 60° | 74.83° | 86.96° | 71.59° | 71.59° at ff_hot | met | extracted core | A |
| `vbh_stability` | phase margin of the replica's vbh loop, broken at the amplifier output, trim 16, core at code 127 | at least 60° | 85.58° | 87.66° | 87.68° | 85.58° at tt | met | extracted core | A |
| `model_residual` | carrier over the largest bin of the output less its fitted ideal quantized NRZ through the load RC, model against transistors, magnitude | at most 3 dB | 5.647 dB | 2.065 dB | 7.85 dB | 7.85 dB at ff_hot | missed | model | A |
| `step_settling` | first sample after a full-scale step, 0 to 255 and 255 to 0, against the level that the step settles to, the worse direction, trim 16 | at most 0.5 LSB | 0.1797 LSB | 0.1874 LSB | 0.1903 LSB | 0.1903 LSB at ff_hot | met | extracted core | A |
| `headroom` | smallest V_DS above V_DSAT of the unit source and the source cascode, at trim 16 and at the code that the trim search chooses, code 255 on the loads | at least 50 mV | 87.6 mV | 102 mV | 56.43 mV | 56.43 mV at ff_hot | met | schematic probe stack in the deck | A |
| `headroom_low_supply` | as headroom, at ff_hot with vdd 1.62 V | at least 50 mV (at ff_hot, vdd 1.62 V) | not held | not held | 55.11 mV | 55.11 mV at ff_hot | met | schematic probe stack in the deck | A |
| `direction_difference` | worst difference between the 50% delays of one cell's differential current turning on and off, worst over the six output levels and both pairs of edges | at most 10 ps | 2.682 ps | 1.308 ps | 2.816 ps | 2.816 ps at ff_hot | met | extracted core | A |
| `startup_zero_state` | from the release of the zero-current state held at full supply, until the full-scale current stays within 1% of a final value that lies in 1.6 to 2.4 mA | at most 5 us | 1.888 us | 1.92 us | 2.028 us | 2.028 us at ff_hot | met | extracted core | A |
| `startup_final` | full-scale current over the last microsecond of the 1 us supply ramp run | 1.6 to 2.4 mA | 1.954 mA | 1.779 mA | 2.302 mA | 2.302 mA at ff_hot | met | extracted core | A |
| `startup_zero_state_final` | full-scale current over the last microsecond after the release of the zero-current state | 1.6 to 2.4 mA | 1.954 mA | 1.779 mA | 2.302 mA | 2.302 mA at ff_hot | met | extracted core | A |

### Rows of the drawn core alone (signoff/lawn_core.toml)

| row | figure | limit | tt | ss_cold | ff_hot | worst | status | netlist | run |
|---|---|---|---|---|---|---|---|---|---|
| `delay_difference` | spread of one cell's switching delay over the full output swing, extracted core | at most 10 ps | 1.312 ps | 1.089 ps | 1.256 ps | 1.312 ps at tt | met | extracted core | B |

### Rows missed or without a figure

These rows missed their limit or printed no figure at one or more of their corners in the run, and are listed with the reason:

- `model_residual` (lawn.toml, missed): pending: the transistors hold transition-dependent spurs (bins 17, 21, 29 of the bin-3 tone) that the one-cell model lacks, so the residuals differ by 5.07 dB at tt and 7.49 dB at ff_hot (1.89 dB at ss_cold); four attempts are recorded in the design failures, the fourth (a bias-line kick) not kept

signoff/pending, as it stands beside this datasheet, lists these parts of the project as still open:

- `values_netlist`: tool: in this configuration of kind models, signoff's spec/values.csv and table.md say schematic for every bench, also for those whose run simulates Magic's extraction of lawn_core (each run's cells.spice says so); the datasheet decides the netlist from each run folder instead
- `ci_time`: CI of commit 26167cd took 37.1 minutes on 8 cores against 30: lawn.toml ended after 28.5 minutes, and lawn_core.toml, on one core beside it, ran 36 minutes; lawn_core now runs on two cores, which no CI run has timed yet

Stretch rows (`inl_stretch`, `sfdr_45mhz_stretch`) are printed and gate nothing.

### Other figures

The benches print these beside the figures that rows judge. No row holds them.

| figure | what | tt | ss_cold | ff_hot | netlist | run |
|---|---|---|---|---|---|---|
| `tone.sfdr_floor_dbc` | SFDR of the ideal quantized NRZ tone, the bound that quantization sets | 55.36 dBc | 55.36 dBc | 55.36 dBc | extracted core | A |
| `tone.fs_ma` | full scale fitted to the tone's levels, trim 16 | 1.949 mA | 1.773 mA | 2.296 mA | extracted core | A |
| `switching.delay_difference_plain_ps` | delay spread over the swing of a plain pair, the quad without its cascodes | 16.83 ps | 26.28 ps | 13.57 ps | schematic fixture in the bench | A |
| `switching.source_dip_on_mv` | dip of the cell's common source when it turns on | 52.45 mV | 37.69 mV | 63.41 mV | extracted core | A |
| `switching.source_dip_off_mv` | dip of the cell's common source when it turns off | 52.02 mV | 37.18 mV | 63.22 mV | extracted core | A |
| `glitch.energy_up_pvs` | glitch area, 127 to 128 | 1.128 pV·s | 1.09 pV·s | 1.22 pV·s | extracted core | A |
| `glitch.energy_down_pvs` | glitch area, 128 to 127 | 1.155 pV·s | 1.111 pV·s | 1.256 pV·s | extracted core | A |
| `trim.trim_code` | trim code that the search chooses | 18 | 24 | 4 | extracted core | A |
| `stability.unity_gain_mhz` | unity-gain frequency of the reference loop | 3.261 MHz | 3.714 MHz | 2.911 MHz | extracted core | A |
| `tone.model_sfdr_dbc` | model SFDR at bin 3 of 64, parameters from this corner's block simulations | 55.5 dBc | 55.57 dBc | 55.48 dBc | model | A |
| `tone.residual_dbc` | carrier over the largest bin of the transistor output less its fitted ideal NRZ through the load RC | 76.21 dBc | 76.48 dBc | 76.1 dBc | extracted core | A |
| `tone.model_residual_dbc` | the same for the model's output | 81.85 dBc | 78.54 dBc | 83.95 dBc | model | A |

### Checks of the drawn core and planted faults

| check | on | status | signoff's text |
|---|---|---|---|
| DRC | lawn_core | pass | no violation |
| LVS | lawn_core | pass | 394 devices and 44 ports match |
| extraction | lawn_core | pass | 3550 fF and 0 resistors of wiring in build/signoff/lawn_core/netlists/lawn_core.spice |
| planted fault | open_unit_gate_strap | caught | caught by lvs:lawn_core: nfet_01v8: 318 in the layout, 82 in the schematic (parallel ones as one); 381 nets in the layout, 126 in the schematic; in the layout, port vbn lacks 19 nfet_01v8 gate (and more) |
| planted fault | decoder_off_by_one | caught | caught by spec:decoder_bench: 16628 count (at most 0) at tt |
| planted fault | no_startup_sink | caught | caught by spec:startup_zero_state_final: 2.02887e-07 mA (at least 1.6, at most 2.4) at ss_cold; 3 values from 2.0289e-07 to 2.3054, 2 outside |
| planted fault | driver_unequal_depth | caught | caught by spec:sfdr_45mhz: 28.6908 dBc (at least 42) at ss_cold; 3 values from 28.691 to 36.593, 3 outside |
| planted fault | swapped_binary_weights | caught | caught by spec:sfdr_45mhz: 37.2871 dBc (at least 42) at ss_cold; 3 values from 37.287 to 37.42, 3 outside |

The drawn core measures 35,394 um² (run B).

## Curves

### INL and DNL

![INL and DNL against code](linearity.png)

The grey band is the envelope of all 30 fixed-seed mismatch samples at tt, trim 16, and the line is the sample with the worst magnitude (sample 8 for INL at 0.1877 LSB, sample 27 for DNL at 0.1662 LSB). Bench linearity, extracted core, run A. The bench steps the codes in a slow transient with the bias generator driving the core, and reads each code once it has settled.

### Switching delay against output voltage

![switching delay](switching.png)

The delay from the latch clock's falling edge to the 50% point of one unary cell's current on outp, at six output levels over the swing, less its mean over the levels. At tt the cascoded cell spreads by 1.31 ps over the swing on outp and the plain pair (the quad without its cascodes, a schematic fixture of the bench) by 16.8 ps. Bench switching at tt, cell on the extracted core, run A.

### Spectrum at bin 3 of 64

![spectrum at 4.6875 MHz](spectrum.png)

The differential output of the tone bench at tt (4.6875 MHz at 100 MS/s, 64 samples), boxcar averaged over each sixteenth of a sample and transformed without a window. The transistor SFDR read from it is 55.62 dBc. Bench tone, whole DAC with the extracted core, run A.
The model's spectrum is that of the real-number model's waveform, which the tone bench wrote in the same run folder with parameters from block simulations at tt, read over the same 64 samples (model SFDR 55.50 dBc).

### Model SFDR against frequency

![model SFDR against frequency](model_sfdr.png)

SFDR of the real-number model in Icarus over 4096 samples at 8 tone frequencies, with the parameters that the model bench fitted at tt, beside the quantization floor of the same codes. At 45.0 MHz (bin 1843) it gives 65.46 dBc. The sweep runs outside CI (model), run D.

### Full scale against trim code

![full scale against trim](trim.png)

Full scale at code 255 for every trim code (tt, 1.8 V, 27 C), from 1.471 mA at trim 0 to 2.406 mA at trim 31. The smallest headroom of the unit source and the source cascode over the 32 codes is 51 mV. The sweep runs outside CI, one thread, on the trim bench's circuit and the netlist of a signoff trim run folder (extracted core), run C.

### Layout

![lawn_core](lawn_core.png)

The drawn core: the 16 by 16 unit array in its ring of dummies, the source cascodes and the row of 19 switch quads above it (`make layout_png`).
