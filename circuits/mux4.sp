.subckt mux4 d0p d0n d1p d1n d2p d2n d3p d3n cip cin cqp cqn op on ibn vcc gnd

* BIAS
xmref ibn ibn gnd gnd sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 2 fingers of 4u/1u take 100 uA, so a finger is 50 uA
Cwire_ibn ibn gnd 30f $ estimated wire, 300 um

* MASTER LATCHES, OPEN WHILE Q IS HIGH
* Every lane is sampled on the falling edge of Q, so all four lanes need one common stable window.
xrm0p vcc m0p gnd rppd w=1u l=2.16u b=0 $ 0.25 V at 0.4 mA
xrm0n vcc m0n gnd rppd w=1u l=2.16u b=0 $ matched load
xqm0d1 m0n d0p m0_d gnd npn13G2 Nx=1 $ Nx=1 at 0.4 mA, fT above 200 GHz
xqm0d2 m0p d0n m0_d gnd npn13G2 Nx=1 $ matched pair
xqm0h1 m0n m0p m0_h gnd npn13G2 Nx=1 $ hold pair sized as data pair
xqm0h2 m0p m0n m0_h gnd npn13G2 Nx=1 $ matched pair
xqm0c1 m0_d cqp m0_t gnd npn13G2 Nx=1 $ Nx=1 takes the whole tail
xqm0c2 m0_h cqn m0_t gnd npn13G2 Nx=1 $ matched pair
xmm0 m0_t ibn gnd gnd sg13_lv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ 8 fingers of 50 uA
Cwire_m0p m0p gnd 3f $ estimated wire, 30 um
Cwire_m0n m0n gnd 3f $ estimated wire, 30 um

xrm1p vcc m1p gnd rppd w=1u l=2.16u b=0 $ as in m0
xrm1n vcc m1n gnd rppd w=1u l=2.16u b=0 $ as in m0
xqm1d1 m1n d1p m1_d gnd npn13G2 Nx=1 $ as in m0
xqm1d2 m1p d1n m1_d gnd npn13G2 Nx=1 $ matched pair
xqm1h1 m1n m1p m1_h gnd npn13G2 Nx=1 $ hold pair sized as data pair
xqm1h2 m1p m1n m1_h gnd npn13G2 Nx=1 $ matched pair
xqm1c1 m1_d cqp m1_t gnd npn13G2 Nx=1 $ Nx=1 takes the whole tail
xqm1c2 m1_h cqn m1_t gnd npn13G2 Nx=1 $ matched pair
xmm1 m1_t ibn gnd gnd sg13_lv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ as in m0
Cwire_m1p m1p gnd 3f $ estimated wire, 30 um
Cwire_m1n m1n gnd 3f $ estimated wire, 30 um

xrm2p vcc m2p gnd rppd w=1u l=2.16u b=0 $ as in m0
xrm2n vcc m2n gnd rppd w=1u l=2.16u b=0 $ as in m0
xqm2d1 m2n d2p m2_d gnd npn13G2 Nx=1 $ as in m0
xqm2d2 m2p d2n m2_d gnd npn13G2 Nx=1 $ matched pair
xqm2h1 m2n m2p m2_h gnd npn13G2 Nx=1 $ hold pair sized as data pair
xqm2h2 m2p m2n m2_h gnd npn13G2 Nx=1 $ matched pair
xqm2c1 m2_d cqp m2_t gnd npn13G2 Nx=1 $ Nx=1 takes the whole tail
xqm2c2 m2_h cqn m2_t gnd npn13G2 Nx=1 $ matched pair
xmm2 m2_t ibn gnd gnd sg13_lv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ as in m0
Cwire_m2p m2p gnd 3f $ estimated wire, 30 um
Cwire_m2n m2n gnd 3f $ estimated wire, 30 um

