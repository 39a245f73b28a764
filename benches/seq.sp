* seq bench: the synthesised wake-up sequencer alone, at transistor level (kit stdcells).
* The deck .includes amaquad_seq (build/seq/amaquad_seq.spice, made by `make seq`); signoff supplies
* the kit's stdcell netlists, models, temperature and {vddd}. clk (8 MHz) and pd reach the sequencer through
* kit inverters (sg13g2_inv_2) from 0.3 ns pulse sources, on their own supply, so that the
* sequencer's supply source measures the sequencer alone; each output is loaded with about 50 fF of
* cap_cmim. pd is high for the first 1 us with the clock running, then falls 20 ns after a clk
* rising edge (tpd).
* Figures:
*   ipd_na          mean vddd current, pd = 1 and the clock running (0.5-1.0 us, four periods)
*   bias_us         pd falling to bias_en rising
*   clk_en_lag_ns   bias_en rising to clk_en rising (clk_en's own sg13g2_buf_1 from bias_en)
*   rst_release_us  pd falling to rst_int falling
*   fast_us         fast high time (N_SETTLE = 4 periods, 0.5 us)
*   ready_us        pd falling to ready rising
*   wake_cycles     rst_int falling - bias_en rising, in clock periods (N_WAKE = 6)
*   settle_cycles   ready rising - rst_int falling, in clock periods (N_SETTLE = 4)
*   iready_na       mean vddd current in the end state, gate closed, clock running (last 1 us)
*   pd_state_err_mv worst distance of the five outputs from their power-down levels at 0.9 us
*   end_state_err_mv worst distance of the five outputs from the end state at the end of the run

.include ../build/seq/amaquad_seq.spice

.param tclk = 125n
.param tpd = 1.03u
.param tstop = 4u

* supplies: the sequencer's own source, and one for the bench's drivers
vseq vddd_s 0 {vddd}
vdrv vddd_d 0 {vddd}
vss vss 0 0

* clk: the pulse source is the complement, so the clk pin rises at 10 ns + k tclk
vclk clkb 0 pulse({vddd} 0 10n 0.3n 0.3n {tclk/2-0.3n} {tclk})
xiclk clk clkb vddd_d vss sg13g2_inv_2
* pd: high until tpd (the source is the complement)
vpd pdb 0 pwl(0 0 {tpd} 0 {tpd+0.3n} {vddd})
xipd pd pdb vddd_d vss sg13g2_inv_2

xdut clk pd bias_en clk_en rst_int fast ready vddd_s vss amaquad_seq

* output loads, about 50 fF each
xc1 bias_en 0 cap_cmim w=5.8u l=5.8u
xc2 clk_en 0 cap_cmim w=5.8u l=5.8u
xc3 rst_int 0 cap_cmim w=5.8u l=5.8u
xc4 fast 0 cap_cmim w=5.8u l=5.8u
xc5 ready 0 cap_cmim w=5.8u l=5.8u

* the corner's supply, the clock period and the run length, for the control section
.csparam vt={vddd}
.csparam tck={tclk}
.csparam tend={tstop}

.control
set num_threads=1
save v(pd) v(bias_en) v(clk_en) v(rst_int) v(fast) v(ready) i(vseq)
tran 2n $&tend
let vh = vt/2
let tq = tend - 1u
* timing, each from pd falling; a missing crossing leaves its vector undefined and voids the run
meas tran t_pd when v(pd)=$&vh fall=1
meas tran t_bias when v(bias_en)=$&vh rise=1
meas tran t_clk_en when v(clk_en)=$&vh rise=1
meas tran t_rel when v(rst_int)=$&vh fall=1
meas tran t_fast_on when v(fast)=$&vh rise=1
meas tran t_fast_off when v(fast)=$&vh fall=1
meas tran t_ready when v(ready)=$&vh rise=1
let bias_us = (t_bias - t_pd)*1e6
let clk_en_lag_ns = (t_clk_en - t_bias)*1e9
let rst_release_us = (t_rel - t_pd)*1e6
let fast_us = (t_fast_off - t_fast_on)*1e6
let ready_us = (t_ready - t_pd)*1e6
let wake_cycles = (t_rel - t_bias)/tck
let settle_cycles = (t_ready - t_rel)/tck
* supply current: power-down with the clock running (four periods), and the end state (gate closed)
meas tran q_pd integ i(vseq) from=0.5u to=1.0u
meas tran q_end integ i(vseq) from=$&tq to=$&tend
let ipd_na = -q_pd/0.5u*1e9
let iready_na = -q_end/1u*1e9
* levels: power-down (bias_en clk_en rst_int fast ready = 0 0 1 0 0) at 0.9 us, end state
* (1 1 0 0 1) at the end of the run
meas tran b0 find v(bias_en) at=0.9u
meas tran c0 find v(clk_en) at=0.9u
meas tran r0 find v(rst_int) at=0.9u
meas tran f0 find v(fast) at=0.9u
meas tran y0 find v(ready) at=0.9u
meas tran b1 find v(bias_en) at=$&tend
meas tran c1 find v(clk_en) at=$&tend
meas tran r1 find v(rst_int) at=$&tend
meas tran f1 find v(fast) at=$&tend
meas tran y1 find v(ready) at=$&tend
let e0 = abs(vector(5))
let e0[0] = abs(b0)
let e0[1] = abs(c0)
let e0[2] = abs(vt - r0)
let e0[3] = abs(f0)
let e0[4] = abs(y0)
let e1 = abs(vector(5))
let e1[0] = abs(vt - b1)
let e1[1] = abs(vt - c1)
let e1[2] = abs(r1)
let e1[3] = abs(f1)
let e1[4] = abs(vt - y1)
let pd_state_err_mv = 1e3*vecmax(e0)
let end_state_err_mv = 1e3*vecmax(e1)
print ipd_na iready_na
print bias_us clk_en_lag_ns rst_release_us fast_us ready_us
print wake_cycles settle_cycles
print pd_state_err_mv end_state_err_mv
* the run's cost: accepted and rejected timepoints, CPU-s of the analysis (the cost table)
rusage everything
.endc

.end
