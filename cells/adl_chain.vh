// A chain of ADL stages, N P N P ... on PH1 PH2 PH3 PH4 in turn, as adl_slice and the arrays
// are built. Each stage is the model of its lone cell (adl_invn.v, adl_invp.v): an N stage sets
// its output while its phase is high and clears it while the phase is low and its input is high;
// a P stage clears its output while its phase is low and sets it while the phase is high and its
// input is low; otherwise a stage holds its output, floating, as the layout does.
`ifndef ADL_CHAIN_VH
`define ADL_CHAIN_VH
module adl_chain #(
    parameter STAGES = 4
) (
    input  D,
    input  PH1,
    input  PH2,
    input  PH3,
    input  PH4,
    output Q
);
    wire [1:4] ph = {PH1, PH2, PH3, PH4};
    reg [1:STAGES] y;
    wire [1:STAGES] a = {D, y[1:STAGES - 1]};
    genvar k;
    generate
        for (k = 1; k <= STAGES; k = k + 1) begin : stage
            if (k % 2 == 1) begin : n
                always @(*) if (ph[(k - 1) % 4 + 1]) y[k] = 1'b1; else if (a[k]) y[k] = 1'b0;
            end else begin : p
                always @(*) if (!ph[(k - 1) % 4 + 1]) y[k] = 1'b0; else if (!a[k]) y[k] = 1'b1;
            end
        end
    endgenerate
    assign Q = y[STAGES];
endmodule
`endif