xrm3p vcc m3p gnd rppd w=1u l=2.16u b=0 $ as in m0
xrm3n vcc m3n gnd rppd w=1u l=2.16u b=0 $ as in m0
xqm3d1 m3n d3p m3_d gnd npn13G2 Nx=1 $ as in m0
xqm3d2 m3p d3n m3_d gnd npn13G2 Nx=1 $ matched pair
xqm3h1 m3n m3p m3_h gnd npn13G2 Nx=1 $ hold pair sized as data pair
xqm3h2 m3p m3n m3_h gnd npn13G2 Nx=1 $ matched pair
xqm3c1 m3_d cqp m3_t gnd npn13G2 Nx=1 $ Nx=1 takes the whole tail
xqm3c2 m3_h cqn m3_t gnd npn13G2 Nx=1 $ matched pair
xmm3 m3_t ibn gnd gnd sg13_lv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ as in m0
Cwire_m3p m3p gnd 3f $ estimated wire, 30 um
Cwire_m3n m3n gnd 3f $ estimated wire, 30 um

* SLAVE LATCHES, OPEN WHILE Q IS LOW
xrs0p vcc s0p gnd rppd w=1u l=2.16u b=0 $ as in m0
xrs0n vcc s0n gnd rppd w=1u l=2.16u b=0 $ as in m0
xqs0d1 s0n m0p s0_d gnd npn13G2 Nx=1 $ as in m0
xqs0d2 s0p m0n s0_d gnd npn13G2 Nx=1 $ matched pair
xqs0h1 s0n s0p s0_h gnd npn13G2 Nx=1 $ hold pair sized as data pair
xqs0h2 s0p s0n s0_h gnd npn13G2 Nx=1 $ matched pair
xqs0c1 s0_d cqn s0_t gnd npn13G2 Nx=1 $ Nx=1 takes the whole tail
xqs0c2 s0_h cqp s0_t gnd npn13G2 Nx=1 $ matched pair
xms0 s0_t ibn gnd gnd sg13_lv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ as in m0
Cwire_s0p s0p gnd 4f $ estimated wire, 40 um
Cwire_s0n s0n gnd 4f $ estimated wire, 40 um

xrs1p vcc s1p gnd rppd w=1u l=2.16u b=0 $ as in m0
xrs1n vcc s1n gnd rppd w=1u l=2.16u b=0 $ as in m0
xqs1d1 s1n m1p s1_d gnd npn13G2 Nx=1 $ as in m0
xqs1d2 s1p m1n s1_d gnd npn13G2 Nx=1 $ matched pair
xqs1h1 s1n s1p s1_h gnd npn13G2 Nx=1 $ hold pair sized as data pair
xqs1h2 s1p s1n s1_h gnd npn13G2 Nx=1 $ matched pair
xqs1c1 s1_d cqn s1_t gnd npn13G2 Nx=1 $ Nx=1 takes the whole tail
xqs1c2 s1_h cqp s1_t gnd npn13G2 Nx=1 $ matched pair
xms1 s1_t ibn gnd gnd sg13_lv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ as in m0
Cwire_s1p s1p gnd 4f $ estimated wire, 40 um
Cwire_s1n s1n gnd 4f $ estimated wire, 40 um

xrs2p vcc s2p gnd rppd w=1u l=2.16u b=0 $ as in m0
xrs2n vcc s2n gnd rppd w=1u l=2.16u b=0 $ as in m0
xqs2d1 s2n m2p s2_d gnd npn13G2 Nx=1 $ as in m0
xqs2d2 s2p m2n s2_d gnd npn13G2 Nx=1 $ matched pair
xqs2h1 s2n s2p s2_h gnd npn13G2 Nx=1 $ hold pair sized as data pair
xqs2h2 s2p s2n s2_h gnd npn13G2 Nx=1 $ matched pair
xqs2c1 s2_d cqn s2_t gnd npn13G2 Nx=1 $ Nx=1 takes the whole tail
xqs2c2 s2_h cqp s2_t gnd npn13G2 Nx=1 $ matched pair
xms2 s2_t ibn gnd gnd sg13_lv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ as in m0
Cwire_s2p s2p gnd 4f $ estimated wire, 40 um
Cwire_s2n s2n gnd 4f $ estimated wire, 40 um

