# HANDSHAKE LOOPS
# The enables of stages 1 to 3 come back from the stage after them, and the three loops are cut at those B
# pins, so timing runs along the requests. The B pin of u_c4 takes the sink's acknowledge and stays timed.
# The block is self-timed and has no clock.
set_disable_timing [get_pins {u_c1/B u_c2/B u_c3/B}]

# NETLIST AS WRITTEN
# The resizer must add no buffer and swap no cell, because the routed netlist is the one that is simulated.
set_dont_touch [get_cells *]
set_dont_touch [get_nets *]
