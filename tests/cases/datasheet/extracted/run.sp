* small deck on the core
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include cells.spice
* the instance is split over two lines
xcore high 0 vbn
+ outp outn 0 lawn_core
.end
