* lawn_bias: cascode bias generator with a 5-bit full-scale trim

* The reference loop is drawn open between the reference resistor (sense) and the op-amp input (feedback),
* so that the stability testbench can break it. lawn_bias closes it.
.subckt lawn_bias_open vref trim0 trim1 trim2 trim3 trim4 vbn vbc vbs vbh vdda vssa sense feedback

* reference loop
* The op-amp holds vref on sense, so 15.4 uA flows in 39 kohm at tt.
* l 40.86 centres the untrimmed full scale at 1.95 mA at tt, trim 16, with the switch drains' bleeds.
Xamp feedback vref gate ibias vdda vssa lawn_opamp
XRR1 sense r1 vssa sky130_fd_pr__res_high_po w=1.41 l=40.86
XRR2 r1 r2 vssa sky130_fd_pr__res_high_po w=1.41 l=40.86
XRR3 r2 r3 vssa sky130_fd_pr__res_high_po w=1.41 l=40.86
XRR4 r3 vssa vssa sky130_fd_pr__res_high_po w=1.41 l=40.86

* PMOS mirror, one finger 0.48 uA
* L 2, 0.96 uA/um: gm/ID 7, vdsat 0.23 V at tt
XMR dref gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=32 ad=2.32 as=2.465 pd=25.28 ps=26.86
XSR sense vssa dref vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=32 ad=2.32 as=2.465 pd=25.28 ps=26.86

* trim legs, (48 + trim) fingers into the unit replica
* The reference branch carries the same always-on switch as the legs, so their drains see alike.
XM48 d48 gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=48 ad=3.48 as=3.625 pd=37.92 ps=39.5
XS48 vbn vssa d48 vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=48 ad=3.48 as=3.625 pd=37.92 ps=39.5
XM1 d1 gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS1 vbn off0 d1 vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2 d2 gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
XS2 vbn off1 d2 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
XM4 d4 gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
XS4 vbn off2 d4 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
XM8 d8 gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=8 ad=0.58 as=0.725 pd=6.32 ps=7.9
XS8 vbn off3 d8 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=8 ad=0.58 as=0.725 pd=6.32 ps=7.9
XM16 d16 gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=16 ad=1.16 as=1.305 pd=12.64 ps=14.22
XS16 vbn off4 d16 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=16 ad=1.16 as=1.305 pd=12.64 ps=14.22

* trim inverters
XN0 off0 trim0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP0 off0 trim0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 off1 trim1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 off1 trim1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 off2 trim2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 off2 trim2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3 off3 trim3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 off3 trim3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN4 off4 trim4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4 off4 trim4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* unit replica, four copies of the array's unit source under four fingers of its cascode
* The cascode gives the replica the array's drain voltage, so the units copy its current without
* channel-length error. 30.6 uA at trim 16 gives 7.65 uA a unit.
XU1 ar vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU2 ar vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU3 ar vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU4 ar vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCU vbn vbc ar vssa sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* cascode bias
* One cascode finger, diode-connected, stands on five reference-resistor segments. 18 fingers of the mirror
* put 18/32 of vref/4 on each segment, so the unit drains sit near 0.40 V at every corner. The unit source's
* V_DSAT reaches about 0.34 V at ff_hot, where 17 fingers left it only 38 mV at trim 16.
XMC dc gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=9 l=2 nf=18 ad=1.305 as=1.45 pd=14.22 ps=15.8
XSC vbc vssa dc vdda sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=18 ad=1.305 as=1.45 pd=14.22 ps=15.8
XCD vbc vbc vcs vssa sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRC1 vcs c1 vssa sky130_fd_pr__res_high_po w=1.41 l=40.86
XRC2 c1 c2 vssa sky130_fd_pr__res_high_po w=1.41 l=40.86
XRC3 c2 c3 vssa sky130_fd_pr__res_high_po w=1.41 l=40.86
XRC4 c3 c4 vssa sky130_fd_pr__res_high_po w=1.41 l=40.86
XRC5 c4 vssa vssa sky130_fd_pr__res_high_po w=1.41 l=40.86
* vbc decoupling, 10 pF of nfet_01v8 gate
* Every cell's common source dips as it switches and kicks vbc through 510 um of source cascodes. Without
* this the kick of a full-scale step reached 7 mV and took 40 ns to leave through the diode.
XDC1 vssa vbc vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDC2 vssa vbc vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDC3 vssa vbc vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* op-amp bias, 4 fingers (1.9 uA)
XMO dbias gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
XSO nbias vssa dbias vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
XNB nbias nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNC ibias nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* The op-amp's bias comes from the loop it regulates, so the loop has a zero-current state. While nbias is low,
* the weak pull-up holds kick high and XST sinks current from the op-amp's bias diode. Once the loop runs,
* nbias turns XSN on and XST off, and only the pull-up's current is left.
* l 20 on the high-threshold pfet: 0.31 to 0.84 uA standing current from ss_cold to ff_hot
XSP kick vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sinks the pull-up's current with kick within 31 mV of ground once nbias is at its 0.70 to 0.79 V
XSN kick nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 11 to 16 uA into the bias diode with kick high, 6 pA at most with kick low
XST ibias kick vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* switch stack replica: vbs and vbh
Xreplica vbn vbc vbs vbh vdda vssa lawn_replica

.ends lawn_bias_open

.subckt lawn_bias vref trim0 trim1 trim2 trim3 trim4 vbn vbc vbs vbh vdda vssa
Xloop vref trim0 trim1 trim2 trim3 trim4 vbn vbc vbs vbh vdda vssa sense sense lawn_bias_open
.ends lawn_bias
