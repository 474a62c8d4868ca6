Output stage transient at 8.5 Gb/s with both predrivers and pad ESD
.include header.spice
.include ../circuits/predriver.sp
.include ../circuits/output_stage.sp
.include ../circuits/pad_esd.sp
.param imain=13m itap=0

* SUPPLY AND BIAS
vvcc vcc gnd {vcc}
vzero zero gnd 0 $ gives ground a vector name for the headroom loop
vsense_pre vcc vcc_pre 0
vsense_tap vcc vcc_tap 0
vsense_out vcc vcc_out 0
ibq_pre vcc ibq_pre 100u
ibq_tap vcc ibq_tap 100u
ibq_out vcc ibq_out 100u

* PRBS7 AT THE MUX4 OUTPUT LEVEL
* The first 64 bits from an all-ones seed start at 200 ps, with a 0.30 V swing below vcc and 45 ps ramps.
* The tap stream is the same sequence one UI late.
vtop_mp sp main_p {vcc}
vdata_mp main_p gnd pwl(
+ 0.0p 0 1001.0p 0 1046.0p -0.30 1706.9p -0.30 1751.9p 0 1824.6p 0 1869.6p -0.30
+ 2412.8p -0.30 2457.8p 0 2648.1p 0 2693.1p -0.30 3118.7p -0.30 3163.7p 0 3236.3p 0
+ 3281.3p -0.30 3354.0p -0.30 3399.0p 0 3471.6p 0 3516.6p -0.30 3824.6p -0.30 3869.6p 0
+ 4295.1p 0 4340.1p -0.30 4530.4p -0.30 4575.4p 0 4648.1p 0 4693.1p -0.30 5001.0p -0.30
+ 5046.0p 0 5118.7p 0 5163.7p -0.30 5236.3p -0.30 5281.3p 0 5471.6p 0 5516.6p -0.30
+ 5706.9p -0.30 5751.9p 0 6059.9p 0 6104.9p -0.30 6177.5p -0.30 6222.5p 0 6295.1p 0
+ 6340.1p -0.30 6412.8p -0.30 6457.8p 0 6530.4p 0 6575.4p -0.30 6765.7p -0.30 6810.7p 0
+ 7354.0p 0 7399.0p -0.30 7471.6p -0.30 7516.6p 0 7589.3p 0 7634.3p -0.30)
vtop_mn sn main_n {vcc}
vdata_mn main_n gnd pwl(
+ 0.0p -0.30 1001.0p -0.30 1046.0p 0 1706.9p 0 1751.9p -0.30 1824.6p -0.30 1869.6p 0
+ 2412.8p 0 2457.8p -0.30 2648.1p -0.30 2693.1p 0 3118.7p 0 3163.7p -0.30 3236.3p -0.30
+ 3281.3p 0 3354.0p 0 3399.0p -0.30 3471.6p -0.30 3516.6p 0 3824.6p 0 3869.6p -0.30
+ 4295.1p -0.30 4340.1p 0 4530.4p 0 4575.4p -0.30 4648.1p -0.30 4693.1p 0 5001.0p 0
+ 5046.0p -0.30 5118.7p -0.30 5163.7p 0 5236.3p 0 5281.3p -0.30 5471.6p -0.30 5516.6p 0
+ 5706.9p 0 5751.9p -0.30 6059.9p -0.30 6104.9p 0 6177.5p 0 6222.5p -0.30 6295.1p -0.30
+ 6340.1p 0 6412.8p 0 6457.8p -0.30 6530.4p -0.30 6575.4p 0 6765.7p 0 6810.7p -0.30
+ 7354.0p -0.30 7399.0p 0 7471.6p 0 7516.6p -0.30 7589.3p -0.30 7634.3p 0)
vtop_tp stp tap_p {vcc}
vdata_tp tap_p gnd pwl(
+ 0.0p 0 1118.7p 0 1163.7p -0.30 1824.6p -0.30 1869.6p 0 1942.2p 0 1987.2p -0.30
+ 2530.4p -0.30 2575.4p 0 2765.7p 0 2810.7p -0.30 3236.3p -0.30 3281.3p 0 3354.0p 0
+ 3399.0p -0.30 3471.6p -0.30 3516.6p 0 3589.3p 0 3634.3p -0.30 3942.2p -0.30 3987.2p 0
+ 4412.8p 0 4457.8p -0.30 4648.1p -0.30 4693.1p 0 4765.7p 0 4810.7p -0.30 5118.7p -0.30
+ 5163.7p 0 5236.3p 0 5281.3p -0.30 5354.0p -0.30 5399.0p 0 5589.3p 0 5634.3p -0.30
+ 5824.6p -0.30 5869.6p 0 6177.5p 0 6222.5p -0.30 6295.1p -0.30 6340.1p 0 6412.8p 0
+ 6457.8p -0.30 6530.4p -0.30 6575.4p 0 6648.1p 0 6693.1p -0.30 6883.4p -0.30 6928.4p 0
+ 7471.6p 0 7516.6p -0.30 7589.3p -0.30 7634.3p 0)
vtop_tn stn tap_n {vcc}
vdata_tn tap_n gnd pwl(
+ 0.0p -0.30 1118.7p -0.30 1163.7p 0 1824.6p 0 1869.6p -0.30 1942.2p -0.30 1987.2p 0
+ 2530.4p 0 2575.4p -0.30 2765.7p -0.30 2810.7p 0 3236.3p 0 3281.3p -0.30 3354.0p -0.30
+ 3399.0p 0 3471.6p 0 3516.6p -0.30 3589.3p -0.30 3634.3p 0 3942.2p 0 3987.2p -0.30
+ 4412.8p -0.30 4457.8p 0 4648.1p 0 4693.1p -0.30 4765.7p -0.30 4810.7p 0 5118.7p 0
+ 5163.7p -0.30 5236.3p -0.30 5281.3p 0 5354.0p 0 5399.0p -0.30 5589.3p -0.30 5634.3p 0
+ 5824.6p 0 5869.6p -0.30 6177.5p -0.30 6222.5p 0 6295.1p 0 6340.1p -0.30 6412.8p -0.30
+ 6457.8p 0 6530.4p 0 6575.4p -0.30 6648.1p -0.30 6693.1p 0 6883.4p 0 6928.4p -0.30
+ 7471.6p -0.30 7516.6p 0 7589.3p 0 7634.3p -0.30)
rsp sp inp 50
rsn sn inn 50
rstp stp intp 50
rstn stn intn 50

