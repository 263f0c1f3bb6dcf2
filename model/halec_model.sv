// Real-number model of the HALEC macro, driven by the real sequencer (rtl/halec_seq.sv).
// At baseband the chopped loop behaves like a capacitive-feedback amplifier around a one-pole OTA,
// so the model carries its gain Cin/Cfb, its closed-loop pole, a residual input offset and white
// input noise. The DC servo (halec_servo_model) subtracts its correction from the electrode voltage,
// and the output saturates at the supply. Every figure is read at time 0 from the file named by
// +params=FILE, which the model bench writes from block simulations of the transistors at one corner,
// and the servo's from the file named by +servo=FILE.
`timescale 1ns / 1ps

module halec_model #(
    parameter int STEP_NS           = 500,
    parameter int SERVO_CODE_MAX    = 31,
    parameter int SERVO_STEP_DIVIDE = 64
) (
    input  real  vin_diff,
    input  real  vin_cm,
    input  logic en,
    input  logic clk_chop,
    input  logic clk_ref,
    output real  vout_diff,
    output real  vout_cm,
    output logic ready
);

    // figures from the parameter file
    real vdd;          // supply, V
    real cin;          // input capacitor of one side, F
    real cfb;          // feedback capacitor of one side, F
    real c_sum;        // rest of the summing-node capacitance, F
    real a_dc;         // OTA open-loop gain at DC
    real f_unity;      // OTA one-pole unity-gain frequency, Hz
    real vn_density;   // input noise density, V/rtHz
    real offset;       // residual input offset, V
    real t_bias;       // bias start-up after bias_en, s
    int  seed;         // noise generator seed

    // derived
    real beta, gain, bandwidth, tau, settle, noise_rms;

    logic bias_en, rst_sum, chop_en;
    logic bias_on = 1'b0;
    logic running = 1'b0;
    real  state;
    real  noise;
    real  servo_correction;

    halec_seq sequencer (
        .clk_ref (clk_ref),
        .en      (en),
        .bias_en (bias_en),
        .rst_sum (rst_sum),
        .chop_en (chop_en),
        .ready   (ready)
    );

    halec_servo_model #(
        .CODE_MAX    (SERVO_CODE_MAX),
        .STEP_DIVIDE (SERVO_STEP_DIVIDE)
    ) servo (
        .clk_ref    (clk_ref),
        .clk_chop   (clk_chop),
        .en         (en),
        .rst_sum    (rst_sum),
        .ready      (ready),
        .powered    (bias_on),
        .vdd        (vdd),
        .vout_diff  (vout_diff),
        .correction (servo_correction)
    );

    // parameter file
    function automatic real field_value(string name, string text);
        real   value;
        string rest;
        if ($sscanf(text, "%g%s", value, rest) != 1)
            $fatal(1, "halec_model: %s has no number but '%s'", name, text);
        return value;
    endfunction

    task automatic read_parameters();
        string  path, line, name, text, rest;
        int     file, fields, hash, seen;
        real    value;
        string  names[10] = '{"vdd", "cin", "cfb", "c_sum", "a_dc", "f_unity", "vn_density", "offset",
                              "t_bias", "seed"};
        bit     found[10];

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "halec_model: no +params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "halec_model: cannot open %s", path);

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
                $fatal(1, "halec_model: %s: '%s' is not one name and one value", path, line);

            seen = -1;
            foreach (names[k])
                if (names[k] == name) seen = k;
            if (seen < 0)
                $fatal(1, "halec_model: %s: unknown parameter %s", path, name);
            if (found[seen])
                $fatal(1, "halec_model: %s: %s given twice", path, name);
            found[seen] = 1'b1;

            value = field_value(name, text);
            case (seen)
                0: vdd        = value;
                1: cin        = value;
                2: cfb        = value;
                3: c_sum      = value;
                4: a_dc       = value;
                5: f_unity    = value;
                6: vn_density = value;
                7: offset     = value;
                8: t_bias     = value;
                9: begin
                    if (value != $rtoi(value))
                        $fatal(1, "halec_model: %s: seed %s is not an integer", path, text);
                    seed = $rtoi(value);
                end
            endcase
        end
        $fclose(file);

        foreach (names[k])
            if (!found[k]) $fatal(1, "halec_model: %s: %s is missing", path, names[k]);
        if (vdd <= 0 || cin <= 0 || cfb <= 0 || c_sum < 0 || a_dc <= 0 || f_unity <= 0 ||
            vn_density < 0 || t_bias < 0)
            $fatal(1, "halec_model: %s: a capacitance, gain, frequency, density or time is out of range", path);
    endtask

    // closed loop around a one-pole OTA
    initial begin
        read_parameters();
        beta      = cfb / (cin + cfb + c_sum);
        gain      = (cin / cfb) / (1.0 + 1.0 / (a_dc * beta));
        bandwidth = f_unity * (beta + 1.0 / a_dc);
        tau       = 1.0 / (2.0 * 3.141592653589793 * bandwidth);
        settle    = 1.0 - $exp(-STEP_NS * 1e-9 / tau);
        // white noise up to the Nyquist frequency of the model's step
        noise_rms = vn_density * $sqrt(1.0 / (2.0 * STEP_NS * 1e-9));
        $display("halec_model: gain %.4f V/V, bandwidth %.1f Hz, feedback factor %.5f", gain, bandwidth, beta);
    end

    // gaussian samples by Box-Muller from the seeded generator
    function automatic real uniform();
        int unsigned draw;
        draw = $random(seed);
        return (real'(draw) + 0.5) / 4294967296.0;
    endfunction

    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * 3.141592653589793 * uniform());
    endfunction

    // Bias start-up, cleared at once by bias_en. Every rising edge starts a check t_bias later, which
    // counts only if bias_en has stayed high since the latest edge.
    realtime bias_edge;

    always @(bias_en) begin
        bias_on = 1'b0;
        if (bias_en === 1'b1) begin
            bias_edge = $realtime;
            fork
                begin
                    #(t_bias * 1e9);
                    if (bias_en === 1'b1 && $realtime - bias_edge >= t_bias * 1e9 - 1e-3) bias_on = 1'b1;
                end
            join_none
        end
    end

    // The clock generator starts chopping at the first clk_chop rising edge after rst_sum has fallen,
    // and the loop moves only from then on.
    always @(posedge clk_chop or negedge chop_en or posedge rst_sum or negedge bias_on) begin
        if (chop_en !== 1'b1 || rst_sum !== 1'b0 || !bias_on) running = 1'b0;
        else if (clk_chop === 1'b1)                           running = 1'b1;
    end

    // one-pole loop, stepped at STEP_NS, saturated at the supply
    initial begin
        state = 0.0;
        noise = 0.0;
        wait (tau > 0);
        forever begin
            #(STEP_NS);
            noise = noise_rms * gaussian();
            if (running) state = state + settle * (gain * (vin_diff + offset + noise - servo_correction) - state);
            else         state = 0.0;
            if (state > vdd)  state = vdd;
            if (state < -vdd) state = -vdd;
        end
    end

    // halec_seq has no power-on reset, so a bench whose en starts low leaves every register unknown
    always @(posedge en)
        if (^{rst_sum, chop_en, ready} === 1'bx)
            $warning("halec_model: en rose with the sequencer uncleared; drive en from 1 or x to 0 first");

    // input common-mode range
    bit common_mode_warned = 1'b0;

    always @(vin_cm or ready)
        if (ready === 1'b1 && !common_mode_warned && (vin_cm < 0.5 || vin_cm > vdd - 0.5)) begin
            $warning("halec_model: input common mode %.3f V is outside 0.5 V to vdd - 0.5 V", vin_cm);
            common_mode_warned = 1'b1;
        end

    // outputs at vss until the bias is on
    assign vout_cm   = bias_on ? vdd / 2.0 : 0.0;
    assign vout_diff = bias_on ? state : 0.0;

endmodule
