module wake_control (
    input  logic track_drive,
    input  logic pd,
    output logic ready
);

    logic [1:0] count;

    // each falling edge of track_drive ends one track phase, so one sample
    always_ff @(negedge track_drive or posedge pd) begin
        if (pd) begin
            count <= 2'd0;
            ready <= 1'b0;
        end else begin
            if (count != 2'd3)
                count <= count + 2'd1;
            ready <= (count == 2'd3);
        end
    end

endmodule
