* LAWN switch driver: latch open while clk is low, outputs at the reduced high level

* Each output stage has a latch of its own, one on d and one on its inverse, so gp and gn move at one
* depth after the edge. Fed from q and qb of one latch, gn moved an inverter later, and steering to outn
* turned both switches off at once.
.subckt lawn_driver d clk gp gn vbh vdda vssa

* local clock buffer
* The latches' clock gates take a charge that depends on whether their nodes flip, so on the shared clkl
* line the edge moved with the number of cells switching. Two local inverters keep that load off clkl, which
* now sees only XCIP and XCIN. The latches run on clkb and clki.
XCIP clkb clk vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XCIN clkb clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XKIP clki clkb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XKIN clki clkb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* input inverters
* d settles while the latches hold, so these add no delay at the edge. When a latch opens, its node dumps
* charge into the inverter that drives it, and a disturbed input slows that latch. Each latch input is
* therefore driven by its own inverter from a quiet node (db from d, dd from x), at twice the latch's size.
XDBP db d vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XDBN db d vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XXP x d vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XXN x d vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDDP dd x vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XDDN dd x vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* latch of gp, on d, open while clkb is high and clki low
XTPN dd clkb np vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTPP dd clki np vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* skewed inverter: a strong fall turns the pull-up on early, a slow rise holds the pull-down back
* The falling gate must wait until the rising one is near V_H, because the switch runs only 50 to 110 mV
* above its threshold there. The gates then cross above the source plus a threshold in both directions.
XBPP qbp np vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBPN qbp np vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQPP qp qbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQPN qp qbp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFPN qp clki np vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFPP qp clkb np vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* latch of gn, on the inverse of d, a copy of the one above
XTNN db clkb nn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTNP db clki nn vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBNP qbn nn vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBNN qbn nn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQNP qn qbn vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQNN qn qbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFNN qn clki nn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFNP qn clkb nn vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* own supply path of the output stages: 2 kohm from vbh and 0.8 pF here, so an edge draws on its own charge
* w 0.69 l 3.9: about 2 kohm of res_high_po
XRH vbh vh vssa sky130_fd_pr__res_high_po w=0.69 l=3.9
* nfet_01v8 gate capacitor, 10 x 10 um
XCH vssa vh vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output stages at V_H: a strong lvt pull-up and a weak pull-down shift the crossing high
XOPP gp qbp vh vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOPN gp qbp vssa vssa sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
XONP gn qbn vh vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XONN gn qbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78

* estimated wire load
Cclkb clkb vssa 1f
Cclki clki vssa 1f
Cdb db vssa 1f
Cx x vssa 1f
Cdd dd vssa 1f
Cnp np vssa 1f
Cqp qp vssa 1f
Cqbp qbp vssa 1f
Cnn nn vssa 1f
Cqn qn vssa 1f
Cqbn qbn vssa 1f

.ends lawn_driver
