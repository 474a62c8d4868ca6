.subckt bias_gen iref ibn_lvl0 ibn_lvl1 ibn_lvl2 ibn_lvl3 ibn_muxm ibn_muxt ibn_dff ibn_dcci ibn_dccq ibn_tail ibn_bias ibq_prem ibq_pret ibq_out ibp_dcci ibp_dccq vcc vdd gnd

* REFERENCE INPUT
* Every mirror here is a composite pair: a long lower device held in triode by a wide upper one on the
* same gate. Its copies then keep their ratio with drains 0.2 to 0.4 V apart, which is how far the
* diodes and the consumers' ports drift over vdd and corner.
XMirefb irefm iref gnd gnd sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ long L for matching
XMireft iref iref irefm gnd sg13_lv_nmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u $ W/L 32x the lower one, about 0.64 V at 100 uA and 85 C
Cwire_iref iref gnd 20f $ estimated wire, 200 um

* N-TYPE OUTPUTS FROM VDD
XMnsinkb nsinkm iref gnd gnd sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ copy of the reference
XMnsinkt pgate iref nsinkm gnd sg13_lv_nmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u $ drain at pgate, 0.19 V under iref at slow_hot and 0.15 V over at fast_cold
XMpdiodea pdiodem pgate vdd vdd sg13_lv_pmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u $ lower device, in triode
XMpdiodeb pgate pgate pdiodem vdd sg13_lv_pmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u $ W/L 16x the lower one, the pair still saturates by 0.3 V
XMplvl0a lvl0m pgate vdd vdd sg13_lv_pmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u $ same as the diode
XMplvl0b ibn_lvl0 pgate lvl0m vdd sg13_lv_pmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u $ same as the diode
XMplvl1a lvl1m pgate vdd vdd sg13_lv_pmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u $ same as the diode
XMplvl1b ibn_lvl1 pgate lvl1m vdd sg13_lv_pmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u $ same as the diode
XMplvl2a lvl2m pgate vdd vdd sg13_lv_pmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u $ same as the diode
XMplvl2b ibn_lvl2 pgate lvl2m vdd sg13_lv_pmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u $ same as the diode
XMplvl3a lvl3m pgate vdd vdd sg13_lv_pmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u $ same as the diode
XMplvl3b ibn_lvl3 pgate lvl3m vdd sg13_lv_pmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u $ same as the diode
XMpmuxma muxmm pgate vdd vdd sg13_lv_pmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u $ same as the diode
XMpmuxmb ibn_muxm pgate muxmm vdd sg13_lv_pmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u $ same as the diode
XMpmuxta muxtm pgate vdd vdd sg13_lv_pmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u $ same as the diode
XMpmuxtb ibn_muxt pgate muxtm vdd sg13_lv_pmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u $ same as the diode
XMpdffa dffm pgate vdd vdd sg13_lv_pmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u $ same as the diode
XMpdffb ibn_dff pgate dffm vdd sg13_lv_pmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u $ same as the diode
XMpdccia dccim pgate vdd vdd sg13_lv_pmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u $ same as the diode
XMpdccib ibn_dcci pgate dccim vdd sg13_lv_pmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u $ same as the diode
XMpdccqa dccqm pgate vdd vdd sg13_lv_pmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u $ same as the diode
XMpdccqb ibn_dccq pgate dccqm vdd sg13_lv_pmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u $ same as the diode
XMptaila tailm pgate vdd vdd sg13_lv_pmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u $ same as the diode
XMptailb ibn_tail pgate tailm vdd sg13_lv_pmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u $ same as the diode
XMpbiasa biasm pgate vdd vdd sg13_lv_pmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u $ same as the diode
XMpbiasb ibn_bias pgate biasm vdd sg13_lv_pmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u $ same as the diode
Cwire_pgate pgate gnd 50f $ estimated wire, 500 um
XCpgate pgate vdd cap_cmim w=26u l=26u $ 1 pF: holds the vdd mirror gate against kicks from the outputs
Cwire_ibn_lvl0 ibn_lvl0 gnd 50f $ estimated wire, 500 um
Cwire_ibn_lvl1 ibn_lvl1 gnd 50f $ estimated wire, 500 um
Cwire_ibn_lvl2 ibn_lvl2 gnd 50f $ estimated wire, 500 um
Cwire_ibn_lvl3 ibn_lvl3 gnd 50f $ estimated wire, 500 um
Cwire_ibn_muxm ibn_muxm gnd 40f $ estimated wire, 400 um
Cwire_ibn_muxt ibn_muxt gnd 40f $ estimated wire, 400 um
Cwire_ibn_dff ibn_dff gnd 40f $ estimated wire, 400 um
Cwire_ibn_dcci ibn_dcci gnd 40f $ estimated wire, 400 um
Cwire_ibn_dccq ibn_dccq gnd 40f $ estimated wire, 400 um
Cwire_ibn_tail ibn_tail gnd 30f $ estimated wire, 300 um
Cwire_ibn_bias ibn_bias gnd 30f $ estimated wire, 300 um

