# no clock tree: clk drives the block's 62 flops straight from its pin (the tree of nine
# clkbuf_4 that the flow builds leaks about 60 nA, all of the leakage margin)
set_cts_config -skip_nets clk
