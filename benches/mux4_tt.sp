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
xdff l3p l3n cki_p cki_n l3dp l3dn ibn_dff vcc_dff gnd cml_dff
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
* Decisions are taken 17 ps after the middle of each UI, the clock-to-output delay at tt. Main must send
* bit j in UI j and tap bit j-1, which holds only while the lane edges stay clear of both sampling edges.
compose prbs values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1
let first = 8
let last = 79
let tout = 17p
let k = 0
while k < 8
  let shift = k * 58.82e-12
  alterparam phase = $&shift
  reset
  tran 0.5p 10.7n 0 2p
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
  if k eq 3
    meas tran i_main avg i(vmain) from=3n to=10.4n
    meas tran i_tap avg i(vtap) from=3n to=10.4n
    meas tran i_dff avg i(vdff) from=3n to=10.4n
    wrdata nominal.txt v(opm) v(onm) v(opt) v(ont) i(vmain) i(vtap) i(vdff) v(cki_p) v(cki_n) v(ckq_p) v(ckq_n) v(l3dp) v(l3dn)
  end
  let k = k + 1
end
.endc
.end
