.subckt tx_slice vcc vdd gnd iref d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18
+ d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 ck265 ck531 ck1g cki_p cki_n ckq_p ckq_n ckw
+ mod0 mod1 mod2 mod3 tap0 tap1 tap2 bias0 bias1 bias2 bias3 bias_en dcci0 dcci1 dcci2 dcci3 dcci4
+ dccq0 dccq1 dccq2 dccq3 dccq4 thr0 thr1 thr2 thr3 thr4 thr5 outp outn cmp

* BIAS
Xbias iref ibn_lvl0 ibn_lvl1 ibn_lvl2 ibn_lvl3 ibn_muxm ibn_muxt ibn_dff ibn_dcci ibn_dccq
+ ibn_tail ibn_bias ibq_prem ibq_pret ibq_out ibp_dcci ibp_dccq vcc vdd gnd bias_gen

* SERIALISER TREE
Xtree d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25
+ d26 d27 d28 d29 d30 d31 ck265 ck531 ck1g l0 l1 l2 l3 vdd gnd ser_tree

* LEVEL SHIFT TO CML
Xlvl0 l0 l0p l0n ibn_lvl0 vcc vdd gnd lvl_cml
Xlvl1 l1 l1p l1n ibn_lvl1 vcc vdd gnd lvl_cml
Xlvl2 l2 l2p l2n ibn_lvl2 vcc vdd gnd lvl_cml
Xlvl3 l3 l3p l3n ibn_lvl3 vcc vdd gnd lvl_cml

* QUADRATURE CLOCKS
Xdcci cki_p cki_n dcci0 dcci1 dcci2 dcci3 dcci4 ckip ckin ibp_dcci ibn_dcci vcc vdd gnd dcc
Xdccq ckq_p ckq_n dccq0 dccq1 dccq2 dccq3 dccq4 ckqp ckqn ibp_dccq ibn_dccq vcc vdd gnd dcc

* MAIN AND TAP 4:1
Xmuxm l0p l0n l1p l1n l2p l2n l3p l3n ckip ckin ckqp ckqn mainp mainn ibn_muxm vcc gnd mux4
Xdff l3p l3n ckqn ckqp l3dp l3dn ibn_dff vcc gnd cml_dff
Xmuxt l3dp l3dn l0p l0n l1p l1n l2p l2n ckip ckin ckqp ckqn tapp tapn ibn_muxt vcc gnd mux4

* PREDRIVERS
Xprem mainp mainn mp mn ibq_prem vcc gnd predriver
Xpret tapp tapn tp tn ibq_pret vcc gnd predriver

* OUTPUT
Xout mp mn tp tn tmain ttap outp outn ibq_out vcc gnd output_stage
Xtail mod0 mod1 mod2 mod3 tap0 tap1 tap2 tmain ttap ibn_tail vdd gnd tail_dac
Xbdac bias0 bias1 bias2 bias3 bias_en outp ibn_bias vcc vdd gnd bias_dac
Xesdp outp vcc gnd pad_esd
Xesdn outn vcc gnd pad_esd

* MONITOR
Xrc outp outn avgp avgn gnd rc_avg
Xthr thr0 thr1 thr2 thr3 thr4 thr5 thp thn vcc vdd gnd thr_dac
Xcmp avgp avgn thp thn ckw cmp vcc vdd gnd comparator

.ends tx_slice
