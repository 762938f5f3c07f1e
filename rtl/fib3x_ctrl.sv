module fib3x_ctrl (
    input  logic clk,
    input  logic en,
    input  logic rail,
    output logic run
);

    logic enable_meta;
    logic reset_n;

    // en low, or vout without a rail, parks the converter at once
    assign reset_n = en & rail;

    // enable synchroniser
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            enable_meta <= 1'b0;
            run         <= 1'b0;
        end else begin
            enable_meta <= 1'b1;
            run         <= enable_meta;
        end
    end

endmodule
