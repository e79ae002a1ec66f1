# LAWN datasheet

This file and its PNGs are written by `lawn/datasheet.py` (`make datasheet`) from the build folder of one whole signoff run, CI run of ed0695d, clean clone, 2026-12-23. Edits by hand are lost when it is written again.

LAWN is an 8-bit, 100 MS/s current-steering DAC for the waveform output of a microcontroller, on
SKY130 at 1.8 V. It sinks a 2 mA full scale from two outputs, each loaded by 100 ohm of res_high_po
to VDD and 1 pF, so each side swings 0.2 V below VDD and the differential output spans 0.4 V peak to
peak.

The code is split into 4 binary LSBs and a 4-bit MSB nibble, which a synthesised decoder turns into
15 thermometer lines. The 19 lines are retimed in one register and drive 19 latched switch drivers,
which steer 255 unit current sources (4 binary cells of 1 to 8 units and 15 unary cells of 16 units,
placed in common centroid) between the two outputs. Every switch pair has a cascode pair stacked
above it. The switch drains and the common source barely move over the output swing, so that, at a
fixed code, the switching delay barely depends on the output voltage. In a plain pair the common source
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
| full scale | 2.000 mA after a trim search at the operating supply and temperature. A code searched at 1.8 V and 27 C and then held does not keep the specification's 1.95 to 2.05 mA at the ends of the supply and temperature ranges. I_LSB is 7.843 uA. |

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
| A | `signoff run signoff/lawn.toml`, CI run of ed0695d, clean clone, 2026-12-23, in `build/signoff/lawn` | SIGNOFF FAIL |
| B | `signoff run signoff/lawn_core.toml`, CI run of ed0695d, clean clone, 2026-12-23, in `build/signoff/lawn_core` | SIGNOFF PASS |
| C | `make trim_sweep` (lawn/trim_sweep.py), outside CI, on the netlist of run folder `build/signoff/lawn/spec/trim/tt` of CI run of ed0695d, clean clone, 2026-12-23 | no verdict, a sweep |
| D | `make model_sweep` (lawn/model_sweep.py), outside CI, with the model parameters of run folder `build/signoff/lawn/spec/model/tt` of CI run of ed0695d, clean clone, 2026-12-23 | no verdict, a sweep |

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
| `function_tt` | worst settled level of the 64 tone samples against its code, after a gain and offset fit whose full scale lies in 1.6 to 2.4 mA | at most 1 LSB (at tt) | 0.03044 LSB | not held | not held | 0.03044 LSB at tt | met | extracted core | A |
| `function` | worst settled level of the 64 tone samples against its code, after a gain and offset fit whose full scale lies in 1.6 to 2.4 mA | at most 1 LSB | 0.03044 LSB | 0.04552 LSB | 0.02773 LSB | 0.04552 LSB at ss_cold | met | extracted core | A |
| `sfdr` | SFDR at 4.6875 MHz (bin 3 of 64), 100 MS/s, whole DAC with the extracted core, nominal devices | at least 50 dBc | 55.52 dBc | 55.64 dBc | 55.47 dBc | 55.47 dBc at ff_hot | met | extracted core | A |
| `power` | mean supply power during the tone at 100 MS/s, load current included | at most 10 mW (at tt) | 5.699 mW | not held | not held | 5.699 mW at tt | met | extracted core | A |
| `model_agreement` | model SFDR at 4.6875 MHz against the transistors at the same corner, magnitude | at most 3 dB | 0.02079 dB | 0.067 dB | 0.02098 dB | 0.067 dB at ss_cold | met | model | A |
| `inl` | worst endpoint INL magnitude over 256 codes, before trim, extracted array | at most 0.8 LSB (at tt, worst of 30 mismatch samples) | 0.1817 LSB (sample 8 of 30) | not held | not held | 0.1817 LSB at tt | met | extracted core | A |
| `dnl` | worst DNL magnitude over 255 steps, before trim, extracted array | at most 0.5 LSB (at tt, worst of 30 mismatch samples) | 0.1434 LSB (sample 30 of 30) | not held | not held | 0.1434 LSB at tt | met | extracted core | A |
| `inl_stretch` | worst endpoint INL magnitude, before trim | at most 0.5 LSB (at tt, worst of 30 mismatch samples) | 0.1817 LSB (sample 8 of 30) | not held | not held | 0.1817 LSB at tt | stretch, met | extracted core | A |
| `fs_trimmed` | full-scale output current after the trim search at the corner's own supply and temperature | 1.95 to 2.05 mA | 2.014 mA | 1.998 mA | 1.99 mA | 2.014 mA at tt | met | extracted core | A |
| `fs_untrimmed` | full-scale output current at the mid trim code | 1.6 to 2.4 mA | 1.954 mA | 1.778 mA | 2.302 mA | 2.302 mA at ff_hot | met | extracted core | A |
| `delay_difference` | spread of one cell's switching delay over the full output swing, outputs held at each level by sources and the other cells at a fixed code, extracted core | at most 10 ps | 1.163 ps | 1.192 ps | 1.227 ps | 1.227 ps at ff_hot | met | extracted core | A |
| `glitch` | glitch area of the 127-to-128 transition, differential, into the 1 pF loads, against the settled 127 and 128 levels, extracted core | at most 3 pV·s | 0.5371 pV·s | 0.6119 pV·s | 0.6072 pV·s | 0.6119 pV·s at ss_cold | met | extracted core | A |
| `sfdr_45mhz` | model SFDR at 45.0 MHz (bin 1843 of 4096), parameters from this corner's block simulations | at least 42 dBc | 65.46 dBc | 65.43 dBc | 65.48 dBc | 65.43 dBc at ss_cold | met | model | A |
| `sfdr_45mhz_stretch` | model SFDR at 45.0 MHz (bin 1843 of 4096) | at least 55 dBc | 65.46 dBc | 65.43 dBc | 65.48 dBc | 65.43 dBc at ss_cold | stretch, met | model | A |
| `stability` | phase margin of the reference loop of the bias generator | at least 60° | 101° | 107.5° | 96.2° | 96.2° at ff_hot | met | extracted core | A |
| `startup` | from the end of a 1 us supply ramp, all nodes starting at 0 V, until the full-scale current stays within 1% of a final value that lies in 1.6 to 2.4 mA | at most 5 us | 1.31 us | 1.609 us | 1.119 us | 1.609 us at ss_cold | met | extracted core | A |
| `decoder_bench` | mismatches of the self-checking decoder bench against its reference model | at most 0 (at tt) | 0 | not held | not held | 0 at tt | met | RTL in Icarus | A |
| `decoder_reset` | output bits unknown after reset | at most 0 (at tt) | 0 | not held | not held | 0 at tt | met | RTL in Icarus | A |
| `decoder_route` | violations left after detailed routing | at most 0 (at tt) | 0 | not held | not held | 0 at tt | met | decoder's OpenROAD flow | A |
| `decoder_setup` | worst setup slack at 10 ns over the slow and fast corners, 5% derate | at least 0 ns (at tt) | 3.117 ns | not held | not held | 3.117 ns at tt | met | decoder's OpenROAD flow | A |
| `decoder_hold` | worst hold slack over the slow and fast corners, 5% derate | at least 0 ns (at tt) | 0.5863 ns | not held | not held | 0.5863 ns at tt | met | decoder's OpenROAD flow | A |

