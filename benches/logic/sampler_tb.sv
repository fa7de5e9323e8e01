`timescale 1ns / 1ps

module sampler_tb;

    localparam real VDD = 1.2;
    localparam real PERIOD = 500.0;
    localparam real SETTLE = 50.0;
    localparam int EPISODES = 400;

    real vdd = VDD;
    real vss = 0.0;
    real inp = 0.45;
    real inn = 0.15;
    real vcm = 0.3;
    real outp, outn;
    logic clk = 1'b0;
    logic pd = 1'b1;
    logic ready;

    sampler dut (
        .vdd(vdd), .vss(vss), .inp(inp), .inn(inn), .vcm(vcm),
        .outp(outp), .outn(outn), .clk(clk), .pd(pd), .ready(ready)
    );

    // reference at the pins: the release latch sets while clk and pd are
    // both low, and every high phase of clk that starts with the latch set
    // is one sample when it ends
    logic released = 1'b0;
    logic sampling = 1'b0;
    int samples = 0;
    realtime last_change = 0;
    int checks = 0;
    int failures = 0;
    int early = 0;
    int late = 0;

    always @(clk or pd) begin
        last_change = $realtime;
        if (pd) begin
            released = 1'b0;
            sampling = 1'b0;
            samples = 0;
        end else if (!clk) begin
            if (sampling)
                samples = samples + 1;
            sampling = 1'b0;
            released = 1'b1;
        end else if (released) begin
            sampling = 1'b1;
        end
    end

    function automatic logic expected();
        return !pd && samples >= 4;
    endfunction

    task automatic check();
        if ($realtime - last_change < SETTLE)
            return;
        checks++;
        if (ready !== expected()) begin
            failures++;
            if (ready === 1'b1)
                early++;
            else
                late++;
            if (failures <= 10)
                $display("mismatch at %0.1f ns: ready %b, expected %b after %0d samples, pd %b",
                         $realtime, ready, expected(), samples, pd);
        end
    endtask

    // checks every 10 ns once the pins have been still for the settling time
    initial forever begin
        #10;
        check();
    end

    // stimulus
    int seed = 1;
    int episode;
    int cycles;
    int action;
    real stop;
    real offset;

    task automatic run_cycles(input int count);
        repeat (count) begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    endtask

    // one cycle of clk with pd set to level at a random point of it
    task automatic cycle_with_pd(input logic level);
        offset = $urandom(seed) % 500;
        offset = offset + ($urandom(seed) % 1000) / 1000.0;
        clk = 1'b1;
        if (offset < PERIOD / 2) begin
            #(offset);
            pd = level;
            #(PERIOD / 2 - offset);
            clk = 1'b0;
            #(PERIOD / 2);
        end else begin
            #(PERIOD / 2);
            clk = 1'b0;
            #(offset - PERIOD / 2);
            pd = level;
            #(PERIOD - offset);
        end
    endtask

    // pd raised for a random time, with clk low in between
    task automatic pulse_pd();
        cycle_with_pd(1'b1);
        #(($urandom(seed) % 3000) + 1);
        cycle_with_pd(1'b0);
    endtask

    // pd raised for 1 to 20 ns at a random point of one cycle, mostly in its
    // track phase, with clk left low until the pulse has ended
    task automatic short_pd();
        real start;
        real width;
        start = $urandom(seed) % 250;
        if ($urandom(seed) % 4 == 0)
            start = $urandom(seed) % 500;
        start = start + ($urandom(seed) % 1000) / 1000.0;
        width = 1.0 + ($urandom(seed) % 19000) / 1000.0;
        fork
            run_cycles(1);
            begin
                #(start);
                pd = 1'b1;
                #(width);
                pd = 1'b0;
            end
        join
    endtask

    initial begin
        void'($value$plusargs("seed=%d", seed));
        #1000;
        pd = 1'b0;

        for (episode = 0; episode < EPISODES; episode++) begin
            action = $urandom(seed) % 5;
            cycles = $urandom(seed) % 8;
            run_cycles(cycles);
            case (action)
                0: pulse_pd();
                // clk stopped high, well inside the 1 ms allowed with pd low
                1: begin
                    stop = ($urandom(seed) % 5000) + 250;
                    clk = 1'b1;
                    #(stop);
                    clk = 1'b0;
                    #(PERIOD / 2);
                end
                // clk stopped low for any time
                2: begin
                    stop = ($urandom(seed) % 20000) + 250;
                    clk = 1'b0;
                    #(stop);
                end
                3: run_cycles(1);
                4: short_pd();
            endcase
        end
        run_cycles(8);

        $display("checks = %0d", checks);
        $display("ready_early = %0d", early);
        $display("ready_late = %0d", late);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
