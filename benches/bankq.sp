mazbal bridge bank q and capacitance at 2.45 ghz, one port per bank
.include ../cells/mazbal_bridge.sp
.include ../cells/mazbal_driver.sp

.csparam low={vdd}

xbridge tx ant bal g10 g11 g12 g13 b10 b11 b12 b13 g20 g21 g22 g23 b20 b21 b22 b23 vddh 0 mazbal_bridge
vvddh vddh 0 {vddh}
* the drivers' input stage runs from the 1.8 V rail
vvdd vdd 0 {vdd}

* each bank is driven from its own far end with tx grounded, since tx also carries the other bank
* and its wire load; the other bank then has no voltage across it
vtx tx 0 dc 0 ac 0
vant ant 0 dc 0 ac 1
vbal bal 0 dc 0 ac 0

* code pins through 1 kohm and the core's drivers, every leg off to start
vc1code0 c1code0_drive 0 0
rc1code0 c1code0_drive c1code0 1k
xdrv_c1_0 c1code0 g10 b10 vdd vddh 0 mazbal_driver
vc1code1 c1code1_drive 0 0
rc1code1 c1code1_drive c1code1 1k
xdrv_c1_1 c1code1 g11 b11 vdd vddh 0 mazbal_driver
vc1code2 c1code2_drive 0 0
rc1code2 c1code2_drive c1code2 1k
xdrv_c1_2 c1code2 g12 b12 vdd vddh 0 mazbal_driver
vc1code3 c1code3_drive 0 0
rc1code3 c1code3_drive c1code3 1k
xdrv_c1_3 c1code3 g13 b13 vdd vddh 0 mazbal_driver
vc2code0 c2code0_drive 0 0
rc2code0 c2code0_drive c2code0 1k
xdrv_c2_0 c2code0 g20 b20 vdd vddh 0 mazbal_driver
vc2code1 c2code1_drive 0 0
rc2code1 c2code1_drive c2code1 1k
xdrv_c2_1 c2code1 g21 b21 vdd vddh 0 mazbal_driver
vc2code2 c2code2_drive 0 0
rc2code2 c2code2_drive c2code2 1k
xdrv_c2_2 c2code2 g22 b22 vdd vddh 0 mazbal_driver
vc2code3 c2code3_drive 0 0
rc2code3 c2code3_drive c2code3 1k
xdrv_c2_3 c2code3 g23 b23 vdd vddh 0 mazbal_driver

.control
set num_threads=1
save i(vant) i(vbal)
let omega = 2*pi*2.45e9
foreach bank 1 2
  if $bank = 1
    alter vant acmag = 1
    alter vbal acmag = 0
  else
    alter vant acmag = 0
    alter vbal acmag = 1
  end
  foreach code 1 8 15
    let rest = $code
    foreach bit 0 1 2 3
      let on = rest - 2*floor(rest/2)
      let rest = floor(rest/2)
      let pin = on*low
      alter vc1code$bit dc = pin
      alter vc2code$bit dc = pin
    end
    ac lin 1 2.45e9 2.45e9
    if $bank = 1
      let y = -i(vant)
    else
      let y = -i(vbal)
    end
    let g = real(y)
    let b = imag(y)

    * a lossless or inductive port has no bank q
    if (g > 0) & (b > 0)
      let q = b/g
      let cpf = 1e12*b/omega
      echo c{$bank}_q_n{$code} = $&q
      echo c{$bank}_c_n{$code}_pf = $&cpf
    else
      * no figure is printed, so the run fails as not measured
      echo bank c{$bank} at code $code is not capacitive: g $&g b $&b
    end
    destroy all
  end
end

* bridge ratio as the series path sees it: tx driven, ant and bal held, so shunt loads at either end drop out
alter vtx acmag = 1
alter vant acmag = 0
alter vbal acmag = 0
foreach n2 1 8 15
  let rest1 = 16 - $n2
  let rest2 = $n2
  foreach bit 0 1 2 3
    let on1 = rest1 - 2*floor(rest1/2)
    let rest1 = floor(rest1/2)
    let on2 = rest2 - 2*floor(rest2/2)
    let rest2 = floor(rest2/2)
    alter vc1code$bit dc = on1*low
    alter vc2code$bit dc = on2*low
  end
  ac lin 1 2.45e9 2.45e9
  let c1 = imag(i(vant))
  let c2 = imag(i(vbal))
  if (c1 > 0) & (c2 > 0)
    let ratio = c2/c1
    echo k_n2_{$n2} = $&ratio
  else
    echo bridge at n2 = $n2 is not capacitive: c1 $&c1 c2 $&c2
  end
  destroy all
end
.endc
.end
