(* blackbox *)
module sampler (
`ifdef USE_POWER_PINS
    inout  wire vdd,
    inout  wire vss,
`endif
    input  wire inp,
    input  wire inn,
    input  wire vcm,
    output wire outp,
    output wire outn,
    input  wire clk,
    input  wire pd,
    output wire ready
);
endmodule
