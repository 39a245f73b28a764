# Wake-up sequencer: rtl/amaquad_seq.sv -> sg13g2_stdcell netlist (Verilog and SPICE) in build/seq.
# Included by the top Makefile; also runs alone: make -f mk/seq.mk seq
#   build/seq/amaquad_seq.v      Yosys netlist (typical Liberty, dfflibmap + abc, the lgcp kept)
#   build/seq/amaquad_seq.spice  .subckt amaquad_seq clk pd bias_en clk_en rst_int fast ready vddd vss
#                                in the kit's SPICE pin order (scripts/seq_spice.py checks each cell)
#   build/seq/amaquad_seq_cosim.vvp    the netlist on the kit's Verilog models, compiled by Icarus
#                                      under rtl/amaquad_seq_cosim.v (one input and one output vector)
#   build/seq/amaquad_seq_cosim.spice  the same .subckt as a d_cosim view of that .vvp with kit output
#                                      buffers (spice/amaquad_seq_cosim.spice.in): impulse, tone, stress,
#                                      model, seq_cosim

# keep the including Makefile's default goal (this fragment's targets do not become it)
SEQ_SAVED_GOAL := $(.DEFAULT_GOAL)

SEQ_STD   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_LIB   := $(SEQ_STD)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQ_KIT_SP := $(SEQ_STD)/spice/sg13g2_stdcell.spice
SEQ_KIT_V := $(SEQ_STD)/verilog/sg13g2_stdcell.v
SEQ_KIT_UDP := $(SEQ_STD)/verilog/sg13g2_udp.v
SEQ_OUT   := build/seq
YOSYS     ?= yosys
PYTHON3   ?= python3
IVERILOG  ?= iverilog
# The .vvp as d_cosim's sim_args name it. ngspice lowercases a .model line, sim_args included, so
# an absolute path that holds capitals names no file (R43): the runners fill in $ROOT with a lower-case
# name in the run folder, ngspice's working folder. signoff links the .vvp into a plain deck's folder
# (./cosimNNN); the command benches copy it into theirs as ./amaquad_seq_cosim.vvp (meas/spicerun.py).
# For a deck run by hand, name it so and copy the .vvp into the folder where ngspice runs:
# make seq-cosim SEQ_COSIM_VVP=./amaquad_seq_cosim.vvp (`make seq` makes the default view again).
SEQ_COSIM_VVP ?= $$ROOT/$(SEQ_OUT)/amaquad_seq_cosim.vvp

.PHONY: seq seq-cosim seq-clean seq-kit seq-always

seq: $(SEQ_OUT)/amaquad_seq.spice $(SEQ_OUT)/amaquad_seq_cosim.spice

seq-cosim: $(SEQ_OUT)/amaquad_seq_cosim.spice

seq-kit:
	@test -n "$(PDK_ROOT)" || { echo "seq: PDK_ROOT is not set (the kit is \$$PDK_ROOT/ihp-sg13g2)" >&2; exit 1; }
	@test -f $(SEQ_LIB) && test -f $(SEQ_KIT_SP) && test -f $(SEQ_KIT_V) && test -f $(SEQ_KIT_UDP) \
	    || { echo "seq: sg13g2_stdcell views missing under $(SEQ_STD)" >&2; exit 1; }

# abc hangs where TERM is unset and TMPDIR is long: TMPDIR=/tmp.
$(SEQ_OUT)/amaquad_seq.v: rtl/amaquad_seq.sv rtl/synth_seq.tcl | seq-kit
	@mkdir -p $(SEQ_OUT)
	TMPDIR=/tmp LIB=$(SEQ_LIB) OUT=$(SEQ_OUT) $(YOSYS) -q -l $(SEQ_OUT)/yosys.log -c rtl/synth_seq.tcl \
	    || { rm -f $@ $(SEQ_OUT)/amaquad_seq.yosys.spice; exit 1; }

$(SEQ_OUT)/amaquad_seq.yosys.spice: $(SEQ_OUT)/amaquad_seq.v

$(SEQ_OUT)/amaquad_seq.spice: $(SEQ_OUT)/amaquad_seq.v $(SEQ_OUT)/amaquad_seq.yosys.spice \
                              scripts/seq_spice.py | seq-kit
	$(PYTHON3) scripts/seq_spice.py $(SEQ_OUT)/amaquad_seq.v $(SEQ_OUT)/amaquad_seq.yosys.spice \
	    $(SEQ_KIT_SP) $(SEQ_KIT_V) $@

# Icarus reads the kit's models as they are; it prints a 'sorry' for each edge-sensitive ifnone path
# in their specify blocks, which it ignores anyway (no -gspecify): the log keeps them, the rule fails
# on anything else. -s names the top: the kit's unused cell modules would otherwise be roots too.
$(SEQ_OUT)/amaquad_seq_cosim.vvp: rtl/amaquad_seq_cosim.v $(SEQ_OUT)/amaquad_seq.v | seq-kit
	$(IVERILOG) -o $@ -s amaquad_seq_cosim $^ $(SEQ_KIT_V) $(SEQ_KIT_UDP) > $(SEQ_OUT)/iverilog.log 2>&1 \
	    || { cat $(SEQ_OUT)/iverilog.log >&2; rm -f $@; exit 1; }
	@if grep -v 'sorry: ifnone with an edge-sensitive path' $(SEQ_OUT)/iverilog.log | grep .; then \
	    rm -f $@; echo "seq: Icarus printed more than the kit's known 'sorry' lines" >&2; exit 1; fi

# The SEQ_COSIM_VVP that the view was made with, rewritten only when it changes: a change remakes the view.
$(SEQ_OUT)/cosim_vvp.txt: seq-always
	@mkdir -p $(SEQ_OUT); echo '$(SEQ_COSIM_VVP)' > $@.tmp; if cmp -s $@.tmp $@; then rm $@.tmp; else mv $@.tmp $@; fi

$(SEQ_OUT)/amaquad_seq_cosim.spice: spice/amaquad_seq_cosim.spice.in $(SEQ_OUT)/amaquad_seq_cosim.vvp \
                                    $(SEQ_OUT)/cosim_vvp.txt
	sed -e 's|@VVP@|$(SEQ_COSIM_VVP)|' spice/amaquad_seq_cosim.spice.in > $@.tmp && mv $@.tmp $@

seq-clean:
	rm -rf $(SEQ_OUT)

.DEFAULT_GOAL := $(SEQ_SAVED_GOAL)
