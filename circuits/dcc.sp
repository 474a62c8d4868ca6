.subckt dcc inp inn c0 c1 c2 c3 c4 outp outn ibp ibn vcc vdd gnd

* REFERENCES
XQref ibp ibp eref gnd npn13G2 Nx=1 $ Nx=1: 100 uA PTAT, density of the stage-1 tail
XRref eref gnd gnd rppd w=0.5u l=11.36u b=0 $ 0.6 V at 100 uA lifts ibp to 1.3 V, lv sinks keep 0.3 V at fast_cold
XMref ibn ibn gnd gnd sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ a 1.5u unit copies 15 uA, port near 0.48 V
Cwire_ibp ibp gnd 10f $ estimated wire, 100 um
XCibp ibp gnd cap_cmim w=26u l=26u $ 1 pF: holds the bias node against the collector swing of the follower cascodes
Cwire_ibn ibn gnd 10f $ estimated wire, 100 um

* CROSSING STAGE
* The trim current is drawn from the emitters, not from the loads. At the crossing
* the collector currents are equal and the Vbe terms cancel. The input offset is then
* R_E times the difference of the trim currents, independent of V_T and of the tail.
XQ1 s1n inp e1 gnd npn13G2 Nx=1 $ Nx=1: below 1.1 mA at full input
XQ2 s1p inn e2 gnd npn13G2 Nx=1 $ Nx=1: below 1.1 mA at full input
XRload1p vcc s1p gnd rppd w=2u l=2.054u b=0 $ 0.33 V drop at most, keeps Vce of Q1 and Q2 above 0.4 V
XRload1n vcc s1n gnd rppd w=2u l=2.054u b=0 $ 0.33 V drop at most, keeps Vce of Q1 and Q2 above 0.4 V
XRdeg1 e1 tail1 gnd rppd w=1u l=1.318u b=0 $ 6.2 mV of offset per unit of 15 uA, 1.23 ps a code
XRdeg2 e2 tail1 gnd rppd w=1u l=1.318u b=0 $ 6.2 mV of offset per unit of 15 uA, 1.23 ps a code
XQtail1 tail1 ibp etail1 gnd npn13G2 Nx=2 $ Nx=2: 0.6 mA PTAT tail
XRtail1 etail1 gnd gnd rppd w=1u l=3.004u b=0 $ 0.5 V across, 6 times the reference
Cwire_s1p s1p gnd 3f $ estimated wire, 30 um
Cwire_s1n s1n gnd 3f $ estimated wire, 30 um

* TRIM DAC CASCODES
* Current on suma lengthens the high time of outp.
XQca e1 ibp suma gnd npn13G2 Nx=1 $ Nx=1: 15 to 480 uA, keeps suma below 0.6 V
XQcb e2 ibp sumb gnd npn13G2 Nx=1 $ Nx=1: 30 to 495 uA, keeps sumb below 0.6 V
Cwire_suma suma gnd 10f $ estimated wire, 100 um
Cwire_sumb sumb gnd 10f $ estimated wire, 100 um

* FIXED UNITS
* One unit on suma and two on sumb, so code 16 is balanced and neither cascode
* is ever left without current.
XMfixa suma ibn gnd gnd sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit sink, same as the switched units
XMfixb1 sumb ibn gnd gnd sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit sink, same as the switched units
XMfixb2 sumb ibn gnd gnd sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit sink, same as the switched units

