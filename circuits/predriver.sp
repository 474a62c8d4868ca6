.subckt predriver inp inn outp outn ibq vcc gnd

* BIAS REFERENCE
xqref ibq ibq eref gnd npn13G2 Nx=1              $ Nx=1: 100 uA reference, 0.1 mA/Nx
xrref eref gnd gnd rppd w=1u l=9.4u b=0          $ 2.5 kohm: 0.25 V drop swamps Vbe mismatch in the mirrors
xcbias ibq gnd cap_cmim w=26u l=26u               $ 1 pF: holds the 2.8 kohm bias node against the collector swing of the sources

* INPUT STAGE, CAPACITIVE DEGENERATION
xq1 a inp e1 gnd npn13G2 Nx=2                    $ Nx=2: 2 mA fully steered at 1 mA/Nx keeps Vbe under 1 V at slow_cold
xq2 b inn e2 gnd npn13G2 Nx=2                    $ matches xq1
xrl1 vcc a gnd rppd w=2u l=1.42u b=0             $ 220 ohm: keeps xq1 above 0.4 V Vce when fully steered, with rppd at +10 % and a fast HBT hot
xrl2 vcc b gnd rppd w=2u l=1.42u b=0             $ matches xrl1
xre e1 e2 gnd rppd w=4u l=1.27u b=0              $ R_E 100 ohm: low-frequency gain of 3 with R_F
xce e1 e2 cap_cmim w=8u l=8u                     $ C_E 97 fF: zero at 16 GHz, on the dominant pole at the followers
xrd1 e1 cs1 gnd rppd w=2u l=0.5u b=0             $ 100 ohm: takes 0.1 V of Vce, which reached 1.6 V on xqs1 with vcc at 2.625 V, hot
xqs1 cs1 ibq es1 gnd npn13G2 Nx=2                $ Nx=2: 1 mA split tail at 0.5 mA/Nx
xrs1 es1 gnd gnd rppd w=2u l=1.04u b=0           $ 170 ohm: 1 mA against the reference
xrd2 e2 cs2 gnd rppd w=2u l=0.5u b=0             $ matches xrd1
xqs2 cs2 ibq es2 gnd npn13G2 Nx=2                $ matches xqs1
xrs2 es2 gnd gnd rppd w=2u l=1.04u b=0           $ matches xrs1

* TRANSIMPEDANCE STAGE
xq3 c a t2 gnd npn13G2 Nx=5                      $ Nx=5: 2.5 mA peak at 0.5 mA/Nx keeps Vbe below 0.96 V at slow_cold
xq4 d b t2 gnd npn13G2 Nx=5                      $ matches xq3
xrc1 vcc c gnd rppd w=4u l=1.27u b=0             $ 100 ohm: keeps the crossing level 0.12 V below vcc for tail headroom
xrc2 vcc d gnd rppd w=4u l=1.27u b=0             $ matches xrc1
xrf1 c a gnd rppd w=1u l=2.82u b=0               $ R_F 800 ohm: sets the transimpedance
xrf2 d b gnd rppd w=1u l=2.82u b=0               $ matches xrf1
xqs3 t2 ibq es3 gnd npn13G2 Nx=5                 $ Nx=5: 2.5 mA tail at 0.5 mA/Nx
xrs3 es3 gnd gnd rppd w=4u l=0.78u b=0           $ 68 ohm: 2.5 mA against the reference

* OUTPUT FOLLOWERS
* outp follows inn, so the cell inverts. The output stage inverts again, and the pads follow inp.
xq5 vcc d outp gnd npn13G2 Nx=6                  $ Nx=6: 2 mA at 0.33 mA/Nx, room for the peaks that charge the switch bases
xq6 vcc c outn gnd npn13G2 Nx=6                  $ matches xq5
xrd5 outp cs5 gnd rppd w=4u l=0.65u b=0          $ 60 ohm: takes 0.12 V of Vce, which reached 1.63 V on xqs5 with vcc at 2.625 V, hot
xqs5 cs5 ibq es5 gnd npn13G2 Nx=4                $ Nx=4: 2 mA pull-down at 0.5 mA/Nx
xrs5 es5 gnd gnd rppd w=4u l=1.0u b=0            $ 82 ohm: 2 mA against the reference
xrd6 outn cs6 gnd rppd w=4u l=0.65u b=0          $ matches xrd5
xqs6 cs6 ibq es6 gnd npn13G2 Nx=4                $ matches xqs5
xrs6 es6 gnd gnd rppd w=4u l=1.0u b=0            $ matches xrs5

Cwire_outp outp gnd 10f                          $ estimated wire, 100 um
Cwire_outn outn gnd 10f                          $ estimated wire, 100 um
.ends predriver
