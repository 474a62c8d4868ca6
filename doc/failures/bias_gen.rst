Bias generator design failures
==============================

Two devices under one name
--------------------------

The vdd mirror outputs for the dcc and the PTAT outputs for the dcc were both named XMpdcci and
XMpdccq. ngspice accepted the netlist, because the expanded names differ by model, but a write of
every vector of a power-up held the same name twice and could not be read back. The PTAT outputs
are now XMtdcci and XMtdccq.

Start-up from a uic state at slow_hot
-------------------------------------

The bench started the core from every node at 0 V with the supplies already up (uic). At slow_hot
this stopped at the first time point with 'timestep too small' in xqptat1, while the same run passed
at tt. That start is not one the chip sees: a supply steps from zero to 2.375 V across the 1 pF gate
capacitors in one step.

Fix: the start-up run now ramps the supplies from zero as the lane does (vdd and the reference over
the first microsecond, vcc over the next two) with a 10 ns maximum step. At slow_hot the core
releases its kick at 1.94 us, before vcc is up, the kick node ends at 0.07 V, and the PTAT output
settles at 110.3 uA, the value of the operating point at 85 C (`benches/bias_gen_tt.sp`, schematic).

Start-up sensing the anode voltage
----------------------------------

To remove the current comparator of the start-up (five devices and a high-gain node), we tried a
single long hv NMOS from ngate to anode with its gate on vdd, meant to conduct only while anode is
near gnd. The core then stayed off with anode at 0.51 V, where Q1 carries nA but the device is
already below threshold. The running anode (0.72 to 0.95 V over temperature) is too close to that
state for any fixed gate level, so the current-sensing start-up was kept.

Open: the operating point needs gmin stepping
---------------------------------------------

Alone in its bench the generator finds no operating point by direct Newton iteration: the first
iteration gives NaN in the temperature limiting of the HBTs, and each point of a temperature sweep
goes through gmin stepping. With self-heating off in its four HBTs the direct iteration converges,
but the PTAT pair heats by about 1 K against 0.25 K, which moves the PTAT voltage by about 3 %, so
self-heating stays on. The 'timestep too small' that the lane reports at xqptat1 and xqptat8 with a
step cap above 3 ps was not reproduced in the block bench and was not traced further.

N-type outputs followed vdd
---------------------------

The vdd mirror gave 100.2 uA at tt but 97.1 uA at slow_hot and slow_cold and 104.1 uA at fast_cold
(`benches/bias_gen_tt.sp`). Its diode sat at Vsd = Vsg, about 0.67 V at slow_hot, while an output sees
vdd less its consumer's port, which leaves the tail DAC's copy 0.37 V at slow_hot and 0.66 V at
fast_cold. The NMOS copy of iref had the same fault, with its drain on pgate, 0.19 V under iref at
slow_hot and 0.15 V over it at fast_cold. At slow_hot the modulation at code 15 came out 11.92 mA at
the pads, under the specification's 12 mA. Doubling every L took back only 0.9 %.

Fix: the reference diode, both NMOS copies and every vdd output are now composite pairs, as in the tail
DAC. The old device stays as the lower one, and a wide upper device on the same gate holds its drain
(W/L 16x for the PMOS, 32x for the NMOS), so the lower devices keep their ratio over the drain spread
above. The PMOS pair still saturates with the 0.37 V left at slow_hot. A cascoded mirror would have
needed its own bias branch and more headroom. The cost is 14 MOSFETs and about 1400 um2 more gate on
pgate.

The n-type outputs into the bench's model consumers (`benches/run.sh benches/bias_gen_tt.sp CORNER`,
schematic) and the laws at the pads (`python3 -m benches.dac_pad --corner CORNER`, schematic) are:

============  ==============  ==============  ====================  ====================
Corner        n-type before   n-type now      imod code 0 / 15      ibias code 0 / 15
============  ==============  ==============  ====================  ====================
tt            100.2 uA        99.95 uA        3.52 / 13.00 mA       4.71 / 10.81 mA
slow_hot      97.1 uA         99.26 uA        3.21 / 12.32 mA       4.63 / 10.53 mA
slow_cold     97.1 uA         99.41 uA        3.48 / 12.77 mA       4.70 / 10.79 mA
fast_cold     104.1 uA        100.52 uA       3.61 / 13.28 mA       4.75 / 10.93 mA
============  ==============  ==============  ====================  ====================

The Q-type and PTAT outputs did not move by more than 0.1 %, and the start-up still ends at the
operating point at every corner.
