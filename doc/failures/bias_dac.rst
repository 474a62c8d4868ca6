Bias DAC design failures
========================

Cascode saturated on every low bit
----------------------------------

The first cascode was an npn13G2 (Nx = 5) whose emitter followed vdd, about 0.2 V below it, so its
base sat near 1.85 V at slow_cold. The operating point of the lane left it a collector-base reverse
bias of only 0.13 V (0.28 V at slow_hot), and outp swings about 300 mV below its mean, so the
junction was forward-biased on every low bit. Its Vbe also reached 0.99 V at slow_cold, above the
0.96 V limit of npn13G2.

No single-ended level suits npn13G2 here: a base low enough for the lowest outp leaves more than
1.6 V Vce with the pad near vcc, and a base that follows vcc needs a pull-up that turns the cascode
on when the DAC is disabled.

Fix:

- The cascode is three npn13G2v of Nx = 4 (0.38 to 0.88 mA per Nx, under the 1.25 mA card limit).
  npn13G2v takes Vce up to 2.2 V.
- The base is a replica Vbe over rppd to gnd, fed 200 uA from an hv mirror, which puts the emitter
  at 0.52 to 0.64 V at the four locked corners.
- With the pad held at 1.78 V (`benches/bias_dac_dc.sp`, schematic), the collector-base junction is
  reversed by 0.27 V at slow_cold, 0.39 V at tt, 0.37 V at fast_cold and 0.47 V at slow_hot.
  With the pad at vcc, Vce is at most 2.09 V (fast_cold).
- The cost is load on outp: the collector adds about 54 fF, against 13 fF for the old device
  (ac run of the two devices at tt, 2 V on the collector).

Emitter floated with the DAC disabled
-------------------------------------

With bias_en low the sinks and the cascode were both off, so the emitter floated between two off
devices, and no power-up with bias_en raised after vcc completed.

The next version pulled the emitter and the base to gnd when disabled. The power-up then completed,
but on enable the pad current reached 29 mA and took about 0.5 us to fall back to 10.8 mA
(`python3 -m benches.dac_pad`, typical corner). The sinks sat in deep triode with no drain voltage,
and when the emitter rose their channel charge kicked the shared gate line ibn from 0.61 to 0.93 V.
The line is held only by the 100 uA reference diode against about 100 pF of gates.

Fix: the sinks never leave saturation. With bias_en low a PMOS (400 um) feeds the sink current from
vdd and holds the emitter near vdd, 0.2 to 0.5 V above the base, so the cascode is off. Enabling
moves the emitter from about 1.05 V to 0.55 V and no more. The disabled DAC draws its full sink
current (up to 11 mA) from vdd, and the pad sees 30 nA at slow_cold and 4 uA at slow_hot, which is
junction leakage of the cascode collectors.

Sink law after the source switches
----------------------------------

The bit groups are now switched at the source of their lower device instead of at the gates, which
took the DAC from 63 to 24 MOSFETs. With a plain half-unit reference the law came out 0.5 % low at
tt and 2.4 % low at slow_hot (10.35 mA at code 15), because the sinks sit about 0.1 V below the
reference diode and the cascode loses a little alpha when hot. The reference is now 2.5 % narrower
than half a unit, which gives 4.71 / 10.83 mA at tt and 4.67 / 10.63 mA at slow_hot for codes 0 and
15.

Replica comment and self-heating
--------------------------------

The old replica comment claimed that 0.2 mW heats an Nx = 1 device by under 1 K. By the kit's
rth of 3.26 kK/W x (4/Nx)^0.9 for npn13G2 it is about 2 K. The replica is now an npn13G2v (about
0.9 K at 0.17 mW) with self-heating on.

With gear integration the slow_hot power-up of the pad-level bench stopped with 'timestep too small'
as vcc passed 0.95 V, at 1.797 us. It named the replica, and with the replica's self-heating off it
named a cascode device at the same time point, so self-heating was not the cause. The power-up runs
with the trapezoidal rule damped by xmu = 0.4 and a 10 ns maximum step, and completes at tt,
slow_hot and slow_cold with self-heating on in every device. The plain trapezoidal rule also
completes but rings from point to point by up to 0.27 mA in the pad currents.
