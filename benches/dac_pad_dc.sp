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
* Each code is one source decoded into its bits, and the bits follow vdd during a power-up. The state
* below is the lane's: modulation code 13, tap 0, bias code 15 with bias on. The power-up and the code
* sweep that step these sources are written by benches/dacs.py.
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
.end
