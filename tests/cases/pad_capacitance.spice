* pad capacitance test case
.subckt driver outp outn gnd
C0 outp gnd 100f
.ends driver
.subckt output_stage outp outn vcc gnd
X0 vcc outp gnd rppd l=4.35u w=24u b=0
Xqcp outp vcb xp gnd npn13g2v nx=10 le=2.5e-06
Cw0 outp gnd 4f
Cw1 gnd outn 2.5e-15
Cw2 outp vcb 1.5f
Cw3 vcb outp 1.5e-15
Cw4 outn vcb 1.0F
Cw5 xp outp 0.25f
Cw6 outp outp 7f
Cw7 outn net_38_22_5 3e-16
Cw8 vcb gnd 9f
Rfloat0 net_38_22_5 0 1e15
.ends output_stage
C1 outp gnd 50f
