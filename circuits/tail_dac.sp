.subckt tail_dac mod0 mod1 mod2 mod3 tap0 tap1 tap2 tmain ttap ibn vdd gnd

* REFERENCE
* Every mirror here is a composite pair (see MASTER), because each one copies across a Vds change.
* The copy into the PMOS diode is 2.4 % wider than the reference. Hot and with rppd low, the predriver
* drives the main pair with about 130 mV and 3.4 % of the tail stays on the off side, so the wider copy
* keeps code 15 above 12 mA at the pads there.
xnrefb nrefm ibn gnd gnd sg13_lv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 100 uA, slice density
xnreft ibn ibn nrefm gnd sg13_lv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u $ W/L 16x the lower one
xnmirb nmirm ibn gnd gnd sg13_lv_nmos w=10.24u l=4u ng=1 as=3.4816p ad=3.4816p ps=21.16u pd=21.16u $ 1.024:1 copy into the PMOS diode
xnmirt pref ibn nmirm gnd sg13_lv_nmos w=81.92u l=2u ng=8 as=18.6368p ad=15.5648p ps=106.04u pd=84.96u $ 1.024:1 copy into the PMOS diode
xprefa prefm pref vdd vdd sg13_lv_pmos w=136u l=4u ng=34 as=27.04p ad=25.84p ps=157.52u pd=148.92u $ 34 fingers, 3.01 uA each
xprefb pref pref prefm vdd sg13_lv_pmos w=272u l=0.5u ng=34 as=54.08p ad=51.68p ps=301.52u pd=284.92u $ wide and short, keeps the upper one in triode

* CODE CURRENTS
* The PMOS devices are composite like the NMOS ones, because the diode sits at one Vsg while the
* outputs see vdd less the master's Vgs, which differ by up to 0.3 V over corners.
* One PMOS finger gives 3.01 uA into the master, a slice is four master widths and there are 27
* slices, so two fingers make 0.65 mA at the tails. The fixed part has 11 fingers for 3.58 mA.
xpfixa pmfix pref vdd vdd sg13_lv_pmos w=44u l=4u ng=11 as=8.96p ad=8.96p ps=52.48u pd=52.48u $ 11 fingers of the diode's 34
xpfixb psfix pref pmfix vdd sg13_lv_pmos w=88u l=0.5u ng=11 as=17.92p ad=17.92p ps=100.48u pd=100.48u $ 11 fingers of the diode's 34
xpb0a pmb0 pref vdd vdd sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 2 fingers of the diode's 34
xpb0b psb0 pref pmb0 vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ 2 fingers of the diode's 34
xpb1a pmb1 pref vdd vdd sg13_lv_pmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 4 fingers of the diode's 34
xpb1b psb1 pref pmb1 vdd sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ 4 fingers of the diode's 34
xpb2a pmb2 pref vdd vdd sg13_lv_pmos w=32u l=4u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ 8 fingers of the diode's 34
xpb2b psb2 pref pmb2 vdd sg13_lv_pmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u $ 8 fingers of the diode's 34
xpb3a pmb3 pref vdd vdd sg13_lv_pmos w=64u l=4u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u $ 16 fingers of the diode's 34
xpb3b psb3 pref pmb3 vdd sg13_lv_pmos w=128u l=0.5u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ 16 fingers of the diode's 34
xsfix nbias gnd psfix vdd sg13_lv_pmos w=11u l=0.13u ng=5 as=2.42p ad=2.42p ps=15.4u pd=15.4u $ always on, matches the drop of the switched groups
xsb0 nbias mod0_b psb0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ width scales with weight for equal drop
xsb1 nbias mod1_b psb1 vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ width scales with weight for equal drop
xsb2 nbias mod2_b psb2 vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ width scales with weight for equal drop
xsb3 nbias mod3_b psb3 vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ width scales with weight for equal drop

xin0 mod0_b mod0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
xip0 mod0_b mod0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum
xin1 mod1_b mod1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
xip1 mod1_b mod1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum
xin2 mod2_b mod2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
xip2 mod2_b mod2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum
xin3 mod3_b mod3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
xip3 mod3_b mod3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum

