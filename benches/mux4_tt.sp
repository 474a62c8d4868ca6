mux4 and cml_dff at typical with PRBS7 lanes, main and tap muxes as in the slice
.include header.spice
.include ../circuits/mux4.sp
.include ../circuits/cml_dff.sp

.param ui=117.647p period={4*ui}
.param edge_data={40p/0.6} edge_clock={30p/0.6} $ 20-80 % edges of 40 ps and 30 ps
.param tstart=1n $ first rising crossing of cki
.param phase=176.5p $ lane edges after the rising crossing of cki

* SUPPLIES AND REFERENCES
* The ngspice node gnd is already ground, so the bench does not tie it to 0 again.
vcc vcc gnd {vcc}
vdd vdd gnd {vdd}
vzero zero gnd 0 $ gives ground a vector name for the headroom loops
vmain vcc vcc_main 0
vtap vcc vcc_tap 0
vdff vcc vcc_dff 0
iref_main vdd ibn_main 100u
iref_tap vdd ibn_tap 100u
iref_dff vdd ibn_dff 100u

* CLOCKS AT CLOCK-BUS LEVEL
.param ck_high={vcc-0.95} ck_low={vcc-1.3}
vcip cki_ps gnd pulse({ck_low} {ck_high} {tstart-edge_clock/2} {edge_clock} {edge_clock} {period/2-edge_clock} {period})
vcin cki_ns gnd pulse({ck_high} {ck_low} {tstart-edge_clock/2} {edge_clock} {edge_clock} {period/2-edge_clock} {period})
vcqp ckq_ps gnd pulse({ck_low} {ck_high} {tstart+ui-edge_clock/2} {edge_clock} {edge_clock} {period/2-edge_clock} {period})
vcqn ckq_ns gnd pulse({ck_high} {ck_low} {tstart+ui-edge_clock/2} {edge_clock} {edge_clock} {period/2-edge_clock} {period})
rcki_p cki_ps cki_p 50
rcki_n cki_ns cki_n 50
rckq_p ckq_ps ckq_p 50
rckq_n ckq_ns ckq_n 50

