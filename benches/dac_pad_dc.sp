* modulation and de-emphasis currents measured at the pads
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
* Each code is one swept source, decoded into its bits, so a DC sweep carries every solution on to the
* next code instead of solving each operating point from the start. The bits follow vdd during a power-up.
* The sweeps start from the lane's state: modulation code 13, tap 0, bias code 15 with bias on. The bias
* DAC's own law is measured on a smaller deck, because this one finds no operating point with bias off.
vmodcode modcode 0 13
vtapcode tapcode 0 0
vbiascode biascode 0 15
bmod0 mod0 0 V = V(vdd) * (floor(V(modcode) + 0.5) - 2 * floor(floor(V(modcode) + 0.5) / 2))
bmod1 mod1 0 V = V(vdd) * (floor(floor(V(modcode) + 0.5) / 2) - 2 * floor(floor(V(modcode) + 0.5) / 4))
bmod2 mod2 0 V = V(vdd) * (floor(floor(V(modcode) + 0.5) / 4) - 2 * floor(floor(V(modcode) + 0.5) / 8))
bmod3 mod3 0 V = V(vdd) * floor(floor(V(modcode) + 0.5) / 8)
btap0 tap0 0 V = V(vdd) * (floor(V(tapcode) + 0.5) - 2 * floor(floor(V(tapcode) + 0.5) / 2))
btap1 tap1 0 V = V(vdd) * (floor(floor(V(tapcode) + 0.5) / 2) - 2 * floor(floor(V(tapcode) + 0.5) / 4))
btap2 tap2 0 V = V(vdd) * floor(floor(V(tapcode) + 0.5) / 4)
bbias0 bias0 0 V = V(vdd) * (floor(V(biascode) + 0.5) - 2 * floor(floor(V(biascode) + 0.5) / 2))
bbias1 bias1 0 V = V(vdd) * (floor(floor(V(biascode) + 0.5) / 2) - 2 * floor(floor(V(biascode) + 0.5) / 4))
bbias2 bias2 0 V = V(vdd) * (floor(floor(V(biascode) + 0.5) / 4) - 2 * floor(floor(V(biascode) + 0.5) / 8))
bbias3 bias3 0 V = V(vdd) * floor(floor(V(biascode) + 0.5) / 8)
vbias_en bias_en 0 {vdd}

* Each sweep opens a new plot. A vector kept from an earlier sweep is reached through the plot name
* saved after that sweep.
.control
set num_threads=1

* MODULATION AT THE PADS, TAP 0
* Every sweep starts at the state of the nodesets (code 13, main data high, tap 0), because an operating
* point far from it was not found at all. At code 13 the switched current is the pad current change
* between the two data states. The other codes add the change of the total pad current, which holds
* only the tails, against code 13.
dc vmodcode 13 0 -1
set down = $curplot
let total = -1000 * (i(vpadp) + i(vpadn))
let high = vcc[0]
let low = vcc[0] - 0.33
set high = "$&high"
set low = "$&low"
dc vmodcode 13 15 1
set up = $curplot
let total = -1000 * (i(vpadp) + i(vpadn))
alter vmodcode dc = 13
alter vmainp dc = $low
alter vmainn dc = $high
op
let switched = 1000 * (i(vpadn) - {$down}.i(vpadn)[0])
set switched = "$&switched"
let pads = 1000 * (i(vpadn) - i(vpadp))
set mainlow = "$&pads"
let index = 0
while index < 14
  let code = 13 - index
  let value = {$down}.total[index] - {$down}.total[0] + $switched
  echo "imod_code$&code = $&value"
  let index = index + 1
end
let index = 1
while index < 3
  let code = 13 + index
  let value = {$up}.total[index] - {$up}.total[0] + $switched
  echo "imod_code$&code = $&value"
  let index = index + 1
end

* DE-EMPHASIS AT THE PADS, MODULATION CODE 13
* The pad current difference with main and tap data alike, then opposite. The back-termination
* currents cancel in the difference. The bias current on outp is the mean of the differences in the
* two main data states at tap 0, and it is taken out. At tap 0 the tap pair carries nothing, so both
* sweeps start at the state of the nodesets.
alter vmainp dc = $high
alter vmainn dc = $low
dc vtapcode 0 7 1
set alike = $curplot
let pads = 1000 * (i(vpadn) - i(vpadp))
let offset = (pads[0] + $mainlow) / 2
alter vtapp dc = $low
alter vtapn dc = $high
dc vtapcode 0 7 1
let unlike = 1000 * (i(vpadn) - i(vpadp)) - {$alike}.offset
let deemph = 20 * log10(abs(unlike) / abs({$alike}.pads - {$alike}.offset))
let index = 0
while index < 8
  let value = deemph[index]
  echo "deemph_code$&index = $&value"
  let index = index + 1
end
.endc
.end
