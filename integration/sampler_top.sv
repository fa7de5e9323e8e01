module sampler_top (
    input  logic clk,
    input  logic reset_n,
    input  logic pd,
    output logic ready,
    input  wire  inp,
    input  wire  inn,
    input  wire  vcm,
    output wire  outp,
    output wire  outn
);

    logic pd_macro;
    logic ready_macro;
    logic [1:0] ready_sync;

    // power-down request
    // reset sets pd, because the macro must be powered down while its supply ramps
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            pd_macro <= 1'b1;
        else
            pd_macro <= pd;
    end

    // ready synchroniser
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            ready_sync <= 2'b00;
        else
            ready_sync <= {ready_sync[0], ready_macro};
    end

    assign ready = ready_sync[1];

    sampler sampler_macro (
        .inp(inp),
        .inn(inn),
        .vcm(vcm),
        .outp(outp),
        .outn(outn),
        .clk(clk),
        .pd(pd_macro),
        .ready(ready_macro)
    );

endmodule
