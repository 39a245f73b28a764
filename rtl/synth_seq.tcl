# Synthesis of the wake-up sequencer onto sg13g2_stdcell (typical Liberty, 1.2 V 25 C).
# Run from the project root: yosys -c rtl/synth_seq.tcl, with LIB (the Liberty file) and OUT
# (the output folder) in the environment; mk/seq.mk sets both.
# The kit cells are blackboxes from the Liberty; those that the RTL instantiates by name
# (sg13g2_lgcp_1, sg13g2_buf_1, sg13g2_nor2_1) stay as they are. write_spice orders each instance's
# pins in the blackbox's own order (neither the kit's SPICE order nor its Verilog order), so the
# SPICE view is made by scripts/seq_spice.py from the Verilog netlist's named connections;
# amaquad_seq.yosys.spice is kept only for that script's cross-check of the connections.
yosys -import

set lib $::env(LIB)
set out $::env(OUT)

read_liberty -lib $lib
read_slang rtl/amaquad_seq.sv --top amaquad_seq
hierarchy -check -top amaquad_seq
synth -top amaquad_seq -flatten
dfflibmap -liberty $lib
# one inverter of pd for every reset pin, merged before mapping
opt
abc -liberty $lib
opt_clean -purge
# no constant drivers are expected; any that remain become supply ties in write_spice
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
autoname
check -assert
stat -liberty $lib
tee -o $out/cells.txt stat -liberty $lib
write_verilog -noattr -noexpr $out/amaquad_seq.v
write_spice -top amaquad_seq -neg vss -pos vddd $out/amaquad_seq.yosys.spice
