// Plays an ECG-like record of scripts/ecg_records.py into halec_model and writes the output.
`timescale 1ns / 1ps

module records_tb;

    localparam int  MAX_SAMPLES = 65536;
    localparam int  MAX_BURSTS  = 64;
    localparam real STEP_NS     = 10_000.0;
    localparam real ROW_NS      = 1_000_000.0;
    localparam real PI          = 3.14159265358979;

    real  vin_diff, vin_cm, vout_diff, vout_cm;
    logic en, clk_chop, clk_ref, ready;

    real    samples [0:MAX_SAMPLES-1];
    real    burst_start [0:MAX_BURSTS-1];
    real    burst_stop [0:MAX_BURSTS-1];
    int     sample_count, burst_count;
    bit     common_mode_read;
    real    rate_hz, cm_mean, cm_amplitude, cm_hz, cm_deg;
    real    sample_ns;
    string  record_path, out_path;
    int     samples_file, events_file;
    real    end_ns;

    halec_model dut (
        .vin_diff (vin_diff),
        .vin_cm   (vin_cm),
        .en       (en),
        .clk_chop (clk_chop),
        .clk_ref  (clk_ref),
        .vout_diff(vout_diff),
        .vout_cm  (vout_cm),
        .ready    (ready)
    );

    // clocks: 50 kHz chopper, 32.768 kHz reference
    initial clk_chop = 1'b0;
    always #10_000 clk_chop = ~clk_chop;

    initial clk_ref = 1'b0;
    always #15_258.789 clk_ref = ~clk_ref;

    // record reader
    task automatic read_record;
        int    file;
        string line;
        real   value, start, stop, offset;
        bit    in_samples;

        file = $fopen(record_path, "r");
        if (file == 0) $fatal(1, "records_tb: cannot open %s", record_path);
        rate_hz = 0.0;
        sample_count = 0;
        burst_count = 0;
        in_samples = 0;
        while ($fgets(line, file)) begin
            if (in_samples) begin
                if ($sscanf(line, "%f", value) != 1) $fatal(1, "records_tb: bad sample line %s", line);
                if (sample_count == MAX_SAMPLES) $fatal(1, "records_tb: more than %0d samples", MAX_SAMPLES);
                samples[sample_count] = value * 1e-6;
                sample_count++;
            end else if ($sscanf(line, "# rate_hz %f", value) == 1) begin
                rate_hz = value;
            end else if ($sscanf(line, "# common_mode mean_v %f interferer_v %f interferer_hz %f interferer_deg %f",
                                 cm_mean, cm_amplitude, cm_hz, cm_deg) == 4) begin
                common_mode_read = 1;
            end else if ($sscanf(line, "# burst start_s %f stop_s %f offset_mv %f", start, stop, offset) == 3) begin
                if (burst_count == MAX_BURSTS) $fatal(1, "records_tb: more than %0d bursts", MAX_BURSTS);
                burst_start[burst_count] = start * 1e9;
                burst_stop[burst_count] = stop * 1e9;
                burst_count++;
            end else if (line.substr(0, 10) == "vin_diff_uv") begin
                in_samples = 1;
            end
        end
        $fclose(file);
        if (rate_hz <= 0.0 || sample_count < 2 || burst_count == 0 || !common_mode_read)
            $fatal(1, "records_tb: %s lacks its rate, common mode, bursts or samples", record_path);
        sample_ns = 1e9 / rate_hz;
        end_ns = (sample_count - 1) * sample_ns;
    endtask

    function automatic real played(real now_ns);
        int  index;
        real fraction;
        index = $rtoi(now_ns / sample_ns);
        if (index >= sample_count - 1) return samples[sample_count - 1];
        fraction = now_ns / sample_ns - index;
        return samples[index] + fraction * (samples[index + 1] - samples[index]);
    endfunction

    // electrode and common-mode inputs, updated every 10 us between clock edges
    initial begin
        if (!$value$plusargs("record=%s", record_path)) $fatal(1, "records_tb: no +record=FILE");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "records_tb: no +out=PREFIX");
        read_record();
        samples_file = $fopen({out_path, ".samples.csv"}, "w");
        events_file = $fopen({out_path, ".events.csv"}, "w");
        if (samples_file == 0 || events_file == 0) $fatal(1, "records_tb: cannot write %s.*", out_path);
        $fdisplay(samples_file, "time_s,vin_diff_v,vin_cm_v,en,ready,vout_diff_v,vout_cm_v,servo_v,code");
        $fdisplay(events_file, "time_s,en,ready,acquiring");

        vin_diff = played(0.0);
        vin_cm = cm_mean;
        #2_500;
        forever begin
            vin_diff = played($realtime);
            vin_cm = cm_mean + cm_amplitude * $sin(2.0 * PI * cm_hz * $realtime * 1e-9 + cm_deg * PI / 180.0);
            #(STEP_NS);
        end
    end

    // en bursts
    // en starts unknown and falls at 1 ns: an en that is 0 from time 0 makes no falling edge, and the
    // sequencer's asynchronous clears would leave every register unknown.
    initial begin
        en = 1'bx;
        #1 en = 1'b0;
        #10;
        for (int burst = 0; burst < burst_count; burst++) begin
            #(burst_start[burst] - $realtime);
            en = 1'b1;
            #(burst_stop[burst] - $realtime);
            en = 1'b0;
        end
        #(end_ns - $realtime);
        $fclose(samples_file);
        $fclose(events_file);
        $finish;
    end

    // levels after the clear, then every edge of en, ready and the servo's acquisition
    initial #5 $fdisplay(events_file, "%.9f,%b,%b,%b", $realtime * 1e-9, en, ready, dut.servo.acquiring);

    always @(en or ready or dut.servo.acquiring) begin
        if ($realtime > 5) $fdisplay(events_file, "%.9f,%b,%b,%b", $realtime * 1e-9, en, ready, dut.servo.acquiring);
    end

    // output rows every 1 ms, 15 us after a rising clk_chop edge
    initial begin
        #25_000;
        forever begin
            $fdisplay(samples_file, "%.6f,%.9e,%.6e,%b,%b,%.9e,%.6e,%.9e,%0d", $realtime * 1e-9, vin_diff, vin_cm, en,
                      ready, vout_diff, vout_cm, dut.servo_correction, dut.servo.signed_code);
            #(ROW_NS);
        end
    end

endmodule
