set_units -time ns

# comparator ready
# READY_N falls at every decision. The fastest conversion on transistors, 41.5 ns for eight
# decisions at ff, 1.98 V, -20 C, gives under 5.2 ns a decision, so a 4 ns cycle is timed. The
# rise, when the comparator has reset, clocks only the reset-seen flop, which feeds no register.
create_clock -name ready -period 4.0 -waveform {1.5 4.0} [get_ports ready_n]

# sample clock
# 2 MS/s with the shortest high phase that the port table allows (120 ns).
create_clock -name sample -period 500.0 -waveform {0.0 120.0} [get_ports clk]

# the clock paths are the design's own delay cells and drivers, so they are propagated from the start
set_propagated_clock [all_clocks]

# CLK low outlasts the conversion (102.5 ns at ss_1v62_m20C on transistors), so CLK meets the
# READY_N edges only when a conversion is abandoned. The result clock gate and the delayed
# sequencer clear are built for that case, which the CLK-rise sweep checks on transistors and
# the logic bench on the behavioural model.
set_clock_groups -asynchronous -group {ready} -group {sample}

# RST_N is asynchronous by the port table
set_false_path -from [get_ports rst_n]

# decision into the code and result registers
# OUTP has passed the logic threshold when READY_N falls, and the capture edge is the same fall
# through the capture delay cell, so setup is checked on that edge and not one cycle later.
set_input_delay -clock ready -clock_fall 0.0 [get_ports outp]
set_multicycle_path -setup 0 -from [get_ports outp]

# OUTP next changes when the comparator resets, which the capture itself starts through phase and
# CLKC. That loop runs through the comparator and is the converter bench's capture margin.
set_false_path -hold -from [get_ports outp]

# the dac-ready delay returns through settle_end and gates CLKC alone, and is the converter
# bench's settling margin
set_false_path -from [get_ports settle_end]

# DONE clears itself from CLK high and its own delayed copy, and the clear is released only when
# CLK falls or DONE has run down the delay chain; the next result clock is a whole conversion later
set_false_path -through [get_nets done_clear_n]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
