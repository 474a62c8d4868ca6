.subckt output_stage mp mn tp tn tmain ttap outp outn ibq vcc gnd

* MAIN AND TAP SWITCH PAIRS
* A high mp pulls outp down. tp pulls outn down, so the tap subtracts.
* Each main switch is two Nx=10 devices, the largest the model card takes. At 1.3 mA/Nx a single one
* reached a Vbe of 0.977 V at slow_cold.
xqmp1 xp mp tmain gnd npn13G2 Nx=10              $ 13 mA over both halves at 0.65 mA/Nx
xqmp2 xp mp tmain gnd npn13G2 Nx=10              $ second half of the switch
xqmn1 xn mn tmain gnd npn13G2 Nx=10              $ matches xqmp1
xqmn2 xn mn tmain gnd npn13G2 Nx=10              $ matches xqmp2
xqtp xn tp ttap gnd npn13G2 Nx=5                 $ Nx=5: 3.4 mA at tap code 7, 0.67 mA/Nx as in the main pair
xqtn xp tn ttap gnd npn13G2 Nx=5                 $ matches xqtp

* CASCODES
xqcp outp vcb xp gnd npn13G2v Nx=10              $ Nx=10: 13 mA at 1.3 mA/Nx, below the npn13G2v fT roll-off
xqcn outn vcb xn gnd npn13G2v Nx=10              $ matches xqcp

* BACK TERMINATION
xrtp vcc outp gnd rppd w=24u l=4.35u b=0         $ 50 ohm, 24 um wide for up to 24 mA with the bias current
xrtn vcc outn gnd rppd w=24u l=4.35u b=0         $ matches xrtp

* CASCODE BASE LEVEL
* vcb is taken straight from the rppd divider. A follower would cost a Vbe and leave the switch
* pair below 0.4 V Vce at slow_cold.
xqref ibq ibq eref gnd npn13G2 Nx=1              $ Nx=1: 100 uA reference
xrref eref gnd gnd rppd w=1u l=9.4u b=0          $ 2.5 kohm, 0.25 V drop
xqb y ibq eb gnd npn13G2 Nx=1                    $ Nx=1: 200 uA level current
xrb eb gnd gnd rppd w=1u l=4.2u b=0              $ 1.15 kohm: twice the reference current
xrlev vcc vcb gnd rppd w=1u l=4.54u b=0          $ 1.25 kohm: vcb sits 0.25 V below vcc, which leaves the switches 0.4 V at slow_hot
xrdrop vcb y gnd rppd w=1u l=19u b=0             $ 5 kohm: holds xqb's collector near 1.2 V so its Vce stays below 1.6 V
xcvcb vcb gnd cap_cmim w=26u l=26u               $ 1 pF: holds vcb through the cascode base current steps
.ends output_stage
