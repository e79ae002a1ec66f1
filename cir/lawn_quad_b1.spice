* LAWN binary switch quad of 1 unit

.subckt lawn_quad_b1 i gp gn vbs outp outn vssa

* switches
* unary current density, one 1 um finger per unit
XSP dp gp i vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58
XSN dn gn i vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58

* cascodes
* unary current density, one 2 um finger per unit
XCP outp vbs dp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58
XCN outn vbs dn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58

Cdp dp vssa 1f $ estimated wire load
Cdn dn vssa 1f $ estimated wire load

.ends lawn_quad_b1
