Predriver
=========

The predriver is a Cherry-Hooper stage in npn13G2. A transconductance pair (xq1, xq2) feeds a
transimpedance pair (xq3, xq4) with shunt feedback through R_F, and emitter followers (xq5, xq6) drive
the bases of the output stage's switch pair. The same cell drives the main pair (Nx=10, up to 13 mA) and
the tap pair (Nx=5, up to 6.7 mA).

Capacitive emitter degeneration
-------------------------------

The input pair has split tails of about 1 mA each. R_E joins the two emitters and C_E sits across it.
Following equation (1) of "A 2.5Gb/s ESD-Protected Dual-Channel Optical Transceiver Array"
(section II.A), the effective transconductance is

.. math::

   G_m(s) = \frac{g_m (1 + s R_E C_E)}{1 + g_m R_E / 2 + s R_E C_E}

so C_E adds a zero at 1/(R_E C_E) and a pole higher by the factor 1 + g_m R_E / 2. We place the zero
on the dominant pole of the stage, which lies at the output of the transimpedance stage where the
followers drive the switch pair's input capacitance. Without C_E the response falls as a single pole
with its -3 dB point at 32.5 GHz at tt. The transimpedance node (c, d) alone rolls off at 44 GHz, so the
follower output and its load set the dominant pole.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Note
   * - R_E
     - 100 ohm (rppd, 4 um x 1.27 um)
     - low-frequency gain of 9.4 dB with R_F
   * - C_E
     - 47.9 fF (cap_cmim, 5.6 um x 5.6 um)
     - zero at 33.2 GHz
   * - Degeneration pole
     - about 2.3 times the zero
     - g_m of 25 mS at 1 mA, emitter resistance included
   * - R_F
     - 800 ohm
     - transimpedance feedback
   * - Input pair load
     - 300 ohm
     - keeps xq1 at 0.43 V Vce or more when fully steered
   * - Transimpedance load
     - 100 ohm, 2.5 mA tail
     - sets the crossing level near vcc - 0.12 V

AC result
---------

``benches/predriver_ac.sp`` drives the cell from 50 ohm at the mux4 output level, loaded by the
output stage (13 mA in the main pair), both pads with pad_esd and a 50 ohm load with 200 fF. It runs once
with C_E as drawn and once with C_E set to 1 aF. ``benches/predriver_ac_plot.py`` runs the deck and
draws ``doc/predriver_ac.png``.

.. list-table:: Differential gain of the predriver into its load
   :header-rows: 1

   * - Corner
     - Low-frequency gain
     - -3 dB, with C_E
     - -3 dB, without C_E
     - Peaking, with C_E
   * - tt
     - 9.4 dB
     - 49.1 GHz
     - 32.5 GHz
     - 0.05 dB
   * - slow_cold
     - 10.6 dB
     - 51.1 GHz
     - 30.9 GHz
     - 0.11 dB
   * - fast_cold
     - 11.4 dB
     - 75.5 GHz
     - 44.9 GHz
     - 0.15 dB
   * - slow_hot
     - 7.1 dB
     - 32.2 GHz
     - 23.6 GHz
     - 0.04 dB

.. image:: predriver_ac.png

The zero raises the bandwidth by half without peaking, at no cost in gain or current. The stage has
far more bandwidth than 8.5 Gb/s needs, so the margin goes to edge rate and to corners.

Levels and headroom
-------------------

The followers set the switch bases one Vbe below a node that sits within 0.12 V of vcc at the
crossing. The output stage tail then stays near vcc - 2 Vbe - 0.12 V, which tracks the two Vbe drops
that the switch pair and the followers add. The followers run at 0.5 mA/Nx to keep their Vbe low.

``benches/predriver_tt.sp`` sends 64 bits of PRBS7 at 8.5 Gb/s from 50 ohm (0.33 V swing below vcc,
45 ps ramps) into the same load.

.. list-table:: Transient results
   :header-rows: 1

   * - Corner
     - Output high
     - Output low
     - Swing (single-ended)
     - 20-80 % (differential)
     - Tail minimum
     - Supply
   * - tt
     - 1.63 V
     - 1.40 V
     - 0.22 V
     - 9.2 ps
     - 0.66 V
     - 8.5 mA
   * - slow_cold
     - 1.44 V
     - 1.17 V
     - 0.27 V
     - 9.6 ps
     - 0.39 V
     - 8.8 mA
   * - fast_cold
     - 1.71 V
     - 1.46 V
     - 0.25 V
     - 7.4 ps
     - 0.69 V
     - 9.5 mA
   * - slow_hot
     - 1.54 V
     - 1.36 V
     - 0.18 V
     - 11.0 ps
     - 0.63 V
     - 7.0 mA

The tail minimum is taken through every crossing and holds the 0.3 V floor at slow_cold with 87 mV to
spare. At fast_cold it stays well below 1.1 V.

Interface
---------

.. list-table::
   :header-rows: 1

   * - Port
     - Level
     - Note
   * - inp, inn
     - CML, high at vcc, 0.3 to 0.35 V swing
     - from mux4
   * - outp, outn
     - 1.40 to 1.63 V at tt
     - to mp, mn (or tp, tn) of output_stage
   * - ibq
     - 100 uA into the pin, about 1.01 V
     - Q-type, decoupled inside by 1 pF
   * - vcc, gnd
     - 2.5 V
     -

outp follows inn, so the predriver inverts. The output stage inverts again (a high mp pulls outp
down), and the pads follow inp when the ports are wired by name.

Caveats
-------

- The transient benches use Gear integration. With trapezoidal integration ngspice stops with a time
  step too small in the HBTs at the first input edge, and without the 1 pF on the bias node it showed a
  growing common-mode ringing near 9 GHz. An AC run of the bias node and the output common mode shows
  no resonance, and Gear runs without the capacitor stay quiet, so we take the ringing as numerical.
  The capacitor stays to hold the 2.8 kohm bias node against the collector swing of the sources.
- About 11 uA of the 100 uA reference feeds the bases of the current sources, so the reference
  transistor carries 89 uA. The currents given here are the simulated ones.
