* LAWN static linearity: bias and core at trim 16, 256-code DC sweep

.include ../cir/lawn_bias.spice
.include ../cir/lawn_core.spice

* supplies, reference and trim 16
vdda vdda 0 {vdd}
vref vref_source 0 0.6
rref vref_source vref 1k
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 {vdd}

xbias vref trim0 trim1 trim2 trim3 trim4 bias_vbn bias_vbc bias_vbs bias_vbh vdda 0 lawn_bias

* bias links to the core, and pins that replace them during the code sweep
rlinkn bias_vbn vbn 1e-3
rlinkc bias_vbc vbc 1e-3
rlinks bias_vbs vbs 1e-3
rlinkh bias_vbh vbh 1e-3
vpinn pinn 0 0
vpinc pinc 0 0
vpins pins 0 0
vpinh pinh 0 0
rpinn pinn vbn 1e15
rpinc pinc vbc 1e15
rpins pins vbs 1e15
rpinh pinh vbh 1e15

* code and switch gates
* The swept code is rounded before its bits are taken, so a sweep value a hair below an integer
* still gives that code. The gates sit at the drivers' static levels, vbh high and 0 low.
vcode code 0 0
.func bit(code, weight) {floor(floor(code + 0.5) / weight) - 2 * floor(floor(code + 0.5) / (2 * weight))}
.func thermometer(code, index) {floor(floor(code + 0.5) / 16) > index ? 1 : 0}
bgp0 gp0 0 v = v(vbh) * bit(v(code), 1)
bgn0 gn0 0 v = v(vbh) * (1 - bit(v(code), 1))
bgp1 gp1 0 v = v(vbh) * bit(v(code), 2)
bgn1 gn1 0 v = v(vbh) * (1 - bit(v(code), 2))
bgp2 gp2 0 v = v(vbh) * bit(v(code), 4)
bgn2 gn2 0 v = v(vbh) * (1 - bit(v(code), 4))
bgp3 gp3 0 v = v(vbh) * bit(v(code), 8)
bgn3 gn3 0 v = v(vbh) * (1 - bit(v(code), 8))
bgp4 gp4 0 v = v(vbh) * thermometer(v(code), 0)
bgn4 gn4 0 v = v(vbh) * (1 - thermometer(v(code), 0))
bgp5 gp5 0 v = v(vbh) * thermometer(v(code), 1)
bgn5 gn5 0 v = v(vbh) * (1 - thermometer(v(code), 1))
bgp6 gp6 0 v = v(vbh) * thermometer(v(code), 2)
bgn6 gn6 0 v = v(vbh) * (1 - thermometer(v(code), 2))
bgp7 gp7 0 v = v(vbh) * thermometer(v(code), 3)
bgn7 gn7 0 v = v(vbh) * (1 - thermometer(v(code), 3))
bgp8 gp8 0 v = v(vbh) * thermometer(v(code), 4)
bgn8 gn8 0 v = v(vbh) * (1 - thermometer(v(code), 4))
bgp9 gp9 0 v = v(vbh) * thermometer(v(code), 5)
bgn9 gn9 0 v = v(vbh) * (1 - thermometer(v(code), 5))
bgp10 gp10 0 v = v(vbh) * thermometer(v(code), 6)
bgn10 gn10 0 v = v(vbh) * (1 - thermometer(v(code), 6))
bgp11 gp11 0 v = v(vbh) * thermometer(v(code), 7)
bgn11 gn11 0 v = v(vbh) * (1 - thermometer(v(code), 7))
bgp12 gp12 0 v = v(vbh) * thermometer(v(code), 8)
bgn12 gn12 0 v = v(vbh) * (1 - thermometer(v(code), 8))
bgp13 gp13 0 v = v(vbh) * thermometer(v(code), 9)
bgn13 gn13 0 v = v(vbh) * (1 - thermometer(v(code), 9))
bgp14 gp14 0 v = v(vbh) * thermometer(v(code), 10)
bgn14 gn14 0 v = v(vbh) * (1 - thermometer(v(code), 10))
bgp15 gp15 0 v = v(vbh) * thermometer(v(code), 11)
bgn15 gn15 0 v = v(vbh) * (1 - thermometer(v(code), 11))
bgp16 gp16 0 v = v(vbh) * thermometer(v(code), 12)
bgn16 gn16 0 v = v(vbh) * (1 - thermometer(v(code), 12))
bgp17 gp17 0 v = v(vbh) * thermometer(v(code), 13)
bgn17 gn17 0 v = v(vbh) * (1 - thermometer(v(code), 13))
bgp18 gp18 0 v = v(vbh) * thermometer(v(code), 14)
bgn18 gn18 0 v = v(vbh) * (1 - thermometer(v(code), 14))

xcore gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 vbn vbc vbs outp outn 0 lawn_core

* outputs held 0.1 V below vdda
voutp outp 0 {vdd - 0.1}
voutn outn 0 {vdd - 0.1}

.control
set num_threads=1
save i(voutp) i(voutn) v(vbn) v(vbc) v(vbs) v(vbh)
set wr_singlescale

* whole circuit at codes 0 and 255
dc vcode 0 255 255
let ip = -i(voutp)
let in = -i(voutn)
wrdata free.txt ip in
foreach node n c s h
  let value = v(vb$node)[0]
  alter vpin$node dc = $&value
end

* code sweep, core alone
* In HSPICE mode ngspice solves every point of a .dc sweep from scratch, and from scratch the bias
* generator's loops need gmin stepping, so with the generator in the circuit each code takes about 5 s
* and a run 20 minutes or more. The core draws no DC current from vbn, vbc, vbs or vbh, so for the
* sweep they are pinned at the free solution and the generator is cut off and switched off.
* lawn.linearity checks the sweep against free.txt.
foreach node n c s h
  alter rlink$node 1e15
  alter rpin$node 1e-3
end
alter vdda dc = 0
alter vref dc = 0
alter vtrim4 dc = 0
dc vcode 0 255 1
let ip = -i(voutp)
let in = -i(voutn)
wrdata linearity.txt ip in
.endc

.end
