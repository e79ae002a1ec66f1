* LAWN binary switch quad of 4 units

.subckt lawn_quad_b4 i gp gn vbs outp outn vssa

* switches
* unary current density, fingers of up to four units as in lawn_quad_unary
XSP dp gp i vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 pd=8.58 as=1.16 ps=8.58
XSN dn gn i vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 pd=8.58 as=1.16 ps=8.58

* cascodes
* unary current density, fingers of up to four units as in lawn_quad_unary
* l 0.15: at l 0.25 the cascode's gate charge on dp, which the cell's own small current must
* move, left this cell's current 9 to 280 ps behind the unary cells' (design failures)
XCP outp vbs dp vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 pd=16.58 as=2.32 ps=16.58
XCN outn vbs dn vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 pd=16.58 as=2.32 ps=16.58

* keep-alive bleeds, as in lawn_quad_unary
* two l 10 devices in series, a quarter of the unary bleed
XBP1 dp vbs bp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBP2 bp vbs i vssa sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBN1 dn vbs bn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBN2 bn vbs i vssa sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends lawn_quad_b4
