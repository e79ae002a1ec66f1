* small deck on the bias alone; lawn_core is only named in a comment and a parameter
.include cells.spice
xbias vref vbn vdda 0 lawn_bias cell=lawn_core
* xcore high 0 vbn outp outn 0 lawn_core
.end
