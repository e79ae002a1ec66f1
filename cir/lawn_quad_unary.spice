* LAWN unary switch quad: lvt switch pair with an lvt cascode pair above it

.subckt lawn_quad_unary i gp gn vbs outp outn vssa

* switches
* 4 um fingers, four units a finger: gm/ID 19 at L 0.15, 8.4 uA/um at ss_cold, trim 31
* Each drawn finger is a device of its own in the extracted core, so fingers of four units keep the
* benches' run time near the schematic's.
XSP dp gp i vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 pd=17.16 as=3.48 ps=25.74
XSN dn gn i vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 pd=17.16 as=3.48 ps=25.74

* cascodes
* 8 um fingers, four units a finger: wide and weak to keep vbs low at ss_cold
XCP outp vbs dp vssa sky130_fd_pr__nfet_01v8_lvt w=32 l=0.25 nf=4 ad=4.64 pd=33.16 as=6.96 ps=49.74
XCN outn vbs dn vssa sky130_fd_pr__nfet_01v8_lvt w=32 l=0.25 nf=4 ad=4.64 pd=33.16 as=6.96 ps=49.74

* keep-alive bleeds, gate at vbs
* Each side passes a fixed bleed to i, also while its switch is off. The off node then sits about 0.2 V above
* its on level instead of creeping up to 1.3 V through the cascode, so the turn-on delay no longer depends on
* how long the switch was off. The bleed reaches the off output, so every cell loses the same share of its
* weight (0.7% at tt) and the code dependence stays linear.
* 0.45 uA at tt, 0.4% of the cell
XBP dp vbs i vssa sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBN dn vbs i vssa sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends lawn_quad_unary