* PTAT CORE
* The 1:8 pair runs at equal currents from the hv mirror, so the emitter resistor
* carries V_T ln 8. Nothing compensates the rppd temperature coefficient.
XQptat1 anode anode gnd gnd npn13G2 Nx=1 $ Nx=1: unit side of the 1:8 pair
XQptat8 ngate anode eptat gnd npn13G2 Nx=8 $ Nx=8: ratio sets V_T ln 8, 54 mV at 27 C
XRptat eptat gnd gnd rppd w=1u l=1.981u b=0 $ 54 mV at 100 uA, set in simulation for 100 uA at 27 C
XMpt1 ngate ngate vcc vcc sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ long L keeps the 1:1 ratio with unequal drains
XMpt2 anode ngate vcc vcc sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ same as the diode

* START-UP
* A quarter of the core current is mirrored against a 10 uA pull-up on kick. While
* the core carries less than about 40 uA, kick stays high and Mkick drags ngate low.
* Sensing the current rather than the anode voltage avoids a stuck state near 0.5 V,
* where an lv gate on anode would already release the kick.
XMpull kick pgate vdd vdd sg13_lv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ one tenth of a vdd mirror output, 10 uA
XMpsense sense ngate vcc vcc sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ quarter of a core branch, 25 uA
XMsensed sense sense gnd gnd sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ diode of the current sense
XMsense kick sense gnd gnd sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirrors the sense, 25 uA against 10 uA
XMkick ngate kick gnd gnd sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ hv because ngate sits near 1.3 V

* PTAT OUTPUTS FROM VCC
XMtdcci ibp_dcci ngate vcc vcc sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ same as the core
XMtdccq ibp_dccq ngate vcc vcc sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ same as the core
Cwire_ngate ngate gnd 20f $ estimated wire, 200 um
XCngate ngate vcc cap_cmim w=26u l=26u $ 1 pF: holds the PTAT mirror gate against kicks from the outputs
Cwire_ibp_dcci ibp_dcci gnd 40f $ estimated wire, 400 um
Cwire_ibp_dccq ibp_dccq gnd 40f $ estimated wire, 400 um

* CASCODE BIAS
XMpcasc cascb ngate vcc vcc sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ half of a PTAT output, 50 uA
XQcasc cascb cascb ecasc gnd npn13G2 Nx=1 $ Nx=1: one Vbe at 50 uA
XRcasc ecasc gnd gnd rppd w=0.5u l=21.05u b=0 $ 0.55 V at 50 uA, puts the Q-type sink drain near the reference gate

* Q-TYPE OUTPUTS FROM VCC
* The sink under qgate is cascoded by an npn because qgate sits near 1.3 V.
XMqsinkb qsinkm iref gnd gnd sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ copy of the reference
XMqsinkt qsink iref qsinkm gnd sg13_lv_nmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u $ same as the reference
XQqcasc qgate cascb qsink gnd npn13G2 Nx=1 $ Nx=1: 100 uA cascode
XMqdiode qgate qgate vcc vcc sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ long L for output resistance
XCqgate qgate vcc cap_cmim w=26u l=26u $ 1 pF: holds the vcc mirror gate against kicks from the outputs
XMqprem ibq_prem qgate vcc vcc sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ same as the diode
XMqpret ibq_pret qgate vcc vcc sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ same as the diode
XMqout ibq_out qgate vcc vcc sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ same as the diode
Cwire_qgate qgate gnd 20f $ estimated wire, 200 um
Cwire_ibq_prem ibq_prem gnd 40f $ estimated wire, 400 um
Cwire_ibq_pret ibq_pret gnd 40f $ estimated wire, 400 um
Cwire_ibq_out ibq_out gnd 40f $ estimated wire, 400 um

.ends
