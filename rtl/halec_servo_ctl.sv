// Control of HALEC's DC servo: a coarse capacitor DAC on the summing nodes and a fine analog integrator beside it.
// The coarse code is held through power-down in registers that en never clears, stored in Gray code beside its
// complement. At a wake-up whose held code fails that check, a successive-approximation search on out_positive sets
// the code and the fine integrator acquires the rest in its fast mode; at every other wake-up the held state is used
// as it is. In normal operation the fine integrator is stepped at a slow tick, and the coarse code moves by one unit,
// with the integrator re-centred, only when the window comparator finds the integrator at the end of its range.
module halec_servo_ctl #(
    parameter int CODE_MAX       = 8,
    parameter int DECISION_TICKS = 4,
    parameter int FAST_TICKS     = 24,
    parameter int STEP_DIVIDE    = 32,
    localparam int MAG_WIDTH     = $clog2(CODE_MAX + 1)
) (
    input  logic                 clk_ref,
    input  logic                 en,
    input  logic                 rst_sum,
    input  logic                 ready,
    input  logic                 out_positive,
    input  logic                 fine_high,
    input  logic                 fine_low,
    output logic                 code_sign,
    output logic [MAG_WIDTH-1:0] code,
    output logic                 acquiring,
    output logic                 int_fast,
    output logic                 int_hold,
    output logic                 int_step,
    output logic                 int_centre
);

    // The code is stored as code + CODE_MAX, from 0 to UNSIGNED_MAX.
    localparam int UNSIGNED_MAX = 2 * CODE_MAX;
    localparam int CODE_WIDTH   = $clog2(UNSIGNED_MAX + 1);
    localparam int SEARCH_TICKS = CODE_WIDTH * DECISION_TICKS;
    localparam int COUNT_MAX    = (SEARCH_TICKS > FAST_TICKS ? (SEARCH_TICKS > STEP_DIVIDE ? SEARCH_TICKS : STEP_DIVIDE)
                                                             : (FAST_TICKS > STEP_DIVIDE ? FAST_TICKS : STEP_DIVIDE)) - 1;
    localparam int COUNT_WIDTH  = $clog2(COUNT_MAX + 1);
    localparam int TRACK_TICKS  = FAST_TICKS / 2;
    localparam int STEP_AT      = STEP_DIVIDE / 2;

    if (CODE_MAX < 1 || DECISION_TICKS < 2 || FAST_TICKS < 2 || STEP_DIVIDE < 4) begin : g_bad_parameters
        $error("halec_servo_ctl needs CODE_MAX >= 1, DECISION_TICKS >= 2, FAST_TICKS >= 2 and STEP_DIVIDE >= 4");
    end

    typedef logic [CODE_WIDTH-1:0] code_t;

    function automatic code_t to_gray(code_t value);
        return value ^ (value >> 1);
    endfunction

    function automatic code_t from_gray(code_t gray);
        code_t value;
        value[CODE_WIDTH-1] = gray[CODE_WIDTH-1];
        for (int k = CODE_WIDTH - 2; k >= 0; k--) value[k] = value[k+1] ^ gray[k];
        return value;
    endfunction

    logic                   clk_gated;
    logic                   active, fast, centre, step;
    logic [COUNT_WIDTH-1:0] count;
    logic                   positive_q, high_q, low_q;

    // held state, no reset
    code_t code_gray;
    code_t code_check;

    code_t held, trial, next_code;
    logic  held_valid, write_code, write_check_valid, step_up, step_down;
    int    search_bit;

    // The registers take the rising edge of ~clk_ref & en, half a tick after the sequencer's, so rst_sum and ready
    // are read settled. A falling en can only lower this clock, never raise it, so en cannot clock the held code
    // on its way down, and the edge that a rising en can make finds every control register in its cleared state.
    assign clk_gated = ~clk_ref & en;

    assign held       = from_gray(code_gray);
    assign held_valid = code_check == ~code_gray && held <= code_t'(UNSIGNED_MAX);

    // one unit toward the side where the fine integrator runs out of range
    assign step_up   = high_q && !low_q && held < code_t'(UNSIGNED_MAX);
    assign step_down = low_q && !high_q && held > 0;

    // DAC code, saturated for a held state that has not been checked yet
    always_comb begin
        code_sign = held < code_t'(CODE_MAX);
        if (held > code_t'(UNSIGNED_MAX)) code = MAG_WIDTH'(CODE_MAX);
        else if (code_sign)               code = MAG_WIDTH'(code_t'(CODE_MAX) - held);
        else                              code = MAG_WIDTH'(held - code_t'(CODE_MAX));
    end

    assign int_hold   = ~active;
    assign int_fast   = fast;
    assign int_step   = step;
    assign int_centre = centre;

    // comparator samples
    always_ff @(posedge clk_gated) begin
        positive_q <= out_positive;
        high_q     <= fine_high;
        low_q      <= fine_low;
    end

    // successive approximation from the top bit of the stored code, one bit every DECISION_TICKS
    always_comb begin
        search_bit = CODE_WIDTH - 1 - int'(count) / DECISION_TICKS;
        trial      = held;
        if (search_bit >= 0 && !positive_q) trial[search_bit] = 1'b0;
        if (search_bit >= 1 && (trial | (code_t'(1) << (search_bit - 1))) <= code_t'(UNSIGNED_MAX))
            trial[search_bit-1] = 1'b1;
    end

    // next held code: written only from a state that en clears, so en low leaves the held code as it is
    always_comb begin
        write_code        = 1'b0;
        write_check_valid = 1'b0;
        next_code         = held;
        if (!active) begin
            if (!rst_sum && !held_valid) begin
                write_code = 1'b1;
                next_code  = code_t'(1) << (CODE_WIDTH - 1);
            end
        end else if (acquiring && !fast) begin
            if (int'(count) % DECISION_TICKS == DECISION_TICKS - 1) begin
                write_code = 1'b1;
                next_code  = trial;
            end
        end else if (fast) begin
            write_check_valid = int'(count) == FAST_TICKS - 1;
            if (int'(count) < TRACK_TICKS && !centre) begin
                write_code = step_up || step_down;
                next_code  = step_up ? held + 1'b1 : held - 1'b1;
            end
        end else if (ready && int'(count) == STEP_AT) begin
            write_code        = step_up || step_down;
            write_check_valid = write_code;
            next_code         = step_up ? held + 1'b1 : held - 1'b1;
        end
    end

    // During an acquisition the check copy equals the code, which fails the check, so an acquisition cut short by en
    // starts again at the next wake-up. A step in normal operation changes one bit of each copy.
    always_ff @(posedge clk_gated) begin
        if (write_code) code_gray <= to_gray(next_code);
        if (write_check_valid) code_check <= ~to_gray(next_code);
        else if (write_code)   code_check <= to_gray(next_code);
    end

    // control state, cleared by en
    always_ff @(posedge clk_gated or negedge en) begin
        if (!en) begin
            active    <= 1'b0;
            acquiring <= 1'b0;
            fast      <= 1'b0;
            centre    <= 1'b0;
            step      <= 1'b0;
            count     <= '0;
        end else if (!active) begin
            if (!rst_sum) begin
                active    <= 1'b1;
                acquiring <= !held_valid;
                centre    <= !held_valid;
            end
        end else if (acquiring && !fast) begin
            count <= count + 1'b1;
            if (int'(count) == SEARCH_TICKS - 1) begin
                fast   <= 1'b1;
                centre <= 1'b0;
                step   <= 1'b1;
                count  <= '0;
            end
        end else if (fast) begin
            count  <= count + 1'b1;
            centre <= write_code;
            if (int'(count) == FAST_TICKS - 1) begin
                acquiring <= 1'b0;
                fast      <= 1'b0;
                step      <= 1'b0;
                count     <= '0;
            end
        end else begin
            count  <= int'(count) == STEP_DIVIDE - 1 ? '0 : count + 1'b1;
            step   <= int'(count) == STEP_DIVIDE - 1;
            centre <= write_code;
        end
    end

endmodule