* SWITCHED UNITS
Xmu0 unit0 ibn gnd gnd sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit sink, 15 uA at 0.15 of the reference
Xma0 suma sela0 unit0 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmb0 sumb selb0 unit0 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmu1 unit1 ibn gnd gnd sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit sink, 15 uA at 0.15 of the reference
Xma1 suma sela1 unit1 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmb1 sumb selb1 unit1 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmu2 unit2 ibn gnd gnd sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit sink, 15 uA at 0.15 of the reference
Xma2 suma sela2 unit2 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmb2 sumb selb2 unit2 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmu3 unit3 ibn gnd gnd sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit sink, 15 uA at 0.15 of the reference
Xma3 suma sela3 unit3 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmb3 sumb selb3 unit3 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmu4 unit4 ibn gnd gnd sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit sink, 15 uA at 0.15 of the reference
Xma4 suma sela4 unit4 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmb4 sumb selb4 unit4 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmu5 unit5 ibn gnd gnd sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit sink, 15 uA at 0.15 of the reference
Xma5 suma sela5 unit5 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmb5 sumb selb5 unit5 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmu6 unit6 ibn gnd gnd sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit sink, 15 uA at 0.15 of the reference
Xma6 suma sela6 unit6 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmb6 sumb selb6 unit6 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmu7 unit7 ibn gnd gnd sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit sink, 15 uA at 0.15 of the reference
Xma7 suma highgt0 unit7 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmb7 sumb highgt0_n unit7 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmu8 unit8 ibn gnd gnd sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit sink, 15 uA at 0.15 of the reference
Xma8 suma sela8 unit8 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmb8 sumb selb8 unit8 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmu9 unit9 ibn gnd gnd sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit sink, 15 uA at 0.15 of the reference
Xma9 suma sela9 unit9 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmb9 sumb selb9 unit9 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmu10 unit10 ibn gnd gnd sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit sink, 15 uA at 0.15 of the reference
Xma10 suma sela10 unit10 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmb10 sumb selb10 unit10 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmu11 unit11 ibn gnd gnd sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit sink, 15 uA at 0.15 of the reference
Xma11 suma sela11 unit11 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmb11 sumb selb11 unit11 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmu12 unit12 ibn gnd gnd sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit sink, 15 uA at 0.15 of the reference
Xma12 suma sela12 unit12 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmb12 sumb selb12 unit12 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmu13 unit13 ibn gnd gnd sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit sink, 15 uA at 0.15 of the reference
Xma13 suma sela13 unit13 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmb13 sumb selb13 unit13 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmu14 unit14 ibn gnd gnd sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit sink, 15 uA at 0.15 of the reference
Xma14 suma sela14 unit14 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmb14 sumb selb14 unit14 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmu15 unit15 ibn gnd gnd sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit sink, 15 uA at 0.15 of the reference
Xma15 suma c4 unit15 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmb15 sumb c4_n unit15 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmu16 unit16 ibn gnd gnd sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit sink, 15 uA at 0.15 of the reference
Xma16 suma sela16 unit16 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmb16 sumb selb16 unit16 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmu17 unit17 ibn gnd gnd sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit sink, 15 uA at 0.15 of the reference
Xma17 suma sela17 unit17 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmb17 sumb selb17 unit17 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmu18 unit18 ibn gnd gnd sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit sink, 15 uA at 0.15 of the reference
Xma18 suma sela18 unit18 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmb18 sumb selb18 unit18 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmu19 unit19 ibn gnd gnd sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit sink, 15 uA at 0.15 of the reference
Xma19 suma sela19 unit19 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmb19 sumb selb19 unit19 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmu20 unit20 ibn gnd gnd sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit sink, 15 uA at 0.15 of the reference
Xma20 suma sela20 unit20 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmb20 sumb selb20 unit20 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmu21 unit21 ibn gnd gnd sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit sink, 15 uA at 0.15 of the reference
Xma21 suma sela21 unit21 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmb21 sumb selb21 unit21 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmu22 unit22 ibn gnd gnd sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit sink, 15 uA at 0.15 of the reference
Xma22 suma sela22 unit22 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmb22 sumb selb22 unit22 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmu23 unit23 ibn gnd gnd sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit sink, 15 uA at 0.15 of the reference
Xma23 suma highgt2 unit23 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmb23 sumb highgt2_n unit23 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmu24 unit24 ibn gnd gnd sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit sink, 15 uA at 0.15 of the reference
Xma24 suma sela24 unit24 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmb24 sumb selb24 unit24 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmu25 unit25 ibn gnd gnd sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit sink, 15 uA at 0.15 of the reference
Xma25 suma sela25 unit25 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmb25 sumb selb25 unit25 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmu26 unit26 ibn gnd gnd sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit sink, 15 uA at 0.15 of the reference
Xma26 suma sela26 unit26 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmb26 sumb selb26 unit26 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmu27 unit27 ibn gnd gnd sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit sink, 15 uA at 0.15 of the reference
Xma27 suma sela27 unit27 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmb27 sumb selb27 unit27 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmu28 unit28 ibn gnd gnd sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit sink, 15 uA at 0.15 of the reference
Xma28 suma sela28 unit28 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmb28 sumb selb28 unit28 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmu29 unit29 ibn gnd gnd sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit sink, 15 uA at 0.15 of the reference
Xma29 suma sela29 unit29 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmb29 sumb selb29 unit29 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmu30 unit30 ibn gnd gnd sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ unit sink, 15 uA at 0.15 of the reference
Xma30 suma sela30 unit30 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA
Xmb30 sumb selb30 unit30 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 15 uA