* LANES, PRBS7 FROM ALL ONES
* Lane j carries serial bits j, j+4, j+8 and so on, one frame every period.
vl0p l0ps gnd pwl(0 {vcc}
+ {tstart+1*period-edge_data/2} {vcc} {tstart+1*period+edge_data/2} {vcc-0.35}
+ {tstart+4*period-edge_data/2} {vcc-0.35} {tstart+4*period+edge_data/2} {vcc}
+ {tstart+5*period-edge_data/2} {vcc} {tstart+5*period+edge_data/2} {vcc-0.35}
+ {tstart+7*period-edge_data/2} {vcc-0.35} {tstart+7*period+edge_data/2} {vcc}
+ {tstart+8*period-edge_data/2} {vcc} {tstart+8*period+edge_data/2} {vcc-0.35}
+ {tstart+10*period-edge_data/2} {vcc-0.35} {tstart+10*period+edge_data/2} {vcc}
+ {tstart+12*period-edge_data/2} {vcc} {tstart+12*period+edge_data/2} {vcc-0.35}
+ {tstart+13*period-edge_data/2} {vcc-0.35} {tstart+13*period+edge_data/2} {vcc}
+ {tstart+15*period-edge_data/2} {vcc} {tstart+15*period+edge_data/2} {vcc-0.35}
+ {tstart+16*period-edge_data/2} {vcc-0.35} {tstart+16*period+edge_data/2} {vcc}
+ {tstart+17*period-edge_data/2} {vcc} {tstart+17*period+edge_data/2} {vcc-0.35}
+ {tstart+18*period-edge_data/2} {vcc-0.35} {tstart+18*period+edge_data/2} {vcc}) td={phase}
rl0p l0ps l0p 50
vl0n l0ns gnd pwl(0 {vcc-0.35}
+ {tstart+1*period-edge_data/2} {vcc-0.35} {tstart+1*period+edge_data/2} {vcc}
+ {tstart+4*period-edge_data/2} {vcc} {tstart+4*period+edge_data/2} {vcc-0.35}
+ {tstart+5*period-edge_data/2} {vcc-0.35} {tstart+5*period+edge_data/2} {vcc}
+ {tstart+7*period-edge_data/2} {vcc} {tstart+7*period+edge_data/2} {vcc-0.35}
+ {tstart+8*period-edge_data/2} {vcc-0.35} {tstart+8*period+edge_data/2} {vcc}
+ {tstart+10*period-edge_data/2} {vcc} {tstart+10*period+edge_data/2} {vcc-0.35}
+ {tstart+12*period-edge_data/2} {vcc-0.35} {tstart+12*period+edge_data/2} {vcc}
+ {tstart+13*period-edge_data/2} {vcc} {tstart+13*period+edge_data/2} {vcc-0.35}
+ {tstart+15*period-edge_data/2} {vcc-0.35} {tstart+15*period+edge_data/2} {vcc}
+ {tstart+16*period-edge_data/2} {vcc} {tstart+16*period+edge_data/2} {vcc-0.35}
+ {tstart+17*period-edge_data/2} {vcc-0.35} {tstart+17*period+edge_data/2} {vcc}
+ {tstart+18*period-edge_data/2} {vcc} {tstart+18*period+edge_data/2} {vcc-0.35}) td={phase}
rl0n l0ns l0n 50
vl1p l1ps gnd pwl(0 {vcc}
+ {tstart+1*period-edge_data/2} {vcc} {tstart+1*period+edge_data/2} {vcc-0.35}
+ {tstart+2*period-edge_data/2} {vcc-0.35} {tstart+2*period+edge_data/2} {vcc}
+ {tstart+3*period-edge_data/2} {vcc} {tstart+3*period+edge_data/2} {vcc-0.35}
+ {tstart+5*period-edge_data/2} {vcc-0.35} {tstart+5*period+edge_data/2} {vcc}
+ {tstart+6*period-edge_data/2} {vcc} {tstart+6*period+edge_data/2} {vcc-0.35}
+ {tstart+7*period-edge_data/2} {vcc-0.35} {tstart+7*period+edge_data/2} {vcc}
+ {tstart+10*period-edge_data/2} {vcc} {tstart+10*period+edge_data/2} {vcc-0.35}
+ {tstart+11*period-edge_data/2} {vcc-0.35} {tstart+11*period+edge_data/2} {vcc}
+ {tstart+14*period-edge_data/2} {vcc} {tstart+14*period+edge_data/2} {vcc-0.35}
+ {tstart+16*period-edge_data/2} {vcc-0.35} {tstart+16*period+edge_data/2} {vcc}
+ {tstart+18*period-edge_data/2} {vcc} {tstart+18*period+edge_data/2} {vcc-0.35}) td={phase}
rl1p l1ps l1p 50
vl1n l1ns gnd pwl(0 {vcc-0.35}
+ {tstart+1*period-edge_data/2} {vcc-0.35} {tstart+1*period+edge_data/2} {vcc}
+ {tstart+2*period-edge_data/2} {vcc} {tstart+2*period+edge_data/2} {vcc-0.35}
+ {tstart+3*period-edge_data/2} {vcc-0.35} {tstart+3*period+edge_data/2} {vcc}
+ {tstart+5*period-edge_data/2} {vcc} {tstart+5*period+edge_data/2} {vcc-0.35}
+ {tstart+6*period-edge_data/2} {vcc-0.35} {tstart+6*period+edge_data/2} {vcc}
+ {tstart+7*period-edge_data/2} {vcc} {tstart+7*period+edge_data/2} {vcc-0.35}
+ {tstart+10*period-edge_data/2} {vcc-0.35} {tstart+10*period+edge_data/2} {vcc}
+ {tstart+11*period-edge_data/2} {vcc} {tstart+11*period+edge_data/2} {vcc-0.35}
+ {tstart+14*period-edge_data/2} {vcc-0.35} {tstart+14*period+edge_data/2} {vcc}
+ {tstart+16*period-edge_data/2} {vcc} {tstart+16*period+edge_data/2} {vcc-0.35}
+ {tstart+18*period-edge_data/2} {vcc-0.35} {tstart+18*period+edge_data/2} {vcc}) td={phase}
rl1n l1ns l1n 50
vl2p l2ps gnd pwl(0 {vcc}
+ {tstart+1*period-edge_data/2} {vcc} {tstart+1*period+edge_data/2} {vcc-0.35}
+ {tstart+7*period-edge_data/2} {vcc-0.35} {tstart+7*period+edge_data/2} {vcc}
+ {tstart+8*period-edge_data/2} {vcc} {tstart+8*period+edge_data/2} {vcc-0.35}
+ {tstart+13*period-edge_data/2} {vcc-0.35} {tstart+13*period+edge_data/2} {vcc}
+ {tstart+15*period-edge_data/2} {vcc} {tstart+15*period+edge_data/2} {vcc-0.35}) td={phase}
rl2p l2ps l2p 50
vl2n l2ns gnd pwl(0 {vcc-0.35}
+ {tstart+1*period-edge_data/2} {vcc-0.35} {tstart+1*period+edge_data/2} {vcc}
+ {tstart+7*period-edge_data/2} {vcc} {tstart+7*period+edge_data/2} {vcc-0.35}
+ {tstart+8*period-edge_data/2} {vcc-0.35} {tstart+8*period+edge_data/2} {vcc}
+ {tstart+13*period-edge_data/2} {vcc} {tstart+13*period+edge_data/2} {vcc-0.35}
+ {tstart+15*period-edge_data/2} {vcc-0.35} {tstart+15*period+edge_data/2} {vcc}) td={phase}
rl2n l2ns l2n 50
vl3p l3ps gnd pwl(0 {vcc}
+ {tstart+0*period-edge_data/2} {vcc} {tstart+0*period+edge_data/2} {vcc-0.35}
+ {tstart+3*period-edge_data/2} {vcc-0.35} {tstart+3*period+edge_data/2} {vcc}
+ {tstart+4*period-edge_data/2} {vcc} {tstart+4*period+edge_data/2} {vcc-0.35}
+ {tstart+5*period-edge_data/2} {vcc-0.35} {tstart+5*period+edge_data/2} {vcc}
+ {tstart+7*period-edge_data/2} {vcc} {tstart+7*period+edge_data/2} {vcc-0.35}
+ {tstart+9*period-edge_data/2} {vcc-0.35} {tstart+9*period+edge_data/2} {vcc}
+ {tstart+12*period-edge_data/2} {vcc} {tstart+12*period+edge_data/2} {vcc-0.35}
+ {tstart+13*period-edge_data/2} {vcc-0.35} {tstart+13*period+edge_data/2} {vcc}
+ {tstart+14*period-edge_data/2} {vcc} {tstart+14*period+edge_data/2} {vcc-0.35}
+ {tstart+15*period-edge_data/2} {vcc-0.35} {tstart+15*period+edge_data/2} {vcc}
+ {tstart+16*period-edge_data/2} {vcc} {tstart+16*period+edge_data/2} {vcc-0.35}
+ {tstart+18*period-edge_data/2} {vcc-0.35} {tstart+18*period+edge_data/2} {vcc}) td={phase}
rl3p l3ps l3p 50
vl3n l3ns gnd pwl(0 {vcc-0.35}
+ {tstart+0*period-edge_data/2} {vcc-0.35} {tstart+0*period+edge_data/2} {vcc}
+ {tstart+3*period-edge_data/2} {vcc} {tstart+3*period+edge_data/2} {vcc-0.35}
+ {tstart+4*period-edge_data/2} {vcc-0.35} {tstart+4*period+edge_data/2} {vcc}
+ {tstart+5*period-edge_data/2} {vcc} {tstart+5*period+edge_data/2} {vcc-0.35}
+ {tstart+7*period-edge_data/2} {vcc-0.35} {tstart+7*period+edge_data/2} {vcc}
+ {tstart+9*period-edge_data/2} {vcc} {tstart+9*period+edge_data/2} {vcc-0.35}
+ {tstart+12*period-edge_data/2} {vcc-0.35} {tstart+12*period+edge_data/2} {vcc}
+ {tstart+13*period-edge_data/2} {vcc} {tstart+13*period+edge_data/2} {vcc-0.35}
+ {tstart+14*period-edge_data/2} {vcc-0.35} {tstart+14*period+edge_data/2} {vcc}
+ {tstart+15*period-edge_data/2} {vcc} {tstart+15*period+edge_data/2} {vcc-0.35}
+ {tstart+16*period-edge_data/2} {vcc-0.35} {tstart+16*period+edge_data/2} {vcc}
+ {tstart+18*period-edge_data/2} {vcc} {tstart+18*period+edge_data/2} {vcc-0.35}) td={phase}
rl3n l3ns l3n 50

