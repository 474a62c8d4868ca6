Sizing benches
==============

Servo fixture for the bipolar sweep
-----------------------------------

The first npn13G2 fixture held Vce with a high-gain controlled source from the collector to the base, fed by a collector current source. Its operating point solved at tt but failed at slow_hot, where gmin and source stepping both gave up and every row came back as NaN. The fixture now sets the emitter current and makes the collector follow the emitter through a unity-gain source plus a fixed Vce, which has no feedback loop. The collector current is then the emitter current less the base current, so the script checks it to within 2 % and tabulates the measured Ic.

Ground source in the bench
--------------------------

ngspice treats a node named ``gnd`` as node 0, so ``vgnd gnd 0 0`` is a shorted voltage source and the run stops with a fatal error. The sizing decks leave it out and use ``gnd`` directly.

Rows in the run log
-------------------

The notes that ngspice prints on stderr during gmin stepping can land in the middle of a row echoed to stdout, which then fails to parse. The decks write their rows to their own file in the run folder (``sizing_npn.txt``, ``sizing_mos.txt``) between a BEGIN and an END line, and the script still reads ``run.log`` for failed measures and errors.
