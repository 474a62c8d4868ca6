Logic bench failures
====================

Code bus of the test wrapper one bit short
------------------------------------------

The wrapper ``tb/tx_logic_tb.sv`` packs the slice codes for the cocotb plant into one bus. It was
declared 27 bits wide for 28 bits of codes, so the top bit, bit 3 of the modulation code, never
reached the plant. Wherever the logic sent code 15 the plant swung as at code 7, and code 13 as
code 5. Duty training runs at code 15, so every training case of the logic bench and of the blocks
bench closed its loop around half the swing that the slice would give.

Fix: the bus is 28 bits wide. The training null does not depend on the swing, so the trims came
out the same. The 16 training cases of the logic bench give the same traces and trims, and the
blocks bench's training figures at tt and slow_cold are unchanged. The logic bench's self-test case
over every code from 0 to 15 now checks each reading against the one computed from the plant's
swing, which a missing bit would break.

Setup missed at the slow Liberty corner
---------------------------------------

The first routed run of the flow missed setup at the slow corner by 1.669 ns. The PRBS checker
counted the mismatches of the returned word, a 64-bit count and a saturating sum, straight behind
the word's 3.0 ns input budget, and needed 6.45 ns of the two clk periods that the word rate allows.
With that path cut alone, the path from cmp through the threshold search to the trim codes still
failed by 0.14 ns.

Fix: the checker registers the returned word at the tick and counts it at the next one, and the
trip search registers its result at the last decision. Each adds one word clock of latency, which
the cocotb benches now expect. Setup slack at the slow corner is 0.224 ns in the CI run of commit
7712915.