* DEVICES UNDER TEST
xmain l0p l0n l1p l1n l2p l2n l3p l3n cki_p cki_n ckq_p ckq_n opm onm ibn_main vcc_main gnd mux4
xdff l3p l3n ckq_n ckq_p l3dp l3dn ibn_dff vcc_dff gnd cml_dff
xtap l3dp l3dn l0p l0n l1p l1n l2p l2n cki_p cki_n ckq_p ckq_n opt ont ibn_tap vcc_tap gnd mux4

* PREDRIVER INPUT PAIRS AND 100 UM OF WIRE
xlm1 lcm1 opm lem gnd npn13G2 Nx=2
xlm2 lcm2 onm lem gnd npn13G2 Nx=2
ilm lem gnd 3m
rlm1 vcc lcm1 100
rlm2 vcc lcm2 100
cwmp opm gnd 10f
cwmn onm gnd 10f
xlt1 lct1 opt let gnd npn13G2 Nx=2
xlt2 lct2 ont let gnd npn13G2 Nx=2
ilt let gnd 3m
rlt1 vcc lct1 100
rlt2 vcc lct2 100
cwtp opt gnd 10f
cwtn ont gnd 10f

.control
set num_threads=1

* DEVICES FOR THE HEADROOM CHECKS
* Collector, base and emitter of every npn13G2 in both mux4 cells and cml_dff, then drain, gate, source
* and bulk of every sg13_lv device, then the tail nodes.
set hbts = ( xmain.m0n l0p xmain.m0_d xmain.m0p l0n xmain.m0_d xmain.m0n xmain.m0p xmain.m0_h xmain.m0p
+ xmain.m0n xmain.m0_h xmain.m0_d ckq_p xmain.m0_t xmain.m0_h ckq_n xmain.m0_t xmain.m1n l1p xmain.m1_d
+ xmain.m1p l1n xmain.m1_d xmain.m1n xmain.m1p xmain.m1_h xmain.m1p xmain.m1n xmain.m1_h xmain.m1_d ckq_p
+ xmain.m1_t xmain.m1_h ckq_n xmain.m1_t xmain.m2n l2p xmain.m2_d xmain.m2p l2n xmain.m2_d xmain.m2n xmain.m2p
+ xmain.m2_h xmain.m2p xmain.m2n xmain.m2_h xmain.m2_d ckq_p xmain.m2_t xmain.m2_h ckq_n xmain.m2_t xmain.m3n
+ l3p xmain.m3_d xmain.m3p l3n xmain.m3_d xmain.m3n xmain.m3p xmain.m3_h xmain.m3p xmain.m3n xmain.m3_h
+ xmain.m3_d ckq_p xmain.m3_t xmain.m3_h ckq_n xmain.m3_t xmain.s0n xmain.m0p xmain.s0_d xmain.s0p xmain.m0n
+ xmain.s0_d xmain.s0n xmain.s0p xmain.s0_h xmain.s0p xmain.s0n xmain.s0_h xmain.s0_d ckq_n xmain.s0_t
+ xmain.s0_h ckq_p xmain.s0_t xmain.s1n xmain.m1p xmain.s1_d xmain.s1p xmain.m1n xmain.s1_d xmain.s1n
+ xmain.s1p xmain.s1_h xmain.s1p xmain.s1n xmain.s1_h xmain.s1_d ckq_n xmain.s1_t xmain.s1_h ckq_p xmain.s1_t
+ xmain.s2n xmain.m2p xmain.s2_d xmain.s2p xmain.m2n xmain.s2_d xmain.s2n xmain.s2p xmain.s2_h xmain.s2p
+ xmain.s2n xmain.s2_h xmain.s2_d ckq_n xmain.s2_t xmain.s2_h ckq_p xmain.s2_t xmain.s3n xmain.m3p xmain.s3_d
+ xmain.s3p xmain.m3n xmain.s3_d xmain.s3n xmain.s3p xmain.s3_h xmain.s3p xmain.s3n xmain.s3_h xmain.s3_d
+ ckq_n xmain.s3_t xmain.s3_h ckq_p xmain.s3_t xmain.h2n xmain.s2p xmain.h2_d xmain.h2p xmain.s2n xmain.h2_d
+ xmain.h2n xmain.h2p xmain.h2_h xmain.h2p xmain.h2n xmain.h2_h xmain.h2_d ckq_p xmain.h2_t xmain.h2_h ckq_n
+ xmain.h2_t xmain.h3n xmain.s3p xmain.h3_d xmain.h3p xmain.s3n xmain.h3_d xmain.h3n xmain.h3p xmain.h3_h
+ xmain.h3p xmain.h3n xmain.h3_h xmain.h3_d ckq_p xmain.h3_t xmain.h3_h ckq_n xmain.h3_t xmain.an xmain.s1p
+ xmain.a_a xmain.ap xmain.s1n xmain.a_a xmain.an xmain.h2p xmain.a_b xmain.ap xmain.h2n xmain.a_b xmain.a_a
+ cki_p xmain.a_t xmain.a_b cki_n xmain.a_t xmain.bn xmain.s0p xmain.b_a xmain.bp xmain.s0n xmain.b_a xmain.bn
+ xmain.h3p xmain.b_b xmain.bp xmain.h3n xmain.b_b xmain.b_a cki_p xmain.b_t xmain.b_b cki_n xmain.b_t onm
+ xmain.ap xmain.o_a opm xmain.an xmain.o_a onm xmain.bp xmain.o_b opm xmain.bn xmain.o_b xmain.o_a ckq_p
+ xmain.o_t xmain.o_b ckq_n xmain.o_t xtap.m0n l3dp xtap.m0_d xtap.m0p l3dn xtap.m0_d xtap.m0n xtap.m0p
+ xtap.m0_h xtap.m0p xtap.m0n xtap.m0_h xtap.m0_d ckq_p xtap.m0_t xtap.m0_h ckq_n xtap.m0_t xtap.m1n l0p
+ xtap.m1_d xtap.m1p l0n xtap.m1_d xtap.m1n xtap.m1p xtap.m1_h xtap.m1p xtap.m1n xtap.m1_h xtap.m1_d ckq_p
+ xtap.m1_t xtap.m1_h ckq_n xtap.m1_t xtap.m2n l1p xtap.m2_d xtap.m2p l1n xtap.m2_d xtap.m2n xtap.m2p
+ xtap.m2_h xtap.m2p xtap.m2n xtap.m2_h xtap.m2_d ckq_p xtap.m2_t xtap.m2_h ckq_n xtap.m2_t xtap.m3n l2p
+ xtap.m3_d xtap.m3p l2n xtap.m3_d xtap.m3n xtap.m3p xtap.m3_h xtap.m3p xtap.m3n xtap.m3_h xtap.m3_d ckq_p
+ xtap.m3_t xtap.m3_h ckq_n xtap.m3_t xtap.s0n xtap.m0p xtap.s0_d xtap.s0p xtap.m0n xtap.s0_d xtap.s0n
+ xtap.s0p xtap.s0_h xtap.s0p xtap.s0n xtap.s0_h xtap.s0_d ckq_n xtap.s0_t xtap.s0_h ckq_p xtap.s0_t xtap.s1n
+ xtap.m1p xtap.s1_d xtap.s1p xtap.m1n xtap.s1_d xtap.s1n xtap.s1p xtap.s1_h xtap.s1p xtap.s1n xtap.s1_h
+ xtap.s1_d ckq_n xtap.s1_t xtap.s1_h ckq_p xtap.s1_t xtap.s2n xtap.m2p xtap.s2_d xtap.s2p xtap.m2n xtap.s2_d
+ xtap.s2n xtap.s2p xtap.s2_h xtap.s2p xtap.s2n xtap.s2_h xtap.s2_d ckq_n xtap.s2_t xtap.s2_h ckq_p xtap.s2_t
+ xtap.s3n xtap.m3p xtap.s3_d xtap.s3p xtap.m3n xtap.s3_d xtap.s3n xtap.s3p xtap.s3_h xtap.s3p xtap.s3n
+ xtap.s3_h xtap.s3_d ckq_n xtap.s3_t xtap.s3_h ckq_p xtap.s3_t xtap.h2n xtap.s2p xtap.h2_d xtap.h2p xtap.s2n
+ xtap.h2_d xtap.h2n xtap.h2p xtap.h2_h xtap.h2p xtap.h2n xtap.h2_h xtap.h2_d ckq_p xtap.h2_t xtap.h2_h ckq_n
+ xtap.h2_t xtap.h3n xtap.s3p xtap.h3_d xtap.h3p xtap.s3n xtap.h3_d xtap.h3n xtap.h3p xtap.h3_h xtap.h3p
+ xtap.h3n xtap.h3_h xtap.h3_d ckq_p xtap.h3_t xtap.h3_h ckq_n xtap.h3_t xtap.an xtap.s1p xtap.a_a xtap.ap
+ xtap.s1n xtap.a_a xtap.an xtap.h2p xtap.a_b xtap.ap xtap.h2n xtap.a_b xtap.a_a cki_p xtap.a_t xtap.a_b cki_n
+ xtap.a_t xtap.bn xtap.s0p xtap.b_a xtap.bp xtap.s0n xtap.b_a xtap.bn xtap.h3p xtap.b_b xtap.bp xtap.h3n
+ xtap.b_b xtap.b_a cki_p xtap.b_t xtap.b_b cki_n xtap.b_t ont xtap.ap xtap.o_a opt xtap.an xtap.o_a ont
+ xtap.bp xtap.o_b opt xtap.bn xtap.o_b xtap.o_a ckq_p xtap.o_t xtap.o_b ckq_n xtap.o_t xdff.mn l3p xdff.m_d
+ xdff.mp l3n xdff.m_d xdff.mn xdff.mp xdff.m_h xdff.mp xdff.mn xdff.m_h xdff.m_d ckq_p xdff.m_t xdff.m_h
+ ckq_n xdff.m_t l3dn xdff.mp xdff.s_d l3dp xdff.mn xdff.s_d l3dn l3dp xdff.s_h l3dp l3dn xdff.s_h xdff.s_d
+ ckq_n xdff.s_t xdff.s_h ckq_p xdff.s_t )
set lvs = ( ibn_main ibn_main zero zero xmain.m0_t ibn_main zero zero xmain.m1_t ibn_main zero zero xmain.m2_t
+ ibn_main zero zero xmain.m3_t ibn_main zero zero xmain.s0_t ibn_main zero zero xmain.s1_t ibn_main zero zero
+ xmain.s2_t ibn_main zero zero xmain.s3_t ibn_main zero zero xmain.h2_t ibn_main zero zero xmain.h3_t
+ ibn_main zero zero xmain.a_t ibn_main zero zero xmain.b_t ibn_main zero zero xmain.o_t ibn_main zero zero
+ ibn_tap ibn_tap zero zero xtap.m0_t ibn_tap zero zero xtap.m1_t ibn_tap zero zero xtap.m2_t ibn_tap zero
+ zero xtap.m3_t ibn_tap zero zero xtap.s0_t ibn_tap zero zero xtap.s1_t ibn_tap zero zero xtap.s2_t ibn_tap
+ zero zero xtap.s3_t ibn_tap zero zero xtap.h2_t ibn_tap zero zero xtap.h3_t ibn_tap zero zero xtap.a_t
+ ibn_tap zero zero xtap.b_t ibn_tap zero zero xtap.o_t ibn_tap zero zero ibn_dff ibn_dff zero zero xdff.m_t
+ ibn_dff zero zero xdff.s_t ibn_dff zero zero )
set tails = ( xdff.m_t xdff.s_t xmain.a_t xmain.b_t xmain.h2_t xmain.h3_t xmain.m0_t xmain.m1_t xmain.m2_t
+ xmain.m3_t xmain.o_t xmain.s0_t xmain.s1_t xmain.s2_t xmain.s3_t xtap.a_t xtap.b_t xtap.h2_t xtap.h3_t
+ xtap.m0_t xtap.m1_t xtap.m2_t xtap.m3_t xtap.o_t xtap.s0_t xtap.s1_t xtap.s2_t xtap.s3_t )