### Rows of the project

| row | figure | limit | tt | ss_cold | ff_hot | worst | status | netlist | run |
|---|---|---|---|---|---|---|---|---|---|
| `vbs_stability` | phase margin of the replica's vbs loop, broken at the amplifier output, trim 16, core at code 127 | at least 60° | 75.41° | 86.14° | 73.85° | 73.85° at ff_hot | met | extracted core | A |
| `vbh_stability` | phase margin of the replica's vbh loop, broken at the amplifier output, trim 16, core at code 127 | at least 60° | 86.68° | 88.07° | 88.72° | 86.68° at tt | met | extracted core | A |
| `model_residual` | carrier over the largest bin of the output less its fitted ideal quantized NRZ through the load RC, model against transistors, magnitude | at most 3 dB | 1.41 dB | 0.5183 dB | 0.6004 dB | 1.41 dB at tt | met | model | A |
| `residual_bin15` | bin 15 of 32, whole DAC with the extracted core, trim 16: carrier over the largest bin of the output less its fitted ideal quantized NRZ through the load RC | at least 70 dBc | 71.5 dBc | 68.1 dBc | 72.54 dBc | 68.1 dBc at ss_cold | missed | extracted core | A |
| `model_residual_bin15` | bin 15 of 32: the residual of the model against that of the transistors, same codes and corner, magnitude | at most 3 dB | 2.907 dB | 5.553 dB | 1.766 dB | 5.553 dB at ss_cold | missed | model | A |
| `step_settling` | first sample after a full-scale step, 0 to 255 and 255 to 0, against the level that the step settles to, the worse direction, trim 16 | at most 0.5 LSB | 0.09321 LSB | 0.08662 LSB | 0.1072 LSB | 0.1072 LSB at ff_hot | met | extracted core | A |
| `headroom` | smallest V_DS above V_DSAT of the unit source and the source cascode, at trim 16 and at the code that the trim search chooses, code 255 on the loads | at least 50 mV | 87.66 mV | 102 mV | 57.1 mV | 57.1 mV at ff_hot | met | schematic probe stack in the deck | A |
| `vbs_regulation` | replica's vbs loop error i - f, magnitude, the worse of the chosen trim code and trim 31, code 255 on the loads | at most 5 mV | 1.991 mV | 0.6445 mV | 2.369 mV | 2.369 mV at ff_hot | met | extracted core | A |
| `vbh_regulation` | replica's vbh loop error t - a, magnitude, the worse of the chosen trim code and trim 31, code 255 on the loads | at most 5 mV | 5.669 mV | 6.802 mV | 3.632 mV | 6.802 mV at ss_cold | missed | extracted core | A |
| `headroom_low_supply` | as headroom, at ff_hot with vdd 1.62 V | at least 50 mV (at ff_hot, vdd 1.62 V) | not held | not held | 56.13 mV | 56.13 mV at ff_hot | met | schematic probe stack in the deck | A |
| `direction_difference` | worst difference between the 50% delays of one cell's differential current turning on and off, worst over the six output levels and both pairs of edges | at most 10 ps | 2.065 ps | 1.213 ps | 2.201 ps | 2.201 ps at ff_hot | met | extracted core | A |
| `startup_zero_state` | from the release of the zero-current state held at full supply, until the full-scale current stays within 1% of a final value that lies in 1.6 to 2.4 mA | at most 5 us | 1.913 us | 1.961 us | 2.04 us | 2.04 us at ff_hot | met | extracted core | A |
| `startup_final` | full-scale current over the last microsecond of the 1 us supply ramp run | 1.6 to 2.4 mA | 1.954 mA | 1.778 mA | 2.302 mA | 2.302 mA at ff_hot | met | extracted core | A |
| `startup_zero_state_final` | full-scale current over the last microsecond after the release of the zero-current state | 1.6 to 2.4 mA | 1.954 mA | 1.778 mA | 2.302 mA | 2.302 mA at ff_hot | met | extracted core | A |
| `unary_spread` | largest less smallest delay of the 15 unary cells alone, each from clk's falling edge to the area centre of its step of i(outp) - i(outn), mean of on and off, extracted core, trim 16 | at most 2 ps | 0.6979 ps | 0.4983 ps | 0.811 ps | 0.811 ps at ff_hot | met | extracted core | A |
| `binary_offset` | largest magnitude of a binary cell's delay alone less the mean of the 15 unary cells' delays, each to the area centre of the step of i(outp) - i(outn), mean of on and off, extracted core, trim 16 | at most 10 ps | 210.7 ps | 209.7 ps | 190.1 ps | 210.7 ps at tt | missed | extracted core | A |

