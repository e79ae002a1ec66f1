* Plain switch pair for comparison: the unary quad's switches without their cascodes, and one unary cell

.subckt lawn_plain_quad i gp gn outp outn vssa
* switches as in lawn_quad_unary, drains on the outputs
XSP outp gp i vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=16 ad=2.32 pd=20.64 as=2.61 ps=23.22
XSN outn gn i vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=16 ad=2.32 pd=20.64 as=2.61 ps=23.22
.ends lawn_plain_quad

.subckt lawn_plain_cell i vbn vbc vssa
* 16 units and the source cascode, as a unary cell of lawn_array
XU0 a vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU1 a vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU2 a vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU3 a vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU4 a vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU5 a vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU6 a vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU7 a vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU8 a vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU9 a vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU10 a vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU11 a vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU12 a vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU13 a vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU14 a vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU15 a vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XC i vbc a vssa sky130_fd_pr__nfet_01v8 w=32 l=0.25 nf=16 ad=4.64 pd=36.64 as=5.22 ps=41.22
Ca a vssa 64f $ estimated wire load
Ci i vssa 15f $ estimated wire load
.ends lawn_plain_cell
