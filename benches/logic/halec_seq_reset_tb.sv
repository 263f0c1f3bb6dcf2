// Reset test of halec_seq in Icarus: every output known once en has fallen
`timescale 1ns / 1ps

module halec_seq_reset_tb;

    localparam real TICK_NS = 30517.578;
    localparam int  CASES   = 6;

    // en before the fall: x in cases 0 to 2, 1 in cases 3 to 5
    // clk_ref: running in cases 0 and 3, stopped low in 1 and 4, stopped high in 2 and 5
    logic [CASES-1:0] en;
    logic [CASES-1:0] clk;
    logic             clk_ref = 1'b0;
    logic [CASES-1:0] bias_en, rst_sum, chop_en, ready;
    int               unknowns = 0;
    logic [3:0]       seen [CASES];

    initial forever #(TICK_NS / 2) clk_ref = ~clk_ref;

    for (genvar c = 0; c < CASES; c++) begin : g_case
        assign clk[c] = (c % 3 == 0) ? clk_ref : (c % 3 == 2);

        halec_seq dut (
            .clk_ref(clk[c]), .en(en[c]),
            .bias_en(bias_en[c]), .rst_sum(rst_sum[c]), .chop_en(chop_en[c]), .ready(ready[c])
        );
    end

    // outputs of one case that are x or z, one bit an output
    function automatic logic [3:0] unknown_outputs(int c);
        return {$isunknown(bias_en[c]), $isunknown(rst_sum[c]), $isunknown(chop_en[c]), $isunknown(ready[c])};
    endfunction

    task automatic sample();
        for (int c = 0; c < CASES; c++) begin
            logic [3:0] now = unknown_outputs(c);
            if (now & ~seen[c]) begin
                $display("unknown output at %0.3f us, case %0d: bias_en %b rst_sum %b chop_en %b ready %b",
                         $realtime / 1000.0, c, bias_en[c], rst_sum[c], chop_en[c], ready[c]);
            end
            seen[c] |= now;
        end
    endtask

    initial begin
        for (int c = 0; c < CASES; c++) seen[c] = '0;
        for (int c = 0; c < CASES; c++) en[c] = (c < 3) ? 1'bx : 1'b1;

        // en held away from 0 over several ticks, so a running clock reaches the registers
        #(4.3 * TICK_NS);
        en = '0;

        // outputs sampled right after the fall and then once a quarter tick
        #1;
        sample();
        repeat (16) begin
            #(TICK_NS / 4);
            sample();
        end

        for (int c = 0; c < CASES; c++) unknowns += $countones(seen[c]);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
