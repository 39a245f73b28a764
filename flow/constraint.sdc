# Constraints of the wake-up sequencer (amaquad_seq), for the ORFS flow and for its final timing
# (scripts/flow.sh reads this file again at each Liberty corner). Times in ns, loads in pF.
current_design amaquad_seq

# 8 MHz sampling clock, 0.2-0.5 ns edges at the macro's pin
set clk_period 125.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_transition 0.5 [get_ports {clk pd}]

# pd is asynchronous (architecture: power-down, its falling edge starts the wake-up). Its paths end
# on the flip-flops' reset pins and on the clock gate's latch, which is the first synchroniser stage;
# with the gate closed in power-down, the first gated edge after pd falls changes only j[0] (every
# other flip-flop has D = Q in the reset state). That argument, not a clock relation, covers it.
set_false_path -from [get_ports pd]

# The outputs drive the analog blocks (bias, clkgen, integrators) and ready leaves the macro; no
# clock of theirs samples them. Load: about 50 fF each, as on the seq bench.
set_load 0.05 [get_ports {bias_en clk_en rst_int fast ready}]

# 5% on-chip variation: early paths 5% fast, late paths 5% slow (cells and nets, data and clock)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
