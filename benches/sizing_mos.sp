sg13_lv MOS gm/ID, fT and fanout-of-4 inverter delay
.include header.spice

.param wn=1u wp=1.5u

vvdd vdd gnd {vdd}

* GM/ID FIXTURES AT VDS 0.6 V
* The PMOS gates follow the NMOS gate sweep inverted, so a single source sweeps all four.
vg gn gnd dc 0.6 ac 1
ep gp gnd gn gnd -1
vdn dn gnd dc 0.6
vdp dp gnd dc -0.6

vgn1 gn gn1 dc 0
vdn1 dn dn1 dc 0
xmn1 dn1 gn1 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

vgn2 gn gn2 dc 0
vdn2 dn dn2 dc 0
xmn2 dn2 gn2 gnd gnd sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

vgp1 gp gp1 dc 0
vdp1 dp dp1 dc 0
xmp1 dp1 gp1 gnd gnd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

vgp2 gp gp2 dc 0
vdp2 dp dp2 dc 0
xmp2 dp2 gp2 gnd gnd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* FANOUT-OF-4 CHAIN
.subckt inverter a y vdd gnd
xn y a gnd gnd sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

vin in gnd pulse(0 {vdd} 100p 30p 30p 970p 2n)
xi1 in s1 vdd gnd inverter
xi2 s1 s2 vdd gnd inverter
xl2 s2 dump2 vdd gnd inverter m=3
xi3 s2 s3 vdd gnd inverter
xl3 s3 dump3 vdd gnd inverter m=3
xi4 s3 s4 vdd gnd inverter
xl4 s4 dump4 vdd gnd inverter m=3
xi5 s4 s5 vdd gnd inverter
xl5 s5 dump5 vdd gnd inverter m=3
xi6 s5 s6 vdd gnd inverter

.control
set num_threads=1

* Rows go to their own file because ngspice notes on stderr can split a line of run.log.
echo "BEGIN" > sizing_mos.txt

* GM/ID SWEEP
dc vg 0 1.2 5m
let idn1 = i(vdn1)
let idn2 = i(vdn2)
let idp1 = -i(vdp1)
let idp2 = -i(vdp2)
let gmn1 = deriv(idn1)
let gmn2 = deriv(idn2)
let gmp1 = deriv(idp1)
let gmp2 = deriv(idp2)
let index = 0
let count = length(v(gn))
while index < count
  let vgs = v(gn)[index]
  let id_n1 = idn1[index]
  let gm_n1 = gmn1[index]
  let id_n2 = idn2[index]
  let gm_n2 = gmn2[index]
  let id_p1 = idp1[index]
  let gm_p1 = gmp1[index]
  let id_p2 = idp2[index]
  let gm_p2 = gmp2[index]
  echo "GM $&vgs $&id_n1 $&gm_n1 $&id_n2 $&gm_n2 $&id_p1 $&gm_p1 $&id_p2 $&gm_p2" >> sizing_mos.txt
  let index = index + 1
end
destroy all

* FT FROM H21 AT 100 MHZ
let vgs = 0.2
while vgs < 1.201
  alter vg dc = $&vgs
  ac lin 1 100e6 100e6
  let fn1 = 100e6 * mag(i(vdn1) / i(vgn1))
  let fn2 = 100e6 * mag(i(vdn2) / i(vgn2))
  let fp1 = 100e6 * mag(i(vdp1) / i(vgp1))
  let fp2 = 100e6 * mag(i(vdp2) / i(vgp2))
  echo "FT $&vgs $&fn1 $&fn2 $&fp1 $&fp2" >> sizing_mos.txt
  destroy all
  let vgs = vgs + 0.025
end

* FO4 DELAY AGAINST WP
* Equal edges means equal 20-80 % rise and fall times at s4. The two delays of one stage
* differ less than the edges do, because each stage inherits its input edge from the opposite device.
foreach ratio 1.0 1.25 1.5 1.75 2.0 2.25 2.5 2.75 3.0
  alterparam wp = {$ratio * 1u}
  reset
  tran 1p 2.2n
  let half = v(vdd)[0] / 2
  let low = v(vdd)[0] * 0.2
  let high = v(vdd)[0] * 0.8
  let tphl = -1
  let tplh = -1
  let tfall = -1
  let trise = -1
  meas tran tphl trig v(s3) val=$&half rise=1 targ v(s4) val=$&half fall=1
  meas tran tplh trig v(s3) val=$&half fall=1 targ v(s4) val=$&half rise=1
  meas tran trise trig v(s4) val=$&low rise=1 targ v(s4) val=$&high rise=1
  meas tran tfall trig v(s4) val=$&high fall=1 targ v(s4) val=$&low fall=1
  echo "FO4 $ratio $&tphl $&tplh $&trise $&tfall" >> sizing_mos.txt
  destroy all
end
echo "END" >> sizing_mos.txt
.endc
.end
