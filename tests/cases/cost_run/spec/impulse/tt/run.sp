* a whole-macro run of the cost table's test: 4 transistors and 5 others once flattened
.lib /nowhere/models.lib mos_tt
.include cells.spice
vdd vdd 0 1.2
xdut a b vdd dut
.control
* lines of the control section are no devices
tran 1n 1u
rusage everything
.endc
.end
