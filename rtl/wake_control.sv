module wake_control (
    input  logic track_drive,
    input  logic stopped,
    output logic ready
);

    logic [1:0] count;

    // each falling edge of track_drive ends one track phase, so one sample
    // reset by the release latch rather than by pd, because a short pd ends
    // before the fall of track_drive that it forces
    always_ff @(negedge track_drive or posedge stopped) begin
        if (stopped) begin
            count <= 2'd0;
            ready <= 1'b0;
        end else begin
            if (count != 2'd3)
                count <= count + 2'd1;
            ready <= (count == 2'd3);
        end
    end

endmodule
