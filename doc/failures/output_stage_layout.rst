output_stage layout failures
============================

Cascode emitter length
----------------------

A trial cell with one npn13G2V and its labels failed LVS with ``emitters=10 length=2.5 in the
schematic and emitters=10 length=1 in the layout``. The kit's PCell draws le = 1 um unless told
otherwise, while the model card that the schematic was simulated with defaults to le = 2.5 um.

Fix: the script asks the PCell for le = 2.5u, so that the drawn cascodes are the simulated ones.
The cell is 8.7 um tall instead of 7.2 um.

pSD gap between cascode and termination
---------------------------------------

The first full drawing failed pSD.b (0.31 um) on both sides. The cascode's pSD ring ends 8.7 um
above its origin and the rppd's pSD starts 0.61 um below its body, which left 0.19 um between the
two implants. The rppd had been placed only by the npnG2.d1 rule (GatPoly 0.9 um from TRANS).

Fix: a pSD strip joins the two implants over the width of the termination. Nothing else moved, and
the second run was clean in both KLayout decks with LVS matched.
