* lawn_opamp: two-stage Miller op-amp with a pfet_01v8_lvt input pair
* ibias is the gate of its PMOS bias diode: the current sunk from it sets the tail (1x) and the second stage (8x).

.subckt lawn_opamp inp inn out ibias vdda vssa

* bias diode and tail
* 1.9 uA at L 2: gm/ID 9.5, vdsat 0.17 V at tt
XMB ibias ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XM5 tail ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74

* input pair
* The wells sit on the tail node, so the pair has no body effect and the tail keeps its headroom at ss_cold.
* 0.95 uA each at L 1: gm/ID 16 at tt, 18 at ss_cold, vsg 0.66 V at ss_cold
XM1 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM2 n1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* mirror load
* gm/ID 14 at L 2
XM3 d1 d1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 n1 d1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage
* 16 fingers of the load's device carry 8x the tail current at the load's density, so the stage has no systematic offset
XM6 out n1 vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=2 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XM7 out ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86

* Miller compensation
* The series resistor moves the zero of the Miller capacitor into the left half-plane.
XRZ n1 nz vssa sky130_fd_pr__res_high_po w=1.41 l=40
XCC nz out sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends lawn_opamp