* PREDRIVERS, OUTPUT STAGE AND PADS
xpre inp inn mp mn ibq_pre vcc_pre gnd predriver
xtap intp intn tp tn ibq_tap vcc_tap gnd predriver
xout mp mn tp tn tmain ttap outp outn ibq_out vcc_out gnd output_stage
xesdp outp vcc gnd pad_esd
xesdn outn vcc gnd pad_esd

* TAILS STANDING IN FOR TAIL_DAC
itmain tmain gnd {imain}
ittap ttap gnd {itap}

* LOAD WITHOUT CHANNEL
rlp outp vcc 50
rln outn vcc 50
clp outp gnd 200f
cln outn gnd 200f
iprobe gnd outp dc 0 ac 1

* PAD_ESD ALONE AT THE HIGH AND MEAN PAD LEVELS
vesd_high esd_high gnd dc {vcc} ac 1
vesd_mean esd_mean gnd dc {vcc-0.16} ac 1
xesd_high esd_high vcc gnd pad_esd
xesd_mean esd_mean vcc gnd pad_esd

* Trapezoidal integration stops with a time step too small at the first input edge, so Gear is used.
.options method=gear

.control
set num_threads=1

* DEVICES FOR THE HEADROOM CHECK
* Collector, base and emitter of every npn13G2 in both predrivers and the output stage, then the cascodes.
set hbts = ( ibq_pre ibq_pre xpre.eref xpre.a inp xpre.e1 xpre.b inn xpre.e2 xpre.cs1 ibq_pre xpre.es1
+ xpre.cs2 ibq_pre xpre.es2 xpre.c xpre.a xpre.t2 xpre.d xpre.b xpre.t2 xpre.t2 ibq_pre xpre.es3 vcc_pre
+ xpre.d mp vcc_pre xpre.c mn xpre.cs5 ibq_pre xpre.es5 xpre.cs6 ibq_pre xpre.es6 ibq_tap ibq_tap xtap.eref
+ xtap.a intp xtap.e1 xtap.b intn xtap.e2 xtap.cs1 ibq_tap xtap.es1 xtap.cs2 ibq_tap xtap.es2 xtap.c xtap.a
+ xtap.t2 xtap.d xtap.b xtap.t2 xtap.t2 ibq_tap xtap.es3 vcc_tap xtap.d tp vcc_tap xtap.c tn xtap.cs5 ibq_tap
+ xtap.es5 xtap.cs6 ibq_tap xtap.es6 xout.xp mp tmain xout.xp mp tmain xout.xn mn tmain xout.xn mn tmain
+ xout.xn tp ttap xout.xp tn ttap ibq_out ibq_out xout.eref xout.y ibq_out xout.eb )
set cascodes = ( outp xout.vcb xout.xp outn xout.vcb xout.xn )
if $#hbts ne 96 or $#cascodes ne 6
  echo "output_stage_tt FAIL: device lists have the wrong length"
  quit 1
