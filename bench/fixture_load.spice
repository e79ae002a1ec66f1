* LAWN output load: 100 ohm res_high_po to vdda and 1 pF on each output
.subckt lawn_load outp outn vdda vss
* w 5.73 l 0.48: 100 ohm at tt, head resistance included
xrp vdda outp vss sky130_fd_pr__res_high_po w=5.73 l=0.48
xrn vdda outn vss sky130_fd_pr__res_high_po w=5.73 l=0.48
* 22.2 um square of MIM: 1.0 pF
xcp outp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn outn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends lawn_load
