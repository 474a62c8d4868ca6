Predriver transient at 8.5 Gb/s into the output stage
.include header.spice
.include ../circuits/predriver.sp
.include ../circuits/output_stage.sp
.include ../circuits/pad_esd.sp

* SUPPLY AND BIAS
vvcc vcc gnd {vcc}
vzero zero gnd 0 $ gives ground a vector name for the headroom loop
vsense vcc vcc_pre 0
ibq_pre vcc ibq_pre 100u
ibq_tap vcc ibq_tap 100u
ibq_out vcc ibq_out 100u

* PRBS7 AT THE MUX4 OUTPUT LEVEL
* The first 64 bits from an all-ones seed start at 200 ps, with a 0.30 V swing below vcc and 45 ps ramps.
vtopp sp source_p {vcc}
vdatap source_p gnd pwl(
+ 0.0p 0 1001.0p 0 1046.0p -0.30 1706.9p -0.30 1751.9p 0 1824.6p 0 1869.6p -0.30 
+ 2412.8p -0.30 2457.8p 0 2648.1p 0 2693.1p -0.30 3118.7p -0.30 3163.7p 0 3236.3p 0 
+ 3281.3p -0.30 3354.0p -0.30 3399.0p 0 3471.6p 0 3516.6p -0.30 3824.6p -0.30 3869.6p 0 
+ 4295.1p 0 4340.1p -0.30 4530.4p -0.30 4575.4p 0 4648.1p 0 4693.1p -0.30 5001.0p -0.30 
+ 5046.0p 0 5118.7p 0 5163.7p -0.30 5236.3p -0.30 5281.3p 0 5471.6p 0 5516.6p -0.30 
+ 5706.9p -0.30 5751.9p 0 6059.9p 0 6104.9p -0.30 6177.5p -0.30 6222.5p 0 6295.1p 0 
+ 6340.1p -0.30 6412.8p -0.30 6457.8p 0 6530.4p 0 6575.4p -0.30 6765.7p -0.30 6810.7p 0 
+ 7354.0p 0 7399.0p -0.30 7471.6p -0.30 7516.6p 0 7589.3p 0 7634.3p -0.30 )
vtopn sn source_n {vcc}
vdatan source_n gnd pwl(
+ 0.0p -0.30 1001.0p -0.30 1046.0p 0 1706.9p 0 1751.9p -0.30 1824.6p -0.30 1869.6p 0 
+ 2412.8p 0 2457.8p -0.30 2648.1p -0.30 2693.1p 0 3118.7p 0 3163.7p -0.30 3236.3p -0.30 
+ 3281.3p 0 3354.0p 0 3399.0p -0.30 3471.6p -0.30 3516.6p 0 3824.6p 0 3869.6p -0.30 
+ 4295.1p -0.30 4340.1p 0 4530.4p 0 4575.4p -0.30 4648.1p -0.30 4693.1p 0 5001.0p 0 
+ 5046.0p -0.30 5118.7p -0.30 5163.7p 0 5236.3p 0 5281.3p -0.30 5471.6p -0.30 5516.6p 0 
+ 5706.9p 0 5751.9p -0.30 6059.9p -0.30 6104.9p 0 6177.5p 0 6222.5p -0.30 6295.1p -0.30 
+ 6340.1p 0 6412.8p 0 6457.8p -0.30 6530.4p -0.30 6575.4p 0 6765.7p 0 6810.7p -0.30 
+ 7354.0p -0.30 7399.0p 0 7471.6p 0 7516.6p -0.30 7589.3p -0.30 7634.3p 0 )
rsp sp inp 50
rsn sn inn 50

* DEVICE AND ITS LOAD
xpre inp inn mp mn ibq_pre vcc_pre gnd predriver
xtap vcc vcc tp tn ibq_tap vcc gnd predriver
xout mp mn tp tn tmain ttap outp outn ibq_out vcc gnd output_stage
itmain tmain gnd 13m
ittap ttap gnd 0
rlp outp vcc 50
rln outn vcc 50
clp outp gnd 200f
cln outn gnd 200f
xesdp outp vcc gnd pad_esd
xesdn outn vcc gnd pad_esd

* Trapezoidal integration stops with a time step too small at the first input edge, so Gear is used.
.options method=gear

.control
set num_threads=1