end

* PAD CAPACITANCE
* outp sits at its high level here, because the stream starts with ones.
ac lin 1 4.25e9 4.25e9
let omega = 2 * pi * 4.25e9
let node_ff = real(imag(1 / v(outp)) / omega) * 1e15 - 200
let esd_high_ff = real(imag(-i(vesd_high)) / omega) * 1e15
let esd_mean_ff = real(imag(-i(vesd_mean)) / omega) * 1e15
let stage_ff = node_ff - esd_high_ff
echo "RESULT pad_node_cap_ff=$&node_ff output_stage_pad_cap_ff=$&stage_ff pad_esd_high_ff=$&esd_high_ff pad_esd_mean_ff=$&esd_mean_ff"

* Run 0 puts all 13 mA in the main pair. Run 1 moves 7 of the 27 slices to the tap pair, as the
* largest tap code does.
foreach run 0 1
  if $run = 1
    alterparam imain=9.6296m
    alterparam itap=3.3704m
    reset
  end
  tran 1p 7.8n

* LEVELS AND OPERATING POINTS
  let finished = -1
  let out_hi = -1
  let out_lo = -1
  let tmain_min = -1
  let tmain_max = -1
  let ttap_min = -1
  let vce_cas_min = -1
  let vce_cas_max = -1
  let vce_main_min = -1
  let vce_main_max = -1
  let vce_tap_min = -1
  let vce_tap_max = -1
  let steady = -9
  let ipre = -1
  let itapdrv = -1
  let iout = -1
  meas tran finished find v(outp) at=7.7n
  meas tran out_hi max v(outp) from=0.9n to=7.7n
  meas tran out_lo min v(outp) from=0.9n to=7.7n
  meas tran tmain_min min v(tmain) from=0.9n to=7.7n
  meas tran tmain_max max v(tmain) from=0.9n to=7.7n
  meas tran ttap_min min v(ttap) from=0.9n to=7.7n
  let vce_cas_lo = min(v(outp) - v(xout.xp), v(outn) - v(xout.xn))
  let vce_cas_hi = max(v(outp) - v(xout.xp), v(outn) - v(xout.xn))
  let vce_main_lo = min(v(xout.xp) - v(tmain), v(xout.xn) - v(tmain))
  let vce_main_hi = max(v(xout.xp) - v(tmain), v(xout.xn) - v(tmain))
  let vce_tap_lo = min(v(xout.xp) - v(ttap), v(xout.xn) - v(ttap))
  let vce_tap_hi = max(v(xout.xp) - v(ttap), v(xout.xn) - v(ttap))
  meas tran vce_cas_min min vce_cas_lo from=0.9n to=7.7n
  meas tran vce_cas_max max vce_cas_hi from=0.9n to=7.7n
  meas tran vce_main_min min vce_main_lo from=0.9n to=7.7n
  meas tran vce_main_max max vce_main_hi from=0.9n to=7.7n
  meas tran vce_tap_min min vce_tap_lo from=0.9n to=7.7n
  meas tran vce_tap_max max vce_tap_hi from=0.9n to=7.7n
  meas tran ipre avg i(vsense_pre) from=0.9n to=7.7n
  meas tran itapdrv avg i(vsense_tap) from=0.9n to=7.7n
  meas tran iout avg i(vsense_out) from=0.9n to=7.7n
  let diff = v(outp) - v(outn)
  meas tran steady find diff at=0.95n
  if finished < 0 | out_hi < 0 | out_lo < 0 | tmain_min < 0 | ttap_min < 0 | vce_cas_min < 0 | vce_main_min < 0 | ipre < 0 | iout < 0 | steady < -5
    echo "output_stage_tt FAIL: a measurement is missing in run $run"
    quit 1
  end
  let swing = out_hi - out_lo
  let ipre_ma = ipre * 1e3
  let itap_ma = itapdrv * 1e3
  let iout_ma = iout * 1e3
  echo "RESULT run=$run outp_high_v=$&out_hi outp_low_v=$&out_lo pad_swing_v=$&swing"
  echo "RESULT run=$run tmain_min_v=$&tmain_min tmain_max_v=$&tmain_max ttap_min_v=$&ttap_min"
  echo "RESULT run=$run vce_cascode_min_v=$&vce_cas_min vce_cascode_max_v=$&vce_cas_max"
  echo "RESULT run=$run vce_main_min_v=$&vce_main_min vce_main_max_v=$&vce_main_max vce_tap_min_v=$&vce_tap_min vce_tap_max_v=$&vce_tap_max"
  echo "RESULT run=$run predriver_ma=$&ipre_ma tap_predriver_ma=$&itap_ma output_stage_ma=$&iout_ma"