* MASTER
* Composite diode: the lower device sits in triode under the wide upper one. Together they behave as a
* long device with several times its output resistance and still saturate near 0.3 V, so the tails
* hold their current without a cascode level.
xmb nmid nbias gnd gnd sg13_lv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ a quarter of a slice's lower device
xmt nbias nbias nmid gnd sg13_lv_nmos w=320u l=2u ng=32 as=63.8p ad=60.8p ps=352.76u pd=332.16u $ a quarter of a slice's upper device

* TAP DECODE
* thermometer th<i> is high when tap code > i
xd0p2 d0a tap2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three in series
xd0p1 d0b tap1 d0a vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three in series
xd0p0 th0_b tap0 d0b vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three in series
xd0n0 th0_b tap0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
xd0n1 th0_b tap1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
xd0n2 th0_b tap2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
xd1p2 d1a tap2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two in series
xd1p1 th1_b tap1 d1a vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two in series
xd1n2 th1_b tap2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
xd1n1 th1_b tap1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
xd2p1 d2a tap1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two in series
xd2p0 d2a tap0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two in series
xd2p2 th2_b tap2 d2a vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two in series
xd2n2 th2_b tap2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
xd2n1 th2_b tap1 d2b gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two in series
xd2n0 d2b tap0 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two in series
xd3n th3_b tap2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
xd3p th3_b tap2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum
xd4p2 th4_b tap2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum
xd4p1 th4_b tap1 d4a vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two in series
xd4p0 d4a tap0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two in series
xd4n2 th4_b tap2 d4b gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two in series
xd4n1 d4b tap1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two in series
xd4n0 d4b tap0 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two in series
xd5p2 th5_b tap2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum
xd5p1 th5_b tap1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum
xd5n2 th5_b tap2 d5a gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two in series
xd5n1 d5a tap1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two in series
xd6p2 th6_b tap2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum
xd6p1 th6_b tap1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum
xd6p0 th6_b tap0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum
xd6n2 th6_b tap2 d6a gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three in series
xd6n1 d6a tap1 d6b gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three in series
xd6n0 d6b tap0 gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three in series

xt0n th0 th0_b gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
xt0p th0 th0_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum
xt1n th1 th1_b gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
xt1p th1 th1_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum
xt2n th2 th2_b gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
xt2p th2 th2_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum
xt3n th3 th3_b gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
xt3p th3 th3_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum
xt4n th4 th4_b gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
xt4p th4 th4_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum
xt5n th5 th5_b gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
xt5p th5 th5_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum
xt6n th6 th6_b gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
xt6p th6 th6_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum

* SLICE GATE SWITCHES
xgtn0 gt0 th0 nbias gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes a static level
xgtp0 gt0 th0_b nbias vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ passes a static level
xgtz0 gt0 th0_b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds an idle gate at gnd
xgmn0 gm0 th0_b nbias gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes a static level
xgmp0 gm0 th0 nbias vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ passes a static level
xgmz0 gm0 th0 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds an idle gate at gnd
xgtn1 gt1 th1 nbias gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes a static level
xgtp1 gt1 th1_b nbias vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ passes a static level
xgtz1 gt1 th1_b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds an idle gate at gnd
xgmn1 gm1 th1_b nbias gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes a static level
xgmp1 gm1 th1 nbias vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ passes a static level
xgmz1 gm1 th1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds an idle gate at gnd
xgtn2 gt2 th2 nbias gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes a static level
xgtp2 gt2 th2_b nbias vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ passes a static level
xgtz2 gt2 th2_b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds an idle gate at gnd
xgmn2 gm2 th2_b nbias gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes a static level
xgmp2 gm2 th2 nbias vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ passes a static level
xgmz2 gm2 th2 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds an idle gate at gnd
xgtn3 gt3 th3 nbias gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes a static level
xgtp3 gt3 th3_b nbias vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ passes a static level
xgtz3 gt3 th3_b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds an idle gate at gnd
xgmn3 gm3 th3_b nbias gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes a static level
xgmp3 gm3 th3 nbias vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ passes a static level
xgmz3 gm3 th3 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds an idle gate at gnd
xgtn4 gt4 th4 nbias gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes a static level
xgtp4 gt4 th4_b nbias vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ passes a static level
xgtz4 gt4 th4_b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds an idle gate at gnd
xgmn4 gm4 th4_b nbias gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes a static level
xgmp4 gm4 th4 nbias vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ passes a static level
xgmz4 gm4 th4 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds an idle gate at gnd
xgtn5 gt5 th5 nbias gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes a static level
xgtp5 gt5 th5_b nbias vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ passes a static level
xgtz5 gt5 th5_b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds an idle gate at gnd
xgmn5 gm5 th5_b nbias gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes a static level
xgmp5 gm5 th5 nbias vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ passes a static level
xgmz5 gm5 th5 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds an idle gate at gnd
xgtn6 gt6 th6 nbias gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes a static level
xgtp6 gt6 th6_b nbias vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ passes a static level
xgtz6 gt6 th6_b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds an idle gate at gnd
xgmn6 gm6 th6_b nbias gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes a static level
xgmp6 gm6 th6 nbias vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ passes a static level
xgmz6 gm6 th6 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds an idle gate at gnd

