* LAWN binary switch quad of 8 units

.subckt lawn_quad_b8 i gp gn vbs outp outn vssa

* switches
* unary current density, fingers of up to four units as in lawn_quad_unary
XSP dp gp i vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 pd=8.58 as=2.32 ps=17.16
XSN dn gn i vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 pd=8.58 as=2.32 ps=17.16

* cascodes
* unary current density, fingers of up to four units as in lawn_quad_unary
* l 0.15: at l 0.25 the cascode's gate charge on dp, which the cell's own small current must
* move, left this cell's current 9 to 280 ps behind the unary cells' (design failures)
XCP outp vbs dp vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 pd=16.58 as=4.64 ps=33.16
XCN outn vbs dn vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 pd=16.58 as=4.64 ps=33.16

* keep-alive bleeds, as in lawn_quad_unary
* about half the unary bleed
XBP dp vbs i vssa sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBN dn vbs i vssa sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends lawn_quad_b8