* NPN HEADROOM
* A device counts as conducting while its Vbe is 0.75 V or more, as in the lane's operating-point report.
  let settled = (time gt 0.9n) * (time lt 7.7n)
  let vcemin = 9
  let vcemax = 0
  let vbemax = 0
  let device = 0
  while device < 32
    let ic = 3 * device + 1
    let ib = ic + 1
    let ie = ic + 2
    set nc = $hbts[$&ic]
    set nb = $hbts[$&ib]
    set ne = $hbts[$&ie]
    let vce = v($nc) - v($ne)
    let vbe = v($nb) - v($ne)
    let on = settled * (vbe ge 0.75)
    let low = vecmin(vce + 9 * (1 - on))
    let high = vecmax(vce * on)
    let peak = vecmax(vbe * settled)
    if low < vcemin
      let vcemin = low
      set lowdevice = "$nc $nb $ne"
    end
    if high > vcemax
      let vcemax = high
      set highdevice = "$nc $nb $ne"
    end
    if peak > vbemax
      let vbemax = peak
      set vbedevice = "$nc $nb $ne"
    end
    let device = device + 1
  end
  let vcevmax = 0
  let device = 0
  while device < 2
    let ic = 3 * device + 1
    let ie = ic + 2
    set nc = $cascodes[$&ic]
    set ne = $cascodes[$&ie]
    let high = vecmax((v($nc) - v($ne)) * settled)
    if high > vcevmax
      let vcevmax = high
    end
    let device = device + 1
  end
  echo "RESULT run=$run npn_vce_min_v=$&vcemin npn_vce_max_v=$&vcemax npn_vbe_max_v=$&vbemax npnv_vce_max_v=$&vcevmax"
  echo "RESULT run=$run lowest_vce_at $lowdevice highest_vce_at $highdevice highest_vbe_at $vbedevice"
  if tmain_min < 0.3 | vcemin < 0.4 | vcemax > 1.6 | vbemax > 0.96 | vcevmax > 2.2
    echo "output_stage_tt FAIL: headroom rule missed in run $run"
    quit 1
  end

  let top = out_hi - out_lo
  let bottom = out_lo - out_hi
  let ratio_db = 20 * log10((top - bottom) / 2 / abs(steady))
  echo "RESULT run=$run long_run_diff_v=$&steady peak_over_long_run_db=$&ratio_db"

