* LAWN clocks: latch clock buffer and the later decoder clock

.subckt lawn_clock clk clkl clkd vddd vssd

* latch clock buffer, two stages of fan-out about 4 into 19 drivers
XB1P c1 clk vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB1N c1 clk vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2P clkl c1 vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.74 pd=9.16 ps=13.74
XB2N clkl c1 vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87

* decoder clock: four stages after the buffer, so the register moves after the latches close;
* clkd rises about 0.52 ns after the pin at tt with lawn_dac's loads (flow bench). The first two
* stages are long (l=0.25) for delay; at l=0.5 clkd came 1.15 ns after the pin at ss_cold and
* left 2.68 ns of setup to the falling edge against 3 ns.
XD1P d1 clkl vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD1N d1 clkl vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD2P d2 d1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD2N d2 d1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD3P d3 d2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD3N d3 d2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD4P clkd d3 vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD4N clkd d3 vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire load
Cd2 d2 vssd 5f
Cclkd clkd vssd 20f

.ends lawn_clock
