bias_gen output currents into consumer models
.include header.spice
.include ../circuits/bias_gen.sp

* SUPPLIES
* ngspice takes gnd as node 0, and a tie source to 0 is rejected as a short. The ramps serve only the
* start-up run: vdd and the reference first, vcc after, as in the lane.
vvcc vcc gnd dc {vcc} PWL(0 0 1u 0 3u {vcc})
vvdd vdd gnd dc {vdd} PWL(0 0 1u {vdd})
vbias biasvdd gnd dc {vdd} PWL(0 0 1u {vdd})

* REFERENCE
iiref biasvdd iref dc 100u

x1 iref ibn_lvl0 ibn_lvl1 ibn_lvl2 ibn_lvl3 ibn_muxm ibn_muxt ibn_dff ibn_dcci ibn_dccq ibn_tail ibn_bias ibq_prem ibq_pret ibq_out ibp_dcci ibp_dccq vcc vdd gnd bias_gen

* N-TYPE CONSUMERS
vs_n_lvl0 ibn_lvl0 dn_lvl0 0
xdn_lvl0 dn_lvl0 dn_lvl0 gnd gnd sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vs_n_lvl1 ibn_lvl1 dn_lvl1 0
xdn_lvl1 dn_lvl1 dn_lvl1 gnd gnd sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vs_n_lvl2 ibn_lvl2 dn_lvl2 0
xdn_lvl2 dn_lvl2 dn_lvl2 gnd gnd sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vs_n_lvl3 ibn_lvl3 dn_lvl3 0
xdn_lvl3 dn_lvl3 dn_lvl3 gnd gnd sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vs_n_muxm ibn_muxm dn_muxm 0
xdn_muxm dn_muxm dn_muxm gnd gnd sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vs_n_muxt ibn_muxt dn_muxt 0
xdn_muxt dn_muxt dn_muxt gnd gnd sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vs_n_dff ibn_dff dn_dff 0
xdn_dff dn_dff dn_dff gnd gnd sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vs_n_dcci ibn_dcci dn_dcci 0
xdn_dcci dn_dcci dn_dcci gnd gnd sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vs_n_dccq ibn_dccq dn_dccq 0
xdn_dccq dn_dccq dn_dccq gnd gnd sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vs_n_tail ibn_tail dn_tail 0
xdn_tail dn_tail dn_tail gnd gnd sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vs_n_bias ibn_bias dn_bias 0
xdn_bias dn_bias dn_bias gnd gnd sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Q-TYPE AND PTAT CONSUMERS
* ibq_out and ibp_dccq see a 5 and 6 kohm degeneration, near 1.3 V like the dcc reference,
* so the pair of outputs shows the effect of the port level.
vs_q_prem ibq_prem dq_prem 0
xqq_prem dq_prem dq_prem eq_prem gnd npn13G2 Nx=1
xrq_prem eq_prem gnd gnd rppd w=1u l=3.6u b=0
vs_q_pret ibq_pret dq_pret 0
xqq_pret dq_pret dq_pret eq_pret gnd npn13G2 Nx=1
xrq_pret eq_pret gnd gnd rppd w=1u l=3.6u b=0
vs_q_out ibq_out dq_out 0
xqq_out dq_out dq_out eq_out gnd npn13G2 Nx=1
xrq_out eq_out gnd gnd rppd w=0.5u l=9.42u b=0
vs_p_dcci ibp_dcci dp_dcci 0
xqp_dcci dp_dcci dp_dcci ep_dcci gnd npn13G2 Nx=1
xrp_dcci ep_dcci gnd gnd rppd w=1u l=3.6u b=0
vs_p_dccq ibp_dccq dp_dccq 0
xqp_dccq dp_dccq dp_dccq ep_dccq gnd npn13G2 Nx=1
xrp_dccq ep_dccq gnd gnd rppd w=0.5u l=11.36u b=0

.control
set num_threads=1
option sparse

