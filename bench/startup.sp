* LAWN bias generator start-up: 1 us supply ramp from 0 V, and the zero-current state at full supply

.include ../cir/lawn_opamp.spice
.include ../cir/lawn_bias.spice
.include ../cir/lawn_core.spice
.include ../cir/lawn_driver.spice
.include fixture_load.spice

* supply ramping to vdd in 1 us
* The operating point at t = 0 is taken at zero supply, so every node of this copy starts at 0 V (vref at 0.6 V).
vdda_r vdda_r 0 pwl(0 0 1u {vdd})
vref_r vref_source_r 0 0.6
rref_r vref_source_r vref_r 1k

* trim 16 and code 255, static levels through 50 ohm, clock low
rtrim0_r trim0_r 0 50
rtrim1_r trim1_r 0 50
rtrim2_r trim2_r 0 50
rtrim3_r trim3_r 0 50
rtrim4_r trim4_r vdda_r 50
rcode_r code_r vdda_r 50
rclk_r clk_r 0 50

xbias_r vref_r trim0_r trim1_r trim2_r trim3_r trim4_r vbn_r vbc_r vbs_r vbh_r vdda_r 0 lawn_bias
xdriver0_r code_r clk_r gp0_r gn0_r vbh_r vdda_r 0 lawn_driver
xdriver1_r code_r clk_r gp1_r gn1_r vbh_r vdda_r 0 lawn_driver
xdriver2_r code_r clk_r gp2_r gn2_r vbh_r vdda_r 0 lawn_driver
xdriver3_r code_r clk_r gp3_r gn3_r vbh_r vdda_r 0 lawn_driver
xdriver4_r code_r clk_r gp4_r gn4_r vbh_r vdda_r 0 lawn_driver
xdriver5_r code_r clk_r gp5_r gn5_r vbh_r vdda_r 0 lawn_driver
xdriver6_r code_r clk_r gp6_r gn6_r vbh_r vdda_r 0 lawn_driver
xdriver7_r code_r clk_r gp7_r gn7_r vbh_r vdda_r 0 lawn_driver
xdriver8_r code_r clk_r gp8_r gn8_r vbh_r vdda_r 0 lawn_driver
xdriver9_r code_r clk_r gp9_r gn9_r vbh_r vdda_r 0 lawn_driver
xdriver10_r code_r clk_r gp10_r gn10_r vbh_r vdda_r 0 lawn_driver
xdriver11_r code_r clk_r gp11_r gn11_r vbh_r vdda_r 0 lawn_driver
xdriver12_r code_r clk_r gp12_r gn12_r vbh_r vdda_r 0 lawn_driver
xdriver13_r code_r clk_r gp13_r gn13_r vbh_r vdda_r 0 lawn_driver
xdriver14_r code_r clk_r gp14_r gn14_r vbh_r vdda_r 0 lawn_driver
xdriver15_r code_r clk_r gp15_r gn15_r vbh_r vdda_r 0 lawn_driver
xdriver16_r code_r clk_r gp16_r gn16_r vbh_r vdda_r 0 lawn_driver
xdriver17_r code_r clk_r gp17_r gn17_r vbh_r vdda_r 0 lawn_driver
xdriver18_r code_r clk_r gp18_r gn18_r vbh_r vdda_r 0 lawn_driver
xcore_r gp0_r gp1_r gp2_r gp3_r gp4_r gp5_r gp6_r gp7_r gp8_r gp9_r gp10_r gp11_r gp12_r gp13_r gp14_r gp15_r gp16_r gp17_r gp18_r
+ gn0_r gn1_r gn2_r gn3_r gn4_r gn5_r gn6_r gn7_r gn8_r gn9_r gn10_r gn11_r gn12_r gn13_r gn14_r gn15_r gn16_r gn17_r gn18_r
+ vbn_r vbc_r vbs_r corep_r outn_r 0 lawn_core
vsensep_r outp_r corep_r 0
xload_r outp_r outn_r vdda_r 0 lawn_load

