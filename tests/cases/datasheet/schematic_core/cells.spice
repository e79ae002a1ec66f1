* The cells of bench small
* lawn_core
.subckt lawn_core gp gn vbn outp outn vssa
xswitchp outp gp a vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xswitchn outn gn a vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xunit a vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=4
.ends
