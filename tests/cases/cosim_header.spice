* The typical corner as signoff's header gives it to a command bench (SIGNOFF_HEADER), for the
* co-simulation tests (tests/test_cosim.py): the kit's models through its .spiceinit's sourcepath
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.option method=gear reltol=1e-3
.temp 27
.param vdd=1.2
.param vddd=1.2
