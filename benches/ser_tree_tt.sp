ser_tree 32:4 at tt with lvl_cml loads
.include header.spice
.include ../circuits/ser_cell.sp
.include ../circuits/ser_tree.sp
.include ../circuits/lvl_cml.sp

* CLOCK PHASES
* All times are 50 % points at the sources. ck265 rises at r0 + n t265. ck531 rises ph531 after every
* ck265 edge and ck1g rises ph1g after every ck265 edge. The data sources change tdata before every
* ck265 rising edge.
.param t265=3.764706n r0=1.5n ph531=0.61n ph1g=0.99n tdata=0.88n
.csparam t265={t265} r0={r0} ph1g={ph1g}

* SUPPLIES
vvdd vdd 0 {vdd}
vvdb vdb 0 {vdd}
vvdl vdl 0 {vdd}
vvcc vcc 0 {vcc}

* CLOCKS
* 50 ps ramps are 30 ps from 20 to 80 %.
vck265 ck265s gnd pulse(0 {vdd} {r0-25p} 50p 50p {t265/2-50p} {t265})
vck531 ck531s gnd pulse(0 {vdd} {r0+ph531-25p-t265/2} 50p 50p {t265/4-50p} {t265/2})
vck1g ck1gs gnd pulse(0 {vdd} {r0+ph1g-25p-t265/2} 50p 50p {t265/8-50p} {t265/4})
rck265 ck265s ck265 50
rck531 ck531s ck531 50
rck1g ck1gs ck1g 50

