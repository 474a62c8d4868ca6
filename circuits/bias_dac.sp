.subckt bias_dac bias0 bias1 bias2 bias3 bias_en pad ibn vcc vdd gnd

* REFERENCE
* Composite diode, half a sink unit. The upper device is wide, so the lower one stays in triode and the
* pair keeps a high output resistance at the sink drains near 1 V.
xrb rmid ibn gnd gnd sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ 100 uA, port near 0.65 V
xrt ibn ibn rmid gnd sg13_lv_nmos w=64u l=1u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u $ W/L 16x the lower one

* ENABLE AND CODE LOGIC
xe1n en_b bias_en gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
xe1p en_b bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum
xe2n en en_b gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
xe2p en en_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum
xc0pa on0_b bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum
xc0pb on0_b bias0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum
xc0na on0_b bias_en c0 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two in series
xc0nb c0 bias0 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two in series
xc0in on0 on0_b gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
xc0ip on0 on0_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum
xc1pa on1_b bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum
xc1pb on1_b bias1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum
xc1na on1_b bias_en c1 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two in series
xc1nb c1 bias1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two in series
xc1in on1 on1_b gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
xc1ip on1 on1_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum
xc2pa on2_b bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum
xc2pb on2_b bias2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum
xc2na on2_b bias_en c2 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two in series
xc2nb c2 bias2 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two in series
xc2in on2 on2_b gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
xc2ip on2 on2_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum
xc3pa on3_b bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum
xc3pb on3_b bias3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum
xc3na on3_b bias_en c3 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two in series
xc3nb c3 bias3 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two in series
xc3in on3 on3_b gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
xc3ip on3 on3_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum

* GATE SWITCHES
xwfixn gfix en ibn gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes a static level
xwfixp gfix en_b ibn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ passes a static level
xwfixz gfix en_b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds an idle gate at gnd
xwb0n gb0 on0 ibn gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes a static level
xwb0p gb0 on0_b ibn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ passes a static level
xwb0z gb0 on0_b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds an idle gate at gnd
xwb1n gb1 on1 ibn gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes a static level
xwb1p gb1 on1_b ibn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ passes a static level
xwb1z gb1 on1_b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds an idle gate at gnd
xwb2n gb2 on2 ibn gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes a static level
xwb2p gb2 on2_b ibn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ passes a static level
xwb2z gb2 on2_b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds an idle gate at gnd
xwb3n gb3 on3 ibn gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes a static level
xwb3p gb3 on3_b ibn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ passes a static level
xwb3z gb3 on3_b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds an idle gate at gnd

* SINKS
* One unit is 200 uA. The fixed group has 23 units (4.6 mA) and code bit k adds 2^(k+1) units.
xkfixb kfix gfix gnd gnd sg13_lv_nmos w=736u l=4u ng=92 as=142.24p ad=139.84p ps=787.56u pd=770.96u $ 23 units of 200 uA
xkfixt emit gfix kfix gnd sg13_lv_nmos w=2944u l=1u ng=368 as=561.76p ad=559.36p ps=3100.44u pd=3083.84u $ 23 units of 200 uA
xkb0b kb0 gb0 gnd gnd sg13_lv_nmos w=64u l=4u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u $ 2 units of 200 uA
xkb0t emit gb0 kb0 gnd sg13_lv_nmos w=256u l=1u ng=32 as=51.04p ad=48.64p ps=284.76u pd=268.16u $ 2 units of 200 uA
xkb1b kb1 gb1 gnd gnd sg13_lv_nmos w=128u l=4u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ 4 units of 200 uA
xkb1t emit gb1 kb1 gnd sg13_lv_nmos w=512u l=1u ng=64 as=99.68p ad=97.28p ps=552.92u pd=536.32u $ 4 units of 200 uA
xkb2b kb2 gb2 gnd gnd sg13_lv_nmos w=256u l=4u ng=32 as=51.04p ad=48.64p ps=284.76u pd=268.16u $ 8 units of 200 uA
xkb2t emit gb2 kb2 gnd sg13_lv_nmos w=1024u l=1u ng=128 as=196.96p ad=194.56p ps=1089.24u pd=1072.64u $ 8 units of 200 uA
xkb3b kb3 gb3 gnd gnd sg13_lv_nmos w=512u l=4u ng=64 as=99.68p ad=97.28p ps=552.92u pd=536.32u $ 16 units of 200 uA
xkb3t emit gb3 kb3 gnd sg13_lv_nmos w=2048u l=1u ng=256 as=391.52p ad=389.12p ps=2161.88u pd=2145.28u $ 16 units of 200 uA

* CASCODE
xqc pad cbase emit gnd npn13G2 Nx=5 $ 10.6 mA is 2.1 mA per Nx, under the 3 mA limit

* CASCODE BASE
* The base sits one replica Vbe above elev, 0.2 V below vdd, so the emitter follows vdd. At fast_cold it
* stays between 1.0 and 1.05 V, which keeps Vce under 1.6 V with the pad at 2.6 V and the sinks under 1.1 V.
xlb lmid ibn gnd gnd sg13_lv_nmos w=32u l=4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ one unit, 200 uA into the hv mirror
xlt lcas ibn lmid gnd sg13_lv_nmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ one unit, 200 uA into the hv mirror
xhc hdio en lcas gnd sg13_hv_nmos w=100u l=0.45u ng=10 as=22p ad=19p ps=124.4u pd=103.8u $ wide for a low Vgs, so lcas keeps some headroom
xhd hdio hdio vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ diode near vcc - 1 V
xhm cbase hdio vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 1:1, 200 uA into cbase
xhz cbase en_b gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pulls the base down when disabled
* Hold the base at ac ground. Without it the pad sees a small negative conductance from the cascode.
XCb cbase gnd cap_cmim w=26u l=26u $ about 1 pF, ten times the cascode's Cbe
* Self-heating is off in the replica: at 0.2 mW it heats by less than 1 K, and its thermal node stopped
* every power-up of the lane with 'timestep too small'.
xqr cbase cbase elev gnd npn13G2 Nx=1 selft=0 $ replica Vbe, 200 uA against 0.9 to 2.1 mA per Nx in the cascode
XRd vdd elev gnd rppd w=4u l=6.8u b=0 $ 500 ohm, 400 uA gives the 0.2 V drop
* elev reaches 1.09 V at fast_cold, so its sink hangs below a second resistor.
XRs elev esink gnd rppd w=4u l=6.8u b=0 $ 500 ohm, drops 0.3 V at 600 uA
xeb emid gfix gnd gnd sg13_lv_nmos w=96u l=4u ng=12 as=20.64p ad=18.24p ps=117.16u pd=100.56u $ three units, 600 uA
xet esink gfix emid gnd sg13_lv_nmos w=384u l=1u ng=48 as=75.36p ad=72.96p ps=418.84u pd=402.24u $ three units, 600 uA

* WIRE LOADS
Cwire_emit emit gnd 20f $ estimated wire, 200 um across the sink row
Cwire_cbase cbase gnd 5f $ estimated wire, 50 um
Cwire_ibn ibn gnd 20f $ estimated wire, 200 um along the gate switches
Cwire_pad pad gnd 5f $ estimated wire, 50 um to the pad
Cwire_gfix gfix gnd 5f $ estimated wire, 50 um
Cwire_gb0 gb0 gnd 5f $ estimated wire, 50 um
Cwire_gb1 gb1 gnd 5f $ estimated wire, 50 um
Cwire_gb2 gb2 gnd 5f $ estimated wire, 50 um
Cwire_gb3 gb3 gnd 5f $ estimated wire, 50 um
.ends bias_dac
