* LAWN unit current-source array with one source cascode per cell

.subckt lawn_array i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15 i16 i17 i18 vbn vbc vssa

* binary cell 0, 1 units
* unit: gm/ID 7.8 at L 4, 2.55 uA/um, vdsat 0.23 V at tt (0.21 V at ss_cold, trim 31)
XU0_0 a0 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
* cascode: gm/ID 17 at L 0.25 and ss_cold, vdsat 0.08 V
* Each cell's cascode is drawn beside its quad, so the long route from the array is on a<k>, behind the
* cascode; its fingers carry up to four units, as in the quads.
XC0 i0 vbc a0 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58

* binary cell 1, 2 units
XU1_0 a1 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU1_1 a1 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XC1 i1 vbc a1 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 pd=8.58 as=1.16 ps=8.58

* binary cell 2, 4 units
XU2_0 a2 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU2_1 a2 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU2_2 a2 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU2_3 a2 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XC2 i2 vbc a2 vssa sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=1 ad=2.32 pd=16.58 as=2.32 ps=16.58

* binary cell 3, 8 units
XU3_0 a3 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU3_1 a3 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU3_2 a3 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU3_3 a3 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU3_4 a3 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU3_5 a3 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU3_6 a3 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU3_7 a3 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XC3 i3 vbc a3 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.25 nf=2 ad=2.32 pd=16.58 as=4.64 ps=33.16

* unary cell 0, 16 units
XU4_0 a4 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU4_1 a4 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU4_2 a4 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU4_3 a4 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU4_4 a4 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU4_5 a4 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU4_6 a4 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU4_7 a4 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU4_8 a4 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU4_9 a4 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU4_10 a4 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU4_11 a4 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU4_12 a4 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU4_13 a4 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU4_14 a4 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU4_15 a4 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XC4 i4 vbc a4 vssa sky130_fd_pr__nfet_01v8 w=32 l=0.25 nf=4 ad=4.64 pd=33.16 as=6.96 ps=49.74

* unary cell 1, 16 units
XU5_0 a5 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU5_1 a5 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU5_2 a5 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU5_3 a5 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU5_4 a5 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU5_5 a5 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU5_6 a5 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU5_7 a5 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU5_8 a5 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU5_9 a5 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU5_10 a5 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU5_11 a5 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU5_12 a5 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU5_13 a5 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU5_14 a5 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU5_15 a5 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XC5 i5 vbc a5 vssa sky130_fd_pr__nfet_01v8 w=32 l=0.25 nf=4 ad=4.64 pd=33.16 as=6.96 ps=49.74

* unary cell 2, 16 units
XU6_0 a6 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU6_1 a6 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU6_2 a6 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU6_3 a6 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU6_4 a6 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU6_5 a6 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU6_6 a6 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU6_7 a6 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU6_8 a6 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU6_9 a6 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU6_10 a6 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU6_11 a6 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU6_12 a6 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU6_13 a6 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU6_14 a6 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU6_15 a6 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XC6 i6 vbc a6 vssa sky130_fd_pr__nfet_01v8 w=32 l=0.25 nf=4 ad=4.64 pd=33.16 as=6.96 ps=49.74

* unary cell 3, 16 units
XU7_0 a7 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU7_1 a7 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU7_2 a7 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU7_3 a7 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU7_4 a7 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU7_5 a7 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU7_6 a7 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU7_7 a7 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU7_8 a7 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU7_9 a7 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU7_10 a7 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU7_11 a7 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU7_12 a7 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU7_13 a7 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU7_14 a7 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU7_15 a7 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XC7 i7 vbc a7 vssa sky130_fd_pr__nfet_01v8 w=32 l=0.25 nf=4 ad=4.64 pd=33.16 as=6.96 ps=49.74

* unary cell 4, 16 units
XU8_0 a8 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU8_1 a8 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU8_2 a8 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU8_3 a8 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU8_4 a8 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU8_5 a8 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU8_6 a8 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU8_7 a8 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU8_8 a8 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU8_9 a8 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU8_10 a8 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU8_11 a8 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU8_12 a8 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU8_13 a8 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU8_14 a8 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU8_15 a8 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XC8 i8 vbc a8 vssa sky130_fd_pr__nfet_01v8 w=32 l=0.25 nf=4 ad=4.64 pd=33.16 as=6.96 ps=49.74

* unary cell 5, 16 units
XU9_0 a9 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU9_1 a9 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU9_2 a9 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU9_3 a9 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU9_4 a9 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU9_5 a9 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU9_6 a9 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU9_7 a9 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU9_8 a9 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU9_9 a9 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU9_10 a9 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU9_11 a9 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU9_12 a9 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU9_13 a9 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU9_14 a9 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU9_15 a9 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XC9 i9 vbc a9 vssa sky130_fd_pr__nfet_01v8 w=32 l=0.25 nf=4 ad=4.64 pd=33.16 as=6.96 ps=49.74

