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

Open: n-type outputs follow vdd
-------------------------------

The vdd mirror gives 100.2 uA at tt but 97.1 uA at slow_hot and slow_cold and 104.1 uA at fast_cold
(`benches/bias_gen_tt.sp`). Its diode sits at Vsd = Vsg while the outputs see vdd less the consumer's
port, and the NMOS copy of iref sees pgate instead of the iref level. Both differences follow vdd.
The error reaches the DAC laws at the pads: at slow_hot the modulation at code 15 is 11.92 mA, under
the specification's 12 mA, and the bias at code 15 is 10.26 mA (`python3 -m benches.dac_pad --corner
slow_hot`). Doubling every L of the mirror took back only 0.9 % at slow_hot and 0.6 % at fast_cold and
quadrupled the gate load on pgate, so it was not kept. The fix needs a diode branch whose drain sits
at the outputs' port level.
