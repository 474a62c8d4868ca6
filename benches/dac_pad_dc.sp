* bias, modulation and de-emphasis currents measured at the pads
.include header.spice
.include ../circuits/bias_gen.sp
.include ../circuits/predriver.sp
.include ../circuits/output_stage.sp
.include ../circuits/tail_dac.sp
.include ../circuits/bias_dac.sp
.include ../circuits/pad_esd.sp

* A 10 Mohm shunt on every node lets the operating point through gmin stepping; without it the
* HBT self-heating sees NaN on the way and every stepping method fails.
.options rshunt=1e7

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
* One swept source sets a whole code; the bench's decoders turn it into logic levels.
vcode code 0 0
Bmod0 mod0 0 V = vdd * ((floor(V(code) + 0.5)) - 2 * floor((floor(V(code) + 0.5)) / 2))
Bmod1 mod1 0 V = vdd * (floor((floor(V(code) + 0.5)) / 2) - 2 * floor((floor(V(code) + 0.5)) / 4))
Bmod2 mod2 0 V = vdd * (floor((floor(V(code) + 0.5)) / 4) - 2 * floor((floor(V(code) + 0.5)) / 8))
Bmod3 mod3 0 V = vdd * floor((floor(V(code) + 0.5)) / 8)
vbcode bcode 0 0
Bbias0 bias0 0 V = vdd * ((floor(V(bcode) + 0.5)) - 2 * floor((floor(V(bcode) + 0.5)) / 2))
Bbias1 bias1 0 V = vdd * (floor((floor(V(bcode) + 0.5)) / 2) - 2 * floor((floor(V(bcode) + 0.5)) / 4))
Bbias2 bias2 0 V = vdd * (floor((floor(V(bcode) + 0.5)) / 4) - 2 * floor((floor(V(bcode) + 0.5)) / 8))
Bbias3 bias3 0 V = vdd * floor((floor(V(bcode) + 0.5)) / 8)
vbias_en bias_en 0 0
vtcode tcode 0 0
Btap0 tap0 0 V = vdd * ((floor(V(tcode) + 0.5)) - 2 * floor((floor(V(tcode) + 0.5)) / 2))
Btap1 tap1 0 V = vdd * (floor((floor(V(tcode) + 0.5)) / 2) - 2 * floor((floor(V(tcode) + 0.5)) / 4))
Btap2 tap2 0 V = vdd * floor((floor(V(tcode) + 0.5)) / 4)

.control
set num_threads=1
set width=200
op
let high = v(vcc)
let low = v(vcc) - 0.33
set high = "$&high"
set low = "$&low"

* MODULATION AT THE PADS, BIAS OFF, TAP 0
alter vmainp dc = $high
alter vmainn dc = $low
dc vcode 0 15 1
let one = i(vpadn)
alter vmainp dc = $low
alter vmainn dc = $high
dc vcode 0 15 1
let imod_ma = 1000 * (i(vpadn) - one)
print imod_ma

* BIAS AT THE PADS, MODULATION CODE 13
alter vcode dc = 13
alter vmainp dc = $high
alter vmainn dc = $low
dc vbcode 0 15 1
let off = i(vpadp)
alter vbias_en dc = {vdd}
dc vbcode 0 15 1
let ibias_ma = 1000 * (off - i(vpadp))
print ibias_ma

* DE-EMPHASIS AT THE PADS, MODULATION CODE 13, BIAS OFF
* Pad current difference with main and tap data alike, then opposite; each taken in both states.
alter vbias_en dc = 0
alter vtapp dc = $high
alter vtapn dc = $low
dc vtcode 0 7 1
let alike = i(vpadn) - i(vpadp)
alter vtapp dc = $low
alter vtapn dc = $high
dc vtcode 0 7 1
let unlike = i(vpadn) - i(vpadp)
alter vmainp dc = $low
alter vmainn dc = $high
dc vtcode 0 7 1
let alike = alike - (i(vpadn) - i(vpadp))
alter vtapp dc = $high
alter vtapn dc = $low
dc vtcode 0 7 1
let unlike = unlike - (i(vpadn) - i(vpadp))
let deemph_db = 20 * log10(unlike / alike)
print deemph_db
.endc
.end
