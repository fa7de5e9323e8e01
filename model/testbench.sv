`timescale 1ns / 1fs

module testbench;

    parameter bit  NOISE = 1'b0;
    parameter int  SEED = 1;
    parameter real STEP = 0.25;

    real vdd, vss, inp, inn, vcm, outp, outn;
    logic clk, pd, ready;

    sampler #(.NOISE(NOISE), .SEED(SEED), .STEP(STEP)) dut (
        .vdd(vdd), .vss(vss), .inp(inp), .inn(inn), .vcm(vcm),
        .outp(outp), .outn(outn), .clk(clk), .pd(pd), .ready(ready)
    );

    // settings from plusargs, times in ns
    function automatic real setting(string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "testbench: no +%s= given", name);
        return value;
    endfunction

    function automatic int opened(string name);
        string path;
        int file;
        if (!$value$plusargs({name, "=%s"}, path))
            return 0;
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "testbench: cannot write %s", path);
        return file;
    endfunction

    // supplies and pd
    initial begin
        vss = 0.0;
        vdd = setting("vdd");
        vcm = setting("vcm");
        pd = 1'b1;
        #(setting("release")) pd = 1'b0;
    end

    // clock
    initial begin
        real high;
        clk = 1'b0;
        high = setting("clock_fall") - setting("clock_rise");
        #(setting("clock_rise"));
        forever begin
            clk = 1'b1;
            #(high);
            clk = 1'b0;
            #(setting("period") - high);
        end
    end

    // differential tone, updated on the model's grid
    initial begin
        real common, amplitude, omega;
        common = setting("common");
        amplitude = setting("amplitude");
        omega = 2.0 * 3.14159265358979 * 1e-9 * setting("frequency");
        forever begin
            inp = common + amplitude * $sin(omega * $realtime);
            inn = 2.0 * common - inp;
            #(STEP);
        end
    end

    // held samples, read as the measurements read the transistor waves
    real vin_delay, vout_delay, vin_late, vout_late, vin_held;
    int record;

    initial begin
        vin_delay = setting("vin_delay");
        vout_delay = setting("vout_delay");
        record = opened("record");
        if (record == 0)
            $fatal(1, "testbench: no +record=FILE given");
        $fdisplay(record, "time vin vout ready");
    end

    always @(inp, inn) vin_late <= #(vin_delay) inp - inn;
    always @(outp, outn) vout_late <= #(vout_delay) outp - outn;
    always @(posedge dut.p2) vin_held = vin_late;
    always @(negedge dut.p2)
        $fdisplay(record, "%.12e %.12e %.12e %0d", 1e-9 * ($realtime - vout_delay), vin_held, vout_late, ready);

    // optional dense wave
    int wave;
    initial begin
        real step;
        wave = opened("wave");
        if (wave != 0) begin
            step = setting("wave_step");
            $fdisplay(wave, "time vdd p2 vin vout middle ready");
            forever begin
                #(step);
                $fdisplay(wave, "%.12e %.6f %.6f %.12e %.12e %.12e %0d", 1e-9 * $realtime, vdd, dut.p2 ? vdd : 0.0,
                          inp - inn, outp - outn, 0.5 * (outp + outn), ready);
            end
        end
    end

    initial begin
        #(setting("stop"));
        $fclose(record);
        if (wave != 0)
            $fclose(wave);
        $finish;
    end

endmodule
