// ============================================================================
// decoder_unit.sv  --  ideal square-wave tones into ctcss_decoder
// ============================================================================

`timescale 1ns / 1ps

module decoder_unit;

    localparam real CLOCK_HALF = 1.0e9 / 252000.0 / 2.0;
    localparam real MS         = 1.0e6;
    localparam int  ANY        = -1;

    real standard [1:50] = '{
         67.0,  69.3,  71.9,  74.4,  77.0,  79.7,  82.5,  85.4,  88.5,  91.5,
         94.8,  97.4, 100.0, 103.5, 107.2, 110.9, 114.8, 118.8, 123.0, 127.3,
        131.8, 136.5, 141.3, 146.2, 151.4, 156.7, 159.8, 162.2, 165.5, 167.9,
        171.3, 173.8, 177.3, 179.9, 183.5, 186.2, 189.9, 192.8, 196.6, 199.5,
        203.5, 206.5, 210.7, 218.1, 225.7, 229.1, 233.6, 241.8, 250.3, 254.1
    };

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       tone  = 1'b0;
    logic [5:0] code;
    logic       valid;

    ctcss_decoder dut (
        .clk   (clk),
        .rst_n (rst_n),
        .tone  (tone),
        .code  (code),
        .valid (valid)
    );

    always #(CLOCK_HALF) clk = ~clk;

    // ------------------------------------------------------------------------
    // Tone source
    // ------------------------------------------------------------------------
    // The source finishes its current period after playing falls, so it
    // always stops low at stopped.

    logic   playing = 1'b0;
    real    half_period;
    real    phase;
    real    stopped;
    integer seed = 20261;

    always begin
        wait (playing);
        #(phase);
        while (playing) begin
            tone = 1'b1;
            #(half_period);
            tone = 1'b0;
            #(half_period);
        end
        stopped = $realtime;
    end

    // ------------------------------------------------------------------------
    // Wrong names
    // ------------------------------------------------------------------------
    // expected is the only code valid may carry, 0 while nothing may be named.

    integer failures = 0;
    integer expected = ANY;
    real    frequency;

    always @(code, valid, expected)
        if (expected != ANY && valid === 1'b1 && code !== expected[5:0]) begin
            failures = failures + 1;
            $display("miss: %0.3f Hz named as code %0d, expected %0d at %0.2f ms",
                     frequency, code, expected, $realtime / MS);
        end

    // ------------------------------------------------------------------------
    // Tests
    // ------------------------------------------------------------------------

    task automatic start(input real hertz);
        frequency   = hertz;
        half_period = 1.0e9 / hertz / 2.0;
        phase       = 2.0 * half_period * ($unsigned($random(seed)) % 1000) / 1000.0;
        playing     = 1'b1;
    endtask

    task automatic stop;
        playing = 1'b0;
        wait (tone === 1'b0 && stopped > 0.0);
    endtask

    task automatic wait_until(input real deadline);
        if ($realtime < deadline)
            #(deadline - $realtime);
    endtask

    // A tone must be named within three counts of its first edge, and valid
    // must fall within 25 ms plus one count of the stop.
    task automatic named_tone(input int number, input real hertz);
        real period, deadline;
        bit  named;

        period   = 1.0e9 / hertz;
        expected = number;
        stopped  = 0.0;
        start(hertz);
        deadline = $realtime + phase + 24.0 * period + 1.0 * MS;
        named    = 1'b0;
        while (!named && $realtime < deadline) begin
            #(0.1 * MS);
            named = valid === 1'b1 && code === 6'(number);
        end
        if (!named) begin
            failures = failures + 1;
            $display("miss: %0.3f Hz (tone %0d) not named", hertz, number);
        end

        stop();
        deadline = stopped + 25.0 * MS + 8.0 * period;
        while (valid !== 1'b0 && $realtime < deadline)
            #(0.1 * MS);
        if (valid !== 1'b0) begin
            failures = failures + 1;
            $display("miss: valid still high %0.1f ms after %0.3f Hz stopped",
                     ($realtime - stopped) / MS, hertz);
        end
        wait_until(stopped + 25.5 * MS);
        expected = ANY;
    endtask

    task automatic unnamed_tone(input real hertz, input real duration);
        real begun;

        expected = 0;
        stopped  = 0.0;
        begun    = $realtime;
        start(hertz);
        wait_until(begun + duration);
        stop();
        wait_until(stopped + 25.5 * MS);
        expected = ANY;
    endtask

    initial begin
        #(10.0 * CLOCK_HALF + 0.3);
        rst_n = 1'b1;
        wait_until(61.0 * MS);

        for (int number = 1; number <= 50; number++) begin
            named_tone(number, standard[number] * 0.996);
            named_tone(number, standard[number]);
            named_tone(number, standard[number] * 1.004);
        end

        unnamed_tone(standard[1] * 0.99, 24.0 * 1.0e9 / (standard[1] * 0.99));
        unnamed_tone(1000.0, 100.0 * MS);

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
