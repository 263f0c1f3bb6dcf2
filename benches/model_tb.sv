// Stimulus of the model bench: the macro's clocks as in benches/clocks.inc, en raised at 20 us
`timescale 1ns / 1ps

module model_tb;

    localparam real CHOP_HALF = 10_000.0;
    localparam real REF_HALF  = 15_258.8;
    localparam real SAMPLE    = 100.0;
    localparam real SERVO_ROW = 1_000_000.0;

    real  vin_diff = 0.0;
    real  vin_cm;
    logic en = 1'bx;
    logic clk_chop = 1'b0;
    logic clk_ref = 1'b0;
    real  vout_diff, vout_cm;
    logic ready;

    string  stimulus, out_path;
    real    stop_us;
    real    vin_mv;
    real    row_ns = SAMPLE;
    integer out;

    halec_model dut (.*);

    initial begin
        #5000.0;
        forever begin
            clk_chop = 1'b1;
            #(CHOP_HALF);
            clk_chop = 1'b0;
            #(CHOP_HALF);
        end
    end

    initial begin
        #7000.0;
        forever begin
            clk_ref = 1'b1;
            #(REF_HALF);
            clk_ref = 1'b0;
            #(REF_HALF);
        end
    end

    // en from unknown to low, so that the sequencer is cleared, then high at 20 us
    initial begin
        #1.0 en = 1'b0;
        #19_999.0 en = 1'b1;
    end

    initial #0.1 vin_cm = dut.vdd / 2.0;

    // electrode voltage of each case
    initial begin
        if (!$value$plusargs("case=%s", stimulus)) $fatal(1, "model_tb: no +case=");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_tb: no +out=");
        if (stimulus == "wake") begin
            stop_us = 650.0;
            vin_diff = 10e-3;
        end else if (stimulus == "gain") begin
            stop_us = 1105.0;
            vin_diff = 5e-3;
            #705_000.0 vin_diff = -5e-3;
        end else if (stimulus == "tones") begin
            stop_us = 11000.0;
            forever begin
                vin_diff = 2.5e-3 * ($sin(2.0 * 3.141592653589793 * 100.0 * $realtime * 1e-9) +
                                     $sin(2.0 * 3.141592653589793 * 2000.0 * $realtime * 1e-9));
                #(SAMPLE);
            end
        end else if (stimulus == "servo") begin
            // a first wake-up into a constant offset of 12.2 coarse units, then seconds of steady state
            stop_us = 4_300_000.0;
            vin_diff = 137e-3;
        end else if (stimulus == "acquire") begin
            if (!$value$plusargs("vin_mv=%f", vin_mv) || !$value$plusargs("stop_us=%f", stop_us))
                $fatal(1, "model_tb: the acquire case needs +vin_mv= and +stop_us=");
            vin_diff = vin_mv * 1e-3;
        end else begin
            $fatal(1, "model_tb: unknown case %s", stimulus);
        end
    end

    // record in ngspice's wrdata layout: time and value for each column
    // The servo cases write a row every 10 us through the acquisition and every millisecond after it.
    initial begin
        #0.5;
        out = $fopen(out_path, "w");
        if (out == 0) $fatal(1, "model_tb: cannot write %s", out_path);
        while ($realtime <= stop_us * 1e3 + row_ns) begin
            $fdisplay(out, "%.9e %.9e %.9e %.9e %.9e %.9e %.9e %d %.9e %d %.9e %.9e %.9e %d %.9e %d %.9e %d",
                      $realtime * 1e-9, vin_diff, $realtime * 1e-9, vout_diff, $realtime * 1e-9, vout_cm,
                      $realtime * 1e-9, ready === 1'b1, $realtime * 1e-9, en === 1'b1,
                      $realtime * 1e-9, dut.servo_correction, $realtime * 1e-9, dut.servo.signed_code,
                      $realtime * 1e-9, dut.servo.acquiring === 1'b1, $realtime * 1e-9, dut.servo.transfers);
            if (stimulus == "servo" || stimulus == "acquire") row_ns = $realtime < 5e6 ? 10_000.0 : SERVO_ROW;
            #(row_ns);
        end
        $fclose(out);
        $finish;
    end

endmodule
