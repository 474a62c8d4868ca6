Output stage layout
===================

The output stage is the one drawn block of the slice. ``layout/output_stage.py`` places the kit's
devices and wires them with gdstk, and ``make layout`` writes build/layout/output_stage.gds. The
devices are the kit's KLayout PCells (npn13G2, npn13G2V, rppd and cmim), made through the
standalone klayout module and read into the gdstk library. No GDS is committed, and CI draws the
cell from the script on every run.

.. image:: output_stage_layout.png
   :width: 600

The picture comes from ``make layout-png`` (KLayout, from the built GDS).

Floorplan
---------

- The switch row holds, from left to right, xqtn, xqmp1, xqmn1, xqmn2, xqmp2 and xqtp. The main
  pair is common-centroid (A B B A) and the right half is mirrored, so the tap pair sits at the
  two ends in the same orientation as its neighbours.
- The collectors of each side run on TopMetal1 trunks (xp and xn). Their order was swapped once,
  so that both carry the same capacitance (57.4 and 57.7 fF).
- Each cascode sits under its own pad landing, with its termination right above it. One
  Metal1/Metal2 plate joins the collector to the termination, and it is stacked up to TopMetal2.
  Both sides are mirror images about the cell's centre line.
- The landings are 10 µm wide on TopMetal2 at the top edge, 100 µm apart, so that a pair of the
  kit's 80 µm bond pads can sit over them.
- The vcb capacitor (xcvcb) is in the middle of the cell, so vcb runs the same length to both
  cascode bases. The reference and level transistors (xqref, xqb) sit side by side.
- Substrate ties run along the switch row and on both sides of each cascode. All of them, and the
  capacitor's bottom plate, are joined in metal to the one ground.

The cell is 132 µm × 72.5 µm (9570 µm², signoff's output_stage.area_um2 in the CI run of commit
7712915).

Current density
---------------

Each wide wire carries its current and its capacity as a comment in the script, against the
limits of the SG13G2 Process Specification (sections 2.15 for metals and vias, 2.8 for rppd). The
worst case is 27 mA on outp: 13 mA through the main switch, 3.4 mA through the tap and the bias
DAC's 10.6 mA. The tightest paths are the TopMetal1 supply plates over the terminations (37 mA of
capacity) and the TopVia1 row of outp (38 mA). The 24 µm wide terminations hold 28.8 mA at the
rppd limit of 1.2 mA/µm. The ground wiring carries only the base network's 0.3 mA, because the
switched currents return through tmain and ttap.

Sign-off of the drawing
-----------------------

``signoff run signoff/output_stage.toml`` runs the kit's KLayout DRC, Magic's extraction with
netgen's LVS against circuits/output_stage.sp, the capacitance extraction and the stage bench at
every corner. With this layout it found zero DRC errors and matched all 17 devices and 11 ports.
The drawn checks take under 10 s. The schematic lost its estimated wire loads (Cwire_vcb,
Cwire_outp and Cwire_outn), because the extraction replaces them.

The planted layout fault (tests/faults/layout_cascode_base_via.patch) leaves out the Via1 cuts
that join the outn cascode base to the vcb line. LVS catches it.

Extracted capacitance
---------------------

The extraction holds 317.6 fF of wiring capacitance over the whole cell (signoff's
output_stage.wiring_fF, in the CI runs of commits 658176e and 7712915). ``make pad-cap`` on commit
658176e read the pad nets from the extracted netlist (the layout script has not changed since):

.. list-table::
   :header-rows: 1

   * - Far net
     - outp (fF)
     - outn (fF)
   * - gnd
     - 10.68
     - 10.70
   * - vcb
     - 7.05
     - 7.05
   * - cascode emitter (xp, xn)
     - 5.58
     - 5.60
   * - vcc
     - 3.22
     - 3.22
   * - termination body
     - 3.15
     - 3.15
   * - total
     - 29.71
     - 29.72

That is twice the 15 fF a pad that the schematic assumed, and well inside the 150 fF that the
return-loss budget leaves beside the pad and ESD. About 17 fF of it belongs to the devices' own
terminal metal. A trial extraction of a bare npn13G2V and a bare rppd gave that much, and the
model cards already hold some of it (the npn13G2V's fixed base-collector overlap, the rppd's body
capacitance). We have not separated the two, so the extracted figure may count part of it twice.
That errs on the side of a lower return loss.

Extracted against schematic
---------------------------

The extracted figures come from ``signoff run signoff/output_stage.toml`` (stage bench) and
``signoff sim signoff/lane.toml lane -j 4`` on commit 658176e, with the output stage extracted and
every other block on its schematic. The tail DAC's gain rose by 2.4 % after that, and the CI run of
commit 7712915 gives 11.89, 12.08, 11.22 and 11.54 dB of return loss and eyes of 350, 342, 361 and
304 mV at the four corners (datasheet). The schematic figures come from the CI run of the release before the layout,
where the output stage carried 15 fF of estimated wire a pad.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - Return loss to 4.25 GHz, extracted (dB)
     - 10 or more
     - 11.93
     - 12.10
     - 11.22
     - 11.52
   * - Return loss to 4.25 GHz, schematic (dB)
     - 10 or more
     - 12.2
     - 12.4
     - 11.5
     - 11.7
   * - Return loss to 6.4 GHz, extracted (dB), stretch
     - 12 or more
     - 9.45
     - 9.45
     - 9.05
     - 9.64
   * - Return loss to 6.4 GHz, schematic (dB), stretch
     - 12 or more
     - 9.7
     - 9.7
     - 9.3
     - 9.9
   * - Eye height, extracted (mV)
     - 200 or more
     - 342
     - 338
     - 369
     - 325
   * - Eye height, schematic (mV)
     - 200 or more
     - 344
     - 337
     - 368
     - 325
   * - Model eye against the lane, extracted (%)
     - 20 or less
     - 1.4
     - 3.6
     - 0.5
     - 1.1

The extra 15 fF a pad costs 0.25 to 0.3 dB of return loss at 4.25 GHz, and the eye within 2 mV.
The stage bench and the blocks bench measure the same return loss (11.9317 dB at tt in both). The
worst corner, slow_cold, keeps 1.2 dB over the limit.
