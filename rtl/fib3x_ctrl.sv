module fib3x_ctrl (
    input  logic clk,
    input  logic en,
    input  logic rail,
    output logic run
);

    logic enabled;
    logic enable_meta;
    logic enable_sync;

    // en low, or vout without a rail, parks the converter at once through the gate below.
    // The flip-flops clear on the next clk edge instead of by their asynchronous reset,
    // because the kit's flip-flop reset while clk is low puts about 1.4 V across an inner
    // device at 1.1 V.
    assign enabled = en & rail;

    // enable synchroniser
    always_ff @(posedge clk) begin
        enable_meta <= enabled;
        enable_sync <= enable_meta & enabled;
    end

    assign run = enable_sync & enabled;

endmodule
