* deck without its cells
xcore high 0 vbn outp outn 0 lawn_core
.end
