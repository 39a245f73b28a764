* lvlshift_cell: one level shifter alone (spice/lvlshift.spice), its input from a kit inv_1 on vddd,
* 30 fF on its output (about the gate load of a kit inv_4 and its wiring).
* 0-50 ns     vdda ramps up, vddd at 0 V:            out_nosupply_mv (out at 0.4 us, from vss)
* 0.5-0.6 us  vddd ramps up, in low
* 1.0-1.3 us  three 8 MHz pulses on in:                 tdr_ns (in rising to out rising, 50% of each
*                                                      supply), tdf_ns (falling), first pulse
* 1.6 us      in rises and stays high
* 2.5-2.6 us  vddd falls to 0 V with in high:          out_drop_mv (out at 3 us), tdrop_ns (vddd at
*                                                      half its level to out under 0.1 vdda)
* ilow_na, ihigh_na: mean current into vdda with in steady low (0.8-0.95 us) and high (2.2-2.45 us).
vdda vdda 0 pwl(0 0 50n {vdd})
vddd vddd 0 pwl(0 0 0.5u 0 0.6u {vddd} 2.5u {vddd} 2.6u 0)
vss vss 0 0
* the driver's input is in's complement: 0.3 ns edges
vinx inx 0 pwl(0 {vddd} 1u {vddd} 1.0003u 0 1.0625u 0 1.0628u {vddd} 1.125u {vddd} 1.1253u 0
+ 1.1875u 0 1.1878u {vddd} 1.25u {vddd} 1.2503u 0 1.3125u 0 1.3128u {vddd} 1.6u {vddd} 1.6003u 0)
xdrv in inx vddd vss sg13g2_inv_1
xdut in out vddd vdda vss lvlshift
cl out 0 30f
.control
set num_threads=1
tran 0.05n 3u uic
* each line against its own supply's full level: 0.5 is mid-supply
let ua = maximum(v(vdda))
let ud = maximum(v(vddd))
let nin = v(in)/ud
let nout = v(out)/ua
let ndd = v(vddd)/ud
meas tran vns find v(out) at=0.4u
meas tran tr trig nin val=0.5 rise=1 targ nout val=0.5 rise=1
meas tran tf trig nin val=0.5 fall=1 targ nout val=0.5 fall=1
meas tran ql integ vdda#branch from=0.8u to=0.95u
meas tran qh integ vdda#branch from=2.2u to=2.45u
meas tran vdr find v(out) at=3u
meas tran tdr trig ndd val=0.5 fall=1 targ nout val=0.1 fall=1 td=2.4u
let out_nosupply_mv = 1e3*vns
let tdr_ns = 1e9*tr
let tdf_ns = 1e9*tf
let ilow_na = -1e9*ql/0.15e-6
let ihigh_na = -1e9*qh/0.25e-6
let out_drop_mv = 1e3*vdr
let tdrop_ns = 1e9*tdr
print out_nosupply_mv tdr_ns tdf_ns ilow_na ihigh_na out_drop_mv tdrop_ns
.endc
.end
