* test DUT: a plain resistor at the RF port (known delivered power A^2/(2R))
.subckt rdut rf vout vss
R1 rf vss 2k
RO vout vss 1meg
.ends rdut