* unary cell 6, 16 units
XU10_0 a10 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU10_1 a10 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU10_2 a10 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU10_3 a10 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU10_4 a10 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU10_5 a10 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU10_6 a10 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU10_7 a10 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU10_8 a10 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU10_9 a10 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU10_10 a10 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU10_11 a10 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU10_12 a10 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU10_13 a10 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU10_14 a10 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU10_15 a10 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XC10 i10 vbc a10 vssa sky130_fd_pr__nfet_01v8 w=32 l=0.25 nf=4 ad=4.64 pd=33.16 as=6.96 ps=49.74

* unary cell 7, 16 units
XU11_0 a11 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU11_1 a11 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU11_2 a11 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU11_3 a11 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU11_4 a11 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU11_5 a11 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU11_6 a11 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU11_7 a11 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU11_8 a11 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU11_9 a11 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU11_10 a11 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU11_11 a11 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU11_12 a11 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU11_13 a11 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU11_14 a11 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU11_15 a11 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XC11 i11 vbc a11 vssa sky130_fd_pr__nfet_01v8 w=32 l=0.25 nf=4 ad=4.64 pd=33.16 as=6.96 ps=49.74

* unary cell 8, 16 units
XU12_0 a12 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU12_1 a12 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU12_2 a12 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU12_3 a12 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU12_4 a12 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU12_5 a12 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU12_6 a12 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU12_7 a12 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU12_8 a12 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU12_9 a12 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU12_10 a12 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU12_11 a12 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU12_12 a12 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU12_13 a12 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU12_14 a12 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU12_15 a12 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XC12 i12 vbc a12 vssa sky130_fd_pr__nfet_01v8 w=32 l=0.25 nf=4 ad=4.64 pd=33.16 as=6.96 ps=49.74

* unary cell 9, 16 units
XU13_0 a13 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU13_1 a13 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU13_2 a13 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU13_3 a13 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU13_4 a13 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU13_5 a13 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU13_6 a13 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU13_7 a13 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU13_8 a13 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU13_9 a13 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU13_10 a13 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU13_11 a13 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU13_12 a13 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU13_13 a13 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU13_14 a13 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU13_15 a13 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XC13 i13 vbc a13 vssa sky130_fd_pr__nfet_01v8 w=32 l=0.25 nf=4 ad=4.64 pd=33.16 as=6.96 ps=49.74

* unary cell 10, 16 units
XU14_0 a14 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU14_1 a14 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU14_2 a14 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU14_3 a14 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU14_4 a14 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU14_5 a14 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU14_6 a14 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU14_7 a14 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU14_8 a14 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU14_9 a14 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU14_10 a14 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU14_11 a14 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU14_12 a14 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU14_13 a14 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU14_14 a14 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU14_15 a14 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XC14 i14 vbc a14 vssa sky130_fd_pr__nfet_01v8 w=32 l=0.25 nf=4 ad=4.64 pd=33.16 as=6.96 ps=49.74

* unary cell 11, 16 units
XU15_0 a15 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU15_1 a15 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU15_2 a15 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU15_3 a15 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU15_4 a15 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU15_5 a15 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU15_6 a15 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU15_7 a15 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU15_8 a15 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU15_9 a15 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU15_10 a15 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU15_11 a15 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU15_12 a15 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU15_13 a15 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU15_14 a15 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU15_15 a15 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XC15 i15 vbc a15 vssa sky130_fd_pr__nfet_01v8 w=32 l=0.25 nf=4 ad=4.64 pd=33.16 as=6.96 ps=49.74

* unary cell 12, 16 units
XU16_0 a16 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU16_1 a16 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU16_2 a16 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU16_3 a16 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU16_4 a16 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU16_5 a16 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU16_6 a16 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU16_7 a16 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU16_8 a16 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU16_9 a16 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU16_10 a16 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU16_11 a16 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU16_12 a16 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU16_13 a16 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU16_14 a16 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU16_15 a16 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XC16 i16 vbc a16 vssa sky130_fd_pr__nfet_01v8 w=32 l=0.25 nf=4 ad=4.64 pd=33.16 as=6.96 ps=49.74

* unary cell 13, 16 units
XU17_0 a17 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU17_1 a17 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU17_2 a17 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU17_3 a17 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU17_4 a17 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU17_5 a17 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU17_6 a17 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU17_7 a17 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU17_8 a17 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU17_9 a17 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU17_10 a17 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU17_11 a17 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU17_12 a17 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU17_13 a17 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU17_14 a17 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU17_15 a17 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XC17 i17 vbc a17 vssa sky130_fd_pr__nfet_01v8 w=32 l=0.25 nf=4 ad=4.64 pd=33.16 as=6.96 ps=49.74

* unary cell 14, 16 units
XU18_0 a18 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU18_1 a18 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU18_2 a18 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU18_3 a18 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU18_4 a18 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU18_5 a18 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU18_6 a18 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU18_7 a18 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU18_8 a18 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU18_9 a18 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU18_10 a18 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU18_11 a18 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU18_12 a18 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU18_13 a18 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU18_14 a18 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XU18_15 a18 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 pd=6.58 as=0.87 ps=6.58
XC18 i18 vbc a18 vssa sky130_fd_pr__nfet_01v8 w=32 l=0.25 nf=4 ad=4.64 pd=33.16 as=6.96 ps=49.74

.ends lawn_array
