`timescale 1ns / 1ps

// outputs after reset with every other input unknown, then with each input
// at both levels: ready of wake_control and every output of the model must
// be known
module reset_tb;

    logic track_drive;
    logic stopped;
    logic ready_logic;

    real vdd = 1.2;
    real vss = 0.0;
    real inp = 0.3;
    real inn = 0.3;
    real vcm = 0.3;
    real outp, outn;
    logic clk;
    logic pd;
    logic ready_model;

    int unknowns = 0;
    int checks = 0;

    wake_control logic_only (.track_drive(track_drive), .stopped(stopped), .ready(ready_logic));

    sampler model (
        .vdd(vdd), .vss(vss), .inp(inp), .inn(inn), .vcm(vcm),
        .outp(outp), .outn(outn), .clk(clk), .pd(pd), .ready(ready_model)
    );

    task automatic check(input string label);
        checks += 3;
        if ($isunknown(ready_logic)) begin
            unknowns++;
            $display("%s: wake_control ready is %b", label, ready_logic);
        end
        if ($isunknown(ready_model)) begin
            unknowns++;
            $display("%s: model ready is %b", label, ready_model);
        end
        // a real is unknown when it is not a number
        if (outp != outp || outn != outn) begin
            unknowns++;
            $display("%s: model outputs are not numbers", label);
        end
    endtask

    initial begin
        track_drive = 1'bx;
        stopped = 1'bx;
        clk = 1'bx;
        pd = 1'bx;
        #10;
        stopped = 1'b1;
        pd = 1'b1;
        #10;
        check("inputs unknown");

        track_drive = 1'b0;
        clk = 1'b0;
        #10;
        check("inputs low");

        track_drive = 1'b1;
        clk = 1'b1;
        #10;
        check("inputs high");

        track_drive = 1'bz;
        clk = 1'bz;
        #10;
        check("inputs floating");

        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
