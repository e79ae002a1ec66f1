* LAWN switch stack replica: switch gate high level vbh and switch cascode bias vbs

.subckt lawn_replica vbn vbc vbs vbh vdda vssa

* stack replica: two units, their source cascode, switch and switch cascode at the unary density
XU1 a vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU2 a vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XC i vbc a vssa sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87
XS d vbh i vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
XK vdda vbs d vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16

* source cascode margin: one unit current across RC
XRC1 i ic vssa sky130_fd_pr__res_high_po w=1.41 l=41
XRC2 ic t vssa sky130_fd_pr__res_high_po w=1.41 l=41
XT t vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* pmos reference
XPR pb pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR pb vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* vbh loop amplifier
XPT1 tail1 pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIA1 m1 a tail1 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIB1 o1 t tail1 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLA1 m1 m1 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLB1 o1 m1 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCO1 vssa o1 vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* vbh output stage, flipped voltage follower
XPO vbh pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=6 ad=3.48 as=4.06 pd=27.48 ps=32.06
XF1 x o1 vbh vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFB x vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XF2 vbh x vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switch margin chain: switch cascode diode over RS, sunk by one unit
XKD vbs vbs e vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRS1 e es vssa sky130_fd_pr__res_high_po w=1.41 l=44
XRS2 es f vssa sky130_fd_pr__res_high_po w=1.41 l=44
XF f vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* vbs loop: holds f on i
XPT2 tail2 pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIA2 m2 i tail2 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIB2 o2 f tail2 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLA2 m2 m2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLB2 o2 m2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG g o2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPG g g vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPS vbs g vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* decoupling
XDH vssa vbh vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDS vssa vbs vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends lawn_replica
