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

Dropped: outputs for lvl_cml and dcc that follow rppd
-----------------------------------------------------

The lvl_cml swing and the dcc trim step are an ibn copy times rppd, and with a fixed copy of iref
both miss at the corners that put rppd opposite to the devices (0.297 V of swing at ss_rbcs_cold,
a 1.556 ps step at ff_rwcs_hot). We tried outputs that follow rppd and took them out again, so both
misses are open and bias_gen is as described above.

In the attempt, ibn_lvl0 to ibn_lvl3, ibn_dcci and ibn_dccq came from vcc as the sum of two hv PMOS
copies, one of a Vbe over rppd and one of the PTAT core. The Vbe branch was an npn fed with 25 uA
of PTAT current whose Vbe an hv NMOS follower held across rppd, with 0.35 pF on the npn's collector
as the loop's dominant pole. It had no zero-current state, because the PTAT current alone turns the
follower on, and the start-up from zero supplies ended at the operating point at all ten corners.
The six outputs moved from vdd to vcc, so bias_gen drew 0.61 mA from vdd and 1.54 mA from vcc at tt
instead of 1.21 and 0.87 mA, about 0.95 mW more. With 73 uA CTAT and 25 uA PTAT the lvl_cml outputs
fell by 3 % from -40 to 85 C at tt, and with 90 and 10 uA the dcc outputs fell by 12 %.

- Attempt 1 had the CTAT copies of the dcc outputs at 36 um. The dcc trim run's transient operating
  point at ff_rwcs_hot failed with both solvers, the HBT temperature limiting receiving NaN at the
  first iteration. The same deck passed with the nodesets of the new nodes left out.
- Attempt 2 had them at 37 um (2.4 % more current). Every block bench passed at all ten corners on
  the schematic. The transistor lane (``signoff sim signoff/lane.toml lane`` at tt, schematic blocks
  with the extracted output stage) failed. Its power-up needed four tries where it had passed at
  the first, the first three stopping with 'timestep too small' at xslice.xbdac.xqr at 0.41, 2.30
  and 4.62 us. The eye run's operating point then failed at the initial time point ('Transient op
  failed, timestep too small') at xslice.xbias.xqptat1 in the PTAT core.

We did not find the cause of the lane's failure, and the change was taken out of bias_gen and of
the benches that used it. Note that xqptat1 is also a device the lane named when its step was capped
above 3 ps (see the operating point above). ``benches/dcc_tt.sp`` with bias_gen driving ibn failed
its transient operating point at slow_cold and fast_cold with the kept bias_gen as well, so that
deck keeps an ideal 100 uA.
