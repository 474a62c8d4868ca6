tx_slice datasheet (draft)
==========================

This draft holds the ports, the clocking of the lane bench and the typical-corner figures of the
first transistor lane. Corner tables, the monitor blocks and the self-test follow with the blocks
bench.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Meaning
   * - vcc, vdd, gnd
     - supply
     -
     - 2.5 V, 1.2 V, ground
   * - iref
     - input
     - vdd
     - 100 uA into the pin from the chip's bias generator
   * - d0 to d31
     - input
     - vdd
     - data from the RTL 2:1 stage, 265.625 Mb/s, d0 sent first
   * - ck265, ck531, ck1g
     - input
     - vdd
     - tree clocks
   * - cki_p, cki_n, ckq_p, ckq_n
     - input
     - vcc CML
     - quadrature clocks, 2.125 GHz, Q a quarter period after I
   * - ckw
     - input
     - vdd
     - word clock of the comparator (monitor not built yet)
   * - mod0 to mod3, tap0 to tap2, bias0 to bias3, bias_en
     - input
     - vdd
     - static codes from the register block
   * - dcci0 to dcci4, dccq0 to dccq4
     - input
     - vdd
     - duty trim codes, offset binary, 16 is the middle
   * - thr0 to thr5
     - input
     - vdd
     - threshold code of the monitor (not built yet)
   * - outp, outn
     - output
     - vcc
     - laser pads, outp high for a one
   * - cmp
     - output
     - vdd
     - comparator decision (not built yet)

The monitor's sense is fixed here so that the circuit and the logic agree: cmp is 1 when the
average of outp - outn exceeds the threshold, and the threshold rises with thr.

Codes
-----

.. list-table::
   :header-rows: 1

   * - Code
     - Law at typical
   * - mod
     - 3.5 + 0.633 x code mA of switched tail current, tap included
   * - tap
     - t of 27 tail slices steered to the tap pair, 20 log10(27/(27 - 2t)) dB
   * - bias
     - 4.6 + 0.4 x code mA sunk from outp while bias_en is high
   * - dcci, dccq
     - about 1.3 ps of duty change a code at typical (``benches/dcc_tt.sp``), 31 thermometer units

Lane bench clocking
-------------------

All times are 50 % points of the bench sources, which drive every clock through 50 ohm with
50 ps linear edges. r is a rising edge of ck265.

.. list-table::
   :header-rows: 1

   * - Signal
     - Edge
   * - ck265
     - rises at r, 3.765 ns period
   * - ck531
     - rises 0.61 ns after every edge of ck265
   * - ck1g
     - rises 0.99 ns after every edge of ck265
   * - d0 to d31
     - change 0.88 ns before r, through kit buffers (sg13g2_buf_2)
   * - cki_p
     - rises 0.134 ns after every rising edge of ck1g, so the lanes change 176 ps after it
   * - ckq_p
     - rises a quarter period (117.6 ps) after cki_p
   * - ckw
     - rises at r, 7.53 ns period

Estimated wire loads
--------------------

Until the blocks are drawn, every schematic carries its estimated wire loads as capacitors named
Cwire_NET to gnd, at 0.1 fF per um of route. The length of each is given beside it.
