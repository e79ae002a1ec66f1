* small tone deck: the core is placed by the top level that it includes
.include cells.spice
.include ../dac.spice
xdac clk code vref outp outn vdda 0 lawn_dac
.end
