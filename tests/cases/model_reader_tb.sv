// Reads a parameter file into the model and prints the gain and bandwidth that it derives
`timescale 1ns / 1ps

module model_reader_tb;
    real  vin_diff = 0.0, vin_cm = 0.9, vout_diff, vout_cm;
    logic en = 1'b0, clk_chop = 1'b0, clk_ref = 1'b0, ready;

    halec_model dut (.*);

    initial begin
        #1.0;
        $display("gain = %.6f", dut.gain);
        $display("bandwidth = %.3f", dut.bandwidth);
        $display("vout_cm = %.3f", vout_cm);
        $display("servo_code = %0d", dut.servo.signed_code);
        $display("servo_valid = %b", dut.servo.control.held_valid);
        $finish;
    end
endmodule
