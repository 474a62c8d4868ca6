.subckt cml_dff dp dn cip cin qp qn ibn vcc gnd

* BIAS
xmref ibn ibn gnd gnd sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 2 fingers of 4u/1u take 100 uA, so a finger is 50 uA
Cwire_ibn ibn gnd 5f $ estimated wire, 50 um

* MASTER, OPEN WHILE CLOCK IS LOW
* The clock pins take Q inverted, so L3 is sampled on the falling edge of Q with the mux4 masters and every lane
* has one common window. The delayed lane then changes a clock-to-output delay after the tap mux4 masters close.
xrmp vcc mp gnd rppd w=1u l=1.66u b=0 $ 0.25 V at 0.5 mA, as the mux4 latches
xrmn vcc mn gnd rppd w=1u l=1.66u b=0 $ matched load
xqmd1 mn dp m_d gnd npn13G2 Nx=1 $ Nx=1 at 0.5 mA, fT above 200 GHz
xqmd2 mp dn m_d gnd npn13G2 Nx=1 $ matched pair
xqmh1 mn mp m_h gnd npn13G2 Nx=1 $ hold pair sized as data pair
xqmh2 mp mn m_h gnd npn13G2 Nx=1 $ matched pair
xqmc1 m_d cin m_t gnd npn13G2 Nx=1 $ Nx=1 takes the whole tail
xqmc2 m_h cip m_t gnd npn13G2 Nx=1 $ matched pair
xmm m_t ibn gnd gnd sg13_lv_nmos w=40u l=1u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u $ 10 fingers of 50 uA
Cwire_mp mp gnd 3f $ estimated wire, 30 um
Cwire_mn mn gnd 3f $ estimated wire, 30 um

* SLAVE, OPEN WHILE CLOCK IS HIGH
xrsp vcc qp gnd rppd w=1u l=1.66u b=0 $ as in master
xrsn vcc qn gnd rppd w=1u l=1.66u b=0 $ as in master
xqsd1 qn mp s_d gnd npn13G2 Nx=1 $ as in master
xqsd2 qp mn s_d gnd npn13G2 Nx=1 $ matched pair
xqsh1 qn qp s_h gnd npn13G2 Nx=1 $ hold pair sized as data pair
xqsh2 qp qn s_h gnd npn13G2 Nx=1 $ matched pair
xqsc1 s_d cip s_t gnd npn13G2 Nx=1 $ Nx=1 takes the whole tail
xqsc2 s_h cin s_t gnd npn13G2 Nx=1 $ matched pair
xms s_t ibn gnd gnd sg13_lv_nmos w=40u l=1u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u $ as in master
Cwire_qp qp gnd 5f $ estimated wire, 50 um
Cwire_qn qn gnd 5f $ estimated wire, 50 um

* CLOCK WIRING
Cwire_cip cip gnd 3f $ estimated wire, 30 um
Cwire_cin cin gnd 3f $ estimated wire, 30 um
.ends cml_dff
