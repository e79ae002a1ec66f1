* LAWN switch stack replica: switch gate high level vbh and switch cascode bias vbs

* Both loops are drawn open between each amplifier's output (o1, o2) and its source follower's gate
* (g1, g2), so that the loop testbench can break them. lawn_replica closes them.
.subckt lawn_replica_open vbn vbc vbs vbh vdda vssa o1 g1 o2 g2

* stack replica: two units, their source cascode, switch and switch cascode at the unary density
XU1 a vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU2 a vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XC i vbc a vssa sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87
XS d vbh i vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
XK vdda vbs d vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16

* source cascode margin: one unit current across RC
* l 49 puts vbh at ss_cold, trim 16, where it sat when the stack headroom was planned
XRC1 i ic vssa sky130_fd_pr__res_high_po w=1.41 l=49
XRC2 ic t vssa sky130_fd_pr__res_high_po w=1.41 l=49
XT t vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* pmos reference
XPR pb pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR pb vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* vbh loop amplifier
* The source cascode's drain conductance feeds i back to the a input with the wrong sign. That path
* leaves about 29 dB of loop gain, so t sits 3 to 8 mV above a at the corners (and 3 to 7 mV below it at
* ff, res high, 105 C, 1.62 V), and RC's length allows for it.
XPT1 tail1 pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIA1 m1 a tail1 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIB1 o1 t tail1 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLA1 m1 m1 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLB1 o1 m1 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dominant pole, about 1 pF: unity gain 3 to 4 MHz
XCO1 o1 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* vbh output stage, pmos source follower
* A follower adds one pole and no loop of its own. A flipped voltage follower in its place had 30 degrees
* of local margin near 200 MHz at tt.
* A full-scale step takes about 0.5 pC from the drivers' 15 pF of local supply, and vbh must give it back
* well within a sample. The first cut's 45 uA follower left vbh more than 10 mV low for 40 ns and the output
* 0.6 LSB short, so the follower was raised to 180 uA.
* The drivers' average draw on vbh follows how many cells switch, faster than the loop can follow, and at
* 180 uA the follower's 1/gm turned that into a vbh walk that moved every gate edge with the code. At 900 uA
* (tt) the bin-15 residual rose from 65.4 to 67.3 dBc in the one-off runs (design failures).
XPO vbh pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=480 l=1 nf=120 ad=69.6 as=70.18 pd=549.5 ps=572.5
* high-threshold pfet at low density: holds o1 near 0.4 to 0.65 V, where the amplifier works at every corner
XF1 vssa g1 vbh vdda sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=50 ad=29 as=29.58 pd=229 ps=233.6

* switch margin chain: switch cascode diode over RS, sunk by a copy of the cascode bias branch
* A unit on vbn made the margin grow with the trim code, and at ss_cold and trim 31 the loop wanted vbs above
* vdda (1.627 V at 1.62 V). XV copies lawn_bias's XCD on the same five resistor segments, so with vbc on its gate
* it sinks the untrimmed branch current (8.3 uA at tt) at every trim code. l 43.5 leaves vbs at trim 16 where
* the unit left it, or up to 12 mV higher, at each corner.
XKD vbs vbs e vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRS1 e es vssa sky130_fd_pr__res_high_po w=1.41 l=43.5
XRS2 es f vssa sky130_fd_pr__res_high_po w=1.41 l=43.5
XV f vbc v0 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRV1 v0 v1 vssa sky130_fd_pr__res_high_po w=1.41 l=40.86
XRV2 v1 v2 vssa sky130_fd_pr__res_high_po w=1.41 l=40.86
XRV3 v2 v3 vssa sky130_fd_pr__res_high_po w=1.41 l=40.86
XRV4 v3 v4 vssa sky130_fd_pr__res_high_po w=1.41 l=40.86
XRV5 v4 vssa vssa sky130_fd_pr__res_high_po w=1.41 l=40.86

* vbs loop amplifier: holds f on i
XPT2 tail2 pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIA2 m2 i tail2 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIB2 o2 f tail2 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLA2 m2 m2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLB2 o2 m2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dominant pole, about 1 pF
* A current-output stage into vbs made vbs a second integrating node beside o2, and the loop oscillated
* at 28 MHz. The follower below drives vbs from a low impedance, so o2 holds the only slow pole.
XCO2 o2 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* vbs output stage, pmos source follower
* vbs comes within 40 to 55 mV of vdda at ss_cold and trim 24 to 31. On pb, XPO2 had a V_DSAT near 0.2 V there,
* went into triode at 8 to 12 uA and left the follower off, so the loop lost vbs. It now has its own low-density
* reference (XPR2 at one unit) and mirrors seven units with a V_DSAT of about 72 mV at ss_cold, so it still gives
* the chain and the follower their current in mild triode and the loop keeps vbs.
XNR2 pb2 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPR2 pb2 pb2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=6.38 pd=45.8 ps=50.4
XPO2 vbs pb2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=280 l=1 nf=56 ad=40.6 as=41.18 pd=320.6 ps=325.2
* Six units at this density keep o2 at 0.66 to 0.80 V, near the load diode m2, so the amplifier's offset stays
* within about 4 mV at the corners and the follower's gm keeps the loop's phase margin. The earlier w 4 at
* l 0.5 had a smaller V_SG and put o2 against the top of its swing at ff, 105 C, 1.62 V.
XF3 vssa g2 vbs vdda sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.5 nf=3 ad=0.87 as=1.16 pd=6.58 ps=8.58

* decoupling
XDH vssa vbh vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDS vssa vbs vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends lawn_replica_open

.subckt lawn_replica vbn vbc vbs vbh vdda vssa
Xloop vbn vbc vbs vbh vdda vssa o1 o1 o2 o2 lawn_replica_open
.ends lawn_replica
