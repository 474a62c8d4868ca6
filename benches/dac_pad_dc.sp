* bias, modulation and de-emphasis currents measured at the pads
.include header.spice
.include ../circuits/bias_gen.sp
.include ../circuits/predriver.sp
.include ../circuits/output_stage.sp
.include ../circuits/tail_dac.sp
.include ../circuits/bias_dac.sp
.include ../circuits/pad_esd.sp

* A 1 Gohm shunt on every node lets the operating point through gmin stepping; without it the
* HBT self-heating sees NaN on the way and every stepping method fails.
.options rshunt=1e9

* SUPPLIES AND REFERENCE
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
iiref vdd iref 100u

* OUTPUT PATH
Xbias iref ibn_lvl0 ibn_lvl1 ibn_lvl2 ibn_lvl3 ibn_muxm ibn_muxt ibn_dff ibn_dcci ibn_dccq
+ ibn_tail ibn_bias ibq_prem ibq_pret ibq_out ibp_dcci ibp_dccq vcc vdd gnd bias_gen
Xprem mainp mainn mp mn ibq_prem vcc gnd predriver
Xpret tapp tapn tp tn ibq_pret vcc gnd predriver
Xout mp mn tp tn tmain ttap outp outn ibq_out vcc gnd output_stage
Xtail mod0 mod1 mod2 mod3 tap0 tap1 tap2 tmain ttap ibn_tail vdd gnd tail_dac
Xbdac bias0 bias1 bias2 bias3 bias_en outp ibn_bias vcc vdd gnd bias_dac
Xesdp outp vcc gnd pad_esd
Xesdn outn vcc gnd pad_esd

* PADS
* Both pads are held at the same level, so the back-termination currents cancel and a change of
* pad current is the switched current alone.
vpadp outp 0 {vcc-0.3}
vpadn outn 0 {vcc-0.3}

* STATIC DATA AT MUX4 LEVELS
vmainp mainp 0 {vcc}
vmainn mainn 0 {vcc-0.33}
vtapp tapp 0 {vcc}
vtapn tapn 0 {vcc-0.33}

* CODES
* The sweeps start from the lane's state: modulation code 13, tap 0, bias code 15 with bias on.
vmod0 mod0 0 {vdd}
vmod1 mod1 0 0
vmod2 mod2 0 {vdd}
vmod3 mod3 0 {vdd}
vtap0 tap0 0 0
vtap1 tap1 0 0
vtap2 tap2 0 0
vbias0 bias0 0 {vdd}
vbias1 bias1 0 {vdd}
vbias2 bias2 0 {vdd}
vbias3 bias3 0 {vdd}
vbias_en bias_en 0 {vdd}

* Every value that crosses to the next operating point is kept in a shell variable, because each
* op opens a new plot. The first code of a sweep counts no step.
.control
set num_threads=1
op
let logic = v(vdd)
let high = v(vcc)
let low = v(vcc) - 0.33
set logic = "$&logic"
set high = "$&high"
set low = "$&low"

* MODULATION AT THE PADS, BIAS OFF, TAP 0
alter vbias_en dc = 0
set rising = -1
set last = -1e9
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = $logic * ($code - 2 * floor($code / 2))
  let bit1 = $logic * (floor($code / 2) - 2 * floor($code / 4))
  let bit2 = $logic * (floor($code / 4) - 2 * floor($code / 8))
  let bit3 = $logic * floor($code / 8)
  alter vmod0 dc = $&bit0
  alter vmod1 dc = $&bit1
  alter vmod2 dc = $&bit2
  alter vmod3 dc = $&bit3
  alter vmainp dc = $high
  alter vmainn dc = $low
  op
  let one = i(vpadn)
  set one = "$&one"
  alter vmainp dc = $low
  alter vmainn dc = $high
  op
  let imod = 1000 * (i(vpadn) - $one)
  echo "imod_code$code = $&imod"
  let step = $rising + (imod gt $last)
  set rising = "$&step"
  set last = "$&imod"
end
echo "imod_rising_steps = $rising"

* BIAS AT THE PADS, MODULATION CODE 13
alter vmod0 dc = $logic
alter vmod1 dc = 0
alter vmod2 dc = $logic
alter vmod3 dc = $logic
alter vmainp dc = $high
alter vmainn dc = $low
alter vbias_en dc = 0
op
let off = i(vpadp)
set off = "$&off"
alter vbias_en dc = $logic
set rising = -1
set last = -1e9
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = $logic * ($code - 2 * floor($code / 2))
  let bit1 = $logic * (floor($code / 2) - 2 * floor($code / 4))
  let bit2 = $logic * (floor($code / 4) - 2 * floor($code / 8))
  let bit3 = $logic * floor($code / 8)
  alter vbias0 dc = $&bit0
  alter vbias1 dc = $&bit1
  alter vbias2 dc = $&bit2
  alter vbias3 dc = $&bit3
  op
  let ibias = 1000 * ($off - i(vpadp))
  echo "ibias_code$code = $&ibias"
  let step = $rising + (ibias gt $last)
  set rising = "$&step"
  set last = "$&ibias"
end
echo "ibias_rising_steps = $rising"

* DE-EMPHASIS AT THE PADS, MODULATION CODE 13, BIAS OFF
* The pad current difference with main and tap data alike, then opposite, each taken in both states.
alter vbias_en dc = 0
set rising = -1
set last = -1e9
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $logic * ($code - 2 * floor($code / 2))
  let bit1 = $logic * (floor($code / 2) - 2 * floor($code / 4))
  let bit2 = $logic * floor($code / 4)
  alter vtap0 dc = $&bit0
  alter vtap1 dc = $&bit1
  alter vtap2 dc = $&bit2
  alter vmainp dc = $high
  alter vmainn dc = $low
  alter vtapp dc = $high
  alter vtapn dc = $low
  op
  let alike = i(vpadn) - i(vpadp)
  set alike = "$&alike"
  alter vtapp dc = $low
  alter vtapn dc = $high
  op
  let unlike = i(vpadn) - i(vpadp)
  set unlike = "$&unlike"
  alter vmainp dc = $low
  alter vmainn dc = $high
  op
  let alike = $alike - (i(vpadn) - i(vpadp))
  set alike = "$&alike"
  alter vtapp dc = $high
  alter vtapn dc = $low
  op
  let unlike = $unlike - (i(vpadn) - i(vpadp))
  let deemph = 20 * log10(unlike / $alike)
  echo "deemph_code$code = $&deemph"
  let step = $rising + (deemph gt $last)
  set rising = "$&step"
  set last = "$&deemph"
end
echo "deemph_rising_steps = $rising"
.endc
.end