* DATA
* Three words, one a ck265 period, bit i on input di. Words 0 and 2 come from PRBS7 and word 1 is
* the complement of word 0, so every input toggles.
* word 0: 0x70be5734
* word 1: 0x8f41a8cb
* word 2: 0x637b5b24
.param tw1={r0+t265-tdata} tw2={r0+2*t265-tdata}
vd0 ds0 gnd pwl(0 0 {tw1-25p} 0 {tw1+25p} {vdd} {tw2-25p} {vdd} {tw2+25p} 0)
vd1 ds1 gnd pwl(0 0 {tw1-25p} 0 {tw1+25p} {vdd} {tw2-25p} {vdd} {tw2+25p} 0)
vd2 ds2 gnd pwl(0 {vdd} {tw1-25p} {vdd} {tw1+25p} 0 {tw2-25p} 0 {tw2+25p} {vdd})
vd3 ds3 gnd pwl(0 0 {tw1-25p} 0 {tw1+25p} {vdd} {tw2-25p} {vdd} {tw2+25p} 0)
vd4 ds4 gnd pwl(0 {vdd} {tw1-25p} {vdd} {tw1+25p} 0)
vd5 ds5 gnd pwl(0 {vdd} {tw1-25p} {vdd} {tw1+25p} 0 {tw2-25p} 0 {tw2+25p} {vdd})
vd6 ds6 gnd pwl(0 0 {tw1-25p} 0 {tw1+25p} {vdd} {tw2-25p} {vdd} {tw2+25p} 0)
vd7 ds7 gnd pwl(0 0 {tw1-25p} 0 {tw1+25p} {vdd} {tw2-25p} {vdd} {tw2+25p} 0)
vd8 ds8 gnd pwl(0 {vdd} {tw1-25p} {vdd} {tw1+25p} 0 {tw2-25p} 0 {tw2+25p} {vdd})
vd9 ds9 gnd pwl(0 {vdd} {tw1-25p} {vdd} {tw1+25p} 0 {tw2-25p} 0 {tw2+25p} {vdd})
vd10 ds10 gnd pwl(0 {vdd} {tw1-25p} {vdd} {tw1+25p} 0)
vd11 ds11 gnd pwl(0 0 {tw1-25p} 0 {tw1+25p} {vdd})
vd12 ds12 gnd pwl(0 {vdd} {tw1-25p} {vdd} {tw1+25p} 0 {tw2-25p} 0 {tw2+25p} {vdd})
vd13 ds13 gnd pwl(0 0 {tw1-25p} 0 {tw1+25p} {vdd} {tw2-25p} {vdd} {tw2+25p} 0)
vd14 ds14 gnd pwl(0 {vdd} {tw1-25p} {vdd} {tw1+25p} 0 {tw2-25p} 0 {tw2+25p} {vdd})
vd15 ds15 gnd pwl(0 0 {tw1-25p} 0 {tw1+25p} {vdd} {tw2-25p} {vdd} {tw2+25p} 0)
vd16 ds16 gnd pwl(0 0 {tw1-25p} 0 {tw1+25p} {vdd})
vd17 ds17 gnd pwl(0 {vdd} {tw1-25p} {vdd} {tw1+25p} 0 {tw2-25p} 0 {tw2+25p} {vdd})
vd18 ds18 gnd pwl(0 {vdd} {tw1-25p} {vdd} {tw1+25p} 0)
vd19 ds19 gnd pwl(0 {vdd} {tw1-25p} {vdd} {tw1+25p} 0 {tw2-25p} 0 {tw2+25p} {vdd})
vd20 ds20 gnd pwl(0 {vdd} {tw1-25p} {vdd} {tw1+25p} 0 {tw2-25p} 0 {tw2+25p} {vdd})
vd21 ds21 gnd pwl(0 {vdd} {tw1-25p} {vdd} {tw1+25p} 0 {tw2-25p} 0 {tw2+25p} {vdd})
vd22 ds22 gnd pwl(0 0 {tw1-25p} 0 {tw1+25p} {vdd})
vd23 ds23 gnd pwl(0 {vdd} {tw1-25p} {vdd} {tw1+25p} 0)
vd24 ds24 gnd pwl(0 0 {tw1-25p} 0 {tw1+25p} {vdd})
vd25 ds25 gnd pwl(0 0 {tw1-25p} 0 {tw1+25p} {vdd})
vd26 ds26 gnd pwl(0 0 {tw1-25p} 0 {tw1+25p} {vdd} {tw2-25p} {vdd} {tw2+25p} 0)
vd27 ds27 gnd pwl(0 0 {tw1-25p} 0 {tw1+25p} {vdd} {tw2-25p} {vdd} {tw2+25p} 0)
vd28 ds28 gnd pwl(0 {vdd} {tw1-25p} {vdd} {tw1+25p} 0)
vd29 ds29 gnd pwl(0 {vdd} {tw1-25p} {vdd} {tw1+25p} 0 {tw2-25p} 0 {tw2+25p} {vdd})
vd30 ds30 gnd pwl(0 {vdd} {tw1-25p} {vdd} {tw1+25p} 0 {tw2-25p} 0 {tw2+25p} {vdd})
vd31 ds31 gnd pwl(0 0 {tw1-25p} 0 {tw1+25p} {vdd} {tw2-25p} {vdd} {tw2+25p} 0)
xbd0 d0 ds0 vdb gnd sg13g2_buf_2
xbd1 d1 ds1 vdb gnd sg13g2_buf_2
xbd2 d2 ds2 vdb gnd sg13g2_buf_2
xbd3 d3 ds3 vdb gnd sg13g2_buf_2
xbd4 d4 ds4 vdb gnd sg13g2_buf_2
xbd5 d5 ds5 vdb gnd sg13g2_buf_2
xbd6 d6 ds6 vdb gnd sg13g2_buf_2
xbd7 d7 ds7 vdb gnd sg13g2_buf_2
xbd8 d8 ds8 vdb gnd sg13g2_buf_2
xbd9 d9 ds9 vdb gnd sg13g2_buf_2
xbd10 d10 ds10 vdb gnd sg13g2_buf_2
xbd11 d11 ds11 vdb gnd sg13g2_buf_2
xbd12 d12 ds12 vdb gnd sg13g2_buf_2
xbd13 d13 ds13 vdb gnd sg13g2_buf_2
xbd14 d14 ds14 vdb gnd sg13g2_buf_2
xbd15 d15 ds15 vdb gnd sg13g2_buf_2
xbd16 d16 ds16 vdb gnd sg13g2_buf_2
xbd17 d17 ds17 vdb gnd sg13g2_buf_2
xbd18 d18 ds18 vdb gnd sg13g2_buf_2
xbd19 d19 ds19 vdb gnd sg13g2_buf_2
xbd20 d20 ds20 vdb gnd sg13g2_buf_2
xbd21 d21 ds21 vdb gnd sg13g2_buf_2
xbd22 d22 ds22 vdb gnd sg13g2_buf_2
xbd23 d23 ds23 vdb gnd sg13g2_buf_2
xbd24 d24 ds24 vdb gnd sg13g2_buf_2
xbd25 d25 ds25 vdb gnd sg13g2_buf_2
xbd26 d26 ds26 vdb gnd sg13g2_buf_2
xbd27 d27 ds27 vdb gnd sg13g2_buf_2
xbd28 d28 ds28 vdb gnd sg13g2_buf_2
xbd29 d29 ds29 vdb gnd sg13g2_buf_2
xbd30 d30 ds30 vdb gnd sg13g2_buf_2
xbd31 d31 ds31 vdb gnd sg13g2_buf_2

* DEVICE UNDER TEST
xdut d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ ck265 ck531 ck1g l0 l1 l2 l3 vdd gnd ser_tree

