.subckt ser_tree d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ ck265 ck531 ck1g l0 l1 l2 l3 vdd gnd

* CLOCK BUFFERS
* Each buffer is scaled to its fanout (16, 8 and 4 cells) so that the three have about equal delay.
xmb265an ck265_inv ck265 gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fanout of four into the last stage
xmb265ap ck265_inv ck265 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2x nmos
xmb265bn ck265_buf ck265_inv gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 16 cells and 250 um of wire, about 200 fF
xmb265bp ck265_buf ck265_inv vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 2x nmos
xmb531an ck531_inv ck531 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fanout of four into the last stage
xmb531ap ck531_inv ck531 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2x nmos
xmb531bn ck531_buf ck531_inv gnd gnd sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 8 cells and 150 um of wire, about 100 fF
xmb531bp ck531_buf ck531_inv vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 2x nmos
xmb1gan ck1g_inv ck1g gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ fanout of four into the last stage
xmb1gap ck1g_inv ck1g vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2x nmos
xmb1gbn ck1g_buf ck1g_inv gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 4 cells and 80 um of wire, about 50 fF
xmb1gbp ck1g_buf ck1g_inv vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2x nmos
Cwire_ck265_buf ck265_buf gnd 25f $ estimated wire, 250 um
Cwire_ck531_buf ck531_buf gnd 15f $ estimated wire, 150 um
Cwire_ck1g_buf ck1g_buf gnd 8f $ estimated wire, 80 um

* 265 STAGE
xs265_0 d0 d16 ck265_buf slow0 vdd gnd ser_cell
xs265_1 d1 d17 ck265_buf slow1 vdd gnd ser_cell
xs265_2 d2 d18 ck265_buf slow2 vdd gnd ser_cell
xs265_3 d3 d19 ck265_buf slow3 vdd gnd ser_cell
xs265_4 d4 d20 ck265_buf slow4 vdd gnd ser_cell
xs265_5 d5 d21 ck265_buf slow5 vdd gnd ser_cell
xs265_6 d6 d22 ck265_buf slow6 vdd gnd ser_cell
xs265_7 d7 d23 ck265_buf slow7 vdd gnd ser_cell
xs265_8 d8 d24 ck265_buf slow8 vdd gnd ser_cell
xs265_9 d9 d25 ck265_buf slow9 vdd gnd ser_cell
xs265_10 d10 d26 ck265_buf slow10 vdd gnd ser_cell
xs265_11 d11 d27 ck265_buf slow11 vdd gnd ser_cell
xs265_12 d12 d28 ck265_buf slow12 vdd gnd ser_cell
xs265_13 d13 d29 ck265_buf slow13 vdd gnd ser_cell
xs265_14 d14 d30 ck265_buf slow14 vdd gnd ser_cell
xs265_15 d15 d31 ck265_buf slow15 vdd gnd ser_cell
Cwire_slow0 slow0 gnd 6f $ estimated wire, 60 um
Cwire_slow1 slow1 gnd 6f $ estimated wire, 60 um
Cwire_slow2 slow2 gnd 6f $ estimated wire, 60 um
Cwire_slow3 slow3 gnd 6f $ estimated wire, 60 um
Cwire_slow4 slow4 gnd 6f $ estimated wire, 60 um
Cwire_slow5 slow5 gnd 6f $ estimated wire, 60 um
Cwire_slow6 slow6 gnd 6f $ estimated wire, 60 um
Cwire_slow7 slow7 gnd 6f $ estimated wire, 60 um
Cwire_slow8 slow8 gnd 6f $ estimated wire, 60 um
Cwire_slow9 slow9 gnd 6f $ estimated wire, 60 um
Cwire_slow10 slow10 gnd 6f $ estimated wire, 60 um
Cwire_slow11 slow11 gnd 6f $ estimated wire, 60 um
Cwire_slow12 slow12 gnd 6f $ estimated wire, 60 um
Cwire_slow13 slow13 gnd 6f $ estimated wire, 60 um
Cwire_slow14 slow14 gnd 6f $ estimated wire, 60 um
Cwire_slow15 slow15 gnd 6f $ estimated wire, 60 um

* 531 STAGE
xs531_0 slow0 slow8 ck531_buf mid0 vdd gnd ser_cell
xs531_1 slow1 slow9 ck531_buf mid1 vdd gnd ser_cell
xs531_2 slow2 slow10 ck531_buf mid2 vdd gnd ser_cell
xs531_3 slow3 slow11 ck531_buf mid3 vdd gnd ser_cell
xs531_4 slow4 slow12 ck531_buf mid4 vdd gnd ser_cell
xs531_5 slow5 slow13 ck531_buf mid5 vdd gnd ser_cell
xs531_6 slow6 slow14 ck531_buf mid6 vdd gnd ser_cell
xs531_7 slow7 slow15 ck531_buf mid7 vdd gnd ser_cell
Cwire_mid0 mid0 gnd 4f $ estimated wire, 40 um
Cwire_mid1 mid1 gnd 4f $ estimated wire, 40 um
Cwire_mid2 mid2 gnd 4f $ estimated wire, 40 um
Cwire_mid3 mid3 gnd 4f $ estimated wire, 40 um
Cwire_mid4 mid4 gnd 4f $ estimated wire, 40 um
Cwire_mid5 mid5 gnd 4f $ estimated wire, 40 um
Cwire_mid6 mid6 gnd 4f $ estimated wire, 40 um
Cwire_mid7 mid7 gnd 4f $ estimated wire, 40 um

* 1G STAGE
xs1g_0 mid0 mid4 ck1g_buf l0 vdd gnd ser_cell
xs1g_1 mid1 mid5 ck1g_buf l1 vdd gnd ser_cell
xs1g_2 mid2 mid6 ck1g_buf l2 vdd gnd ser_cell
xs1g_3 mid3 mid7 ck1g_buf l3 vdd gnd ser_cell
Cwire_l0 l0 gnd 10f $ estimated wire to lvl_cml, 100 um
Cwire_l1 l1 gnd 10f $ estimated wire to lvl_cml, 100 um
Cwire_l2 l2 gnd 10f $ estimated wire to lvl_cml, 100 um
Cwire_l3 l3 gnd 10f $ estimated wire to lvl_cml, 100 um

.ends ser_tree
