// ============================================================================
// decoder_tb.sv  --  every standard tone through the channel model
// ============================================================================

`timescale 1ns / 1ps

module decoder_tb;

    localparam real CLOCK_HZ        = 8064.0;
    localparam real DECODER_HZ      = 252000.0;
    localparam real TONE_VRMS       = 0.1;
    localparam real INTERFERER_HZ   = 1000.0;
    localparam real INTERFERER_VRMS = 0.2;
    localparam real RESET_S         = 1e-3;
    localparam real ALONE_S         = 1.0;
    localparam real PI              = 3.14159265358979;

    // standard tones, numbered as the decoder names them
    real frequencies [1:50] = '{
         67.0,  69.3,  71.9,  74.4,  77.0,  79.7,  82.5,  85.4,  88.5,  91.5,
         94.8,  97.4, 100.0, 103.5, 107.2, 110.9, 114.8, 118.8, 123.0, 127.3,
        131.8, 136.5, 141.3, 146.2, 151.4, 156.7, 159.8, 162.2, 165.5, 167.9,
        171.3, 173.8, 177.3, 179.9, 183.5, 186.2, 189.9, 192.8, 196.6, 199.5,
        203.5, 206.5, 210.7, 218.1, 225.7, 229.1, 233.6, 241.8, 250.3, 254.1};

    // ------------------------------------------------------------------------
    // Channel model and decoder
    // ------------------------------------------------------------------------

    logic       clk = 1'b0, decoder_clk = 1'b0, rst_n = 1'b0;
    real        vin = 0.0, ripple = 0.0, ladder, smoothed;
    logic       tone;
    logic [5:0] code;
    logic       valid;

    squelch_model #(`MODEL_PARAMETERS) channel (
        .clk(clk), .rst_n(rst_n), .vin(vin), .ripple(ripple),
        .tone(tone), .ladder(ladder), .smoothed(smoothed)
    );

    ctcss_decoder decoder (
        .clk(decoder_clk), .rst_n(rst_n), .tone(tone), .code(code), .valid(valid)
    );

    // ------------------------------------------------------------------------
    // Stimulus: tone and interferer from zero phase at release
    // ------------------------------------------------------------------------

    real tone_hz = 0.0;
    real release_s = 1e30;

    function automatic real source(input real now);
        real since;
        since = now - release_s;
        if (since < 0.0) return 0.0;
        return $sqrt(2.0) * TONE_VRMS * $sin(2.0 * PI * tone_hz * since)
             + $sqrt(2.0) * INTERFERER_VRMS * $sin(2.0 * PI * INTERFERER_HZ * since);
    endfunction

    // Channel clock edges at exact instants, the input set just before each.
    longint half_periods = 0;

    initial begin : channel_clock
        real next_edge;
        forever begin
            half_periods++;
            next_edge = half_periods / (2.0 * CLOCK_HZ);
            #((next_edge - $realtime * 1e-9) * 1e9);
            vin = source(next_edge);
            clk = !clk;
        end
    end

    // The decoder clock runs free of the channel clock.
    initial begin : decoder_clock
        #1700;
        forever #(1e9 / DECODER_HZ / 2.0) decoder_clk = !decoder_clk;
    end

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    int failures = 0, named = 0, false_opens = 0;

    task automatic start_case(input real frequency);
        rst_n = 1'b0;
        tone_hz = frequency;
        release_s = 1e30;
        #(RESET_S * 1e9);
        release_s = $realtime * 1e-9;
        vin = source(release_s);
        rst_n = 1'b1;
    endtask

    // A tone passes when the first code that the decoder asserts is its own.
    task automatic tone_case(input int number);
        real limit, since;
        start_case(frequencies[number]);
        limit = 0.06 + 3.5 * 8.0 / frequencies[number];
        since = $realtime * 1e-9;
        while (!valid && $realtime * 1e-9 - since < limit) @(posedge decoder_clk);
        if (valid && code == number) begin
            named++;
            $display("tone %2d %6.1f Hz named after %6.1f ms", number, frequencies[number],
                     ($realtime * 1e-9 - since) * 1e3);
        end else begin
            failures++;
            if (valid)
                $display("miss: tone %2d %6.1f Hz named as %0d", number, frequencies[number], code);
            else
                $display("miss: tone %2d %6.1f Hz not named in %.0f ms", number, frequencies[number],
                         limit * 1e3);
        end
    endtask

    // The interferer alone must never assert valid.
    task automatic interferer_case();
        real since;
        int opened = 0;
        logic [49:0] codes = '0;
        start_case(0.0);
        since = $realtime * 1e-9;
        while ($realtime * 1e-9 - since < ALONE_S) begin
            @(posedge decoder_clk);
            if (valid && code >= 1 && code <= 50 && !codes[code - 1]) begin
                codes[code - 1] = 1'b1;
                opened++;
                $display("miss: interferer alone named tone %0d at %.1f ms", code,
                         ($realtime * 1e-9 - since) * 1e3);
            end else if (valid && (code < 1 || code > 50)) begin
                opened++;
                $display("miss: interferer alone asserted valid with code %0d", code);
            end
        end
        false_opens = opened;
        failures += opened;
    endtask

    initial begin : cases
        int first, last;
        first = 1;
        last = 50;
        void'($value$plusargs("first=%d", first));
        void'($value$plusargs("last=%d", last));
        for (int number = first; number <= last; number++) tone_case(number);
        interferer_case();
        $display("tones_named = %0d", named);
        $display("false_opens = %0d", false_opens);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
