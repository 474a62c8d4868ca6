.subckt rc_avg padp padn avgp avgn gnd

* FIRST SECTION AND DIVIDER
* The 4:1 divider is four copies of the series unit, so the 0.8 gain holds whatever the sheet
* resistance and the head resistance do.
XR1p padp m1p gnd rppd w=1u l=19u b=0 $ 5 kohm unit, 88 uA from the pad shifts it by 2 mV
XRs1p m1p s1p gnd rppd w=1u l=19u b=0 $ divider, unit copy
XRs2p s1p s2p gnd rppd w=1u l=19u b=0 $ divider, unit copy
XRs3p s2p s3p gnd rppd w=1u l=19u b=0 $ divider, unit copy
XRs4p s3p gnd gnd rppd w=1u l=19u b=0 $ divider, unit copy
XC1p m1p gnd cap_cmim w=82u l=82u $ 10 pF on 4 kohm, 40 ns
XR1n padn m1n gnd rppd w=1u l=19u b=0 $ 5 kohm unit, 88 uA from the pad shifts it by 2 mV
XRs1n m1n s1n gnd rppd w=1u l=19u b=0 $ divider, unit copy
XRs2n s1n s2n gnd rppd w=1u l=19u b=0 $ divider, unit copy
XRs3n s2n s3n gnd rppd w=1u l=19u b=0 $ divider, unit copy
XRs4n s3n gnd gnd rppd w=1u l=19u b=0 $ divider, unit copy
XC1n m1n gnd cap_cmim w=82u l=82u $ 10 pF on 4 kohm, 40 ns

* SECOND SECTION
* C2 is kept at 1 pF, not smaller, because it also absorbs the comparator's kickback.
XR2p m1p avgp gnd rppd w=1u l=154u b=0 $ 40 kohm, ten times the first section's source
XC2p avgp gnd cap_cmim w=26u l=26u $ 1 pF on 40 kohm, 40 ns
XR2n m1n avgn gnd rppd w=1u l=154u b=0 $ 40 kohm, ten times the first section's source
XC2n avgn gnd cap_cmim w=26u l=26u $ 1 pF on 40 kohm, 40 ns

* WIRE LOADS
Cwire_padp padp gnd 2f $ estimated wire, 20 um, the unit sits at the pad
Cwire_padn padn gnd 2f $ estimated wire, 20 um, the unit sits at the pad
Cwire_m1p m1p gnd 30f $ estimated wire, 300 um to the monitor
Cwire_m1n m1n gnd 30f $ estimated wire, 300 um to the monitor
Cwire_avgp avgp gnd 5f $ estimated wire, 50 um
Cwire_avgn avgn gnd 5f $ estimated wire, 50 um
.ends rc_avg