* supply at vdd from the start, loop held in its zero-current state until t = 0
* The state is forced because in ngspice a 10 ms supply ramp brings the loop up even without the start-up
* branch, so a slow ramp would not test it. The operating point is solved with the nodes below pinned, and
* they are released at t = 0.
vdda_z vdda_z 0 {vdd}
vref_z vref_source_z 0 0.6
rref_z vref_source_z vref_z 1k

* trim 16 and code 255, static levels through 50 ohm, clock low
rtrim0_z trim0_z 0 50
rtrim1_z trim1_z 0 50
rtrim2_z trim2_z 0 50
rtrim3_z trim3_z 0 50
rtrim4_z trim4_z vdda_z 50
rcode_z code_z vdda_z 50
rclk_z clk_z 0 50

xbias_z vref_z trim0_z trim1_z trim2_z trim3_z trim4_z vbn_z vbc_z vbs_z vbh_z vdda_z 0 lawn_bias
xdriver0_z code_z clk_z gp0_z gn0_z vbh_z vdda_z 0 lawn_driver
xdriver1_z code_z clk_z gp1_z gn1_z vbh_z vdda_z 0 lawn_driver
xdriver2_z code_z clk_z gp2_z gn2_z vbh_z vdda_z 0 lawn_driver
xdriver3_z code_z clk_z gp3_z gn3_z vbh_z vdda_z 0 lawn_driver
xdriver4_z code_z clk_z gp4_z gn4_z vbh_z vdda_z 0 lawn_driver
xdriver5_z code_z clk_z gp5_z gn5_z vbh_z vdda_z 0 lawn_driver
xdriver6_z code_z clk_z gp6_z gn6_z vbh_z vdda_z 0 lawn_driver
xdriver7_z code_z clk_z gp7_z gn7_z vbh_z vdda_z 0 lawn_driver
xdriver8_z code_z clk_z gp8_z gn8_z vbh_z vdda_z 0 lawn_driver
xdriver9_z code_z clk_z gp9_z gn9_z vbh_z vdda_z 0 lawn_driver
xdriver10_z code_z clk_z gp10_z gn10_z vbh_z vdda_z 0 lawn_driver
xdriver11_z code_z clk_z gp11_z gn11_z vbh_z vdda_z 0 lawn_driver
xdriver12_z code_z clk_z gp12_z gn12_z vbh_z vdda_z 0 lawn_driver
xdriver13_z code_z clk_z gp13_z gn13_z vbh_z vdda_z 0 lawn_driver
xdriver14_z code_z clk_z gp14_z gn14_z vbh_z vdda_z 0 lawn_driver
xdriver15_z code_z clk_z gp15_z gn15_z vbh_z vdda_z 0 lawn_driver
xdriver16_z code_z clk_z gp16_z gn16_z vbh_z vdda_z 0 lawn_driver
xdriver17_z code_z clk_z gp17_z gn17_z vbh_z vdda_z 0 lawn_driver
xdriver18_z code_z clk_z gp18_z gn18_z vbh_z vdda_z 0 lawn_driver
xcore_z gp0_z gp1_z gp2_z gp3_z gp4_z gp5_z gp6_z gp7_z gp8_z gp9_z gp10_z gp11_z gp12_z gp13_z gp14_z gp15_z gp16_z gp17_z gp18_z
+ gn0_z gn1_z gn2_z gn3_z gn4_z gn5_z gn6_z gn7_z gn8_z gn9_z gn10_z gn11_z gn12_z gn13_z gn14_z gn15_z gn16_z gn17_z gn18_z
+ vbn_z vbc_z vbs_z corep_z outn_z 0 lawn_core
vsensep_z outp_z corep_z 0
xload_z outp_z outn_z vdda_z 0 lawn_load

* the zero-current state: PMOS gates at the supply, NMOS gates at ground
.ic v(xbias_z.xloop.gate)={vdd} v(xbias_z.xloop.ibias)={vdd} v(xbias_z.xloop.nbias)=0 v(vbn_z)=0 v(vbc_z)=0

.control
set num_threads=1
save v(vdda_r) i(vsensep_r) v(vdda_z) i(vsensep_z)
tran 5n 7u
wrdata startup_ramp.txt v(vdda_r) i(vsensep_r)
wrdata startup_zero.txt v(vdda_z) i(vsensep_z)
.endc

.end