### Rows of the drawn core alone (signoff/lawn_core.toml)

| row | figure | limit | tt | ss_cold | ff_hot | worst | status | netlist | run |
|---|---|---|---|---|---|---|---|---|---|
| `delay_difference` | spread of one cell's switching delay over the full output swing, outputs held at each level by sources and the other cells at a fixed code, extracted core | at most 10 ps | 1.163 ps | 1.192 ps | 1.227 ps | 1.227 ps at ff_hot | met | extracted core | B |

### Rows missed or without a figure

These rows missed their limit or printed no figure at one or more of their corners in the run, and are listed with the reason:

- `residual_bin15` (lawn.toml, missed): pending: the transistors' residual at bin 15 of 32 reads 68.10 dBc at ss_cold (71.50 at tt, 72.54 at ff_hot; signoff sim of the tone bench, commits a01b2bc, 3e2c5d1 and 7554cb3, extracted core) after three recorded fixes of the mechanism (local clock buffers, the vbh follower, short binary cascodes); at ss_cold the output swing and the core's wiring hold the rest, and the binary cells' lateness (row binary_offset) alone limits it to 73.8 dBc (design failures)
- `model_residual_bin15` (lawn.toml, missed): pending: with each cell's timing from the cell-timing record, the model reads 73.86 dBc at bin 15 of 32 at ss_cold against the transistors' 68.10 dBc, 5.75 dB apart (2.46 dB at tt, 1.47 dB at ff_hot; tone bench at commits 600710f and 340b0c2); the model does not carry the output swing's and the core wiring's part, which one-off runs put at about 2.3 and 1.5 dB at ss_cold
- `vbh_regulation` (lawn.toml, missed): pending: the vbh amplifier's systematic offset leaves t - a at 5.7 mV at tt and 6.8 mV at ss_cold at the chosen trim code (3.6 mV at ff_hot), because its output o1 sits about 0.2 V under its load diode m1; the loop regulates, and the headroom rows read the stack that it sets
- `binary_offset` (lawn.toml, missed): pending: the binary cells' currents reach their area centre 216.3, 84.1, 16.0 and -13.5 ps from the unary mean at tt (215.5 ps worst at ss_cold, 188.6 ps at ff_hot; model bench, commits 600710f and 340b0c2, extracted core): each small cell must charge its quad's dp and dn, where the keep-alive bleeds and the extracted wiring sit; three attempts are recorded in the design failures, two not kept, and the quads' layout is not yet changed

