* small top level
.subckt lawn_dac clk code vref outp outn vdda vssa
xcore g 0 vbn outp
+ outn vssa lawn_core
.ends
