# Decoder bench and flow

The decoder has two benches of its own in `signoff/lawn.toml`, both command benches with no
corners, whose rows sit at tt. `make logic` and `make flow` run the same scripts outside
signoff, into `build/logic` and `build/flow`.

## Logic bench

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

## Flow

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
| clk_latch (virtual) | the drivers' latches | falling: pin to clkl falling (latches open); rising: pin to clki, the local clock in driver 9, rising (latches closed) |

therm and bin have a max output delay of 0 on the falling edge of clk_latch, so setup means
settled before the latches open on the edge that switches the cells, and a min output delay
of 0 on its rising edge, so hold means unchanged until the latches have closed. Every delay
is derated by 5% (early 0.95, late 1.05, cells and nets). The flow leaves out its port
buffers, whose delay cells added 0.45 ns to every output at the slow corner.

| corner | Liberty | clkd rise | latch open | latch closed | setup slack | hold slack |
|---|---|---|---|---|---|---|
| slow (ss, 1.60 V, 100 C) | ss_100C_1v60 | 0.733 ns | 0.188 ns | 0.320 ns | 3.117 ns | 1.528 ns |
| fast (ff, 1.95 V, -40 C) | ff_n40C_1v95 | 0.373 ns | 0.119 ns | 0.173 ns | 4.297 ns | 0.586 ns |
| ss_cold (ss, 1.62 V, -40 C) | ss_n40C_1v60 | 0.771 ns | 0.190 ns | 0.320 ns | 3.054 ns | 1.621 ns |
| ff_hot (ff, 1.98 V, 105 C) | ff_100C_1v95 | 0.388 ns | 0.123 ns | 0.185 ns | 4.258 ns | 0.612 ns |

The rows take the worse of slow and fast: 0 route violations (decoder_route), setup slack
3.117 ns (decoder_setup) and hold slack 0.586 ns (decoder_hold). The last two lines time the
plan's margins at ss_cold and ff_hot on the nearest Liberty and gate nothing: setup at
ss_cold keeps its 3 ns (3.054 ns) and hold at ff_hot its 100 ps (0.612 ns), since lawn_clock's
first two delay stages were shortened (see the design failures). The figures come from
`signoff sim signoff/lawn.toml flow` on commit 9bdf842, with the drivers' local clock buffers
(the OpenROAD flow alone took 55 s of wall time and 61 s of CPU). The slacks are timed on the
routed decoder with the flow's own SPEF, and the clock delays come from the schematics of
lawn_clock and lawn_driver and the decoder's gates.
