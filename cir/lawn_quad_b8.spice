* LAWN binary switch quad of 8 units

.subckt lawn_quad_b8 i gp gn vbs outp outn vssa

* switches
* unary current density, one 1 um finger per unit
XSP dp gp i vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=8 ad=1.16 pd=10.32 as=1.45 ps=12.9
XSN dn gn i vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=8 ad=1.16 pd=10.32 as=1.45 ps=12.9

* cascodes
* unary current density, one 2 um finger per unit
XCP outp vbs dp vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.25 nf=8 ad=2.32 pd=18.32 as=2.9 ps=22.9
XCN outn vbs dn vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.25 nf=8 ad=2.32 pd=18.32 as=2.9 ps=22.9

* keep-alive bleeds, as in lawn_quad_unary
* about half the unary bleed
XBP dp vbs i vssa sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBN dn vbs i vssa sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends lawn_quad_b8
