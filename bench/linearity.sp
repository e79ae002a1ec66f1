* LAWN static linearity: bias and core at trim 16, a slow staircase over the 256 codes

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

xbias vref trim0 trim1 trim2 trim3 trim4 vbn vbc vbs vbh vdda 0 lawn_bias

* switch gates at the drivers' static levels, vbh high and 0 low, following the code selects
.include linearity_codes.spice
bgp0 gp0 0 v = v(vbh) * v(sel0)
bgn0 gn0 0 v = v(vbh) * (1 - v(sel0))
bgp1 gp1 0 v = v(vbh) * v(sel1)
bgn1 gn1 0 v = v(vbh) * (1 - v(sel1))
bgp2 gp2 0 v = v(vbh) * v(sel2)
bgn2 gn2 0 v = v(vbh) * (1 - v(sel2))
bgp3 gp3 0 v = v(vbh) * v(sel3)
bgn3 gn3 0 v = v(vbh) * (1 - v(sel3))
bgp4 gp4 0 v = v(vbh) * v(sel4)
bgn4 gn4 0 v = v(vbh) * (1 - v(sel4))
bgp5 gp5 0 v = v(vbh) * v(sel5)
bgn5 gn5 0 v = v(vbh) * (1 - v(sel5))
bgp6 gp6 0 v = v(vbh) * v(sel6)
bgn6 gn6 0 v = v(vbh) * (1 - v(sel6))
bgp7 gp7 0 v = v(vbh) * v(sel7)
bgn7 gn7 0 v = v(vbh) * (1 - v(sel7))
bgp8 gp8 0 v = v(vbh) * v(sel8)
bgn8 gn8 0 v = v(vbh) * (1 - v(sel8))
bgp9 gp9 0 v = v(vbh) * v(sel9)
bgn9 gn9 0 v = v(vbh) * (1 - v(sel9))
bgp10 gp10 0 v = v(vbh) * v(sel10)
bgn10 gn10 0 v = v(vbh) * (1 - v(sel10))
bgp11 gp11 0 v = v(vbh) * v(sel11)
bgn11 gn11 0 v = v(vbh) * (1 - v(sel11))
bgp12 gp12 0 v = v(vbh) * v(sel12)
bgn12 gn12 0 v = v(vbh) * (1 - v(sel12))
bgp13 gp13 0 v = v(vbh) * v(sel13)
bgn13 gn13 0 v = v(vbh) * (1 - v(sel13))
bgp14 gp14 0 v = v(vbh) * v(sel14)
bgn14 gn14 0 v = v(vbh) * (1 - v(sel14))
bgp15 gp15 0 v = v(vbh) * v(sel15)
bgn15 gn15 0 v = v(vbh) * (1 - v(sel15))
bgp16 gp16 0 v = v(vbh) * v(sel16)
bgn16 gn16 0 v = v(vbh) * (1 - v(sel16))
bgp17 gp17 0 v = v(vbh) * v(sel17)
bgn17 gn17 0 v = v(vbh) * (1 - v(sel17))
bgp18 gp18 0 v = v(vbh) * v(sel18)
bgn18 gn18 0 v = v(vbh) * (1 - v(sel18))

xcore gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 vbn vbc vbs outp outn 0 lawn_core

* outputs held 0.1 V below vdda
voutp outp 0 {vdd - 0.1}
voutn outn 0 {vdd - 0.1}

.control
set num_threads=1
save i(voutp) i(voutn)

* Every point of a .dc sweep would start from scratch in HSPICE mode, where the bias generator's
* loops need gmin stepping, so the codes are stepped in a transient from one operating point.
* The staircase ends at 6.66 us (bench/linearity_codes.spice).
tran 1n 6.66u 0 2n
let ip = -i(voutp)
let in = -i(voutn)
wrdata linearity.txt ip in
.endc

.end
