* clkgen bench: clk from a kit inverter (sg13g2_inv_2 on vddd, fed with 0.3 ns edges), clk_en from
* a kit inverter, 0 for the first three clock periods (parked, clock running) and 1 after 400 ns.
* Each of the eight outputs carries a switch load of about 0.3 pF: 100u of NMOS gate on each true line
* and 200u of PMOS gate on each complement (the first cut's 20 tgate units) plus a cap_cmim for the
* wiring. The switch network of spice/integrators.spice now loads the lines less (p1 and p2 about
* 70 fF of NMOS gate, p1d and p2d the small gates of the bootstrap cells), so this load is an upper
* bound.
* Figures (50% crossings, vdda-normalised):
*  nonoverlap_ns: least gap between the last line of the family that closes and the first line of
*    the family that opens (complements counted inverted), at both clock edges of two periods
*  delay_p1_min_ns/_max_ns, delay_p2_min_ns/_max_ns: p1d after p1 (and p1db after p1b), rise and fall
*  skew_ns: worst |t(pX) - t(pXb)| between a phase and its complement
*  edge_ns: worst 10-90% edge of the eight outputs
*  idd_ua: mean vdda current over four whole clock periods, running
*  ipark_na: mean vdda current over two whole clock periods with clk_en = 0 and the clock running

.param tper = 125n
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
* clock: pulse with 0.3 ns edges into the kit inverter, clk rises at 62.5 ns + k tper
vclkin clkin 0 pulse(0 {vddd} 0 0.3n 0.3n {tper/2-0.3n} {tper})
xiclk clk clkin vddd vss sg13g2_inv_2
* clk_en: its inverter's input falls at 400 ns (clk low), so clk_en rises there
venin enin 0 pwl(0 {vddd} 400n {vddd} 400.3n 0)
xien clk_en enin vddd vss sg13g2_inv_2

xdut clk clk_en p1 p1b p1d p1db p2 p2b p2d p2db vdda vss clkgen

* switch load per line: 100u of NMOS gate gives about 130 fF on each true line and 200u of PMOS gate
* about 220 fF on each complement (single kit devices, no m=, R18); cap_cmim (wiring across the
* integrators) tops each up to about 0.3 pF
* the load's n-wells sit on their own supply (vddl), so that idd and ipark are the generator's own
* current (the switches' junction leakage belongs to the integrators)
vddl vddl 0 {vdd}
vcm vcm 0 {vdd/2}
xl1n vcm p1 vcm vss sg13_lv_nmos w=100u l=0.13u ng=1 as=34p ad=34p ps=200.7u pd=200.7u
xl1p vcm p1b vcm vddl sg13_lv_pmos w=200u l=0.13u ng=1 as=68p ad=68p ps=400.7u pd=400.7u
xl2n vcm p1d vcm vss sg13_lv_nmos w=100u l=0.13u ng=1 as=34p ad=34p ps=200.7u pd=200.7u
xl2p vcm p1db vcm vddl sg13_lv_pmos w=200u l=0.13u ng=1 as=68p ad=68p ps=400.7u pd=400.7u
xl3n vcm p2 vcm vss sg13_lv_nmos w=100u l=0.13u ng=1 as=34p ad=34p ps=200.7u pd=200.7u
xl3p vcm p2b vcm vddl sg13_lv_pmos w=200u l=0.13u ng=1 as=68p ad=68p ps=400.7u pd=400.7u
xl4n vcm p2d vcm vss sg13_lv_nmos w=100u l=0.13u ng=1 as=34p ad=34p ps=200.7u pd=200.7u
xl4p vcm p2db vcm vddl sg13_lv_pmos w=200u l=0.13u ng=1 as=68p ad=68p ps=400.7u pd=400.7u
xc1 p1 vss cap_cmim w=10.6u l=10.6u
xc2 p1d vss cap_cmim w=10.6u l=10.6u
xc3 p2 vss cap_cmim w=10.6u l=10.6u
xc4 p2d vss cap_cmim w=10.6u l=10.6u
xc5 p1b vss cap_cmim w=7.2u l=7.2u
xc6 p1db vss cap_cmim w=7.2u l=7.2u
xc7 p2b vss cap_cmim w=7.2u l=7.2u
xc8 p2db vss cap_cmim w=7.2u l=7.2u

.control
set num_threads=1
save vdda#branch v(vdda) v(clk) v(clk_en) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db)
* reltol 1e-5 for the whole run: at 1e-4 the integration error (tens of aC a period) exceeds the
* ss_cold parked leakage (under 1 nA), and the ss_cold operating point did not converge (clk node)
option reltol=1e-5
tran 20p 1025n
let u = v(vdda)
let n1 = v(p1)/u
let n1b = v(p1b)/u
let n1d = v(p1d)/u
let n1db = v(p1db)/u
let n2 = v(p2)/u
let n2b = v(p2b)/u
let n2d = v(p2d)/u
let n2db = v(p2db)/u
* windows start and end between clock edges (edges at k x 62.5 ns): parked 95 .. 345 ns,
* running 525 .. 1025 ns (four periods)
meas tran qpark integ vdda#branch from=95n to=345n
meas tran qrun integ vdda#branch from=525n to=1025n
let ipark_na = -1e9*qpark/250e-9
let idd_ua = -1e6*qrun/500e-9
print idd_ua ipark_na

* pairwise max/min: mx(a,b) = (a+b+|a-b|)/2, mn(a,b) = (a+b-|a-b|)/2
let nov = 1
let dmin1 = 1
let dmax1 = 0
let dmin2 = 1
let dmax2 = 0
let skw = 0
let edg = 0
* clk rises at 562.5 and 687.5 ns (p2 family closes, p1 opens), falls at 625 and 750 ns
foreach te 560n 685n
  meas tran c2f when n2=0.5 fall=1 td=$te
  meas tran c2bf when n2b=0.5 rise=1 td=$te
  meas tran c2df when n2d=0.5 fall=1 td=$te
  meas tran c2dbf when n2db=0.5 rise=1 td=$te
  meas tran o1r when n1=0.5 rise=1 td=$te
  meas tran o1br when n1b=0.5 fall=1 td=$te
  meas tran o1dr when n1d=0.5 rise=1 td=$te
  meas tran o1dbr when n1db=0.5 fall=1 td=$te
  let lastc = (c2f+c2bf+abs(c2f-c2bf))/2
  let lastc = (lastc+c2df+abs(lastc-c2df))/2
  let lastc = (lastc+c2dbf+abs(lastc-c2dbf))/2
  let firsto = (o1r+o1br-abs(o1r-o1br))/2
  let firsto = (firsto+o1dr-abs(firsto-o1dr))/2
  let firsto = (firsto+o1dbr-abs(firsto-o1dbr))/2
  let gap = firsto - lastc
  if gap < nov
    let nov = gap
  end
  foreach dd o1dr-o1r o1dbr-o1br
    let dv = $dd
    if dv < dmin1
      let dmin1 = dv
    end
    if dv > dmax1
      let dmax1 = dv
    end
  end
  foreach dd c2df-c2f c2dbf-c2bf
    let dv = $dd
    if dv < dmin2
      let dmin2 = dv
    end
    if dv > dmax2
      let dmax2 = dv
    end
  end
  foreach dd o1r-o1br o1dr-o1dbr c2f-c2bf c2df-c2dbf
    let dv = abs($dd)
    if dv > skw
      let skw = dv
    end
  end
end
foreach te 622n 747n
  meas tran c1f when n1=0.5 fall=1 td=$te
  meas tran c1bf when n1b=0.5 rise=1 td=$te
  meas tran c1df when n1d=0.5 fall=1 td=$te
  meas tran c1dbf when n1db=0.5 rise=1 td=$te
  meas tran o2r when n2=0.5 rise=1 td=$te
  meas tran o2br when n2b=0.5 fall=1 td=$te
  meas tran o2dr when n2d=0.5 rise=1 td=$te
  meas tran o2dbr when n2db=0.5 fall=1 td=$te
  let lastc = (c1f+c1bf+abs(c1f-c1bf))/2
  let lastc = (lastc+c1df+abs(lastc-c1df))/2
  let lastc = (lastc+c1dbf+abs(lastc-c1dbf))/2
  let firsto = (o2r+o2br-abs(o2r-o2br))/2
  let firsto = (firsto+o2dr-abs(firsto-o2dr))/2
  let firsto = (firsto+o2dbr-abs(firsto-o2dbr))/2
  let gap = firsto - lastc
  if gap < nov
    let nov = gap
  end
  foreach dd c1df-c1f c1dbf-c1bf
    let dv = $dd
    if dv < dmin1
      let dmin1 = dv
    end
    if dv > dmax1
      let dmax1 = dv
    end
  end
  foreach dd o2dr-o2r o2dbr-o2br
    let dv = $dd
    if dv < dmin2
      let dmin2 = dv
    end
    if dv > dmax2
      let dmax2 = dv
    end
  end
  foreach dd c1f-c1bf c1df-c1dbf o2r-o2br o2dr-o2dbr
    let dv = abs($dd)
    if dv > skw
      let skw = dv
    end
  end
end
* 10-90% edges of every output over one period (555 .. 680 ns)
foreach nd n1 n1b n1d n1db n2 n2b n2d n2db
  meas tran tr trig $nd val=0.1 rise=1 td=555n targ $nd val=0.9 rise=1 td=555n
  meas tran tf trig $nd val=0.9 fall=1 td=555n targ $nd val=0.1 fall=1 td=555n
  if tr > edg
    let edg = tr
  end
  if tf > edg
    let edg = tf
  end
end
let nonoverlap_ns = 1e9*nov
let delay_p1_min_ns = 1e9*dmin1
let delay_p1_max_ns = 1e9*dmax1
let delay_p2_min_ns = 1e9*dmin2
let delay_p2_max_ns = 1e9*dmax2
let skew_ns = 1e9*skw
let edge_ns = 1e9*edg
print nonoverlap_ns delay_p1_min_ns delay_p1_max_ns delay_p2_min_ns delay_p2_max_ns skew_ns edge_ns
* the run's cost: accepted and rejected timepoints, CPU-s of the analysis (the cost table)
rusage everything
.endc
.end
