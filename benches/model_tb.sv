// model_tb: the real-number model (model/amaquad_model.sv) in the impulse bench's surroundings
// (benches/impulse.sp, benches/fixture.spice): 8 MHz clock rising at t = 0, pd falling at 0.26 us,
// vcm = vdda / 2, the input about vcm. Icarus Verilog, -g2012. Plusargs:
//   +amaquad_params=FILE   the model's parameters (read by the model)
//   +out=FILE              one line per falling clock edge: time (ns), u = inp - inn at that edge,
//                          outp - outn just after the model's update at that edge (the output at
//                          the end of phase 1), ready
//   +mode=impulse          one clock period of u = AMP from TPULSE_NS (default 3530 ns, mid-phase
//                          as in benches/impulse.sp), recorded from 0 to 27.6 us (the deck's 27.6 us)
//   +mode=tone             u = AMP sin(2 pi FREQ_HZ t) from TONE_NS (default 2000 ns, after ready),
//                          recorded for SAMPLES falling edges from SETTLE_NS on
//   +amp=AMP (V, differential)  +freq_hz=F  +samples=N  +settle_ns=T  +vdda=V (default 1.2)
// The input is set 10 ps before each clock edge to its value at that edge: the model reads it only
// at the edges (and at the release from reset), so this is the continuous input at those instants.
// The last line of the output is END; a run that stops before it did not finish.
`timescale 1ns / 1ps
module model_tb;
    localparam real TCLK = 125.0;
    localparam real TPD = 260.0;

    real   inp, inn, outp, outn, vcm, iref, vdda, vddd, vss;
    logic  clk = 1'b0;
    logic  pd;          // unknown at power-up, 1 from 1 ns (the flip-flops' reset needs its edge)
    wire   ready;
    string mode, out;
    real   amp, freq, tpulse, tone_ns, settle_ns, t_end;
    int    samples, fd, count;

    amaquad_model dut (.inp(inp), .inn(inn), .outp(outp), .outn(outn), .vcm(vcm), .iref(iref),
                       .clk(clk), .pd(pd), .ready(ready), .vdda(vdda), .vddd(vddd), .vss(vss));

    function automatic real stimulus(input real t);
        if (mode == "impulse")
            return (t >= tpulse && t < tpulse + TCLK) ? amp : 0.0;
        return (t >= tone_ns) ? amp * $sin(2.0 * 3.14159265358979323846 * freq * t * 1e-9) : 0.0;
    endfunction

    task automatic set_input(input real t);
        inp = vcm + stimulus(t) / 2;
        inn = vcm - stimulus(t) / 2;
    endtask

    initial begin
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb: give +mode=impulse or +mode=tone");
        if (mode != "impulse" && mode != "tone") $fatal(1, "model_tb: unknown mode %s", mode);
        if (!$value$plusargs("out=%s", out)) $fatal(1, "model_tb: give +out=FILE");
        if (!$value$plusargs("amp=%f", amp)) $fatal(1, "model_tb: give +amp=AMP");
        if (!$value$plusargs("vdda=%f", vdda)) vdda = 1.2;
        if (!$value$plusargs("tpulse_ns=%f", tpulse)) tpulse = 3530.0;
        if (!$value$plusargs("tone_ns=%f", tone_ns)) tone_ns = 2000.0;
        if (mode == "tone") begin
            if (!$value$plusargs("freq_hz=%f", freq)) $fatal(1, "model_tb: give +freq_hz=F");
            if (!$value$plusargs("samples=%d", samples)) $fatal(1, "model_tb: give +samples=N");
            if (!$value$plusargs("settle_ns=%f", settle_ns)) $fatal(1, "model_tb: give +settle_ns=T");
            t_end = settle_ns + (samples + 1) * TCLK;
        end else begin
            settle_ns = 0.0;
            samples = 0;
            t_end = 27600.0;
        end
        vddd = vdda;
        vss = 0.0;
        iref = 0.5;
        vcm = vdda / 2;
        set_input(0.0);
        fd = $fopen(out, "w");
        if (fd == 0) $fatal(1, "model_tb: cannot write %s", out);
        count = 0;
        #1.0 pd = 1'b1;
        #(TPD - 1.0) pd = 1'b0;
    end

    // clock: rises at 0, 125 ns, ...; the input takes its value 10 ps before each edge
    initial begin
        #0.0 clk = 1'b1;
        forever begin
            #(TCLK / 2 - 0.01) set_input($realtime + 0.01);
            #0.01 clk = ~clk;
        end
    end

    always @(negedge clk) begin
        #0.001;
        if ($realtime >= settle_ns && (mode == "impulse" || count < samples)) begin
            $fdisplay(fd, "%.4f %.12e %.12e %0d", $realtime - 0.001, inp - inn, outp - outn, ready);
            count++;
        end
        if ($realtime >= t_end) begin
            $fdisplay(fd, "END");
            $fclose(fd);
            $finish;
        end
    end
endmodule
