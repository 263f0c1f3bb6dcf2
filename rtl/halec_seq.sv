// Wake-up sequencer of HALEC, counting ticks of the 32.768 kHz clk_ref.
// en low clears every register at once and holds the macro in power-down, and bias_en follows en without a clock.
// After en rises it is synchronised by two flip-flops, then chop_en rises, rst_sum falls and ready rises at fixed
// ticks counted from the first clk_ref edge after en. The first gate on clk_ref holds the internal clock while en is low.
module halec_seq #(
    parameter int CHOP_TICK    = 3,
    parameter int RELEASE_TICK = 6,
    parameter int READY_TICK   = 15
) (
    input  logic clk_ref,
    input  logic en,
    output logic bias_en,
    output logic rst_sum,
    output logic chop_en,
    output logic ready
);

    localparam int SYNC_TICKS  = 2;
    localparam int COUNT_MAX   = READY_TICK - SYNC_TICKS - 1;
    localparam int COUNT_WIDTH = $clog2(COUNT_MAX + 1);

    if (CHOP_TICK <= SYNC_TICKS || RELEASE_TICK <= CHOP_TICK || READY_TICK <= RELEASE_TICK) begin : g_bad_ticks
        $error("halec_seq needs SYNC_TICKS < CHOP_TICK < RELEASE_TICK < READY_TICK");
    end

    logic                   clk_gated_n;
    logic [1:0]             sync;
    logic [COUNT_WIDTH-1:0] count;
    logic                   released;

    // The registers take the falling edge of the inverted gated clock, that is the rising edge of clk_ref.
    // Gated this way, rising en can never make an active edge, and falling en meets the asynchronous clear.
    assign clk_gated_n = ~clk_ref & en;

    assign bias_en = en;
    assign rst_sum = ~released;

    // en synchroniser
    always_ff @(negedge clk_gated_n or negedge en) begin
        if (!en) sync <= '0;
        else     sync <= {sync[0], 1'b1};
    end

    // tick counter, saturating at ready
    always_ff @(negedge clk_gated_n or negedge en) begin
        if (!en)                                count <= '0;
        else if (sync[1] && count != COUNT_MAX) count <= count + 1'b1;
    end

    // registered outputs, free of decode glitches
    always_ff @(negedge clk_gated_n or negedge en) begin
        if (!en) begin
            chop_en  <= 1'b0;
            released <= 1'b0;
            ready    <= 1'b0;
        end else begin
            chop_en  <= sync[1] && count >= COUNT_WIDTH'(CHOP_TICK - SYNC_TICKS - 1);
            released <= sync[1] && count >= COUNT_WIDTH'(RELEASE_TICK - SYNC_TICKS - 1);
            ready    <= sync[1] && count >= COUNT_WIDTH'(READY_TICK - SYNC_TICKS - 1);
        end
    end

endmodule
