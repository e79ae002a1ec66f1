* LAWN switching: delay of one unary cell over the output swing and in both directions, cascoded quad and plain pair, trim 16
.include ../cir/lawn_opamp.spice
.include ../cir/lawn_replica.spice
.include ../cir/lawn_bias.spice
.include ../cir/lawn_core.spice
.include ../cir/lawn_driver.spice
.include fixture_plain_quad.spice

* supplies
vdda vdda 0 {vdd}

* clk rises at n 10 ns and falls at n 10 ns + 5 ns
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)

* d rises at 1 and 21 ns and falls at 11 and 31 ns, so the cell turns on at 5 ns after a long off, off at
* 15 ns, on again at 25 ns after 10 ns off, and off at 35 ns.
* d moves 1 ns after the rising edge, while the latch holds, as the retiming register's output does in
* lawn_dac. Moved on the falling edge, d would race the latch opening and the delay would time the race.
vd d_source 0 pwl(0 0 1n 0 1.1n {vdd} 11n {vdd} 11.1n 0 21n 0 21.1n {vdd} 31n {vdd} 31.1n 0)

* trim 16 and the reference
vhigh logic_high 0 {vdd}
vref vref_source 0 0.6

* held outputs, the control loop below steps outp from 0 to 0.25 V under vdda and outn by the rest
* These are the levels that one cell sees in use at trim 31. Both outputs held at one level gave a
* smaller spread at tt (0.3 ps cascoded, 1.2 ps plain), so that pairing is not the one judged.
vdropp vdda outp_hold dc 0
vdropn vdda outn_hold dc 0.25

* cascoded cell in the core, unary cell 7 (quad 11) toggling and the others holding code 127
rclk clk_source clk 50
rd d_source d 50
rtrim0 trim0 0 50
rtrim1 trim1 0 50
rtrim2 trim2 0 50
rtrim3 trim3 0 50
rtrim4 trim4 logic_high 50
rref vref_source vref 1k
xbias vref trim0 trim1 trim2 trim3 trim4 vbn vbc vbs vbh vdda 0 lawn_bias
xdriver d clk gp gn vbh vdda 0 lawn_driver
cgp gp 0 4f $ estimated wire load
cgn gn 0 4f $ estimated wire load
xcore high high high high high high high high high high high gp 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 gn high high high high high high high
+ vbn vbc vbs outp outn 0 lawn_core
vmeasp outp_hold outp 0
vmeasn outn_hold outn 0

* static high gates behind a driver's own supply path, 2 kohm and 0.8 pF from vbh
* Tied straight to vbh, the source followers of 18 switches made vbh ring for tens of ns, and
* their source charge showed in the output current. Each driver isolates its gates so in lawn_dac.
xrhigh vbh high 0 sky130_fd_pr__res_high_po w=0.69 l=3.9
xchigh 0 high 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* plain pair with its own bias, driver and unary cell, so the two cells share no bias line
rclk_plain clk_source clk_plain 50
rd_plain d_source d_plain 50
rtrim0_plain trim0_plain 0 50
rtrim1_plain trim1_plain 0 50
rtrim2_plain trim2_plain 0 50
rtrim3_plain trim3_plain 0 50
rtrim4_plain trim4_plain logic_high 50
rref_plain vref_source vref_plain 1k
xbias_plain vref_plain trim0_plain trim1_plain trim2_plain trim3_plain trim4_plain
+ vbn_plain vbc_plain vbs_plain vbh_plain vdda 0 lawn_bias
xdriver_plain d_plain clk_plain gp_plain gn_plain vbh_plain vdda 0 lawn_driver
cgp_plain gp_plain 0 4f $ estimated wire load
cgn_plain gn_plain 0 4f $ estimated wire load
xcell_plain i_plain vbn_plain vbc_plain 0 lawn_plain_cell
xquad_plain i_plain gp_plain gn_plain outp_plain outn_plain 0 lawn_plain_quad
vplainp outp_hold outp_plain 0
vplainn outn_hold outn_plain 0

.control
set num_threads=1
* The cell's common source is probed as the core's own net i11, which an extracted core keeps.
save v(clk) i(vmeasp) i(vmeasn) i(vplainp) i(vplainn) v(xcore.i11)

* one record a level, switching0.txt to switching5.txt
let index = 0
foreach drop 0 0.05 0.1 0.15 0.2 0.25
  alter @vdropp[dc] = $drop
  alter @vdropn[dc] = 0.25 - $drop
  * At 10 ps the step limit read delay_difference 1.163 ps and direction_difference 2.065 ps at tt, against
  * 1.167 and 2.076 ps at 5 ps, in 345 s of wall time against 664 s; at 20 ps they moved by 0.07 ps
  tran 2p 40n 0 10p
  set name = "switching{$&index}"
  wrdata {$name}.txt v(clk) i(vmeasp) i(vmeasn) i(vplainp) i(vplainn) v(xcore.i11)
  * A failed run must leave no file, rather than the last level's vectors, so the plot goes.
  destroy all
  let index = index + 1
end
.endc
.end