xrs3p vcc s3p gnd rppd w=1u l=2.16u b=0 $ as in m0
xrs3n vcc s3n gnd rppd w=1u l=2.16u b=0 $ as in m0
xqs3d1 s3n m3p s3_d gnd npn13G2 Nx=1 $ as in m0
xqs3d2 s3p m3n s3_d gnd npn13G2 Nx=1 $ matched pair
xqs3h1 s3n s3p s3_h gnd npn13G2 Nx=1 $ hold pair sized as data pair
xqs3h2 s3p s3n s3_h gnd npn13G2 Nx=1 $ matched pair
xqs3c1 s3_d cqn s3_t gnd npn13G2 Nx=1 $ Nx=1 takes the whole tail
xqs3c2 s3_h cqp s3_t gnd npn13G2 Nx=1 $ matched pair
xms3 s3_t ibn gnd gnd sg13_lv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ as in m0
Cwire_s3p s3p gnd 4f $ estimated wire, 40 um
Cwire_s3n s3n gnd 4f $ estimated wire, 40 um

* L2 AND L3 HELD THROUGH Q LOW
* These latches open on the rising edge of Q so that L2 and L3 stay valid until the end of their slots.
xrh2p vcc h2p gnd rppd w=1u l=2.16u b=0 $ as in m0
xrh2n vcc h2n gnd rppd w=1u l=2.16u b=0 $ as in m0
xqh2d1 h2n s2p h2_d gnd npn13G2 Nx=1 $ as in m0
xqh2d2 h2p s2n h2_d gnd npn13G2 Nx=1 $ matched pair
xqh2h1 h2n h2p h2_h gnd npn13G2 Nx=1 $ hold pair sized as data pair
xqh2h2 h2p h2n h2_h gnd npn13G2 Nx=1 $ matched pair
xqh2c1 h2_d cqp h2_t gnd npn13G2 Nx=1 $ Nx=1 takes the whole tail
xqh2c2 h2_h cqn h2_t gnd npn13G2 Nx=1 $ matched pair
xmh2 h2_t ibn gnd gnd sg13_lv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ as in m0
Cwire_h2p h2p gnd 4f $ estimated wire, 40 um
Cwire_h2n h2n gnd 4f $ estimated wire, 40 um

xrh3p vcc h3p gnd rppd w=1u l=2.16u b=0 $ as in m0
xrh3n vcc h3n gnd rppd w=1u l=2.16u b=0 $ as in m0
xqh3d1 h3n s3p h3_d gnd npn13G2 Nx=1 $ as in m0
xqh3d2 h3p s3n h3_d gnd npn13G2 Nx=1 $ matched pair
xqh3h1 h3n h3p h3_h gnd npn13G2 Nx=1 $ hold pair sized as data pair
xqh3h2 h3p h3n h3_h gnd npn13G2 Nx=1 $ matched pair
xqh3c1 h3_d cqp h3_t gnd npn13G2 Nx=1 $ Nx=1 takes the whole tail
xqh3c2 h3_h cqn h3_t gnd npn13G2 Nx=1 $ matched pair
xmh3 h3_t ibn gnd gnd sg13_lv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ as in m0
Cwire_h3p h3p gnd 4f $ estimated wire, 40 um
Cwire_h3n h3n gnd 4f $ estimated wire, 40 um