if $#hbts ne 504 or $#lvs ne 124 or $#tails ne 28
  echo "ERROR: device lists have the wrong length"
end

* Decisions are taken 17 ps after the middle of each UI, the clock-to-output delay at tt. Main must send
* bit j in UI j and tap bit j-1, which holds only while the lane edges stay clear of both sampling edges.
compose prbs values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1
let first = 8
let last = 47
let tout = 17p
let failed = 0
* The nominal phase runs first, so that its headroom figures come out early.
foreach phase_index 3 0 1 2 4 5 6 7
  let k = $phase_index
  let shift = k * 58.82e-12
  alterparam phase = $&shift
  reset
  tran 0.5p 6.9n 0 2p
  let dmain = v(opm) - v(onm)
  let dtap = v(opt) - v(ont)
  let errors_main = 0
  let low_main = 1
  let low_tap = 1
  let errors_tap = 0
  let missing = 0
  let j = first
  while j <= last
    let ts = 1n + (j + 0.5) * 117.647e-12 + tout
    let sm = 99
    let st = 99
    meas tran sm find dmain at=$&ts
    meas tran st find dtap at=$&ts
    if (sm eq 99) or (st eq 99)
      let missing = missing + 1
    end
    let bm = sm gt 0
    let bt = st gt 0
    let em = prbs[j]
    let et = prbs[j - 1]
    if bm ne em
      let errors_main = errors_main + 1
    end
    if bt ne et
      let errors_tap = errors_tap + 1
    end
    if abs(sm) lt low_main
      let low_main = abs(sm)
    end
    if abs(st) lt low_tap
      let low_tap = abs(st)
    end
    echo "BIT $&k $&j $&sm $&st"
    let j = j + 1
  end
  echo "SWEEP $&k $&shift $&errors_main $&errors_tap $&low_main $&low_tap $&missing"
  if missing > 0
    echo "ERROR: $&missing decisions missing at phase $&k"
  end
  if k eq 3
    if errors_main > 0 or errors_tap > 0
      echo "ERROR: bit errors at the nominal lane phase"
    end
    let from = 1n + 2 * 470.588p
    let to = from + 10 * 470.588p
    meas tran i_main avg i(vmain) from=$&from to=$&to
    meas tran i_tap avg i(vtap) from=$&from to=$&to
    meas tran i_dff avg i(vdff) from=$&from to=$&to
    wrdata nominal.txt v(opm) v(onm) v(opt) v(ont) i(vmain) i(vtap) i(vdff) v(cki_p) v(cki_n) v(ckq_p) v(ckq_n) v(l3dp) v(l3dn)

