# Sign-off run

These notes go with the results table of the [README](../README.md), from the CI run (`.ci/run` on
a clean clone) of commit 26167cd.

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
