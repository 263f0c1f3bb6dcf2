// Real-number model of HALEC's DC servo around its real control (rtl/halec_servo_ctl.sv). The servo's correction,
// referred to the input, is a signed coarse code times coarse_share x vdd plus fine_share of the fine integrator's
// output vfine (about vref). At every transfer vfine moves by a fixed share of the differential output, with the kT/C
// charge of the sampling capacitor on top. Every figure is read at time 0 from the file named by +servo=FILE.
`timescale 1ns / 1ps

module halec_servo_model #(
    parameter int CODE_MAX    = 31,
    parameter int STEP_DIVIDE = 64
) (
    input  logic clk_ref,
    input  logic clk_chop,
    input  logic en,
    input  logic rst_sum,
    input  logic ready,
    input  logic powered,
    input  real  vdd,
    input  real  vout_diff,
    output real  correction
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CHOP_HZ   = 50e3;
    localparam real PI        = 3.141592653589793;
    localparam int  CODE_BITS = $clog2(2 * CODE_MAX + 1);

    // figures from the parameter file
    real coarse_share;      // coarse unit over Cin, so one step is coarse_share x vdd
    int  coarse_bits;       // coarse code magnitude bits
    real fine_share;        // fine unit over Cin
    real transfer_gain;     // vfine change over vout_diff, one slow transfer
    real acquisition_gain;  // the same in the fast mode
    int  update_ticks;      // clk_ref ticks from one slow update window to the next
    real window_high;       // window comparator edges, vfine about vref over vdd
    real window_low;
    real fine_reach;        // vfine's range about vref over vdd
    real hold_capacitance;  // integrating capacitor, F
    real temperature;       // C, for the sampled kT/C charge
    int  seed;              // transfer noise generator seed

    // analog part's ports
    logic [$clog2(CODE_MAX+1)-1:0] code;
    logic code_sign, sign, acq, upd, fine_rst, hold, above, below, acquiring;

    real vfine = 0.0;
    int  signed_code;
    int  transfers = 0;

    halec_servo_ctl #(
        .CODE_MAX    (CODE_MAX),
        .STEP_DIVIDE (STEP_DIVIDE)
    ) control (
        .clk_ref      (clk_ref),
        .en           (en),
        .rst_sum      (rst_sum),
        .ready        (ready),
        .out_positive (vout_diff > 0.0),
        .fine_high    (above),
        .fine_low     (below),
        .code_sign    (code_sign),
        .code         (code),
        .acquiring    (acquiring),
        .int_fast     (acq),
        .int_hold     (hold),
        .int_step     (upd),
        .int_centre   (fine_rst)
    );

    // The analog sign is high for a correction that cancels inp above inn, the control's code_sign for a negative code.
    assign sign        = ~code_sign;
    assign signed_code = sign ? int'(code) : -int'(code);
    assign above       = powered && vfine > window_high * vdd;
    assign below       = powered && vfine < window_low * vdd;
    assign correction  = coarse_share * vdd * signed_code + fine_share * vfine;

    // parameter file
    task automatic read_parameters();
        string path, line, name, text, rest;
        int    file, fields, hash, seen;
        real   value;
        string names[12] = '{"coarse_share", "coarse_bits", "fine_share", "transfer_gain", "acquisition_gain",
                             "update_ticks", "window_high", "window_low", "fine_reach", "hold_capacitance",
                             "temperature", "seed"};
        bit    found[12];

        if (!$value$plusargs("servo=%s", path))
            $fatal(1, "halec_servo_model: no +servo=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "halec_servo_model: cannot open %s", path);

        while ($fgets(line, file) > 0) begin
            hash = -1;
            for (int k = 0; k < line.len(); k++)
                if (hash < 0 && line[k] == "#") hash = k;
            if (hash >= 0) line = line.substr(0, hash - 1);
            name = "";
            text = "";
            rest = "";
            fields = $sscanf(line, "%s %s %s", name, text, rest);
            if (fields <= 0) continue;
            if (fields != 2)
                $fatal(1, "halec_servo_model: %s: '%s' is not one name and one value", path, line);

            seen = -1;
            foreach (names[k])
                if (names[k] == name) seen = k;
            if (seen < 0)
                $fatal(1, "halec_servo_model: %s: unknown parameter %s", path, name);
            if (found[seen])
                $fatal(1, "halec_servo_model: %s: %s given twice", path, name);
            found[seen] = 1'b1;

            if ($sscanf(text, "%g%s", value, rest) != 1)
                $fatal(1, "halec_servo_model: %s: %s has no number but '%s'", path, name, text);
            if ((seen == 1 || seen == 5 || seen == 11) && value != $rtoi(value))
                $fatal(1, "halec_servo_model: %s: %s %s is not an integer", path, name, text);
            case (seen)
                0:  coarse_share     = value;
                1:  coarse_bits      = $rtoi(value);
                2:  fine_share       = value;
                3:  transfer_gain    = value;
                4:  acquisition_gain = value;
                5:  update_ticks     = $rtoi(value);
                6:  window_high      = value;
                7:  window_low       = value;
                8:  fine_reach       = value;
                9:  hold_capacitance = value;
                10: temperature      = value;
                11: seed             = $rtoi(value);
            endcase
        end
        $fclose(file);

        foreach (names[k])
            if (!found[k]) $fatal(1, "halec_servo_model: %s: %s is missing", path, names[k]);
        if (coarse_share <= 0 || coarse_share >= 1 || fine_share <= 0 || fine_share >= 1 || transfer_gain <= 0 ||
            transfer_gain >= 1 || acquisition_gain <= 0 || acquisition_gain >= 1 || hold_capacitance <= 0 ||
            temperature < -273.15)
            $fatal(1, "halec_servo_model: %s: a share, gain, capacitance or temperature is out of range", path);
        if (!(window_low < 0 && window_high > 0 && fine_reach > window_high && fine_reach > -window_low))
            $fatal(1, "halec_servo_model: %s: the window must lie about vref and inside the fine reach", path);

        // The control is elaborated with its code range and update divide, so the file can only confirm them.
        if ((1 << coarse_bits) - 1 != CODE_MAX)
            $fatal(1, "halec_servo_model: %s: %0d coarse bits against a control of CODE_MAX %0d", path, coarse_bits,
                   CODE_MAX);
        if (update_ticks != STEP_DIVIDE)
            $fatal(1, "halec_servo_model: %s: an update every %0d ticks against a control of STEP_DIVIDE %0d", path,
                   update_ticks, STEP_DIVIDE);
    endtask

    // power-up state of the held code
    // The held registers power up at 0, which never passes the control's check, so the first wake-up acquires.
    // +servo_held=N loads a valid held code N instead, as an earlier acquisition would have left it.
    function automatic logic [CODE_BITS-1:0] gray(int value);
        logic [CODE_BITS-1:0] binary = CODE_BITS'(value);
        return binary ^ (binary >> 1);
    endfunction

    int held;

    initial begin
        read_parameters();
        if ($value$plusargs("servo_held=%d", held)) begin
            if (held < -CODE_MAX || held > CODE_MAX)
                $fatal(1, "halec_servo_model: +servo_held=%0d is beyond +/-%0d", held, CODE_MAX);
            control.code_gray  = gray(held + CODE_MAX);
            control.code_check = ~gray(held + CODE_MAX);
        end else begin
            control.code_gray  = '0;
            control.code_check = '0;
        end
    end

    initial begin
        #0.5;
        $display("halec_servo_model: coarse step %.4f mV, fine reach %.4f mV, window %.4f to %.4f mV, corner %.4f Hz",
                 coarse_share * vdd * 1e3, fine_share * fine_reach * vdd * 1e3, fine_share * window_low * vdd * 1e3,
                 fine_share * window_high * vdd * 1e3, transfer_gain * CHOP_HZ / update_ticks / (2.0 * PI));
    end

    // gaussian samples by Box-Muller from the seeded generator
    function automatic real uniform();
        int unsigned draw;
        draw = $random(seed);
        return (real'(draw) + 0.5) / 4294967296.0;
    endfunction

    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
    endfunction

    // fine integrator
    // A transfer is taken at every falling clk_chop edge while upd is high: once a chopper period in the fast mode,
    // and one or two in each slow window of one clk_ref tick. Its kT/C charge sqrt(2 kT Cs) on Ch moves vfine by
    // sqrt(2 kT g / Ch), with g = Cs / Ch the transfer's gain.
    // +servo_still stops every transfer, for a bench that measures the amplifier alone.
    real gain_now;
    bit  still;

    initial still = $test$plusargs("servo_still");

    always @(posedge fine_rst) vfine = 0.0;

    always @(negedge clk_chop) begin
        if (powered && !hold && !still && fine_rst === 1'b0 && upd === 1'b1) begin
            gain_now = acq ? acquisition_gain : transfer_gain;
            vfine = vfine + gain_now * vout_diff
                  + $sqrt(2.0 * BOLTZMANN * (temperature + 273.15) * gain_now / hold_capacitance) * gaussian();
            if (vfine > fine_reach * vdd)  vfine = fine_reach * vdd;
            if (vfine < -fine_reach * vdd) vfine = -fine_reach * vdd;
            transfers++;
        end
    end

endmodule