* DEVICES FOR THE HEADROOM CHECK
* Collector, base and emitter of every npn13G2 in both predrivers and the output stage, then the cascodes.
set hbts = ( ibq_pre ibq_pre xpre.eref xpre.a inp xpre.e1 xpre.b inn xpre.e2 xpre.cs1 ibq_pre xpre.es1
+ xpre.cs2 ibq_pre xpre.es2 xpre.c xpre.a xpre.t2 xpre.d xpre.b xpre.t2 xpre.t2 ibq_pre xpre.es3 vcc_pre
+ xpre.d mp vcc_pre xpre.c mn xpre.cs5 ibq_pre xpre.es5 xpre.cs6 ibq_pre xpre.es6 ibq_tap ibq_tap xtap.eref
+ xtap.a vcc xtap.e1 xtap.b vcc xtap.e2 xtap.cs1 ibq_tap xtap.es1 xtap.cs2 ibq_tap xtap.es2 xtap.c xtap.a
+ xtap.t2 xtap.d xtap.b xtap.t2 xtap.t2 ibq_tap xtap.es3 vcc xtap.d tp vcc xtap.c tn xtap.cs5 ibq_tap xtap.es5
+ xtap.cs6 ibq_tap xtap.es6 xout.xp mp tmain xout.xp mp tmain xout.xn mn tmain xout.xn mn tmain xout.xn tp
+ ttap xout.xp tn ttap ibq_out ibq_out xout.eref xout.y ibq_out xout.eb )
set cascodes = ( outp xout.vcb xout.xp outn xout.vcb xout.xn )
if $#hbts ne 96 or $#cascodes ne 6
  echo "predriver_tt FAIL: device lists have the wrong length"
  quit 1
end
tran 1p 7.8n

* LEVELS AND SWING, AFTER THE FIRST TRANSITION
let hi_p = -1
let lo_p = -1
let hi_n = -1
let lo_n = -1
let tail_min = -1
let vce_in_min = -1
let vce_tia_min = -1
let supply = -1
let finished = -1
meas tran finished find v(mp) at=7.7n
meas tran hi_p max v(mp) from=0.9n to=7.7n
meas tran lo_p min v(mp) from=0.9n to=7.7n
meas tran hi_n max v(mn) from=0.9n to=7.7n
meas tran lo_n min v(mn) from=0.9n to=7.7n
meas tran tail_min min v(tmain) from=0.9n to=7.7n
let vce_in = min(v(xpre.a)-v(xpre.e1), v(xpre.b)-v(xpre.e2))
let vce_tia = min(v(xpre.c)-v(xpre.t2), v(xpre.d)-v(xpre.t2))
meas tran vce_in_min min vce_in from=0.9n to=7.7n
meas tran vce_tia_min min vce_tia from=0.9n to=7.7n
meas tran supply avg i(vsense) from=0.9n to=7.7n
if finished < 0 | hi_p < 0 | lo_p < 0 | hi_n < 0 | lo_n < 0 | tail_min < 0 | vce_in_min < 0 | vce_tia_min < 0 | supply < 0
  echo "predriver_tt FAIL: a level measurement is missing"
  quit 1
end
let swing_p = hi_p - lo_p
let swing_n = hi_n - lo_n
let supply_ma = supply * 1e3
echo "RESULT mp_high_v=$&hi_p mp_low_v=$&lo_p mn_high_v=$&hi_n mn_low_v=$&lo_n"
echo "RESULT swing_mp_v=$&swing_p swing_mn_v=$&swing_n"
echo "RESULT tmain_min_v=$&tail_min vce_input_min_v=$&vce_in_min vce_tia_min_v=$&vce_tia_min"
echo "RESULT predriver_supply_ma=$&supply_ma"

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
echo "RESULT npn_vce_min_v=$&vcemin npn_vce_max_v=$&vcemax npn_vbe_max_v=$&vbemax npnv_vce_max_v=$&vcevmax"
echo "RESULT lowest_vce_at $lowdevice highest_vce_at $highdevice highest_vbe_at $vbedevice"
if tail_min < 0.3 | vcemin < 0.4 | vcemax > 1.6 | vbemax > 0.96 | vcevmax > 2.2
  echo "predriver_tt FAIL: headroom rule missed"
  quit 1
end

* 20-80 % EDGES OF THE DIFFERENTIAL OUTPUT
let vd = v(mp) - v(mn)
let top = (hi_p - lo_n)
let bottom = (lo_p - hi_n)
let v20 = bottom + 0.2 * (top - bottom)
let v80 = bottom + 0.8 * (top - bottom)
let rise_sum = 0
let rise_max = 0
let fall_sum = 0
let fall_max = 0
let edges = 8
let k = 2
while k < edges + 2
  let trise = -1
  let tfall = -1
  meas tran trise trig vd val=v20 rise=k targ vd val=v80 rise=k
  meas tran tfall trig vd val=v80 fall=k targ vd val=v20 fall=k
  if trise <= 0 | tfall <= 0
    echo "predriver_tt FAIL: edge $&k not found"
    quit 1
  end
  let rise_sum = rise_sum + trise
  let fall_sum = fall_sum + tfall
  if trise > rise_max
    let rise_max = trise
  end
  if tfall > fall_max
    let fall_max = tfall
  end
  let k = k + 1
end
let rise_mean_ps = rise_sum / edges * 1e12
let fall_mean_ps = fall_sum / edges * 1e12
let rise_max_ps = rise_max * 1e12
let fall_max_ps = fall_max * 1e12
echo "RESULT rise_2080_mean_ps=$&rise_mean_ps rise_2080_max_ps=$&rise_max_ps fall_2080_mean_ps=$&fall_mean_ps fall_2080_max_ps=$&fall_max_ps edges=$&edges"
quit 0
.endc
.end
