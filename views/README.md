xschem symbols, behavioural Verilog and committed LEF of the blocks. None is written yet.
