Predriver and output stage design failures
==========================================

Gain below unity
----------------

The first sizing (R_E 200 ohm, R_F 400 ohm, 150 ohm input pair loads) gave -3.2 dB of
low-frequency gain into the output stage instead of the 6 dB or more that we wanted. The 150 ohm loads
took most of the signal current away from the transimpedance input, and the loop gain of the
transimpedance stage fell below one. We raised the loads to 300 ohm, which is as far as they go before
the input pair drops under 0.4 V Vce when fully steered, set R_F to 800 ohm and R_E to 100 ohm. The gain
is now 9.4 dB at tt.

Transient stops at the first edge
---------------------------------

With the default trapezoidal integration every transient stopped with a time step too small in an HBT
at the first input edge, and before the bias decoupling was added it showed a growing common-mode
ringing. The benches now set ``.options method=gear``. AC runs of the bias node and of the output
common mode show no resonance, so we treat it as a numerical problem and not as an instability.

Vbe above 0.96 V at slow_cold
-----------------------------

The headroom check that the predriver and output stage benches now make over the transient
found three groups above the 0.96 V range of npn13G2 at slow_cold: the transimpedance pair
(0.979 V at 1.25 mA per Nx), the main switches of the output stage (0.977 V, 13 mA on Nx = 10)
and the followers (0.958 V, while they charge the switch bases).

Fix:

- The transimpedance pair is Nx = 5 (0.5 mA per Nx at its 2.5 mA peak).
- Each main switch is two Nx = 10 devices in parallel, because the model card ends at Nx = 10.
- The followers are Nx = 6, since the larger switches draw larger charging peaks.

The input pair stays at Nx = 2 (0.957 V at slow_cold). A larger pair would lower its Vbe, and
its Vce with it, and that Vce is already the lowest of the cell (0.44 V at tt).

Output switches below 0.4 V Vce at slow_hot
-------------------------------------------

The larger switches and followers raised the tail by about 40 mV, and the switch Vce fell to
0.389 V at slow_hot. The cascode base now sits 0.25 V below vcc (1.25 kohm from vcc, was 0.3 V),
which gives the switches 0.44 V there. The cascodes keep at least 0.76 V of Vce, and the pad
capacitance is unchanged (258 fF at the pad node at tt with the bench load, of which 57 fF is
the output stage).

Degeneration zero moved off the dominant pole
---------------------------------------------

With the larger transimpedance pair and the heavier switch load, the dominant pole fell from
about 33 GHz to 18 GHz, and the 48 fF C_E no longer sat on it. The bandwidth was 21.7 GHz with
C_E and 17.7 GHz without. C_E is now 97 fF (zero at 16 GHz), which gave 30.6 GHz with 0.04 dB
of peaking at tt. 150 fF gave 34.5 GHz but 0.96 dB of peaking. With the 220 ohm input loads of
the next section the response is 32.7 GHz with 0.12 dB of peaking, and 19.0 GHz without C_E
(``benches/run.sh benches/predriver_ac.sp tt``).

Input pair and current sources at the crossed corners
-----------------------------------------------------

At ff_rwcs_hot (vcc 2.625 V, rppd at +10 %, fast HBT at 85 C) the input pair fell to 0.295 V of
Vce when fully steered. Its load drop grows with rppd, because its tail is copied from the fixed
reference current, and its Vbe is the lowest of all corners there. The same run put 1.63 V on the
follower pull-downs and 1.60 V on the input tail sources.

Fix:

- The input pair loads are 220 ohm (was 300 ohm). The low-frequency gain into the output stage is
  9.9 dB at tt.
- 60 ohm in series with each follower pull-down and 100 ohm with each input tail source take
  0.12 V and 0.1 V off their Vce. Both only carry DC, so the series resistors cost no speed.

Results after these changes (schematic). The first five columns come from
``benches/run.sh benches/output_stage_tt.sp CORNER`` (13 mA in the main pair, both predrivers,
pad_esd and the 50 ohm load) and the last from ``benches/run.sh benches/predriver_ac.sp CORNER``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Main tail, lowest (V)
     - npn13G2 Vce, lowest / highest (V)
     - Vbe, highest (V)
     - Pad 20-80 % edge (ps)
     - Eye height, no channel (V)
     - Predriver bandwidth (GHz)
   * - tt
     - 0.714
     - 0.536 / 1.443
     - 0.888
     - 17.4
     - 0.640
     - 32.7
   * - slow_hot
     - 0.691
     - 0.441 / 1.388
     - 0.847
     - 20.0
     - 0.651
     - 21.9
   * - slow_cold
     - 0.440
     - 0.556 / 1.225
     - 0.957
     - 18.2
     - 0.668
     - 33.0
   * - fast_cold
     - 0.734
     - 0.561 / 1.511
     - 0.930
     - 15.7
     - 0.611
     - 49.5

The npn13G2v cascodes stay between 0.76 V and 1.21 V of Vce. The bench's tap run now steers 7 of
the 27 slices, the largest tap code, where it steered 11 before.
