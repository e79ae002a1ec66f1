* LAWN bias generator: reference loop gain by the Tian method, trim 16

.include ../cir/lawn_opamp.spice
.include ../cir/lawn_bias.spice
.include ../cir/lawn_core.spice
.include fixture_load.spice

* supplies and reference
vdda vdda 0 {vdd}
.param vref_volts=0.6
vref vref_source 0 {vref_volts}
rref vref_source vref 1k

* trim 16
vhigh trim_high 0 {vdd}
rtrim0 trim0 0 50
rtrim1 trim1 0 50
rtrim2 trim2 0 50
rtrim3 trim3 0 50
rtrim4 trim4 trim_high 50

* loop opened between the reference resistor and the op-amp input
xdut vref trim0 trim1 trim2 trim3 trim4 vbn vbc vbs vbh vdda 0 sense feedback lawn_bias_open
vinject feedback sense dc 0 ac 1
iinject 0 sense dc 0 ac 0

* core at code 255 on its loads
xcore vbh vbh vbh vbh vbh vbh vbh vbh vbh vbh vbh vbh vbh vbh vbh vbh vbh vbh vbh
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vbn vbc vbs outp outn 0 lawn_core
xload outp outn vdda 0 lawn_load

.control
set num_threads=1
op
let tail_vds = abs(@m.xdut.xamp.xm5.msky130_fd_pr__pfet_01v8_lvt[vds])
let tail_vdsat = abs(@m.xdut.xamp.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let tail_margin_mv = 1000 * (tail_vds - tail_vdsat)
print tail_margin_mv

* voltage injection, then current injection
ac dec 20 0.01 1e9
wrdata loop_voltage.txt v(sense) v(feedback)
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 0.01 1e9
wrdata loop_current.txt v(sense) i(vinject)
.endc

.end