The parts of the project that are not built or not judged yet have keys of their own in signoff/pending, which signoff does not judge, so the run keeps no record of them. These lines are the checkout's that wrote this datasheet (699d91b with local changes), not necessarily the run's:

- `values_netlist`: tool: in this configuration of kind models, signoff's spec/values.csv and table.md say schematic for every bench, also for those whose run simulates Magic's extraction of lawn_core (each run's cells.spice says so); the datasheet decides the netlist from each run folder instead
- `ci_time`: the CI run of ed0695d took 45.7 minutes on 8 cores (lawn's rows 2129 s, its fault pass 553 s, lawn_core's rows 1550 s beside them), over 30 minutes: the tone and model benches each run the model's block simulations and cell-timing record at every corner

Stretch rows (`inl_stretch`, `sfdr_45mhz_stretch`) are printed and gate nothing.

### Other figures

The benches print these beside the figures that rows judge. No row holds them.

| figure | what | tt | ss_cold | ff_hot | netlist | run |
|---|---|---|---|---|---|---|
| `tone.sfdr_floor_dbc` | SFDR of the ideal quantized NRZ tone, the bound that quantization sets | 55.36 dBc | 55.36 dBc | 55.36 dBc | extracted core | A |
| `tone.fs_ma` | full scale fitted to the tone's levels, trim 16 | 1.948 mA | 1.772 mA | 2.296 mA | extracted core | A |
| `switching.delay_difference_plain_ps` | delay spread over the swing of a plain pair, the quad without its cascodes | 16.3 ps | 26.47 ps | 13.02 ps | schematic fixture in the bench | A |
| `switching.source_dip_on_mv` | dip of the cell's common source when it turns on | 53.57 mV | 37.93 mV | 64.01 mV | extracted core | A |
| `switching.source_dip_off_mv` | dip of the cell's common source when it turns off | 53.32 mV | 37.57 mV | 63.96 mV | extracted core | A |
| `glitch.energy_up_pvs` | glitch area, 127 to 128 | 0.5112 pV·s | 0.5952 pV·s | 0.5752 pV·s | extracted core | A |
| `glitch.energy_down_pvs` | glitch area, 128 to 127 | 0.5371 pV·s | 0.6119 pV·s | 0.6072 pV·s | extracted core | A |
| `trim.trim_code` | trim code that the search chooses | 18 | 24 | 4 | extracted core | A |
| `stability.unity_gain_mhz` | unity-gain frequency of the reference loop | 3.261 MHz | 3.714 MHz | 2.911 MHz | extracted core | A |
| `tone.model_sfdr_dbc` | model SFDR at bin 3 of 64, parameters from this corner's block simulations | 55.5 dBc | 55.57 dBc | 55.45 dBc | model | A |
| `tone.residual_dbc` | carrier over the largest bin of the transistor output less its fitted ideal NRZ through the load RC | 78.92 dBc | 78.25 dBc | 81 dBc | extracted core | A |
| `tone.model_residual_dbc` | the same for the model's output | 80.33 dBc | 77.73 dBc | 81.6 dBc | model | A |
| `tone.bin15_model_residual_dbc` | the model's residual at bin 15 of 32, same codes and corner as residual_bin15 | 74.41 dBc | 73.66 dBc | 70.77 dBc | model | A |
| `model.binary_offset_0_ps` | binary cell 0 (1 unit) alone against the unary mean, area delay | 210.7 ps | 209.7 ps | 190.1 ps | extracted core | A |
| `model.binary_offset_1_ps` | binary cell 1 (2 units) alone against the unary mean, area delay | 79.9 ps | 72.94 ps | 79.72 ps | extracted core | A |
| `model.binary_offset_2_ps` | binary cell 2 (4 units) alone against the unary mean, area delay | 14.06 ps | 4.81 ps | 20.1 ps | extracted core | A |
| `model.binary_offset_3_ps` | binary cell 3 (8 units) alone against the unary mean, area delay | -14.39 ps | -23.29 ps | -7.197 ps | extracted core | A |
| `model.history_ps` | largest change of cell 11's or cell 3's delay with a hold of 1, 2 or 8 samples | 0.5352 ps | 0.4338 ps | 1.063 ps | extracted core | A |
| `model.crowd_ps_per_cell` | shift of a switching cell per further unary-cell equivalent at its edge | -0.1446 | -0.3928 | 0.009045 | extracted core | A |

### Checks of the drawn core and planted faults

| check | on | status | signoff's text |
|---|---|---|---|
| DRC | lawn_core | pass | no violation |
| LVS | lawn_core | pass | 394 devices and 44 ports match |
| extraction | lawn_core | pass | 3551 fF and 0 resistors of wiring in build/signoff/lawn_core/netlists/lawn_core.spice |
| planted fault | open_unit_gate_strap | caught | caught by lvs:lawn_core: nfet_01v8: 318 in the layout, 82 in the schematic (parallel ones as one); 381 nets in the layout, 126 in the schematic; in the layout, port vbn lacks 19 nfet_01v8 gate (and more) |
| planted fault | decoder_off_by_one | caught | caught by spec:decoder_bench: 16628 count (at most 0) at tt |
| planted fault | no_startup_sink | caught | caught by spec:startup_zero_state_final: 1.98234e-07 mA (at least 1.6, at most 2.4) at ss_cold; 3 values from 1.9823e-07 to 2.3057, 2 outside |
| planted fault | swapped_binary_weights | fail | no item of spec:sfdr_45mhz went from pass to fail (error sfdr_45mhz: 3 of 3 runs gave no value: at tt, the command of bench model exited with 1: model: the full scale found is 0.9701 mA, outside 1.6 to 2.4 mA (and more) |
| planted fault | driver_unequal_depth | caught | caught by spec:direction_difference: 700.5 ps (at most 10) at ss_cold; 3 values from 291.5 to 700.5, 3 outside |

The drawn core measures 35,394 um² (run B).

## Curves

### INL and DNL

![INL and DNL against code](linearity.png)

The grey band is the envelope of all 30 fixed-seed mismatch samples at tt, trim 16, and the line is the sample with the worst magnitude (sample 8 for INL at 0.1817 LSB, sample 30 for DNL at 0.1434 LSB). Bench linearity, extracted core, run A. The bench steps the codes in a slow transient with the bias generator driving the core, and reads each code once it has settled.

### Switching delay against output voltage

![switching delay](switching.png)

The delay from the latch clock's falling edge to the 50% point of one unary cell's current on outp, at six output levels over the swing, less its mean over the levels. The outputs are held at each level by sources and the other cells stay at code 127. At tt the cascoded cell spreads by 1.16 ps over the swing on outp and the plain pair (the quad without its cascodes, a schematic fixture of the bench) by 16.3 ps. With the swing set by the code through the loads, the turn-off edge on one output also moves with the number of cells that are on, by more than this spread at tt and ff_hot. Bench switching at tt, cell on the extracted core, run A.

### Spectrum at bin 3 of 64

![spectrum at 4.6875 MHz](spectrum.png)

The differential output of the tone bench at tt (4.6875 MHz at 100 MS/s, 64 samples), boxcar averaged over each sixteenth of a sample and transformed without a window. The transistor SFDR read from it is 55.52 dBc. Bench tone, whole DAC with the extracted core, run A.
The model's spectrum is that of the real-number model's waveform, which the tone bench wrote in the same run folder with parameters from block simulations at tt, read over the same 64 samples (model SFDR 55.50 dBc).

### Model SFDR against frequency

![model SFDR against frequency](model_sfdr.png)

SFDR of the real-number model in Icarus over 4096 samples at 8 tone frequencies, with the parameters that the model bench fitted at tt, beside the quantization floor of the same codes. At 45.0 MHz (bin 1843) it gives 65.46 dBc. The sweep runs outside CI (model), run D.

### Full scale against trim code

![full scale against trim](trim.png)

Full scale at code 255 for every trim code (tt, 1.8 V, 27 C), from 1.468 mA at trim 0 to 2.409 mA at trim 31. The smallest headroom of the unit source and the source cascode over the 32 codes is 51.4 mV. The sweep runs outside CI, one thread, on the trim bench's circuit and the netlist of a signoff trim run folder (extracted core), run C.

### Layout

![lawn_core](lawn_core.png)

The drawn core: the 16 by 16 unit array in its ring of dummies, the source cascodes and the row of 19 switch quads above it (`make layout_png`).
