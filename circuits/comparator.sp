.subckt comparator inp inn thp thn ckw cmp vcc vdd gnd

* CLOCK LEVEL SHIFT
xcin ckw_b ckw gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ complement for the shifter
xcip ckw_b ckw vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ complement for the shifter
xlsa lsa ckw gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ driven from 1.14 V, must beat the pmos at ss cold
xlsb lsb ckw_b gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ driven from 1.14 V, must beat the pmos at ss cold
xlpa lsa lsb vcc vcc sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak cross-coupled pull-up
xlpb lsb lsa vcc vcc sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak cross-coupled pull-up
xckn ck lsa gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives both tails and four reset gates
xckp ck lsa vcc vcc sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives both tails and four reset gates

* STRONGARM CORE
* Each pair has its own tail, so the share of the threshold pair does not follow the input level.
* The tails are narrow on purpose. A full-width switch put the input pair near 1 V of overdrive,
* the integration gain fell near 1, and the latch offset reached the pads almost unreduced.
xtm sm ck gnd gnd sg13_hv_nmos w=3u l=0.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ limits the pair current, so the pair runs at a low overdrive
xtt st ck gnd gnd sg13_hv_nmos w=1.95u l=0.6u ng=1 as=0.663p ad=0.663p ps=5.26u pd=5.26u $ 0.65 of the input tail, as its pair
xinp xp inp sm gnd sg13_hv_nmos w=16u l=1.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ 24 um2, 2.0 mV offset sigma for the pair, wide for gain against the latch
xinn xn inn sm gnd sg13_hv_nmos w=16u l=1.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ 24 um2, 2.0 mV offset sigma for the pair, wide for gain against the latch
xthp xn thp st gnd sg13_hv_nmos w=10.4u l=1.5u ng=2 as=3.536p ad=1.976p ps=22.16u pd=11.16u $ 0.65 of the input pair, so the DAC swing is large against its own mismatch
xthn xp thn st gnd sg13_hv_nmos w=10.4u l=1.5u ng=2 as=3.536p ad=1.976p ps=22.16u pd=11.16u $ 0.65 of the input pair, so the DAC swing is large against its own mismatch
xnlp op on xp gnd sg13_hv_nmos w=8u l=0.8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 6.4 um2, two thirds of its offset reach the pads
xnln on op xn gnd sg13_hv_nmos w=8u l=0.8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 6.4 um2, two thirds of its offset reach the pads
xplp op on vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ latch pmos
xpln on op vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ latch pmos
xrop op ck vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset
xron on ck vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset
xrxp xp ck vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset
xrxn xn ck vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset

* HOLD LATCH
* Inverters buffer op and on, because a latch gate on them would load them by its stored state and
* favour the last decision. Both buffers idle low in reset, so the NOR pair then holds. They trip
* near 0.9 V, below the dip of the losing output in a slow decision, so only the winner sets the latch.
xbpn opb op gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ strong, the buffer trips low
xbpp opb op vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak, the buffer trips low
xbnn onb on gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ strong, the buffer trips low
xbnp onb on vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak, the buffer trips low
xs1n qb opb gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.4 ns through the latch at slow_hot
xs2n qb q gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.4 ns through the latch at slow_hot
xs1p s1 opb vcc vcc sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two in series, twice the nmos
xs2p qb q s1 vcc sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two in series, twice the nmos
xr1n q onb gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.4 ns through the latch at slow_hot
xr2n q qb gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.4 ns through the latch at slow_hot
xr1p r1 onb vcc vcc sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two in series, twice the nmos
xr2p q qb r1 vcc sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two in series, twice the nmos

* OUTPUT LEVEL SHIFT
* An hv inverter on vdd takes the vcc-level gate, so no lv gate ever sees vcc.
xdn dq qb gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ down shift
xdp dq qb vdd vdd sg13_hv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ down shift, only 1.2 V of drive
xon cmp_b dq gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ buffer
xop cmp_b dq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ buffer
xbn cmp cmp_b gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the logic's flip-flop and its wire
xbp cmp cmp_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives the logic's flip-flop and its wire

* WIRE LOADS
Cwire_ck ck gnd 5f $ estimated wire, 50 um
Cwire_xp xp gnd 1f $ estimated wire, 10 um
Cwire_xn xn gnd 1f $ estimated wire, 10 um
Cwire_op op gnd 2f $ estimated wire, 20 um
Cwire_on on gnd 2f $ estimated wire, 20 um
Cwire_cmp cmp gnd 20f $ estimated wire, 200 um to the logic
.ends comparator
