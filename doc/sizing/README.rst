Device sizing tables
====================

The cells of the slice take their device sizes from a few tables of the kit devices at the typical corner (tt, 27 C, self-heating on as the kit sets it). The tables are made by ``make sizing``, which runs ``benches/sizing.py``. The script runs ``benches/sizing_npn.sp`` and ``benches/sizing_mos.sp`` through ``benches/run.sh`` one after the other, each in its own run folder, and stops with an error if a measure failed or a row of the output is missing or cannot be read. The files below are written by the script and are never edited by hand.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``npn13g2_tt.csv``
     - npn13G2 at Vce = 1.0 V, Nx = 1, 2, 4, 8: Vbe, beta, fT and the unity crossing of abs(h21) against Ic
   * - ``npn13g2v_tt.csv``
     - npn13G2v at Vce = 1.5 V, Nx = 1 and 4, the same columns up to 2 mA per Nx
   * - ``sg13_lv_tt.csv``
     - sg13_lv_nmos and sg13_lv_pmos, W = 1 um, L = 0.13 um and 0.5 um, at abs(Vds) = 0.6 V: Vgs, gm/ID and fT at fixed ID/W
   * - ``sg13_lv_fo4_tt.csv``
     - delay and edges of a fanout-of-4 inverter stage against Wp/Wn at vdd = 1.2 V
   * - ``npn13g2_ft.png``
     - fT against Ic per Nx for npn13G2

Method
------

Each bipolar fixture sets the emitter current from an ideal source and holds the collector at a fixed Vce above the emitter. A 1 F capacitor grounds the emitter for ac, so h21 is the ratio of the collector and base sense currents. The emitter current is swept over 20 log-spaced points from 0.05 to 4 mA per Nx. fT is the frequency where abs(h21) falls to 10, multiplied by 10. The unity crossing itself is listed as well. It lies about 20 % higher near the peak because abs(h21) does not fall at exactly 20 dB per decade there, and the extrapolated figure is the one we size with.

For the MOS devices, gm is the derivative of a 5 mV gate sweep, and fT is f times abs(h21) at 100 MHz, which equals gm / (2 pi Cgg) well below fT. The inverter chain uses L = 0.13 um and Wn = 1 um, and every stage drives one inverter of the chain and three dummies. The two delays of a stage stay within 6 ps of each other over the whole Wp/Wn sweep, because each stage inherits its input edge from the opposite device of the stage before. We therefore define equal edges as equal 20-80 % rise and fall times at the output, and quote the mean of the two delays there.

Bipolar transistors
-------------------

fT per Nx is the same for Nx = 1 to 8 within 1 %, so one column serves every Nx. The figures below are for Nx = 4 at Vce = 1.0 V.

.. list-table::
   :header-rows: 1

   * - Ic per Nx (mA)
     - fT (GHz)
     - beta
     - Vbe (V)
   * - 0.25
     - 178
     - 777
     - 0.818
   * - 0.50
     - 246
     - 720
     - 0.843
   * - 1.00
     - 306
     - 612
     - 0.875
   * - 1.26
     - 321
     - 565
     - 0.888
   * - 1.59
     - 335
     - 512
     - 0.903
   * - 2.00
     - 344
     - 456
     - 0.920
   * - 2.52
     - 349
     - 398
     - 0.939

The peak fT of npn13G2 is 349 GHz at 2.5 mA per Nx. We do not size at the peak. It sits close to the 3 mA per Nx limit of the model card, and the same deck run at slow_cold gives Vbe = 1.01 V there, above the 0.96 V limit.

- Switching pairs (CML switches, predriver and output switches) run at 1.0 to 1.25 mA per Nx. fT is then 306 to 321 GHz (88 to 92 % of the peak), and Vbe stays below 0.96 V at slow_cold. Nx follows from the full tail current and is rounded up. Nx is at most 10, so a switch that carries more than about 12 mA is split into parallel devices.
- Bias diodes and devices without a fast edge can run at 0.1 to 0.5 mA per Nx, where beta is highest (720 to 800).
- npn13G2v reaches 112 to 114 GHz at 1.1 mA per Nx and Vce = 1.5 V. fT falls steeply above 1.6 mA per Nx (29 GHz at 2 mA per Nx), and the model card ends at 1.25 mA per Nx. Output cascodes run at 0.6 to 1.0 mA per Nx (104 to 114 GHz). The model card allows Nx = 1 to 4 for this device, so large cascodes are built from parallel Nx = 4 devices.

CMOS devices
------------

.. list-table::
   :header-rows: 1

   * - Device
     - ID/W (uA/um)
     - Vgs or Vsg (V)
     - gm/ID (1/V)
     - fT (GHz)
   * - nmos, L = 0.13 um
     - 10 / 50 / 200
     - 0.55 / 0.72 / 0.99
     - 12.5 / 7.2 / 3.4
     - 13 / 34 / 60
   * - pmos, L = 0.13 um
     - 10 / 50 / 100
     - 0.58 / 0.80 / 0.98
     - 10.2 / 4.9 / 3.2
     - 12 / 27 / 33
   * - nmos, L = 0.5 um
     - 5 / 20 / 50
     - 0.40 / 0.54 / 0.69
     - 12.7 / 7.4 / 4.7
     - 2.6 / 5.2 / 7.7
   * - pmos, L = 0.5 um
     - 2 / 5 / 10
     - 0.50 / 0.60 / 0.70
     - 11.6 / 7.8 / 5.7
     - 0.9 / 1.4 / 1.9

- Current mirrors use L = 0.5 um at a gm/ID of about 7.5 /V. That is 20 uA/um for NMOS (Vgs = 0.54 V) and 5 uA/um for PMOS (Vsg = 0.60 V), so a 100 uA reference diode is 5 um of NMOS or 20 um of PMOS.
- Logic uses L = 0.13 um with Wp/Wn = 2.2 for equal edges. The FO4 delay is then 80 ps, and the 20-80 % edges are also 80 ps. The typical 1.2 V, 25 C standard-cell library of the kit gives about 79 ps for sg13g2_inv_1 at the same load and a similar input edge.
- One bit at 2.125 Gb/s (470 ps) is about 6 FO4, and one half period of the 1.0625 GHz clock is about 6 FO4 as well.
