* LAWN top: decoder, latch clock buffer, switch drivers, bias generator and core
.subckt lawn_dac vdda vssa vddd vssd clk rst_n code0 code1 code2 code3 code4 code5 code6 code7
+ trim0 trim1 trim2 trim3 trim4 vref outp outn

* clocks
xclock clk clkl clkd vddd vssd lawn_clock

* decoder on the delayed clock
xdecoder clkd rst_n code0 code1 code2 code3 code4 code5 code6 code7
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ bin0 bin1 bin2 bin3 vddd vssd lawn_decoder

* switch drivers: binary cells 0 to 3, unary cells 4 to 18
xdriver0 bin0 clkl gp0 gn0 vbh vdda vssa lawn_driver
xdriver1 bin1 clkl gp1 gn1 vbh vdda vssa lawn_driver
xdriver2 bin2 clkl gp2 gn2 vbh vdda vssa lawn_driver
xdriver3 bin3 clkl gp3 gn3 vbh vdda vssa lawn_driver
xdriver4 therm0 clkl gp4 gn4 vbh vdda vssa lawn_driver
xdriver5 therm1 clkl gp5 gn5 vbh vdda vssa lawn_driver
xdriver6 therm2 clkl gp6 gn6 vbh vdda vssa lawn_driver
xdriver7 therm3 clkl gp7 gn7 vbh vdda vssa lawn_driver
xdriver8 therm4 clkl gp8 gn8 vbh vdda vssa lawn_driver
xdriver9 therm5 clkl gp9 gn9 vbh vdda vssa lawn_driver
xdriver10 therm6 clkl gp10 gn10 vbh vdda vssa lawn_driver
xdriver11 therm7 clkl gp11 gn11 vbh vdda vssa lawn_driver
xdriver12 therm8 clkl gp12 gn12 vbh vdda vssa lawn_driver
xdriver13 therm9 clkl gp13 gn13 vbh vdda vssa lawn_driver
xdriver14 therm10 clkl gp14 gn14 vbh vdda vssa lawn_driver
xdriver15 therm11 clkl gp15 gn15 vbh vdda vssa lawn_driver
xdriver16 therm12 clkl gp16 gn16 vbh vdda vssa lawn_driver
xdriver17 therm13 clkl gp17 gn17 vbh vdda vssa lawn_driver
xdriver18 therm14 clkl gp18 gn18 vbh vdda vssa lawn_driver

* bias and core
xbias vref trim0 trim1 trim2 trim3 trim4 vbn vbc vbs vbh vdda vssa lawn_bias
xcore gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18
+ vbn vbc vbs outp outn vssa lawn_core

* driver to switch gate routing, estimated wire load of about 40 um of metal 2 each
cgp0 gp0 vssa 4f
cgn0 gn0 vssa 4f
cgp1 gp1 vssa 4f
cgn1 gn1 vssa 4f
cgp2 gp2 vssa 4f
cgn2 gn2 vssa 4f
cgp3 gp3 vssa 4f
cgn3 gn3 vssa 4f
cgp4 gp4 vssa 4f
cgn4 gn4 vssa 4f
cgp5 gp5 vssa 4f
cgn5 gn5 vssa 4f
cgp6 gp6 vssa 4f
cgn6 gn6 vssa 4f
cgp7 gp7 vssa 4f
cgn7 gn7 vssa 4f
cgp8 gp8 vssa 4f
cgn8 gn8 vssa 4f
cgp9 gp9 vssa 4f
cgn9 gn9 vssa 4f
cgp10 gp10 vssa 4f
cgn10 gn10 vssa 4f
cgp11 gp11 vssa 4f
cgn11 gn11 vssa 4f
cgp12 gp12 vssa 4f
cgn12 gn12 vssa 4f
cgp13 gp13 vssa 4f
cgn13 gn13 vssa 4f
cgp14 gp14 vssa 4f
cgn14 gn14 vssa 4f
cgp15 gp15 vssa 4f
cgn15 gn15 vssa 4f
cgp16 gp16 vssa 4f
cgn16 gn16 vssa 4f
cgp17 gp17 vssa 4f
cgn17 gn17 vssa 4f
cgp18 gp18 vssa 4f
cgn18 gn18 vssa 4f

* latch clock line across 19 drivers, estimated wire load
cclkl clkl vssd 20f

* supply decoupling, nfet_01v8 gate capacitors of about 9 fF/um2
xdecapa0 vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdecapa1 vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdecapd0 vssd vddd vssd vssd sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends lawn_dac
