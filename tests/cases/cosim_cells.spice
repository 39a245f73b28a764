* No listed cells (SIGNOFF_NETLIST of the co-simulation tests): benches/seq_cosim.sp uses kit cells only
