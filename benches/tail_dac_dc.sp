tail_dac DC law, tap split and supply overhead
.include header.spice
.include ../circuits/tail_dac.sp

.param vtail=0.6

* SUPPLY AND REFERENCE
vvdd vdd 0 dc {vdd}
iibn 0 ibn dc 100u

* CODES
vm0 mod0 0 dc 0
vm1 mod1 0 dc 0
vm2 mod2 0 dc 0
vm3 mod3 0 dc 0
vt0 tap0 0 dc 0
vt1 tap1 0 dc 0
vt2 tap2 0 dc 0

* TAIL NODES HELD BY THE BENCH
vmain tmain 0 dc {vtail}
vtap ttap 0 dc {vtail}

xdac mod0 mod1 mod2 mod3 tap0 tap1 tap2 tmain ttap ibn vdd 0 tail_dac

.control
set num_threads=1
op
let vsup = v(vdd)
set vsup = "$&vsup"
echo "vdd $vsup ibn $&v(ibn)"

* A failed op leaves no vectors after destroy, so a read below stops the run.
foreach vt 0.3 0.6 1.1
  alter vmain dc = $vt
  alter vtap dc = $vt

  * modulation codes at tap code 0
  alter vt0 dc = 0
  alter vt1 dc = 0
  alter vt2 dc = 0
  set rising = 0
  set worst = 0
  set previous = 0
  set first = 0
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let b3 = floor($code / 8)
    let b2 = floor(($code - 8 * b3) / 4)
    let b1 = floor(($code - 8 * b3 - 4 * b2) / 2)
    let b0 = $code - 8 * b3 - 4 * b2 - 2 * b1
    let l0 = b0 * $vsup
    let l1 = b1 * $vsup
    let l2 = b2 * $vsup
    let l3 = b3 * $vsup
    alter vm0 dc = $&l0
    alter vm1 dc = $&l1
    alter vm2 dc = $&l2
    alter vm3 dc = $&l3
    destroy all
    op
    let imain = -1000 * i(vmain)
    let itap = -1000 * i(vtap)
    let itot = imain + itap
    let dev = itot - (3.5 + 0.633 * $code)
    let isup = -1000 * i(vvdd)
    echo "MOD vt=$vt code=$code itot=$&itot imain=$&imain itap=$&itap dev=$&dev idd=$&isup"
    let up = ($code gt 0) * (itot gt $previous)
    let more = $rising + up
    set rising = "$&more"
    let pick = (abs(dev) gt abs($worst)) * dev + (abs(dev) le abs($worst)) * $worst
    set worst = "$&pick"
    if $code = 0
      set first = "$&itot"
    end
    set previous = "$&itot"
    set overhead = "$&isup"
  end
  let lsb = ($previous - $first) / 15
  echo "LAW vt=$vt code0=$first code15=$previous lsb=$&lsb maxdev=$worst rising=$rising idd15=$overhead"

  * tap codes at modulation code 13
  alter vm0 dc = $vsup
  alter vm1 dc = 0
  alter vm2 dc = $vsup
  alter vm3 dc = $vsup
  set rising = 0
  set previous = 0
  foreach tap 0 1 2 3 4 5 6 7
    let b2 = floor($tap / 4)
    let b1 = floor(($tap - 4 * b2) / 2)
    let b0 = $tap - 4 * b2 - 2 * b1
    let l0 = b0 * $vsup
    let l1 = b1 * $vsup
    let l2 = b2 * $vsup
    alter vt0 dc = $&l0
    alter vt1 dc = $&l1
    alter vt2 dc = $&l2
    destroy all
    op
    let imain = -1000 * i(vmain)
    let itap = -1000 * i(vtap)
    let itot = imain + itap
    let deemph = 20 * log10(itot / (imain - itap))
    let ideal = 20 * log10(27 / (27 - 2 * $tap))
    echo "TAP vt=$vt tap=$tap itot=$&itot imain=$&imain itap=$&itap deemph=$&deemph ideal=$&ideal"
    let up = ($tap gt 0) * (deemph gt $previous)
    let more = $rising + up
    set rising = "$&more"
    set previous = "$&deemph"
  end
  echo "DEEMPH vt=$vt code7=$previous rising=$rising"
end
echo "END"
.endc
.end