* NPN HEADROOM
* A device counts as conducting while its Vbe is 0.75 V or more, as in the lane's operating-point report.
    let settled = time gt 1.5n
    let vcemin = 9
    let vcemax = 0
    let vbemax = 0
    let device = 0
    while device < 168
      let ic = 3 * device + 1
      let ib = ic + 1
      let ie = ic + 2
      set nc = $hbts[$&ic]
      set nb = $hbts[$&ib]
      set ne = $hbts[$&ie]
      let vce = v($nc) - v($ne)
      let vbe = v($nb) - v($ne)
      let on = settled * (vbe ge 0.75)
      let low = vecmin(vce + 9 * (1 - on))
      let high = vecmax(vce * on)
      let peak = vecmax(vbe * settled)
      if low < vcemin
        let vcemin = low
        set lowdevice = "$nc $nb $ne"
      end
      if high > vcemax
        let vcemax = high
        set highdevice = "$nc $nb $ne"
      end
      if peak > vbemax
        let vbemax = peak
        set vbedevice = "$nc $nb $ne"
      end
      let device = device + 1
    end

* LV TERMINAL VOLTAGES AND TAILS
    let lvmax = 0
    let device = 0
    while device < 31
      let base = 4 * device
      let second = 1
      while second < 4
        let third = second + 1
        while third <= 4
          let ia = base + second
          let ib = base + third
          set na = $lvs[$&ia]
          set nb = $lvs[$&ib]
          let spread = vecmax(abs(v($na) - v($nb)))
          if spread > lvmax
            let lvmax = spread
            set lvpair = "$na $nb"
          end
          let third = third + 1
        end
        let second = second + 1
      end
      let device = device + 1
    end
    let tailmin = 9
    let index = 1
    while index <= 28
      set nt = $tails[$&index]
      let lowest = vecmin(v($nt) + 9 * (1 - settled))
      if lowest < tailmin
        let tailmin = lowest
        set tailnode = $nt
      end
      let index = index + 1
    end
    echo "RESULT npn_vce_min_v $&vcemin at $lowdevice"
    echo "RESULT npn_vce_max_v $&vcemax at $highdevice"
    echo "RESULT npn_vbe_max_v $&vbemax at $vbedevice"
    echo "RESULT lv_max_transient_v $&lvmax between $lvpair"
    echo "RESULT tail_min_v $&tailmin at $tailnode"
    echo "RESULT supply_ma main $&i_main tap $&i_tap dff $&i_dff"
    if vcemin < 0.4 or vcemax > 1.6
      echo "ERROR: npn13G2 Vce outside 0.4 to 1.6 V"
    end
    if vbemax > 0.96
      echo "ERROR: npn13G2 Vbe above 0.96 V"
    end
    if lvmax > 1.32
      echo "ERROR: lv terminal voltage above 1.32 V"
    end
    if tailmin < 0.25
      echo "ERROR: tail below 0.25 V"
    end
  end
end
.endc
.end
