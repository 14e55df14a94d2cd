Settling judged against a value moved by kickback
=================================================

The settling margin first compared the top-plate difference with its value at the next decision.
The margin then read -18 % at tt_1v80_27C (schematic, converter bench) although the DAC had settled to 0.01 LSB half a
nanosecond before the re-arm.

Cause. As soon as CLKC rises, the input pair's drains fall and couple back onto the top plates
through the gate-drain capacitance, which moves the difference by up to 0.6 LSB before the
decision. That charge returns when Di is precharged again, so it is not a DAC error.

Fix. Settling is judged against the value at the re-arm, and a DAC that still moves by more than
0.1 LSB in the last 0.5 ns before the re-arm counts as unsettled, with a margin of -100 %.