* SLICES
* Slices 0 to 6 can go to the tap. Slices 7 to 26 always feed the main pair and are merged.
xsmb0 mm0 gm0 gnd gnd sg13_lv_nmos w=160u l=4u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u $ 0.13 to 0.48 mA, in triode under the upper device
xsmt0 tmain gm0 mm0 gnd sg13_lv_nmos w=1280u l=2u ng=128 as=246.2p ad=243.2p ps=1349.24u pd=1328.64u $ W/L 16x the lower one, saturated by 0.3 V
xstb0 mt0 gt0 gnd gnd sg13_lv_nmos w=160u l=4u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u $ 0.13 to 0.48 mA, in triode under the upper device
xstt0 ttap gt0 mt0 gnd sg13_lv_nmos w=1280u l=2u ng=128 as=246.2p ad=243.2p ps=1349.24u pd=1328.64u $ W/L 16x the lower one, saturated by 0.3 V
xsmb1 mm1 gm1 gnd gnd sg13_lv_nmos w=160u l=4u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u $ 0.13 to 0.48 mA, in triode under the upper device
xsmt1 tmain gm1 mm1 gnd sg13_lv_nmos w=1280u l=2u ng=128 as=246.2p ad=243.2p ps=1349.24u pd=1328.64u $ W/L 16x the lower one, saturated by 0.3 V
xstb1 mt1 gt1 gnd gnd sg13_lv_nmos w=160u l=4u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u $ 0.13 to 0.48 mA, in triode under the upper device
xstt1 ttap gt1 mt1 gnd sg13_lv_nmos w=1280u l=2u ng=128 as=246.2p ad=243.2p ps=1349.24u pd=1328.64u $ W/L 16x the lower one, saturated by 0.3 V
xsmb2 mm2 gm2 gnd gnd sg13_lv_nmos w=160u l=4u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u $ 0.13 to 0.48 mA, in triode under the upper device
xsmt2 tmain gm2 mm2 gnd sg13_lv_nmos w=1280u l=2u ng=128 as=246.2p ad=243.2p ps=1349.24u pd=1328.64u $ W/L 16x the lower one, saturated by 0.3 V
xstb2 mt2 gt2 gnd gnd sg13_lv_nmos w=160u l=4u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u $ 0.13 to 0.48 mA, in triode under the upper device
xstt2 ttap gt2 mt2 gnd sg13_lv_nmos w=1280u l=2u ng=128 as=246.2p ad=243.2p ps=1349.24u pd=1328.64u $ W/L 16x the lower one, saturated by 0.3 V
xsmb3 mm3 gm3 gnd gnd sg13_lv_nmos w=160u l=4u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u $ 0.13 to 0.48 mA, in triode under the upper device
xsmt3 tmain gm3 mm3 gnd sg13_lv_nmos w=1280u l=2u ng=128 as=246.2p ad=243.2p ps=1349.24u pd=1328.64u $ W/L 16x the lower one, saturated by 0.3 V
xstb3 mt3 gt3 gnd gnd sg13_lv_nmos w=160u l=4u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u $ 0.13 to 0.48 mA, in triode under the upper device
xstt3 ttap gt3 mt3 gnd sg13_lv_nmos w=1280u l=2u ng=128 as=246.2p ad=243.2p ps=1349.24u pd=1328.64u $ W/L 16x the lower one, saturated by 0.3 V
xsmb4 mm4 gm4 gnd gnd sg13_lv_nmos w=160u l=4u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u $ 0.13 to 0.48 mA, in triode under the upper device
xsmt4 tmain gm4 mm4 gnd sg13_lv_nmos w=1280u l=2u ng=128 as=246.2p ad=243.2p ps=1349.24u pd=1328.64u $ W/L 16x the lower one, saturated by 0.3 V
xstb4 mt4 gt4 gnd gnd sg13_lv_nmos w=160u l=4u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u $ 0.13 to 0.48 mA, in triode under the upper device
xstt4 ttap gt4 mt4 gnd sg13_lv_nmos w=1280u l=2u ng=128 as=246.2p ad=243.2p ps=1349.24u pd=1328.64u $ W/L 16x the lower one, saturated by 0.3 V
xsmb5 mm5 gm5 gnd gnd sg13_lv_nmos w=160u l=4u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u $ 0.13 to 0.48 mA, in triode under the upper device
xsmt5 tmain gm5 mm5 gnd sg13_lv_nmos w=1280u l=2u ng=128 as=246.2p ad=243.2p ps=1349.24u pd=1328.64u $ W/L 16x the lower one, saturated by 0.3 V
xstb5 mt5 gt5 gnd gnd sg13_lv_nmos w=160u l=4u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u $ 0.13 to 0.48 mA, in triode under the upper device
xstt5 ttap gt5 mt5 gnd sg13_lv_nmos w=1280u l=2u ng=128 as=246.2p ad=243.2p ps=1349.24u pd=1328.64u $ W/L 16x the lower one, saturated by 0.3 V
xsmb6 mm6 gm6 gnd gnd sg13_lv_nmos w=160u l=4u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u $ 0.13 to 0.48 mA, in triode under the upper device
xsmt6 tmain gm6 mm6 gnd sg13_lv_nmos w=1280u l=2u ng=128 as=246.2p ad=243.2p ps=1349.24u pd=1328.64u $ W/L 16x the lower one, saturated by 0.3 V
xstb6 mt6 gt6 gnd gnd sg13_lv_nmos w=160u l=4u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u $ 0.13 to 0.48 mA, in triode under the upper device
xstt6 ttap gt6 mt6 gnd sg13_lv_nmos w=1280u l=2u ng=128 as=246.2p ad=243.2p ps=1349.24u pd=1328.64u $ W/L 16x the lower one, saturated by 0.3 V
xsfb mfix nbias gnd gnd sg13_lv_nmos w=3200u l=4u ng=320 as=611p ad=608p ps=3342.2u pd=3321.6u $ 20 slices
xsft tmain nbias mfix gnd sg13_lv_nmos w=25600u l=2u ng=2560 as=4867p ad=4864p ps=26593.4u pd=26572.8u $ 20 slices