* 20-80 % EDGES AT THE PADS
* Only the run without tap current has full-swing edges.
  if $run = 0
    let v20 = bottom + 0.2 * (top - bottom)
    let v80 = bottom + 0.8 * (top - bottom)
    let rise_sum = 0
    let fall_sum = 0
    let edges = 0
    let k = 2
    while k < 10
      let trise = -1
      let tfall = -1
      meas tran trise trig diff val=v20 rise=k targ diff val=v80 rise=k
      meas tran tfall trig diff val=v80 fall=k targ diff val=v20 fall=k
      if trise > 0 & tfall > 0 & trise < 60p & tfall < 60p
        let rise_sum = rise_sum + trise
        let fall_sum = fall_sum + tfall
        let edges = edges + 1
      end
      let k = k + 1
    end
    if edges < 4
      echo "output_stage_tt FAIL: fewer than four full-swing edges in run $run"
      quit 1
    end
    let rise_ps = rise_sum / edges * 1e12
    let fall_ps = fall_sum / edges * 1e12
    echo "RESULT run=$run pad_rise_2080_ps=$&rise_ps pad_fall_2080_ps=$&fall_ps edges=$&edges"
  end

* EYE WIDTH FROM THE CROSSING SPREAD
* The stream has 27 transitions. Crossings of the mid level between 1.25 ns and 7.45 ns are folded
* into one UI about the first one.
  let ui = 1 / 8.5e9
  let mid = (vecmax(diff) + vecmin(diff)) / 2
  let first = -1
  let early = 0
  let late = 0
  let crossings = 0
  let k = 1
  while k <= 27
    let tc = -1
    meas tran tc when diff=mid cross=k
    if tc > 1.25n & tc < 7.45n
      if first < 0
        let first = tc
      end
      let offset = (tc - first) - ui * floor((tc - first) / ui + 0.5)
      if offset < early
        let early = offset
      end
      if offset > late
        let late = offset
      end
      let crossings = crossings + 1
    end
    let k = k + 1
  end
  if crossings < 10
    echo "output_stage_tt FAIL: only $&crossings crossings in run $run"
    quit 1
  end
  let spread_ps = (late - early) * 1e12
  let width_ui = 1 - (late - early) / ui
  echo "RESULT run=$run eye_width_ui=$&width_ui crossing_spread_ps=$&spread_ps crossings=$&crossings"

* EYE HEIGHT
* Samples on a 1 ps grid, bits 9 to 61, at every phase of the UI. The best phase gives the height.
  linearize diff
  let eye = diff
  let ui = 1 / 8.5e9
  let mid = (vecmax(eye) + vecmin(eye)) / 2
  let best = -10
  let phase = 0
  while phase < 118
    let low_max = -10
    let high_min = 10
    let bit = 9
    while bit < 62
      let index = floor((200e-12 + bit * ui) / 1e-12) + phase
      let sample = eye[index] - mid
      if sample > 0
        if sample < high_min
          let high_min = sample
        end
      else
        if sample > low_max
          let low_max = sample
        end
      end
      let bit = bit + 1
    end
    let opening = high_min - low_max
    if opening > best
      let best = opening
    end
    let phase = phase + 1
  end
  echo "RESULT run=$run eye_height_v=$&best"
  destroy all
end
quit 0
.endc
.end
