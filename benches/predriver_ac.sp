Predriver small-signal response with and without the degeneration capacitor
.include header.spice
.include ../circuits/predriver.sp
.include ../circuits/output_stage.sp
.include ../circuits/pad_esd.sp

* SUPPLY AND BIAS
vvcc vcc gnd {vcc}
ibq_pre vcc ibq_pre 100u
ibq_tap vcc ibq_tap 100u
ibq_out vcc ibq_out 100u

* SOURCE AT THE MUX4 OUTPUT LEVEL
vsp sp gnd dc {vcc-0.15} ac 0.5
vsn sn gnd dc {vcc-0.15} ac -0.5
rsp sp inp 50
rsn sn inn 50

* DEVICE AND ITS LOAD
xpre inp inn mp mn ibq_pre vcc gnd predriver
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let pass = 0
while pass < 2
  set case = on
  if pass = 1
    set case = off
    alter @c.xpre.xce.c1[capacitance]=1e-18
  end
  ac dec 50 1e8 2e11
  let gain = db(v(mp)-v(mn)) - db(v(inp)-v(inn))
  let gain_low = -999
  let gain_max = -999
  let f3 = -1
  meas ac gain_low find gain at=1e8
  meas ac gain_max max gain
  let edge = gain_low - 3
  meas ac f3 when gain=edge fall=last
  if gain_low < -900 | gain_max < -900 | f3 < 0
    echo "predriver_ac FAIL: a measurement is missing with C_E $case"
    quit 1
  end
  let peaking = gain_max - gain_low
  let f3_ghz = f3 / 1e9
  echo "RESULT ce=$case gain_db=$&gain_low f3db_ghz=$&f3_ghz peaking_db=$&peaking"

* TRANSIMPEDANCE NODE ALONE
  let inner = db(v(xpre.c)-v(xpre.d)) - db(v(inp)-v(inn))
  let inner_low = -999
  let inner_f3 = -1
  meas ac inner_low find inner at=1e8
  let edge = inner_low - 3
  meas ac inner_f3 when inner=edge fall=last
  if inner_low < -900 | inner_f3 < 0
    echo "predriver_ac FAIL: transimpedance node measurement is missing with C_E $case"
    quit 1
  end
  let inner_ghz = inner_f3 / 1e9
  echo "RESULT ce=$case transimpedance_node_f3db_ghz=$&inner_ghz"
  let response = gain
  wrdata predriver_ac_$case response
  let pass = pass + 1
end
quit 0
.endc
.end
