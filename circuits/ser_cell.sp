.subckt ser_cell a b ck q vdd gnd

* LOCAL CLOCKS
* The true clock passes an always-on transmission gate with about the delay of the inverter that makes
* ckb. Without it q rises and falls up to 50 ps apart, depending on the clock edge and the data.
xmckn ckb ck gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 4.5 um of gate on ckb, fanout near 1.5
xmckp ckb ck vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2x nmos
xmcdn ckd vdd ck gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same drive as the ckb inverter
xmcdp ckd gnd ck vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same drive as the ckb inverter

* LATCH ON B
* The latch is transparent while ck is high and the mux passes a, so b may change then without reaching q.
xmtgn b ckd x gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ settles x in a quarter bit at 1.0625 GHz
xmtgp b ckb x vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ passes the high level, same width as the nmos
xmxn xb x gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives the keeper only
xmxp xb x vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2x nmos
xmkp1 kp xb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper only holds x
xmkp2 x ckd kp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper on while ck is low
xmkn2 x ckb kn gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper on while ck is low
xmkn1 kn xb gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper only holds x

* MUX, A WHILE CK IS HIGH
xmap1 pa a vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ stack of two, 2x nmos
xmap2 mb ckb pa vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ stack of two, 2x nmos
xman2 mb ckd na gnd sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ stack of two drives the output inverter at fanout near 2
xman1 na a gnd gnd sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ stack of two

* MUX, LATCHED B WHILE CK IS LOW
xmbp1 pb x vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ same as the a branch for equal bit lengths
xmbp2 mb ckd pb vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ same as the a branch
xmbn2 mb ckb nb gnd sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ same as the a branch
xmbn1 nb x gnd gnd sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ same as the a branch

* OUTPUT
xmqn q mb gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ next cell or lvl_cml input plus 100 um of wire, about 25 fF
xmqp q mb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2x nmos
Cwire_q q gnd 1f $ estimated wire, 10 um

.ends ser_cell