* OPERATING POINT
op
let current = i(vs_n_lvl0) * 1e6
let level = v(ibn_lvl0)
echo "RESULT ibn_lvl0_ua $&current port_v $&level"
let current = i(vs_n_lvl1) * 1e6
let level = v(ibn_lvl1)
echo "RESULT ibn_lvl1_ua $&current port_v $&level"
let current = i(vs_n_lvl2) * 1e6
let level = v(ibn_lvl2)
echo "RESULT ibn_lvl2_ua $&current port_v $&level"
let current = i(vs_n_lvl3) * 1e6
let level = v(ibn_lvl3)
echo "RESULT ibn_lvl3_ua $&current port_v $&level"
let current = i(vs_n_muxm) * 1e6
let level = v(ibn_muxm)
echo "RESULT ibn_muxm_ua $&current port_v $&level"
let current = i(vs_n_muxt) * 1e6
let level = v(ibn_muxt)
echo "RESULT ibn_muxt_ua $&current port_v $&level"
let current = i(vs_n_dff) * 1e6
let level = v(ibn_dff)
echo "RESULT ibn_dff_ua $&current port_v $&level"
let current = i(vs_n_dcci) * 1e6
let level = v(ibn_dcci)
echo "RESULT ibn_dcci_ua $&current port_v $&level"
let current = i(vs_n_dccq) * 1e6
let level = v(ibn_dccq)
echo "RESULT ibn_dccq_ua $&current port_v $&level"
let current = i(vs_n_tail) * 1e6
let level = v(ibn_tail)
echo "RESULT ibn_tail_ua $&current port_v $&level"
let current = i(vs_n_bias) * 1e6
let level = v(ibn_bias)
echo "RESULT ibn_bias_ua $&current port_v $&level"
let current = i(vs_q_prem) * 1e6
let level = v(ibq_prem)
echo "RESULT ibq_prem_ua $&current port_v $&level"
let current = i(vs_q_pret) * 1e6
let level = v(ibq_pret)
echo "RESULT ibq_pret_ua $&current port_v $&level"
let current = i(vs_q_out) * 1e6
let level = v(ibq_out)
echo "RESULT ibq_out_ua $&current port_v $&level"
let current = i(vs_p_dcci) * 1e6
let level = v(ibp_dcci)
echo "RESULT ibp_dcci_ua $&current port_v $&level"
let current = i(vs_p_dccq) * 1e6
let level = v(ibp_dccq)
echo "RESULT ibp_dccq_ua $&current port_v $&level"
let idd = -i(vvdd) * 1e3
let icc = -i(vvcc) * 1e3
let total = idd + icc
echo "RESULT vdd_ma $&idd vcc_ma $&icc total_ma $&total"
print v(iref) v(x1.pgate) v(x1.ngate) v(x1.anode) v(x1.eptat) v(x1.qgate) v(x1.qsink) v(x1.cascb) v(x1.kick)

* PTAT LAW
dc temp -40 85 1
let ptat = i(vs_p_dcci) * 1e6
let qtype = i(vs_q_prem) * 1e6
let ntype = i(vs_n_lvl0) * 1e6
meas dc ptat_cold find ptat at=-40
meas dc ptat_room find ptat at=27
meas dc ptat_hot find ptat at=85
meas dc q_cold find qtype at=-40
meas dc q_hot find qtype at=85
meas dc n_cold find ntype at=-40
meas dc n_hot find ntype at=85
let ideal_cold = ptat_room * 233.15 / 300.15
let ideal_hot = ptat_room * 358.15 / 300.15
echo "RESULT ptat_ua at -40 C $&ptat_cold, 27 C $&ptat_room, 85 C $&ptat_hot"
echo "RESULT ptat_ua if exactly proportional: -40 C $&ideal_cold, 85 C $&ideal_hot"
echo "RESULT q_type_ua at -40 C $&q_cold, 85 C $&q_hot"
echo "RESULT n_type_ua at -40 C $&n_cold, 85 C $&n_hot"

* START-UP FROM ZERO
* Every node starts at 0 V with the supplies, so the core must leave its zero-current state through the
* kick device and then release it. The maximum step follows the currents.
tran 10n 8u 0 10n
let started = i(vs_p_dcci) * 1e6
meas tran ptat_start find started at=8u
meas tran kick_end find v(x1.kick) at=8u
meas tran kick_low when v(x1.kick)=0.3 fall=last
echo "RESULT ptat_ua after start-up $&ptat_start"
echo "RESULT kick_v at 8 us $&kick_end, last released at $&kick_low s"
.endc
.end