* THERMOMETER DECODER
* low bits above l
Xd1 lowgt0_n c0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd2 lowgt0_n c1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd3 lowgt0_n c2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd4 lowgt0_n_s0 c0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd5 lowgt0_n_s1 c1 lowgt0_n_s0 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd6 lowgt0_n c2 lowgt0_n_s1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd7 lowgt0 lowgt0_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd8 lowgt0 lowgt0_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd9 lowgt1_n c1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd10 lowgt1_n c2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd11 lowgt1_n_s0 c1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd12 lowgt1_n c2 lowgt1_n_s0 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd13 lowgt1 lowgt1_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd14 lowgt1 lowgt1_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd15 lowgt2_n c1 lowgt2_n_s0 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd16 lowgt2_n_s0 c0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd17 lowgt2_n c2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd18 lowgt2_n_s1 c1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd19 lowgt2_n_s1 c0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd20 lowgt2_n c2 lowgt2_n_s1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd21 lowgt2 lowgt2_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd22 lowgt2 lowgt2_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd23 lowgt4_n c2 lowgt4_n_s0 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd24 lowgt4_n_s0 c1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd25 lowgt4_n_s0 c0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd26 lowgt4_n c2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd27 lowgt4_n_s1 c1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd28 lowgt4_n c0 lowgt4_n_s1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd29 lowgt4 lowgt4_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd30 lowgt4 lowgt4_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd31 lowgt5_n c2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd32 lowgt5_n c1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd33 lowgt5_n_s0 c2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd34 lowgt5_n c1 lowgt5_n_s0 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd35 lowgt5 lowgt5_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd36 lowgt5 lowgt5_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd37 lowgt6_n c2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd38 lowgt6_n c1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd39 lowgt6_n c0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd40 lowgt6_n_s0 c2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd41 lowgt6_n_s1 c1 lowgt6_n_s0 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd42 lowgt6_n c0 lowgt6_n_s1 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd43 lowgt6 lowgt6_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd44 lowgt6 lowgt6_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length

* high two bits
Xd45 highgt0_n c3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd46 highgt0_n c4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd47 highgt0_n_s0 c3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd48 highgt0_n c4 highgt0_n_s0 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd49 highgt0 highgt0_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd50 highgt0 highgt0_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd51 c4_n c4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd52 c4_n c4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd53 highgt2_n c4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd54 highgt2_n c3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd55 highgt2_n_s0 c4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd56 highgt2_n c3 highgt2_n_s0 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd57 highgt2 highgt2_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd58 highgt2 highgt2_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length

