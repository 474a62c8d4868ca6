npn13G2 and npn13G2v fT and beta against collector current
.include header.spice

* Every fixture sets the emitter current and holds the collector a fixed Vce above the emitter,
* which a 1 F capacitor grounds for ac, so h21 is the ratio of the two sense currents.
* Keep this form, because a servo on the base gives no operating point at slow_hot.

* NPN13G2 AT VCE 1.0 V
i1 e1 gnd dc 0.1m
cac1 e1 gnd 1
ec1 f1 gnd e1 gnd 1
vr1 c1 f1 dc 1.0
vc1 c1 x1 dc 0
vb1 gnd b1 dc 0 ac 1
xq1 x1 b1 e1 e1 npn13G2 Nx=1

i2 e2 gnd dc 0.1m
cac2 e2 gnd 1
ec2 f2 gnd e2 gnd 1
vr2 c2 f2 dc 1.0
vc2 c2 x2 dc 0
vb2 gnd b2 dc 0 ac 1
xq2 x2 b2 e2 e2 npn13G2 Nx=2

i4 e4 gnd dc 0.1m
cac4 e4 gnd 1
ec4 f4 gnd e4 gnd 1
vr4 c4 f4 dc 1.0
vc4 c4 x4 dc 0
vb4 gnd b4 dc 0 ac 1
xq4 x4 b4 e4 e4 npn13G2 Nx=4

i8 e8 gnd dc 0.1m
cac8 e8 gnd 1
ec8 f8 gnd e8 gnd 1
vr8 c8 f8 dc 1.0
vc8 c8 x8 dc 0
vb8 gnd b8 dc 0 ac 1
xq8 x8 b8 e8 e8 npn13G2 Nx=8

* NPN13G2V AT VCE 1.5 V
iv1 ev1 gnd dc 0.1m
cacv1 ev1 gnd 1
ecv1 fv1 gnd ev1 gnd 1
vrv1 cv1 fv1 dc 1.5
vcv1 cv1 xv1 dc 0
vbv1 gnd bv1 dc 0 ac 1
xqv1 xv1 bv1 ev1 ev1 npn13G2v Nx=1

iv4 ev4 gnd dc 0.1m
cacv4 ev4 gnd 1
ecv4 fv4 gnd ev4 gnd 1
vrv4 cv4 fv4 dc 1.5
vcv4 cv4 xv4 dc 0
vbv4 gnd bv4 dc 0 ac 1
xqv4 xv4 bv4 ev4 ev4 npn13G2v Nx=4

.control
set num_threads=1

* Rows go to their own file because ngspice notes on stderr can split a line of run.log.
echo "BEGIN" > sizing_npn.txt

* SWEEP OF EMITTER CURRENT PER NX
let points = 20
let lowest = 0.05m
let span = 80
let step = 0
while step < points
  let density = lowest * span^(step / (points - 1))
  let current1 = density * 1
  let current2 = density * 2
  let current4 = density * 4
  let current8 = density * 8
  alter @i1[dc] = $&current1
  alter @i2[dc] = $&current2
  alter @i4[dc] = $&current4
  alter @i8[dc] = $&current8

  * npn13G2v stops at 2 mA per Nx, well past its fT collapse
  set tags = ( 1 2 4 8 v1 v4 )
  if density > 2.01m
    set tags = ( 1 2 4 8 )
  else
    alter @iv1[dc] = $&current1
    alter @iv4[dc] = $&current4
  end

  op
  foreach tag $tags
    let ic = i(vc$tag)
    let ib = i(vb$tag)
    let vbe = v(b$tag) - v(e$tag)
    let vce = v(x$tag) - v(e$tag)
    echo "DC $tag $&density $&ic $&ib $&vbe $&vce" >> sizing_npn.txt
  end

  * fT is taken where |h21| = 10 and extrapolated at -20 dB/decade
  ac dec 20 1e6 1e12
  foreach tag $tags
    let h21 = mag(i(vc$tag) / i(vb$tag))
    let f_ten = -1
    let f_unity = -1
    meas ac f_ten when h21=10 fall=1
    meas ac f_unity when h21=1 fall=1
    let ft = f_ten * 10
    echo "AC $tag $&density $&ft $&f_unity" >> sizing_npn.txt
  end

  destroy all
  let step = step + 1
end
echo "END" >> sizing_npn.txt
.endc
.end
