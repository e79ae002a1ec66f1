* LAWN glitch and step settling: full-scale steps held five samples each way, then 127 to 128 and back, trim 16
.include ../cir/lawn_dac.spice
.include fixture_load.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* clk rises at n 10 ns and falls at n 10 ns + 5 ns; code moves on the falling edges
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_source clk 50
vrst rst_n_source 0 pwl(0 0 7.5n 0 7.6n {vdd})
rrst rst_n_source rst_n 50

* launched codes 0 0 0, 255 five times, 0 five times, 127 127 128 128 127 127, one a period from 5 ns
vcode0 code0_source 0 pwl(0 0 35n 0 35.1n {vdd} 85n {vdd} 85.1n 0 135n 0 135.1n {vdd} 155n {vdd} 155.1n 0 175n 0 175.1n {vdd})
vcode1 code1_source 0 pwl(0 0 35n 0 35.1n {vdd} 85n {vdd} 85.1n 0 135n 0 135.1n {vdd} 155n {vdd} 155.1n 0 175n 0 175.1n {vdd})
vcode2 code2_source 0 pwl(0 0 35n 0 35.1n {vdd} 85n {vdd} 85.1n 0 135n 0 135.1n {vdd} 155n {vdd} 155.1n 0 175n 0 175.1n {vdd})
vcode3 code3_source 0 pwl(0 0 35n 0 35.1n {vdd} 85n {vdd} 85.1n 0 135n 0 135.1n {vdd} 155n {vdd} 155.1n 0 175n 0 175.1n {vdd})
vcode4 code4_source 0 pwl(0 0 35n 0 35.1n {vdd} 85n {vdd} 85.1n 0 135n 0 135.1n {vdd} 155n {vdd} 155.1n 0 175n 0 175.1n {vdd})
vcode5 code5_source 0 pwl(0 0 35n 0 35.1n {vdd} 85n {vdd} 85.1n 0 135n 0 135.1n {vdd} 155n {vdd} 155.1n 0 175n 0 175.1n {vdd})
vcode6 code6_source 0 pwl(0 0 35n 0 35.1n {vdd} 85n {vdd} 85.1n 0 135n 0 135.1n {vdd} 155n {vdd} 155.1n 0 175n 0 175.1n {vdd})
vcode7 code7_source 0 pwl(0 0 35n 0 35.1n {vdd} 85n {vdd} 85.1n 0 155n 0 155.1n {vdd} 175n {vdd} 175.1n 0)
rcode0 code0_source code0 50
rcode1 code1_source code1 50
rcode2 code2_source code2 50
rcode3 code3_source code3 50
rcode4 code4_source code4 50
rcode5 code5_source code5 50
rcode6 code6_source code6 50
rcode7 code7_source code7 50

* trim 16 and the reference
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4_source 0 {vdd}
rtrim4 trim4_source trim4 50
vref vref_source 0 0.6
rref vref_source vref 1k

xdac vdda 0 vddd 0 clk rst_n code0 code1 code2 code3 code4 code5 code6 code7
+ trim0 trim1 trim2 trim3 trim4 vref outp outn lawn_dac

* ammeters between the outputs and the load fixture
vmeasp outp_load outp 0
vmeasn outn_load outn 0
xload outp_load outn_load vdda 0 lawn_load

.control
set num_threads=1
save v(outp) v(outn) i(vmeasp) i(vmeasn)
* the last code 127 starts at 195 ns and its settled window ends at 205 ns
tran 20p 206n
wrdata glitch.txt v(outn)-v(outp) i(vmeasp)-i(vmeasn)
.endc
.end
