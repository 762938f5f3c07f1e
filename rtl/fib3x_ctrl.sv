module fib3x_ctrl (
    input  logic clk,
    input  logic en,
    input  logic pclk,
    output logic gclk,
    output logic run,
    output logic bypass,
    output logic ready
);

    localparam int unsigned CountBits    = 7;
    localparam int unsigned BypassCycles = 8;

    // gray code of the saturated count, 127
    localparam logic [CountBits-1:0] ReadyGray = 7'b100_0000;

    logic                 enable_meta;
    logic                 gate;
    logic                 gate_clear_n;
    logic [CountBits-1:0] count_gray;
    logic [CountBits-1:0] count;
    logic [CountBits-1:0] count_next;

    // enable synchroniser
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            enable_meta <= 1'b0;
            run         <= 1'b0;
        end else begin
            enable_meta <= 1'b1;
            run         <= enable_meta;
        end
    end

    // clock gate
    // the gate is cleared only while clk is low, so an en that falls in a high
    // phase lets that gclk pulse finish instead of cutting it short
    assign gate_clear_n = en | clk;

    always_ff @(negedge clk or negedge gate_clear_n) begin
        if (!gate_clear_n) gate <= 1'b0;
        else               gate <= run;
    end

    assign gclk = clk & gate;

    // pump cycle count
    // the count is held in gray code so that one bit moves per pclk edge and
    // the bypass and ready decodes cannot glitch as the count passes 16, 32 or 64
    always_comb begin
        for (int i = 0; i < CountBits; i++) count[i] = ^(count_gray >> i);
    end

    assign count_next = count + 1'b1;

    always_ff @(posedge pclk or negedge run) begin
        if (!run)        count_gray <= '0;
        else if (!ready) count_gray <= count_next ^ (count_next >> 1);
    end

    assign bypass = count_gray[CountBits-1:$clog2(BypassCycles)] == '0;
    assign ready  = count_gray == ReadyGray;

endmodule
