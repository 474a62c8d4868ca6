.subckt lvl_cml a op on ibn vcc vdd gnd

* INPUT BUFFER
xmi0n an a gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ keeps the lane load near 5 fF
xmi0p an a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2x nmos

* TRUE AND COMPLEMENT
* The true side passes an always-on transmission gate where the complement side has an inverter, so at
* and ac switch together. The last inverters have strong pmos and weak nmos: every gate rises fast and
* falls slowly, so the pair gates cross near 0.9 V and the tail hardly dips at the crossing.
xmtn at_pre vdd an gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ delay of the inverter on the other side
xmtp at_pre gnd an vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ delay of the inverter on the other side
xmcn ac_pre an gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same drive as the gate
xmcp ac_pre an vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2x nmos
xmtdn at at_pre gnd gnd sg13_lv_nmos w=0.35u l=0.13u as=0.119p ad=0.119p ps=1.38u pd=1.38u $ weak, slow falling gate
xmtdp at at_pre vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ strong, fast rising gate
xmcdn ac ac_pre gnd gnd sg13_lv_nmos w=0.35u l=0.13u as=0.119p ad=0.119p ps=1.38u pd=1.38u $ weak, slow falling gate
xmcdp ac ac_pre vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ strong, fast rising gate

* PAIR AND TAIL
xm1 e1 at tail gnd sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u $ tail near 0.45 V with the gate at vdd
xm2 e2 ac tail gnd sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u $ tail near 0.45 V with the gate at vdd
xmt tail ibn gnd gnd sg13_lv_nmos w=46u l=0.5u ng=23 as=9.04p ad=9.04p ps=57.04u pd=57.04u $ 11.5x the diode, 1.1 mA with its drain below the diode voltage
xmd ibn ibn gnd gnd sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ long channel for mirror accuracy

* CASCODE KEEP-ALIVE
* Each cascode keeps 50 uA while its side is off. Without it the off emitter floats up to vb less a
* leakage Vbe, above the 1.1 V allowed on an lv drain.
xmb1 e1 ibn gnd gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half the diode, 50 uA
xmb2 e2 ibn gnd gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half the diode, 50 uA

* KICK CANCELLATION
* A rising pair gate kicks its own drain up through Cgd before the device conducts. Each drain therefore
* takes an equal kick down from the input of its own gate driver, which moves the other way.
xck1 e1 at_pre cap_cmim w=3.5u l=3.5u $ about 18 fF, near Cgd of the pair device
xck2 e2 ac_pre cap_cmim w=3.5u l=3.5u $ about 18 fF, near Cgd of the pair device

* CASCODES AND LOADS
* The cascodes are npn13G2v because the off side sits at vcc less an emitter near 1.0 V, which is
* 1.64 V at fast_cold and beyond the 1.6 V range of npn13G2.
xq1 on vb e1 gnd npn13G2v Nx=2 $ 0.55 mA per Nx, well inside the 1.25 mA per Nx of the model card
xq2 op vb e2 gnd npn13G2v Nx=2 $ matches xq1
xrl1 vcc on gnd rppd w=2u l=2.19u b=0 $ 318 ohm, 0.35 V at 1.1 mA
xrl2 vcc op gnd rppd w=2u l=2.19u b=0 $ 318 ohm, 0.35 V at 1.1 mA

* CASCODE BASE
* The diode in the lower leg makes vb follow Vbe with a gain near one half, so the off emitter moves
* little with temperature and stays below 1.1 V at fast_cold.
xrb1 vcc vb gnd rppd w=0.5u l=27.2u b=0 $ 14.0 kohm, 60 uA
xrb2 vb vd gnd rppd w=0.5u l=29.4u b=0 $ 15.1 kohm, vb 1.66 V at tt
xqd vd vd gnd gnd npn13G2v Nx=1 $ same device as the cascodes so vb tracks their Vbe
xcb vb gnd cap_cmim w=20u l=20u $ about 0.6 pF, holds vb against the base current steps

* WIRE
Cwire_op op gnd 15f $ estimated wire to both mux4 cells, 150 um
Cwire_on on gnd 15f $ estimated wire to both mux4 cells, 150 um

.ends lvl_cml