* FIRST 2:1 BY I
* A resistor between the two emitter nodes of each 2:1 keeps the pair that is not selected
* conducting a few percent of the tail. Without it that emitter floats, is pumped up by its own
* data and leaves a device with a high Vbe and a Vce near 0.37 V on the shared load.
* Loads of the first-stage muxes hang 0.06 V below vcc and swing 0.18 V. This shares the Vce headroom at 85 C
* between these pairs and the output pairs.
xras vcc a_top gnd rppd w=2u l=0.31u b=0 $ drops the high level by 0.06 V at 0.8 mA
xrap a_top ap gnd rppd w=1u l=0.62u b=0 $ 0.18 V at 0.8 mA
xran a_top an gnd rppd w=1u l=0.62u b=0 $ matched load
xqaa1 an s1p a_a gnd npn13G2 Nx=2 $ 0.4 mA per Nx keeps Vbe below 0.96 V at slow_cold
xqaa2 ap s1n a_a gnd npn13G2 Nx=2 $ matched pair
xqab1 an h2p a_b gnd npn13G2 Nx=2 $ sized as a pair
xqab2 ap h2n a_b gnd npn13G2 Nx=2 $ matched pair
xqas1 a_a cip a_t gnd npn13G2 Nx=2 $ carries the full tail
xqas2 a_b cin a_t gnd npn13G2 Nx=2 $ matched pair
xrak a_a a_b gnd rppd w=0.5u l=9u b=0 $ 4.8 kohm, about 20 uA in the pair that is not selected
xma a_t ibn gnd gnd sg13_lv_nmos w=64u l=1u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u $ 16 fingers of 50 uA
Cwire_ap ap gnd 3f $ estimated wire, 30 um
Cwire_an an gnd 3f $ estimated wire, 30 um

xrbs vcc b_top gnd rppd w=2u l=0.31u b=0 $ drops the high level by 0.06 V at 0.8 mA
xrbp b_top bp gnd rppd w=1u l=0.62u b=0 $ 0.18 V at 0.8 mA
xrbn b_top bn gnd rppd w=1u l=0.62u b=0 $ matched load
xqba1 bn s0p b_a gnd npn13G2 Nx=2 $ as in the a branch
xqba2 bp s0n b_a gnd npn13G2 Nx=2 $ matched pair
xqbb1 bn h3p b_b gnd npn13G2 Nx=2 $ sized as a pair
xqbb2 bp h3n b_b gnd npn13G2 Nx=2 $ matched pair
xqbs1 b_a cip b_t gnd npn13G2 Nx=2 $ carries the full tail
xqbs2 b_b cin b_t gnd npn13G2 Nx=2 $ matched pair
xrbk b_a b_b gnd rppd w=0.5u l=9u b=0 $ as xrak
xmb b_t ibn gnd gnd sg13_lv_nmos w=64u l=1u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u $ 16 fingers of 50 uA
Cwire_bp bp gnd 3f $ estimated wire, 30 um
Cwire_bn bn gnd 3f $ estimated wire, 30 um

* OUTPUT 2:1 BY Q
xrop vcc op gnd rppd w=2u l=0.88u b=0 $ 0.30 V at 2.0 mA, enough to steer the predriver input pair
xron vcc on gnd rppd w=2u l=0.88u b=0 $ matched load
xqoa1 on ap o_a gnd npn13G2 Nx=4 $ 0.5 mA per Nx keeps Vbe below 0.96 V at slow_cold
xqoa2 op an o_a gnd npn13G2 Nx=4 $ matched pair
xqob1 on bp o_b gnd npn13G2 Nx=4 $ sized as a pair
xqob2 op bn o_b gnd npn13G2 Nx=4 $ matched pair
xqos1 o_a cqp o_t gnd npn13G2 Nx=4 $ carries the full tail
xqos2 o_b cqn o_t gnd npn13G2 Nx=4 $ matched pair
xrok o_a o_b gnd rppd w=1u l=3.6u b=0 $ 1 kohm, about 100 uA in the pair that is not selected
xmo o_t ibn gnd gnd sg13_lv_nmos w=160u l=1u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u $ 40 fingers of 50 uA
Cwire_op op gnd 2f $ estimated wire, 20 um
Cwire_on on gnd 2f $ estimated wire, 20 um

* CLOCK AND BIAS WIRING
Cwire_cqp cqp gnd 15f $ estimated wire, 150 um
Cwire_cqn cqn gnd 15f $ estimated wire, 150 um
Cwire_cip cip gnd 5f $ estimated wire, 50 um
Cwire_cin cin gnd 5f $ estimated wire, 50 um
.ends mux4
