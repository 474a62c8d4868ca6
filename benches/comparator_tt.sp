comparator and thr_dac, threshold step at a word clock edge
.include header.spice
.include ../circuits/rc_avg.sp
.include ../circuits/pad_esd.sp
.include ../circuits/thr_dac.sp
.include ../circuits/comparator.sp

.param cm={vcc-0.3}
.param diff=35.5m
.param word=7.5294n

* SUPPLIES
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vbench bench 0 {vdd}

* PADS THROUGH THE OUTPUT IMPEDANCE
* The average sits 1 mV below the threshold of code 48, above that of code 32.
vpadp padp_src 0 {cm+diff/2}
vpadn padn_src 0 {cm-diff/2}
rpadp padp_src padp 25
rpadn padn_src padn 25
xesdp padp vcc 0 pad_esd
xesdn padn vcc 0 pad_esd
xrc padp padn avgp avgn 0 rc_avg

* THRESHOLD CODE THROUGH KIT BUFFERS
* Code 32 steps to 48 a flip-flop delay after the third word clock edge.
vthr0 thrs0 0 0
vthr1 thrs1 0 0
vthr2 thrs2 0 0
vthr3 thrs3 0 0
vthr4 thrs4 0 PWL(0 0 16.31n 0 16.36n {vdd})
vthr5 thrs5 0 {vdd}
xbuf0 thr0 thrs0 bench 0 sg13g2_buf_2
xbuf1 thr1 thrs1 bench 0 sg13g2_buf_2
xbuf2 thr2 thrs2 bench 0 sg13g2_buf_2
xbuf3 thr3 thrs3 bench 0 sg13g2_buf_2
xbuf4 thr4 thrs4 bench 0 sg13g2_buf_2
xbuf5 thr5 thrs5 bench 0 sg13g2_buf_2
xthr thr0 thr1 thr2 thr3 thr4 thr5 thp thn vcc vdd 0 thr_dac

* WORD CLOCK THROUGH 50 OHM
vckw ckw_src 0 PULSE(0 {vdd} 0.975n 50p 50p {word/2-50p} {word})
rckw ckw_src ckw 50
xcmp avgp avgn thp thn ckw cmp vcc vdd 0 comparator

* LOGIC INPUT FLIP-FLOP
xsample sampled sampled_b ckw cmp bench bench 0 sg13g2_dfrbp_1

.options method=gear rshunt=1e10
.control
set num_threads=1
tran 20p 46n 0 100p
meas tran before_edge3 find v(cmp) at=23.29n
meas tran before_edge4 find v(cmp) at=30.82n
meas tran sampled_edge4 find v(sampled) at=31.82n
print v(thp)[0]-v(thn)[0]
.endc
.end
