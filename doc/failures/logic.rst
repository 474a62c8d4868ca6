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
