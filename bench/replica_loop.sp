* LAWN switch stack replica: vbs and vbh loop gains by the Tian method, and a kick on each, trim 16
.include ../cir/lawn_opamp.spice
.include ../cir/lawn_replica.spice
.include ../cir/lawn_bias.spice
.include ../cir/lawn_core.spice
.include fixture_load.spice

* supplies and reference
vdda vdda 0 {vdd}
vref vref_source 0 0.6
rref vref_source vref 1k

* trim 16
vhigh trim_high 0 {vdd}
rtrim0 trim0 0 50
rtrim1 trim1 0 50
rtrim2 trim2 0 50
rtrim3 trim3 0 50
rtrim4 trim4 trim_high 50

* The bias generator gives vbn and vbc. Its own replica drives nothing, and an open copy of the
* replica on the same vbn and vbc drives the core's vbs and the switch gates' vbh.
xbias vref trim0 trim1 trim2 trim3 trim4 vbn vbc vbs_unused vbh_unused vdda 0 lawn_bias
xdut vbn vbc vbs vbh vdda 0 bh_sense bh_feedback bs_sense bs_feedback lawn_replica_open

* both loops opened between the amplifier output and the source follower gate
vinject_h bh_feedback bh_sense dc 0 ac 0
iinject_h 0 bh_sense dc 0 ac 0
vinject_s bs_feedback bs_sense dc 0 ac 0
iinject_s 0 bs_sense dc 0 ac 0

* kicks of 10 fC into vbs at 100 ns and 100 fC into vbh at 2.1 us, each over 1 ns
* The vbh follower at 900 uA moves under 1 mV for 10 fC, too little to time its settling.
ikick_s 0 vbs pulse(0 10u 100n 10p 10p 1n 1)
ikick_h 0 vbh pulse(0 100u 2.1u 10p 10p 1n 1)

* static code 127 on the loads, high gates behind a driver's own supply path (2 kohm, 0.8 pF) from vbh
xrhigh vbh high 0 sky130_fd_pr__res_high_po w=0.69 l=3.9
xchigh 0 high 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcore high high high high high high high high high high high 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 high high high high high high high high
+ vbn vbc vbs outp outn 0 lawn_core
xload outp outn vdda 0 lawn_load

.control
set num_threads=1
op
let vbs_v = v(vbs)
let vbh_v = v(vbh)
print vbs_v vbh_v

* vbs loop, voltage then current injection
alter @vinject_s[acmag] = 1
ac dec 20 0.01 1e9
wrdata vbs_voltage.txt v(bs_sense) v(bs_feedback)
alter @vinject_s[acmag] = 0
alter @iinject_s[acmag] = 1
ac dec 20 0.01 1e9
wrdata vbs_current.txt v(bs_sense) i(vinject_s)
alter @iinject_s[acmag] = 0

* vbh loop, voltage then current injection
alter @vinject_h[acmag] = 1
ac dec 20 0.01 1e9
wrdata vbh_voltage.txt v(bh_sense) v(bh_feedback)
alter @vinject_h[acmag] = 0
alter @iinject_h[acmag] = 1
ac dec 20 0.01 1e9
wrdata vbh_current.txt v(bh_sense) i(vinject_h)

* kicks, loops closed
save v(vbs) v(vbh)
tran 0.2n 4.1u 0 1n
wrdata replica_kick.txt v(vbs) v(vbh)
.endc
.end
