* wakeup: from a power-down state with its floating nodes drifted to a rail (R3, R13, R15) to ready
* pd falls pd_skew_ns after the rising clock edge at 0.5 us. The switched plates of C3 and C5, which
* floated in power-down in the first cut and are now held there by small switches (bottom plates at
* vcm, top plates at vcmi, R26), start at drift * vdda (.ic), so the run shows that power-down brings
* them back from either rail before pd falls; everything that power-down parks starts where it
* parks it. meas/wakeup.py prints the time to ready, the time until the output common mode stays
* within 10 mV of its final value, and at the ready edge the output common-mode error, each virtual
* ground's common-mode error from its settled value and the differential output.
.include ../spice/integrators.spice
.include ../spice/amaquad.spice
* the sequencer at transistor level (R14)
.include ../build/seq/amaquad_seq.spice
.param pd_skew_ns=0 drift=0
.param tpd={0.5u+pd_skew_ns*1n}
vsp vsp 0 {vdd/2}
vsn vsn 0 {vdd/2}
.include fixture.spice
.ic v(xdut.xint.xnet.c5pb)={drift*vdd} v(xdut.xint.xnet.c5nb)={drift*vdd} v(xdut.xint.xnet.c3pb)={drift*vdd} v(xdut.xint.xnet.c3nb)={drift*vdd}
.ic v(xdut.xint.xnet.c5pt)={drift*vdd} v(xdut.xint.xnet.c5nt)={drift*vdd} v(xdut.xint.xnet.c3pt)={drift*vdd} v(xdut.xint.xnet.c3nt)={drift*vdd}
.control
set num_threads=1
save v(clk) v(pd) v(ready) v(outp) v(outn) v(xdut.xint.g1p) v(xdut.xint.g1n) v(xdut.xint.g2p) v(xdut.xint.g2n)
tran 1n 4.5u uic
wrdata wakeup.txt v(clk) v(pd) v(ready) v(outp) v(outn) v(xdut.xint.g1p) v(xdut.xint.g1n) v(xdut.xint.g2p) v(xdut.xint.g2n)
rusage everything
.endc
.end
