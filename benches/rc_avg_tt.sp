rc_avg step response and divider gain
.include header.spice
.include ../circuits/rc_avg.sp
.include ../circuits/pad_esd.sp

.param cm={vcc-0.3}
.param step=86m

* PADS THROUGH THE OUTPUT IMPEDANCE
* 25 ohm is the back termination in parallel with the line. The differential steps by 86 mV at 10 ns.
vpadp padp_src 0 PWL(0 {cm} 10n {cm} 10.05n {cm+step/2})
vpadn padn_src 0 PWL(0 {cm} 10n {cm} 10.05n {cm-step/2})
rpadp padp_src padp 25
rpadn padn_src padn 25
vvcc vcc 0 {vcc}
xesdp padp vcc 0 pad_esd
xesdn padn vcc 0 pad_esd

xrc padp padn avgp avgn 0 rc_avg

* COMPARATOR INPUT PAIR
* Gate load of the input pair, held at the training level.
vload loadvcc 0 {vcc}
xlp loadvcc avgp loads 0 sg13_hv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xln loadvcc avgn loads 0 sg13_hv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
rls loads 0 100k

.control
set num_threads=1
tran 1n 1.6u 0 2n
let pad = v(padp) - v(padn)
let average = v(avgp) - v(avgn)
meas tran before find average at=9n
meas tran after find average at=1.6u
meas tran padstep find pad at=1.6u
let gain = (after - before) / padstep
print gain
let error = abs((average - after) / gain)
meas tran settled when error=0.5m fall=last
let words = (settled - 10n) / 7.5294n
print words
.endc
.end
