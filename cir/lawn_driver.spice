* LAWN switch driver: latch open while clk is low, outputs at the reduced high level

.subckt lawn_driver d clk gp gn vbh vdda vssa

* local clock inverse
XCIP clkb clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCIN clkb clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input transmission gate, open while clk is low
XTIN d clkb n1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTIP d clk n1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* storage pair
XI1P qb n1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI1N qb n1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2P q qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2N q qb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* feedback transmission gate, closed while clk is high
XTFN q clk n1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTFP q clkb n1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* own supply path of the output stage: 2 kohm from vbh and 0.8 pF here, so an edge draws on its own charge
* w 0.69 l 3.9: about 2 kohm of res_high_po
XRH vbh vh vssa sky130_fd_pr__res_high_po w=0.69 l=3.9
* nfet_01v8 gate capacitor, 10 x 10 um
XCH vssa vh vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output stage at V_H: a strong lvt pull-up and a weak pull-down shift the crossing high
XOPP gp qb vh vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOPN gp qb vssa vssa sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
XONP gn q vh vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XONN gn q vssa vssa sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78

* estimated wire load
Cn1 n1 vssa 1f
Cq q vssa 1f
Cqb qb vssa 1f

.ends lawn_driver
