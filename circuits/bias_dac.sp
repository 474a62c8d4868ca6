.subckt bias_dac bias0 bias1 bias2 bias3 bias_en pad ibn vcc vdd gnd

* REFERENCE
* Composite diode, half a sink unit less 2.5 %. The upper device is wide, so the lower one stays in triode
* and the pair keeps a high output resistance at the sink drains. The narrowing lifts the law by 2.5 %, which
* centres it between its limits over the corners (the sinks sit 0.1 V below the diode, and hot corners lose
* a little alpha).
xrb rmid ibn rsw gnd sg13_lv_nmos w=15.6u l=4u ng=2 as=5.304p ad=2.964p ps=32.56u pd=16.36u $ 100 uA, port near 0.65 V
xrt ibn ibn rmid gnd sg13_lv_nmos w=62.4u l=1u ng=8 as=14.2p ad=11.86p ps=81.64u pd=65.44u $ W/L 16x the lower one
xrs rsw vdd gnd gnd sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ always on, half a unit's source switch

* SINKS
* One unit is 200 uA. The fixed group has 23 units (4.6 mA) and code bit k adds 2^(k+1) units.
* Every group is switched at the source of its lower device, and the reference and the fixed group
* carry the same switch per unit, so the drop of the switches cancels in the ratio.
xkfixb kfix ibn sfix gnd sg13_lv_nmos w=736u l=4u ng=92 as=142.24p ad=139.84p ps=787.56u pd=770.96u $ 23 units of 200 uA
xkfixt emit ibn kfix gnd sg13_lv_nmos w=2944u l=1u ng=368 as=561.76p ad=559.36p ps=3100.44u pd=3083.84u $ 23 units of 200 uA
xkfixs sfix vdd gnd gnd sg13_lv_nmos w=230u l=0.13u ng=46 as=45.2p ad=43.7p ps=258.1u pd=247.5u $ always on, 10 um a unit
xkb0b kb0 ibn sb0 gnd sg13_lv_nmos w=64u l=4u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u $ 2 units of 200 uA
xkb0t emit ibn kb0 gnd sg13_lv_nmos w=256u l=1u ng=32 as=51.04p ad=48.64p ps=284.76u pd=268.16u $ 2 units of 200 uA
xkb0s sb0 bias0 gnd gnd sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ 10 um a unit
xkb1b kb1 ibn sb1 gnd sg13_lv_nmos w=128u l=4u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ 4 units of 200 uA
xkb1t emit ibn kb1 gnd sg13_lv_nmos w=512u l=1u ng=64 as=99.68p ad=97.28p ps=552.92u pd=536.32u $ 4 units of 200 uA
xkb1s sb1 bias1 gnd gnd sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ 10 um a unit
xkb2b kb2 ibn sb2 gnd sg13_lv_nmos w=256u l=4u ng=32 as=51.04p ad=48.64p ps=284.76u pd=268.16u $ 8 units of 200 uA
xkb2t emit ibn kb2 gnd sg13_lv_nmos w=1024u l=1u ng=128 as=196.96p ad=194.56p ps=1089.24u pd=1072.64u $ 8 units of 200 uA
xkb2s sb2 bias2 gnd gnd sg13_lv_nmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u $ 10 um a unit
xkb3b kb3 ibn sb3 gnd sg13_lv_nmos w=512u l=4u ng=64 as=99.68p ad=97.28p ps=552.92u pd=536.32u $ 16 units of 200 uA
xkb3t emit ibn kb3 gnd sg13_lv_nmos w=2048u l=1u ng=256 as=391.52p ad=389.12p ps=2161.88u pd=2145.28u $ 16 units of 200 uA
xkb3s sb3 bias3 gnd gnd sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u $ 10 um a unit

* CASCODE
* npn13G2v, because the emitter sits at a fixed level near 0.5 V and the pad reaches vcc less the
* termination drop, more than the 1.6 V Vce of npn13G2. The kit allows Nx up to 4 for this device.
xqc1 pad cbase emit gnd npn13G2v Nx=4 $ 10.6 mA over three is 0.88 mA per Nx, under the 1.25 mA card limit
xqc2 pad cbase emit gnd npn13G2v Nx=4 $ same as xqc1
xqc3 pad cbase emit gnd npn13G2v Nx=4 $ same as xqc1

* CASCODE BASE
* A replica Vbe over a resistor to gnd puts the emitter near 0.55 V at every corner, so the cascode keeps
* its collector-base junction reversed at the lowest outp of the lane (about 1.78 V at slow_cold) and
* its Vce under 2.2 V with the pad at vcc.
xlb lmid ibn gnd gnd sg13_lv_nmos w=32u l=4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ one unit, 200 uA into the hv mirror
xlt lcas ibn lmid gnd sg13_lv_nmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ one unit, 200 uA into the hv mirror
xhc hdio vdd lcas gnd sg13_hv_nmos w=100u l=0.45u ng=10 as=22p ad=19p ps=124.4u pd=103.8u $ keeps lcas under vdd, wide for a low Vgs
xhd hdio hdio vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ diode near vcc - 1 V
xhm cbase hdio vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 1:1, 200 uA into cbase
* The replica keeps its self-heating. By the kit's rth for npn13G2v, 1.55 kK/W x (2.5/El) x (4/Nx)^0.88,
* its 0.17 mW heats it by about 0.9 K, some 2 mV of Vbe.
xqr cbase cbase erep gnd npn13G2v Nx=1 $ replica Vbe, 0.2 mA per Nx against 0.38 to 0.88 in the cascode
XRe erep gnd gnd rppd w=1u l=11u b=0 $ about 2.9 kohm, sets the emitter level
* Hold the base at ac ground. Without it the pad sees a small negative conductance from the cascode.
XCb cbase gnd cap_cmim w=26u l=26u $ about 1 pF, well above the cascode's Cbe

* DISABLED STATE
* With bias_en low the sink current is taken from vdd and the emitter sits near vdd, only 0.2 to 0.46 V
* below the base, so the cascode carries nA. The sinks stay saturated in both states. Pulling the emitter
* to gnd instead left them in triode, and on enable their channel charge kicked ibn up by 0.3 V, which
* gave a pad current of 29 mA for about 0.5 us.
xep emit bias_en vdd vdd sg13_lv_pmos w=400u l=0.13u ng=80 as=77.5p ad=76p ps=441u pd=430.4u $ 11 mA with about 0.1 V drop at slow_cold

* WIRE LOADS
Cwire_emit emit gnd 20f $ estimated wire, 200 um across the sink row
Cwire_cbase cbase gnd 5f $ estimated wire, 50 um
Cwire_ibn ibn gnd 20f $ estimated wire, 200 um along the sink row
Cwire_pad pad gnd 5f $ estimated wire, 50 um to the pad
Cwire_bias_en bias_en gnd 5f $ estimated wire, 50 um
.ends bias_dac