* WIRE LOADS
Cwire_nbias nbias gnd 40f $ estimated wire, 400 um along the slice row
Cwire_tmain tmain gnd 30f $ estimated wire, 300 um to the main pair
Cwire_ttap ttap gnd 20f $ estimated wire, 200 um to the tap pair
Cwire_pref pref gnd 5f $ estimated wire, 50 um
Cwire_gm0 gm0 gnd 5f $ estimated wire, 50 um
Cwire_gt0 gt0 gnd 5f $ estimated wire, 50 um
Cwire_gm1 gm1 gnd 5f $ estimated wire, 50 um
Cwire_gt1 gt1 gnd 5f $ estimated wire, 50 um
Cwire_gm2 gm2 gnd 5f $ estimated wire, 50 um
Cwire_gt2 gt2 gnd 5f $ estimated wire, 50 um
Cwire_gm3 gm3 gnd 5f $ estimated wire, 50 um
Cwire_gt3 gt3 gnd 5f $ estimated wire, 50 um
Cwire_gm4 gm4 gnd 5f $ estimated wire, 50 um
Cwire_gt4 gt4 gnd 5f $ estimated wire, 50 um
Cwire_gm5 gm5 gnd 5f $ estimated wire, 50 um
Cwire_gt5 gt5 gnd 5f $ estimated wire, 50 um
Cwire_gm6 gm6 gnd 5f $ estimated wire, 50 um
Cwire_gt6 gt6 gnd 5f $ estimated wire, 50 um
.ends tail_dac