* thermometer rows
Xd59 selb0 highgt0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd60 selb0 lowgt0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd61 selb0_s0 highgt0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd62 selb0 lowgt0 selb0_s0 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd63 sela0 selb0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd64 sela0 selb0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd65 selb1 highgt0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd66 selb1 lowgt1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd67 selb1_s0 highgt0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd68 selb1 lowgt1 selb1_s0 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd69 sela1 selb1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd70 sela1 selb1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd71 selb2 highgt0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd72 selb2 lowgt2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd73 selb2_s0 highgt0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd74 selb2 lowgt2 selb2_s0 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd75 sela2 selb2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd76 sela2 selb2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd77 selb3 highgt0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd78 selb3 c2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd79 selb3_s0 highgt0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd80 selb3 c2 selb3_s0 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd81 sela3 selb3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd82 sela3 selb3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd83 selb4 highgt0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd84 selb4 lowgt4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd85 selb4_s0 highgt0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd86 selb4 lowgt4 selb4_s0 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd87 sela4 selb4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd88 sela4 selb4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd89 selb5 highgt0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd90 selb5 lowgt5 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd91 selb5_s0 highgt0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd92 selb5 lowgt5 selb5_s0 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd93 sela5 selb5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd94 sela5 selb5 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd95 selb6 highgt0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd96 selb6 lowgt6 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd97 selb6_s0 highgt0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd98 selb6 lowgt6 selb6_s0 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd99 sela6 selb6 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd100 sela6 selb6 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd101 selb8 highgt0 selb8_s0 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd102 selb8_s0 lowgt0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd103 selb8 c4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd104 selb8_s1 highgt0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd105 selb8_s1 lowgt0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd106 selb8 c4 selb8_s1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd107 sela8 selb8 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd108 sela8 selb8 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd109 selb9 highgt0 selb9_s0 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd110 selb9_s0 lowgt1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd111 selb9 c4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd112 selb9_s1 highgt0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd113 selb9_s1 lowgt1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd114 selb9 c4 selb9_s1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd115 sela9 selb9 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd116 sela9 selb9 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd117 selb10 highgt0 selb10_s0 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd118 selb10_s0 lowgt2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd119 selb10 c4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd120 selb10_s1 highgt0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd121 selb10_s1 lowgt2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd122 selb10 c4 selb10_s1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd123 sela10 selb10 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd124 sela10 selb10 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd125 selb11 highgt0 selb11_s0 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd126 selb11_s0 c2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd127 selb11 c4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd128 selb11_s1 highgt0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd129 selb11_s1 c2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd130 selb11 c4 selb11_s1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd131 sela11 selb11 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd132 sela11 selb11 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd133 selb12 highgt0 selb12_s0 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd134 selb12_s0 lowgt4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd135 selb12 c4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd136 selb12_s1 highgt0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd137 selb12_s1 lowgt4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd138 selb12 c4 selb12_s1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd139 sela12 selb12 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd140 sela12 selb12 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd141 selb13 highgt0 selb13_s0 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd142 selb13_s0 lowgt5 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd143 selb13 c4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd144 selb13_s1 highgt0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd145 selb13_s1 lowgt5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd146 selb13 c4 selb13_s1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd147 sela13 selb13 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd148 sela13 selb13 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd149 selb14 highgt0 selb14_s0 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd150 selb14_s0 lowgt6 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd151 selb14 c4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd152 selb14_s1 highgt0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd153 selb14_s1 lowgt6 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd154 selb14 c4 selb14_s1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd155 sela14 selb14 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd156 sela14 selb14 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd157 selb16 c4 selb16_s0 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd158 selb16_s0 lowgt0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd159 selb16 highgt2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd160 selb16_s1 c4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd161 selb16_s1 lowgt0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd162 selb16 highgt2 selb16_s1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd163 sela16 selb16 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd164 sela16 selb16 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd165 selb17 c4 selb17_s0 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd166 selb17_s0 lowgt1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd167 selb17 highgt2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd168 selb17_s1 c4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd169 selb17_s1 lowgt1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd170 selb17 highgt2 selb17_s1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd171 sela17 selb17 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd172 sela17 selb17 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd173 selb18 c4 selb18_s0 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd174 selb18_s0 lowgt2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd175 selb18 highgt2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd176 selb18_s1 c4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd177 selb18_s1 lowgt2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd178 selb18 highgt2 selb18_s1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd179 sela18 selb18 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd180 sela18 selb18 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd181 selb19 c4 selb19_s0 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd182 selb19_s0 c2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd183 selb19 highgt2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd184 selb19_s1 c4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd185 selb19_s1 c2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd186 selb19 highgt2 selb19_s1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd187 sela19 selb19 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd188 sela19 selb19 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd189 selb20 c4 selb20_s0 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd190 selb20_s0 lowgt4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd191 selb20 highgt2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd192 selb20_s1 c4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd193 selb20_s1 lowgt4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd194 selb20 highgt2 selb20_s1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd195 sela20 selb20 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd196 sela20 selb20 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd197 selb21 c4 selb21_s0 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd198 selb21_s0 lowgt5 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd199 selb21 highgt2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd200 selb21_s1 c4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd201 selb21_s1 lowgt5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd202 selb21 highgt2 selb21_s1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd203 sela21 selb21 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd204 sela21 selb21 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd205 selb22 c4 selb22_s0 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd206 selb22_s0 lowgt6 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd207 selb22 highgt2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd208 selb22_s1 c4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd209 selb22_s1 lowgt6 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd210 selb22 highgt2 selb22_s1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd211 sela22 selb22 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd212 sela22 selb22 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd213 selb24 highgt2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd214 selb24 lowgt0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd215 selb24_s0 highgt2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd216 selb24 lowgt0 selb24_s0 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd217 sela24 selb24 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd218 sela24 selb24 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd219 selb25 highgt2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd220 selb25 lowgt1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd221 selb25_s0 highgt2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd222 selb25 lowgt1 selb25_s0 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd223 sela25 selb25 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd224 sela25 selb25 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd225 selb26 highgt2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd226 selb26 lowgt2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd227 selb26_s0 highgt2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd228 selb26 lowgt2 selb26_s0 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd229 sela26 selb26 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd230 sela26 selb26 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd231 selb27 highgt2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd232 selb27 c2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd233 selb27_s0 highgt2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd234 selb27 c2 selb27_s0 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd235 sela27 selb27 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd236 sela27 selb27 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd237 selb28 highgt2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd238 selb28 lowgt4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd239 selb28_s0 highgt2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd240 selb28 lowgt4 selb28_s0 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd241 sela28 selb28 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd242 sela28 selb28 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd243 selb29 highgt2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd244 selb29 lowgt5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd245 selb29_s0 highgt2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd246 selb29 lowgt5 selb29_s0 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd247 sela29 selb29 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd248 sela29 selb29 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd249 selb30 highgt2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd250 selb30 lowgt6 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd251 selb30_s0 highgt2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd252 selb30 lowgt6 selb30_s0 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length
Xd253 sela30 selb30 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static decode, twice the nmos width
Xd254 sela30 selb30 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static decode, minimum length

