* LAWN unary switch quad: lvt switch pair with an lvt cascode pair above it

.subckt lawn_quad_unary i gp gn vbs outp outn vssa

* switches
* 1 um fingers, one per unit: gm/ID 19 at L 0.15, 8.4 uA/um at ss_cold, trim 31
XSP dp gp i vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=16 ad=2.32 pd=20.64 as=2.61 ps=23.22
XSN dn gn i vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=16 ad=2.32 pd=20.64 as=2.61 ps=23.22

* cascodes
* 2 um fingers, one per unit: wide and weak to keep vbs low at ss_cold
XCP outp vbs dp vssa sky130_fd_pr__nfet_01v8_lvt w=32 l=0.25 nf=16 ad=4.64 pd=36.64 as=5.22 ps=41.22
XCN outn vbs dn vssa sky130_fd_pr__nfet_01v8_lvt w=32 l=0.25 nf=16 ad=4.64 pd=36.64 as=5.22 ps=41.22

Cdp dp vssa 4f $ estimated wire load
Cdn dn vssa 4f $ estimated wire load

.ends lawn_quad_unary
