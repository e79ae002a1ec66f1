* LAWN static linearity: bias and core at trim 16, 256-code DC sweep

.include ../cir/lawn_bias.spice
.include ../cir/lawn_core.spice

* supplies and reference
vdda vdda 0 {vdd}
vref vref_source 0 0.6
rref vref_source vref 1k

* trim 16
* Every static level below is a pair of resistors, 50 ohm to the level and 1 Gohm to the other rail, so that the control loop only alters resistors.
rth0 trim0 vdda 1e9
rtl0 trim0 0 50
rth1 trim1 vdda 1e9
rtl1 trim1 0 50
rth2 trim2 vdda 1e9
rtl2 trim2 0 50
rth3 trim3 vdda 1e9
rtl3 trim3 0 50
rth4 trim4 vdda 50
rtl4 trim4 0 1e9

xbias vref trim0 trim1 trim2 trim3 trim4 vbn vbc vbs vbh vdda 0 lawn_bias

* switch gates at code 0, high level from vbh
rhp0 gp0 vbh 1e9
rlp0 gp0 0 50
rhn0 gn0 vbh 50
rln0 gn0 0 1e9
rhp1 gp1 vbh 1e9
rlp1 gp1 0 50
rhn1 gn1 vbh 50
rln1 gn1 0 1e9
rhp2 gp2 vbh 1e9
rlp2 gp2 0 50
rhn2 gn2 vbh 50
rln2 gn2 0 1e9
rhp3 gp3 vbh 1e9
rlp3 gp3 0 50
rhn3 gn3 vbh 50
rln3 gn3 0 1e9
rhp4 gp4 vbh 1e9
rlp4 gp4 0 50
rhn4 gn4 vbh 50
rln4 gn4 0 1e9
rhp5 gp5 vbh 1e9
rlp5 gp5 0 50
rhn5 gn5 vbh 50
rln5 gn5 0 1e9
rhp6 gp6 vbh 1e9
rlp6 gp6 0 50
rhn6 gn6 vbh 50
rln6 gn6 0 1e9
rhp7 gp7 vbh 1e9
rlp7 gp7 0 50
rhn7 gn7 vbh 50
rln7 gn7 0 1e9
rhp8 gp8 vbh 1e9
rlp8 gp8 0 50
rhn8 gn8 vbh 50
rln8 gn8 0 1e9
rhp9 gp9 vbh 1e9
rlp9 gp9 0 50
rhn9 gn9 vbh 50
rln9 gn9 0 1e9
rhp10 gp10 vbh 1e9
rlp10 gp10 0 50
rhn10 gn10 vbh 50
rln10 gn10 0 1e9
rhp11 gp11 vbh 1e9
rlp11 gp11 0 50
rhn11 gn11 vbh 50
rln11 gn11 0 1e9
rhp12 gp12 vbh 1e9
rlp12 gp12 0 50
rhn12 gn12 vbh 50
rln12 gn12 0 1e9
rhp13 gp13 vbh 1e9
rlp13 gp13 0 50
rhn13 gn13 vbh 50
rln13 gn13 0 1e9
rhp14 gp14 vbh 1e9
rlp14 gp14 0 50
rhn14 gn14 vbh 50
rln14 gn14 0 1e9
rhp15 gp15 vbh 1e9
rlp15 gp15 0 50
rhn15 gn15 vbh 50
rln15 gn15 0 1e9
rhp16 gp16 vbh 1e9
rlp16 gp16 0 50
rhn16 gn16 vbh 50
rln16 gn16 0 1e9
rhp17 gp17 vbh 1e9
rlp17 gp17 0 50
rhn17 gn17 vbh 50
rln17 gn17 0 1e9
rhp18 gp18 vbh 1e9
rlp18 gp18 0 50
rhn18 gn18 vbh 50
rln18 gn18 0 1e9

xcore gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 vbn vbc vbs outp outn 0 lawn_core

* outputs held 0.1 V below vdda
voutp outp 0 {vdd - 0.1}
voutn outn 0 {vdd - 0.1}

.control
set num_threads=1
setplot new
set sweep = $curplot
let code = vector(256)
let ip = vector(256) * 0
let in = vector(256) * 0
let state = vector(19) * 0

* code sweep
let value = 0
while value lt 256
  let k = 0
  while k lt 19
    if k lt 4
      let on = floor(value / 2^k) - 2 * floor(value / 2^(k + 1))
    else
      let on = floor(value / 16) gt (k - 4)
    end
    if on ne state[k]
      if on eq 1
        alter rhp$&k 50
        alter rlp$&k 1e9
        alter rhn$&k 1e9
        alter rln$&k 50
      else
        alter rhp$&k 1e9
        alter rlp$&k 50
        alter rhn$&k 50
        alter rln$&k 1e9
      end
      let state[k] = on
    end
    let k = k + 1
  end
  set index = "$&value"
  op
  let {$sweep}.ip[$index] = -i(voutp)
  let {$sweep}.in[$index] = -i(voutn)
  destroy $curplot
  setplot $sweep
  let value = value + 1
end

set wr_singlescale
setscale code
wrdata linearity.txt ip in

* headroom at trim 31, outputs 0.25 V below vdda
let k = 0
while k lt 4
  alter rth$&k 50
  alter rtl$&k 1e9
  let k = k + 1
end
let low = @vdda[dc] - 0.25
alter voutp $&low
alter voutn $&low

* conducting side of every cell, all on outp and then all on outn
let worst = 1
let side = 0
while side lt 2
  let k = 0
  while k lt 19
    if side eq 0
      alter rhp$&k 50
      alter rlp$&k 1e9
      alter rhn$&k 1e9
      alter rln$&k 50
    else
      alter rhp$&k 1e9
      alter rlp$&k 50
      alter rhn$&k 50
      alter rln$&k 1e9
    end
    let k = k + 1
  end
  if side eq 0
    set on = p
  else
    set on = n
  end
  op
  let margin = vector(76)
  let k = 0
  while k lt 19
    set cell = "$&k"
    let margin[4 * k] = @m.xcore.xarray.xu{$cell}_0.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xarray.xu{$cell}_0.msky130_fd_pr__nfet_01v8[vdsat]
    let margin[4 * k + 1] = @m.xcore.xarray.xc{$cell}.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xarray.xc{$cell}.msky130_fd_pr__nfet_01v8[vdsat]
    let margin[4 * k + 2] = @m.xcore.xquad{$cell}.xs{$on}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcore.xquad{$cell}.xs{$on}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let margin[4 * k + 3] = @m.xcore.xquad{$cell}.xc{$on}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcore.xquad{$cell}.xc{$on}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let k = k + 1
  end
  let smallest = vecmin(margin)
  let {$sweep}.worst = ({$sweep}.worst + smallest - abs({$sweep}.worst - smallest)) / 2
  destroy $curplot
  setplot $sweep
  let side = side + 1
end
let headroom_mv = 1000 * worst
print headroom_mv
.endc

.end