* LIMITING STAGE
XQ3 s2n s1p tail2 gnd npn13G2 Nx=2 $ Nx=2: 1.5 mA switched, Vbe stays near 0.96 V at slow_cold
XQ4 s2p s1n tail2 gnd npn13G2 Nx=2 $ Nx=2: 1.5 mA switched, Vbe stays near 0.96 V at slow_cold
XRload2p vcc s2p gnd rppd w=2u l=1.744u b=0 $ 0.37 V swing at 1.5 mA, 0.33 V at the low rppd corner
XRload2n vcc s2n gnd rppd w=2u l=1.744u b=0 $ 0.37 V swing at 1.5 mA, 0.33 V at the low rppd corner
XQtail2 tail2 ibp etail2 gnd npn13G2 Nx=2 $ Nx=2: cascode, keeps the lv sink drain near 0.4 V
XMtail2 etail2 ibn gnd gnd sg13_lv_nmos w=150u l=1u ng=30 as=30p ad=28.5p ps=172u pd=161.4u $ 1.5 mA, 15 times the reference
Cwire_s2p s2p gnd 3f $ estimated wire, 30 um
Cwire_s2n s2n gnd 3f $ estimated wire, 30 um

* OUTPUT FOLLOWERS
XQfp vcc s2p outp gnd npn13G2 Nx=2 $ Nx=2: 1.6 mA, Vbe near 0.88 V sets the bus level
XQfn vcc s2n outn gnd npn13G2 Nx=2 $ Nx=2: 1.6 mA, Vbe near 0.88 V sets the bus level
XQcfp outp ibp efp gnd npn13G2 Nx=2 $ Nx=2: cascode of the follower sink, 0.8 mA per Nx
XQcfn outn ibp efn gnd npn13G2 Nx=2 $ Nx=2: cascode of the follower sink, 0.8 mA per Nx
XMfp efp ibn gnd gnd sg13_lv_nmos w=160u l=1u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u $ 1.6 mA, 16 times the reference
XMfn efn ibn gnd gnd sg13_lv_nmos w=160u l=1u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u $ 1.6 mA, 16 times the reference
Cwire_outp outp gnd 5f $ estimated wire, 50 um
Cwire_outn outn gnd 5f $ estimated wire, 50 um

.ends