* LANE LOADS
iibn0 vdb ibn0 100u
xlvl0 l0 op0 on0 ibn0 vcc vdl gnd lvl_cml
iibn1 vdb ibn1 100u
xlvl1 l1 op1 on1 ibn1 vcc vdl gnd lvl_cml
iibn2 vdb ibn2 100u
xlvl2 l2 op2 on2 ibn2 vcc vdl gnd lvl_cml
iibn3 vdb ibn3 100u
xlvl3 l3 op3 on3 ibn3 vcc vdl gnd lvl_cml

.tran 1p {r0+3*t265+ph1g+0.5n} 0 5p

.control
set num_threads=1
run
let half1g = t265 / 8
let first = r0 + ph1g
* Expected ck1g-to-lane delay at tt. It only places the samples and the edge searches.
let lanedelay = 0.31n
let level10 = 0.1 * mean(v(vdd))
let level50 = 0.5 * mean(v(vdd))
let level90 = 0.9 * mean(v(vdd))

* LANE ORDER
* Lane k must carry d[k], d[k+4], ... d[k+28] of every word, one ck1g half period a bit.
compose expected values 0 1 1 1 0 1 0 1 1 0 0 0 1 0 1 0 0 0 1 1 1 1 1 0 0 1 1 0 1 1 0 1 1 0 0 1 0 0 1 0 0 1 1 0 1 1 1 1 1 0 1 1 1 0 0 1 0 1 0 0 0 1 1 0 1 0 0 1 0 1 0 1 0 0 0 0 1 1 0 0 1 1 1 1 0 0 1 1 0 0 1 0 1 0 0 0
let errors = 0
foreach k 0 1 2 3
  let i = 0
  while i < 24
    let ts = first + (i + 0.5) * half1g + lanedelay
    meas tran sample find v(l$k) at=$&ts
    let got = sample gt level50
    let want = expected[$k * 24 + i]
    if got ne want
      let errors = errors + 1
      echo "lane l$k bit $&i wrong at $&ts s"
    end
    let i = i + 1
  end
end

* DELAY AND STABLE WINDOW
* Every lane transition is taken at 10, 50 and 90 % of vdd. The delay runs from the 50 % point of the
* ck1g source edge before it, and the stable window from the 90 % point of one transition to the
* 10 % point of the next.
let delaymin = 1
let delaymax = 0
let windowmin = 1
let edges = 0
foreach k 0 1 2 3
  let lanewindow = 1
  let previous = -1
  let i = 1
  while i < 24
    if expected[$k * 24 + i] ne expected[$k * 24 + i - 1]
      let tb = first + i * half1g + lanedelay - 0.2n
      meas tran t50 when v(l$k)=$&level50 cross=1 td=$&tb
      meas tran t10 when v(l$k)=$&level10 cross=1 td=$&tb
      meas tran t90 when v(l$k)=$&level90 cross=1 td=$&tb
      let delay = t50 - first - floor((t50 - first) / half1g) * half1g
      let start = t10
      let stop = t90
      if t90 < t10
        let start = t90
        let stop = t10
      end
      if previous > 0
        let window = start - previous
        if window < lanewindow
          let lanewindow = window
        end
      end
      let previous = stop
      if delay < delaymin
        let delaymin = delay
      end
      if delay > delaymax
        let delaymax = delay
      end
      let edges = edges + 1
    end
    let i = i + 1
  end
  echo "RESULT stable_window_l$k $&lanewindow"
  if lanewindow < windowmin
    let windowmin = lanewindow
  end
end

* SUPPLY CURRENTS
* Two ck265 periods, each with a word change.
let from = r0 + 0.5 * t265
let to = r0 + 2.5 * t265
meas tran ivdd avg i(vvdd) from=$&from to=$&to
meas tran ivcc avg i(vvcc) from=$&from to=$&to
meas tran ivdl avg i(vvdl) from=$&from to=$&to
let ilvl = ivdl / 4
let icml = ivcc / 4

echo "RESULT lane_bit_errors $&errors of 96"
echo "RESULT lane_edges $&edges"
echo "RESULT ck1g_to_lane_min_s $&delaymin"
echo "RESULT ck1g_to_lane_max_s $&delaymax"
echo "RESULT stable_window_min_s $&windowmin"
echo "RESULT ser_tree_ivdd_a $&ivdd"
echo "RESULT lvl_cml_ivdd_each_a $&ilvl"
echo "RESULT lvl_cml_ivcc_each_a $&icml"

* LIMITS
if errors > 0
  echo "ERROR: lanes out of order"
end
if edges < 40
  echo "ERROR: too few lane transitions measured"
end
if windowmin < 300p
  echo "ERROR: lane stable for less than 300 ps"
end
.endc
.end
