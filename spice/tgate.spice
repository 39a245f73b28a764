* tgate: unit transmission gate of the amaquad switch network (IHP SG13G2, sg13_lv devices).
* Ports: a b (switched terminals, symmetric), en (NMOS gate, high = on), enb (PMOS gate, exact
* complement of en), vdda vss (PMOS n-well and NMOS substrate).
* One unit; the integrators scale it with m= (m=2 for the 1.12 pF bottom-plate paths).
* Sizing (see benches/tgate.sp for the figures):
* - the NMOS carries the virtual-ground switches at vcmi = 0.30 V alone; the PMOS helps at vcm
*   = vdda/2 +- 0.15 V, where both devices have little overdrive; Wp = 2 Wn for the lower hole
*   mobility (ron over vcm +- 0.15 V at tt: 0.43-0.85 kohm a unit).
* - Wn = 5u: one unit is 0.82 kohm at vcm at tt (0.31 at ff_hot, 0.23 at vcmi); m=2 gives 0.41 kohm
*   (R C = 0.46 ns into 1.12 pF). ss_cold misses: 12.6 kohm a unit at vcm (6.3 kohm, 7 ns, at m=2),
*   as a mid-rail gate has 0.05-0.10 V of overdrive there; at vcmi it is 0.47 kohm. Closing it needs
*   a bootstrapped NMOS (Vgs = vdda): the same 5u NMOS then gives 0.17 kohm at ss_cold.
* - L = 0.13u (minimum): on-resistance and channel charge both scale with L.
* - Gate load a unit: en 6.6 fF, enb 11 fF (charge over a full swing, tt). Opening into 0.56 pF
*   moves the plate by +4 mV at vcm and +2 mV at vcmi (n and p charges partly cancel); the same in
*   both halves, so it is common mode in the differential paths.
* - Diffusions: as=ad=W*0.34u, ps=pd=2*(W+0.34u) (one finger, contact on each side).
.subckt tgate a b en enb vdda vss
xmn a en b vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u m=1
xmp a enb b vdda sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=1
.ends tgate
