bias_dac DC law at the pad, enable and headroom
.include header.spice
.include ../circuits/bias_dac.sp

* SUPPLIES AND REFERENCE
vvcc vcc 0 dc {vcc}
vvdd vdd 0 dc {vdd}
iibn 0 ibn dc 100u

* CODES
vb0 bias0 0 dc 0
vb1 bias1 0 dc 0
vb2 bias2 0 dc 0
vb3 bias3 0 dc 0
ven bias_en 0 dc {vdd}

* PAD HELD BY THE BENCH
vpad pad 0 dc 2.0

xdac bias0 bias1 bias2 bias3 bias_en pad ibn vcc vdd 0 bias_dac

.control
set num_threads=1
op
let vsup = v(vdd)
set vsup = "$&vsup"
let vtop = v(vcc)
set vtop = "$&vtop"
echo "vdd $vsup vcc $vtop ibn $&v(ibn)"

* A failed op leaves no vectors after destroy, so a read below stops the run.
* The pad never rises above vcc, so the last level is the worst Vce this corner can reach.
foreach vp 2.0 1.78 1.6 2.6 $vtop
  alter vpad dc = $vp
  alter ven dc = $vsup
  set rising = 0
  set previous = 0
  set first = 0
  set worst = 0
  set sinkworst = 0
  set vcemax = 0
  set vcemin = 9
  set vbemax = 0
  set vcbmin = 9
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let b3 = floor($code / 8)
    let b2 = floor(($code - 8 * b3) / 4)
    let b1 = floor(($code - 8 * b3 - 4 * b2) / 2)
    let b0 = $code - 8 * b3 - 4 * b2 - 2 * b1
    let l0 = b0 * $vsup
    let l1 = b1 * $vsup
    let l2 = b2 * $vsup
    let l3 = b3 * $vsup
    alter vb0 dc = $&l0
    alter vb1 dc = $&l1
    alter vb2 dc = $&l2
    alter vb3 dc = $&l3
    destroy all
    op
    let ipad = -1000 * i(vpad)
    let dev = ipad - (4.6 + 0.4 * $code)
    let vce = v(pad) - v(xdac.emit)
    let vbe = v(xdac.cbase) - v(xdac.emit)
    let vcb = v(pad) - v(xdac.cbase)
    let sinkmax = max(v(xdac.emit), v(xdac.lcas))
    let lvmax = max(sinkmax, v(vdd))
    let icc = -1000 * i(vvcc)
    let idd = -1000 * i(vvdd)
    echo "BIAS pad=$vp code=$code ipad=$&ipad dev=$&dev emit=$&v(xdac.emit) cbase=$&v(xdac.cbase) vce=$&vce vbe=$&vbe vcb=$&vcb lcas=$&v(xdac.lcas) sinkmax=$&sinkmax lvmax=$&lvmax icc=$&icc idd=$&idd"
    let up = ($code gt 0) * (ipad gt $previous)
    let more = $rising + up
    set rising = "$&more"
    let pick = max(lvmax, $worst)
    set worst = "$&pick"
    let pick = max(sinkmax, $sinkworst)
    set sinkworst = "$&pick"
    let pick = max(vce, $vcemax)
    set vcemax = "$&pick"
    let pick = min(vce, $vcemin)
    set vcemin = "$&pick"
    let pick = max(vbe, $vbemax)
    set vbemax = "$&pick"
    let pick = min(vcb, $vcbmin)
    set vcbmin = "$&pick"
    if $code = 0
      set first = "$&ipad"
    end
    set previous = "$&ipad"
  end
  echo "LAW pad=$vp code0=$first code15=$previous rising=$rising sinkmax=$sinkworst lvmax=$worst vcemin=$vcemin vcemax=$vcemax vbemax=$vbemax vcbmin=$vcbmin"

  * bias_en low at code 15
  alter ven dc = 0
  destroy all
  op
  let ipad = -1000 * i(vpad)
  let lvmax = max(v(xdac.emit), v(xdac.lcas))
  let lvmax = max(lvmax, v(vdd))
  let vbe = v(xdac.cbase) - v(xdac.emit)
  let idd = -1000 * i(vvdd)
  echo "OFF pad=$vp ipad=$&ipad emit=$&v(xdac.emit) cbase=$&v(xdac.cbase) vbe=$&vbe lvmax=$&lvmax idd=$&idd"
end
echo "END"
.endc
.end
