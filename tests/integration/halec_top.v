// Integration top: halec as a hard macro beside a little of the microcontroller's logic.
// The enable is a register of the system clock, ready is synchronised back into it, and the chopper and reference
// clocks and the four analog nets run straight between the top's pins and the macro's.
module halec_top (
    input  wire clk,
    input  wire rst_n,
    input  wire enable,
    input  wire clk_chop_in,
    input  wire clk_ref_in,
    input  wire inp,
    input  wire inn,
    output wire outp,
    output wire outn,
    output wire ready_sync
);

    reg       en_q;
    reg [1:0] ready_q;
    wire      ready;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) en_q <= 1'b0;
        else        en_q <= enable;
    end

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) ready_q <= 2'b00;
        else        ready_q <= {ready_q[0], ready};
    end

    assign ready_sync = ready_q[1];

    halec u_halec (
        .inp(inp),
        .inn(inn),
        .outp(outp),
        .outn(outn),
        .en(en_q),
        .clk_chop(clk_chop_in),
        .clk_ref(clk_ref_in),
        .ready(ready)
    );

endmodule
