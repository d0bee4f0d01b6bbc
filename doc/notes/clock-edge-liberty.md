# Clock edge beyond the cells' Liberty data

The transistor benches drive clk with 5 ns edges through 1 kohm, and the flow's constraints first said the same. Every sky130_fd_sc_hd cell has a max_transition of 1.5 ns, so the stock flow counted one max slew violation on the input of the first clock buffer (5.00 against 1.5), and route_violations read 1. The sequencer works with 5 ns edges in ngspice, but its timing is not characterised there. The clock pin now asks the SoC for edges of at most 1.2 ns, which stays inside 1.5 ns once the pin's wire is added (1.5 ns itself failed by rounding), and the flow is timed at that edge: no violation, and worst slacks of 0.64 ns (slow) and 0.17 ns (fast), both hold between the synchroniser flops (`bash scripts/flow_seq.sh`). The benches keep their 5 ns edges as a harder case for the logic.
