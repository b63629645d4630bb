mazbal bridge bank q and capacitance at 2.45 ghz, one port per bank
.include ../cells/mazbal_bridge.sp

.csparam high={vddh}

xbridge tx ant bal g10 g11 g12 g13 b10 b11 b12 b13 g20 g21 g22 g23 b20 b21 b22 b23 vddh 0 mazbal_bridge
vvddh vddh 0 {vddh}
* the bridge has no 1.8 V pin; the core rail is only held so the deck carries the corner's supply
vvdd vdd 0 {vdd}

* each bank is driven from its own far end with tx grounded, since tx also carries the other bank
* and its wire load; the other bank then has no voltage across it
vtx tx 0 dc 0 ac 0
vant ant 0 dc 0 ac 1
vbal bal 0 dc 0 ac 0

* switch gates and biases from ideal sources, set per code below
vg10 g10 0 0
vg11 g11 0 0
vg12 g12 0 0
vg13 g13 0 0
vb10 b10 0 {vddh}
vb11 b11 0 {vddh}
vb12 b12 0 {vddh}
vb13 b13 0 {vddh}
vg20 g20 0 0
vg21 g21 0 0
vg22 g22 0 0
vg23 g23 0 0
vb20 b20 0 {vddh}
vb21 b21 0 {vddh}
vb22 b22 0 {vddh}
vb23 b23 0 {vddh}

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
      let gate = on*high
      let bias = (1-on)*high
      alter vg1$bit dc = gate
      alter vb1$bit dc = bias
      alter vg2$bit dc = gate
      alter vb2$bit dc = bias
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
    alter vg1$bit dc = on1*high
    alter vb1$bit dc = (1-on1)*high
    alter vg2$bit dc = on2*high
    alter vb2$bit dc = (1-on2)*high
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
