`timescale 1ns / 1fs

module pair_tb;

    localparam real VDD = 1.2;
    localparam real COMMON = 0.3;
    localparam real AMPLITUDE = 0.2;
    localparam real FREQUENCY = 937.5e3;
    localparam real PERIOD = 500.0;
    localparam real HIGH = 250.0;
    localparam real CLOCK_RISE = 0.5;
    localparam real RELEASE = 600.5;
    localparam real STOP = 19050.0;
    localparam real STEP = 0.25;
    localparam real WAVE_STEP = 0.5;

    real vdd = VDD;
    real vss = 0.0;
    real vcm = COMMON;
    real inp, inn;
    real outp_i, outn_i, outp_q, outn_q;
    logic clk = 1'b0;
    logic pd = 1'b1;
    logic ready_i, ready_q;

    // each channel's file comes as a define, because an empty one would let
    // both channels fall back to the same +params file
`ifndef PARAMS_I
`define PARAMS_I ""
`endif
`ifndef PARAMS_Q
`define PARAMS_Q ""
`endif

    initial
        if (`PARAMS_I == "" || `PARAMS_Q == "")
            $fatal(1, "pair_tb: compile with -DPARAMS_I=\"FILE\" and -DPARAMS_Q=\"FILE\"");

    // channels on one clock, each with its own parameter file
    sampler #(.STEP(STEP), .PARAMS(`PARAMS_I)) channel_i (
        .vdd(vdd), .vss(vss), .inp(inp), .inn(inn), .vcm(vcm),
        .outp(outp_i), .outn(outn_i), .clk(clk), .pd(pd), .ready(ready_i)
    );

    sampler #(.STEP(STEP), .PARAMS(`PARAMS_Q)) channel_q (
        .vdd(vdd), .vss(vss), .inp(inp), .inn(inn), .vcm(vcm),
        .outp(outp_q), .outn(outn_q), .clk(clk), .pd(pd), .ready(ready_q)
    );

    // pd released in the second track phase
    initial #(RELEASE) pd = 1'b0;

    // clock, high for track
    initial begin
        #(CLOCK_RISE);
        forever begin
            clk = 1'b1;
            #(HIGH);
            clk = 1'b0;
            #(PERIOD - HIGH);
        end
    end

    // differential tone on the model's grid
    initial forever begin
        inp = COMMON + AMPLITUDE * $sin(2.0 * 3.14159265358979 * 1e-9 * FREQUENCY * $realtime);
        inn = 2.0 * COMMON - inp;
        #(STEP);
    end

    // wave with the hold phase of channel_i as p2
    int wave;
    string path;

    initial begin
        if (!$value$plusargs("wave=%s", path))
            $fatal(1, "pair_tb: no +wave=FILE given");
        wave = $fopen(path, "w");
        if (wave == 0)
            $fatal(1, "pair_tb: cannot write %s", path);
        $fdisplay(wave, "time vdd p2 source_i vout_i source_q vout_q");
        forever begin
            #(WAVE_STEP);
            $fdisplay(wave, "%.12e %.6f %.6f %.12e %.12e %.12e %.12e", 1e-9 * $realtime, vdd,
                      channel_i.p2 ? vdd : 0.0, inp - inn, outp_i - outn_i, inp - inn, outp_q - outn_q);
        end
    end

    initial begin
        #(STOP);
        $fclose(wave);
        $finish;
    end

endmodule
