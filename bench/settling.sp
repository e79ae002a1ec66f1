* LAWN step settling: full-scale steps 0 to 255 and 255 to 0, each held for five samples, trim 16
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

* launched codes 0 0 0, 255 five times, 0 five times, one a period from 5 ns
vcode0 code0_source 0 pwl(0 0 35n 0 35.1n {vdd} 85n {vdd} 85.1n 0)
vcode1 code1_source 0 pwl(0 0 35n 0 35.1n {vdd} 85n {vdd} 85.1n 0)
vcode2 code2_source 0 pwl(0 0 35n 0 35.1n {vdd} 85n {vdd} 85.1n 0)
vcode3 code3_source 0 pwl(0 0 35n 0 35.1n {vdd} 85n {vdd} 85.1n 0)
vcode4 code4_source 0 pwl(0 0 35n 0 35.1n {vdd} 85n {vdd} 85.1n 0)
vcode5 code5_source 0 pwl(0 0 35n 0 35.1n {vdd} 85n {vdd} 85.1n 0)
vcode6 code6_source 0 pwl(0 0 35n 0 35.1n {vdd} 85n {vdd} 85.1n 0)
vcode7 code7_source 0 pwl(0 0 35n 0 35.1n {vdd} 85n {vdd} 85.1n 0)
rcode0 code0_source code0 50
rcode1 code1_source code1 50
rcode2 code2_source code2 50
rcode3 code3_source code3 50
rcode4 code4_source code4 50
rcode5 code5_source code5 50
rcode6 code6_source code6 50
rcode7 code7_source code7 50

* trim 16 and the reference
vtrim0 trim0_source 0 0
vtrim1 trim1_source 0 0
vtrim2 trim2_source 0 0
vtrim3 trim3_source 0 0
vtrim4 trim4_source 0 {vdd}
rtrim0 trim0_source trim0 50
rtrim1 trim1_source trim1 50
rtrim2 trim2_source trim2 50
rtrim3 trim3_source trim3 50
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
save i(vmeasp) i(vmeasn)
tran 20p 146n
let current = i(vmeasp) - i(vmeasn)
wrdata settling.txt current
.endc
.end
