# Sign-off run

These notes go with the results table of the [README](../README.md), from the CI run (`.ci/run` on
a clean clone) of commit ed0695d.

The delay spread is judged twice, in `signoff/lawn.toml` and on lawn_core alone in
`signoff/lawn_core.toml` (same figures), which also passes the core's DRC (KLayout and Magic),
LVS (netgen) and extraction.

Five faults are planted by signoff's fault passes. In that run four were caught:
`tests/faults/driver_unequal_depth.patch` (a driver's two output stages fed from signals of
unequal depth again) fails direction_difference of the switching bench,
`tests/faults/no_startup_sink.patch` leaves the bias at zero current after the zero-current
state and fails startup_zero_state_final, `tests/faults/decoder_off_by_one.patch` fails
decoder_bench, and `tests/faults/open_unit_gate_strap.patch` leaves one unit row's gate strap
open and fails LVS of lawn_core. The fifth, `tests/faults/swapped_binary_weights.patch` (cells 2
and 3 exchange units in the schematic and the layout), was not counted: the model bench's
cell-timing record then checked each step against the cells' nominal weights and stopped, so
sfdr_45mhz had no value rather than a failing one. The record now checks each step against the
cells' own currents from the model's cell staircase, so that a circuit with wrong weights
reaches the model's rows.

Four project rows are missed and stand in `signoff/pending` with their figures: residual_bin15
and model_residual_bin15 at ss_cold (68.10 dBc and 5.55 dB), binary_offset at every corner (up
to 210.7 ps) and vbh_regulation (6.80 mV at ss_cold). model_residual, missed in earlier runs, is
met at every corner (1.41, 0.52 and 0.60 dB) since the model takes each cell's timing. CI
prints the pending list, which also holds one row whose reason starts with 'tool:'.

The linearity bench steps the 256 codes in a slow transient with the bias generator driving
the core, because each point of a `.dc` sweep would start from scratch and fall back to gmin
stepping (T4 in the design review, and the design failures).

That CI run took 45.7 minutes (2741 s) on 8 cores, over the 30 minutes that CI should keep, so
`ci_time` stands in the pending list. The rows of `signoff/lawn.toml` took 2129 s and its fault
pass 553 s, while `signoff/lawn_core.toml` ran its rows in 1550 s on two cores beside it. The
tone bench plays both tones and runs the model's block simulations and cell-timing record at
each corner, and the model bench runs them again for the 45.0 MHz row. signoff's time-outs are
doubled in `signoff/lawn.toml`, since the tone bench alone at tt takes about 16 minutes and
passed 30 minutes beside the other benches in the CI run before.

The clean-clone CI run of 09f570f, which changed documents alone, took 57.0 minutes on the same
8 cores, with nothing else on the machine, and 391 CPU-minutes. At its peak 15.1 GB were in use
(read from `free` every 5 s). The rows of `signoff/lawn.toml` took 2612 s and its fault pass
739 s, and that pass caught its four faults, swapped_binary_weights included. The rows of
`signoff/lawn_core.toml` took 1774 s beside them, and its fault pass caught the layout fault.
The four missed rows read the same figures as in the run of ed0695d.
