.subckt thr_dac thr0 thr1 thr2 thr3 thr4 thr5 thp thn vcc vdd gnd

* BIT DRIVERS
* Each leg has its own inverter, so the ladders see vdd and gnd through about 300 ohm against
* their 80 kohm legs. The second inverter of each bit drives the complementary ladder.
xb0n b0 thr0 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 300 ohm on
xb0p b0 thr0 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 300 ohm on
xb1n b1 thr1 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 300 ohm on
xb1p b1 thr1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 300 ohm on
xb2n b2 thr2 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 300 ohm on
xb2p b2 thr2 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 300 ohm on
xb3n b3 thr3 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 300 ohm on
xb3p b3 thr3 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 300 ohm on
xb4n b4 thr4 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 300 ohm on
xb4p b4 thr4 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 300 ohm on
xb5n b5 thr5 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 300 ohm on
xb5p b5 thr5 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 300 ohm on
xc0n c0 b0 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 300 ohm on
xc0p c0 b0 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 300 ohm on
xc1n c1 b1 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 300 ohm on
xc1p c1 b1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 300 ohm on
xc2n c2 b2 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 300 ohm on
xc2p c2 b2 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 300 ohm on
xc3n c3 b3 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 300 ohm on
xc3p c3 b3 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 300 ohm on
xc4n c4 b4 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 300 ohm on
xc4p c4 b4 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 300 ohm on
xc5n c5 b5 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 300 ohm on
xc5p c5 b5 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 300 ohm on

* R-2R LADDERS
* Every R is one 40 kohm unit and every 2R two units in series. The falling ladder takes the
* inverted bits and ends on vdd, the rising one takes the bits and ends on gnd, so the two
* outputs are vdd (64 - code) / 64 and vdd code / 64. Their sum stays at vdd, which holds the
* threshold pair at one common mode for every code.
XRfe1 vdd fe0 gnd rppd w=0.5u l=78u b=0 $ end leg, 2R
XRfe2 fe0 fa0 gnd rppd w=0.5u l=78u b=0 $ end leg, 2R
XRfl0a b0 fl0 gnd rppd w=0.5u l=78u b=0 $ leg 2R
XRfl0b fl0 fa0 gnd rppd w=0.5u l=78u b=0 $ leg 2R
XRfa0 fa0 fa1 gnd rppd w=0.5u l=78u b=0 $ series R
XRfl1a b1 fl1 gnd rppd w=0.5u l=78u b=0 $ leg 2R
XRfl1b fl1 fa1 gnd rppd w=0.5u l=78u b=0 $ leg 2R
XRfa1 fa1 fa2 gnd rppd w=0.5u l=78u b=0 $ series R
XRfl2a b2 fl2 gnd rppd w=0.5u l=78u b=0 $ leg 2R
XRfl2b fl2 fa2 gnd rppd w=0.5u l=78u b=0 $ leg 2R
XRfa2 fa2 fa3 gnd rppd w=0.5u l=78u b=0 $ series R
XRfl3a b3 fl3 gnd rppd w=0.5u l=78u b=0 $ leg 2R
XRfl3b fl3 fa3 gnd rppd w=0.5u l=78u b=0 $ leg 2R
XRfa3 fa3 fa4 gnd rppd w=0.5u l=78u b=0 $ series R
XRfl4a b4 fl4 gnd rppd w=0.5u l=78u b=0 $ leg 2R
XRfl4b fl4 fa4 gnd rppd w=0.5u l=78u b=0 $ leg 2R
XRfa4 fa4 ladf gnd rppd w=0.5u l=78u b=0 $ series R
XRfl5a b5 fl5 gnd rppd w=0.5u l=78u b=0 $ leg 2R
XRfl5b fl5 ladf gnd rppd w=0.5u l=78u b=0 $ leg 2R
XRre1 gnd re0 gnd rppd w=0.5u l=78u b=0 $ end leg, 2R
XRre2 re0 ra0 gnd rppd w=0.5u l=78u b=0 $ end leg, 2R
XRrl0a c0 rl0 gnd rppd w=0.5u l=78u b=0 $ leg 2R
XRrl0b rl0 ra0 gnd rppd w=0.5u l=78u b=0 $ leg 2R
XRra0 ra0 ra1 gnd rppd w=0.5u l=78u b=0 $ series R
XRrl1a c1 rl1 gnd rppd w=0.5u l=78u b=0 $ leg 2R
XRrl1b rl1 ra1 gnd rppd w=0.5u l=78u b=0 $ leg 2R
XRra1 ra1 ra2 gnd rppd w=0.5u l=78u b=0 $ series R
XRrl2a c2 rl2 gnd rppd w=0.5u l=78u b=0 $ leg 2R
XRrl2b rl2 ra2 gnd rppd w=0.5u l=78u b=0 $ leg 2R
XRra2 ra2 ra3 gnd rppd w=0.5u l=78u b=0 $ series R
XRrl3a c3 rl3 gnd rppd w=0.5u l=78u b=0 $ leg 2R
XRrl3b rl3 ra3 gnd rppd w=0.5u l=78u b=0 $ leg 2R
XRra3 ra3 ra4 gnd rppd w=0.5u l=78u b=0 $ series R
XRrl4a c4 rl4 gnd rppd w=0.5u l=78u b=0 $ leg 2R
XRrl4b rl4 ra4 gnd rppd w=0.5u l=78u b=0 $ leg 2R
XRra4 ra4 ladr gnd rppd w=0.5u l=78u b=0 $ series R
XRrl5a c5 rl5 gnd rppd w=0.5u l=78u b=0 $ leg 2R
XRrl5b rl5 ladr gnd rppd w=0.5u l=78u b=0 $ leg 2R

* OUTPUT DIVIDERS
* Both outputs sit at 0.68 vcc + 0.07 V, within 20 mV of the comparator's input level in training
* over the vcc range, so the threshold pair works at the overdrive of the input pair.
XRaf ladf thn gnd rppd w=0.5u l=161.7u b=0 $ 83 kohm, ladder weight 0.13 with its 40 kohm source
XRcf vcc thn gnd rppd w=0.5u l=46.3u b=0 $ 23.8 kohm, sets the level
XRdf thn gnd gnd rppd w=0.5u l=157.9u b=0 $ 81.1 kohm, sets the level
XRar ladr thp gnd rppd w=0.5u l=161.7u b=0 $ copy of the falling side
XRcr vcc thp gnd rppd w=0.5u l=46.3u b=0 $ copy of the falling side
XRdr thp gnd gnd rppd w=0.5u l=157.9u b=0 $ copy of the falling side

* WIRE LOADS
Cwire_thp thp gnd 5f $ estimated wire, 50 um
Cwire_thn thn gnd 5f $ estimated wire, 50 um
Cwire_ladf ladf gnd 3f $ estimated wire, 30 um
Cwire_ladr ladr gnd 3f $ estimated wire, 30 um
.ends thr_dac
