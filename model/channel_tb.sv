// ============================================================================
// channel_tb.sv  --  stimulus and record around the channel model
// ============================================================================

`timescale 1ns / 1ps

module channel_tb;

    // ------------------------------------------------------------------------
    // Run settings, from plusargs
    // ------------------------------------------------------------------------

    real clock_hz      = 8064.0;
    real release_s     = 500e-6;
    real stop_s        = 25e-3;
    real tone_hz       = 203.5;
    real tone_vrms     = 0.0;
    real interferer_hz = 1000.0;
    real interferer_vrms = 0.0;
    real ripple_hz     = 201.6;
    real ripple_vpp    = 0.0;
    real vdd           = 1.2;
    real record_from_s = 0.0;
    string record_path = "";

    // ------------------------------------------------------------------------
    // Channel
    // ------------------------------------------------------------------------

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real  vin = 0.0;
    real  ripple = 0.0;
    logic tone;
    real  ladder, smoothed;
    int   record;

    squelch_model #(`MODEL_PARAMETERS) dut (
        .clk(clk), .rst_n(rst_n), .vin(vin), .ripple(ripple),
        .tone(tone), .ladder(ladder), .smoothed(smoothed)
    );

    // Tone and interferer start from zero phase at release, the ripple too.
    task automatic drive(input real now);
        real since;
        since = now - release_s;
        vin = 0.0;
        ripple = 0.0;
        if (since >= 0.0) begin
            vin = $sqrt(2.0) * tone_vrms * $sin(2.0 * 3.14159265358979 * tone_hz * since)
                + $sqrt(2.0) * interferer_vrms
                  * $sin(2.0 * 3.14159265358979 * interferer_hz * since);
            ripple = ripple_vpp / 2.0 * $sin(2.0 * 3.14159265358979 * ripple_hz * since);
        end
    endtask

    // ------------------------------------------------------------------------
    // Clock edges and release, each at its exact instant
    // ------------------------------------------------------------------------
    // The inputs are set in the same process just before an edge, so the
    // model always samples the value of that instant.

    initial begin : run
        real next_edge, now;
        longint half_periods;

        void'($value$plusargs("clock_hz=%f", clock_hz));
        void'($value$plusargs("release_s=%f", release_s));
        void'($value$plusargs("stop_s=%f", stop_s));
        void'($value$plusargs("tone_hz=%f", tone_hz));
        void'($value$plusargs("tone_vrms=%f", tone_vrms));
        void'($value$plusargs("interferer_hz=%f", interferer_hz));
        void'($value$plusargs("interferer_vrms=%f", interferer_vrms));
        void'($value$plusargs("ripple_hz=%f", ripple_hz));
        void'($value$plusargs("ripple_vpp=%f", ripple_vpp));
        void'($value$plusargs("vdd=%f", vdd));
        void'($value$plusargs("record_from_s=%f", record_from_s));
        if (!$value$plusargs("record=%s", record_path)) begin
            $display("error: no +record=FILE");
            $fatal(1);
        end

        record = $fopen(record_path, "w");
        if (record == 0) begin
            $display("error: cannot write %s", record_path);
            $fatal(1);
        end
        $fdisplay(record, "time ladder smoothed tone vdd vin");

        half_periods = 0;
        while (1) begin
            next_edge = half_periods / (2.0 * clock_hz);
            if (rst_n == 1'b0 && release_s < next_edge) begin
                #((release_s - $realtime * 1e-9) * 1e9);
                drive(release_s);
                rst_n = 1'b1;
                note(release_s);
            end
            if (next_edge > stop_s) break;
            #((next_edge - $realtime * 1e-9) * 1e9);
            now = next_edge;
            drive(now);
            clk = (half_periods % 2 == 0);
            #0;
            note(now);
            half_periods++;
        end
        $fclose(record);
        $finish;
    end

    // ------------------------------------------------------------------------
    // Record: one row per event after the model has stepped
    // ------------------------------------------------------------------------
    // A tone edge gets a row 1 ps before it at the old level as well, so
    // that an edge read by interpolation falls where it was placed.

    real written = -1.0;

    task automatic row(input real at, input logic level);
        if (at <= written || at < record_from_s) return;
        $fdisplay(record, "%.12e %.9e %.9e %.6e %.9e %.9e",
                  at, ladder, smoothed, level ? vdd + ripple : 0.0, vdd + ripple, vin);
        written = at;
    endtask

    task automatic note(input real now);
        row(now, tone);
    endtask

    always @(tone) if (rst_n) begin
        row($realtime * 1e-9 - 1e-12, !tone);
        row($realtime * 1e-9, tone);
    end

endmodule
