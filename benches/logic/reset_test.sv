// ============================================================================
// reset_test.sv  --  unknown outputs of ctcss_decoder after reset
// ============================================================================

`timescale 1ns / 1ps

module reset_test;

    localparam real CLOCK_HALF = 1.0e9 / 252000.0 / 2.0;
    localparam real MS         = 1.0e6;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       tone  = 1'bx;
    logic [5:0] code;
    logic       valid;
    integer     unknowns = 0;

    ctcss_decoder dut (
        .clk   (clk),
        .rst_n (rst_n),
        .tone  (tone),
        .code  (code),
        .valid (valid)
    );

    always #(CLOCK_HALF) clk = ~clk;

    task automatic check;
        logic [6:0] outputs;

        outputs = {code, valid};
        for (int bit_index = 0; bit_index < 7; bit_index++)
            if ($isunknown(outputs[bit_index]))
                unknowns = unknowns + 1;
    endtask

    task automatic check_for(input real duration, input real interval);
        real finish;

        finish = $realtime + duration;
        while ($realtime < finish) begin
            #(interval);
            check();
        end
    endtask

    // ------------------------------------------------------------------------
    // Reset with tone unknown
    // ------------------------------------------------------------------------

    initial begin
        repeat (3) @(posedge clk);
        rst_n = 1'b0;
        repeat (4) @(posedge clk);
        check_for(0.5 * MS, 0.05 * MS);

        // release between clock edges, then 20 ms with tone still unknown
        @(negedge clk);
        rst_n = 1'b1;
        check_for(20.0 * MS, 0.1 * MS);

        // 100 Hz from here, past the hold-off and two counts
        fork
            forever begin
                tone = 1'b1;
                #(5.0 * MS);
                tone = 1'b0;
                #(5.0 * MS);
            end
        join_none
        check_for(230.0 * MS, 1.0 * MS);

        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
