// ============================================================================
// ctcss_decoder.sv  --  CTCSS tone decoder for the 50 standard tones
// ============================================================================

`timescale 1ns / 1ps

module ctcss_decoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tone,
    output logic [5:0] code,
    output logic       valid
);

    localparam int HOLD_OFF   = 15120;
    localparam int IDLE_LIMIT = 6300;
    localparam int TONES      = 50;

    // ------------------------------------------------------------------------
    // Tone windows
    // ------------------------------------------------------------------------
    // Each entry holds the lowest and highest count of eight periods that
    // names the tone. A count names tone n when the nominal count
    // 2,016,000 / f lies within 0.6 % of it, so the lower bound is that
    // nominal over 1.006 rounded up and the upper bound the nominal over
    // 0.994 rounded down.

    function automatic logic [29:0] bounds(input logic [5:0] number);
        case (number)
            6'd1 : bounds = {15'd29911, 15'd30271};  //  67.0 Hz
            6'd2 : bounds = {15'd28918, 15'd29266};  //  69.3 Hz
            6'd3 : bounds = {15'd27872, 15'd28208};  //  71.9 Hz
            6'd4 : bounds = {15'd26936, 15'd27260};  //  74.4 Hz
            6'd5 : bounds = {15'd26026, 15'd26339};  //  77.0 Hz
            6'd6 : bounds = {15'd25144, 15'd25447};  //  79.7 Hz
            6'd7 : bounds = {15'd24291, 15'd24583};  //  82.5 Hz
            6'd8 : bounds = {15'd23466, 15'd23749};  //  85.4 Hz
            6'd9 : bounds = {15'd22644, 15'd22917};  //  88.5 Hz
            6'd10: bounds = {15'd21902, 15'd22165};  //  91.5 Hz
            6'd11: bounds = {15'd21139, 15'd21394};  //  94.8 Hz
            6'd12: bounds = {15'd20575, 15'd20823};  //  97.4 Hz
            6'd13: bounds = {15'd20040, 15'd20281};  // 100.0 Hz
            6'd14: bounds = {15'd19363, 15'd19595};  // 103.5 Hz
            6'd15: bounds = {15'd18694, 15'd18919};  // 107.2 Hz
            6'd16: bounds = {15'd18071, 15'd18288};  // 110.9 Hz
            6'd17: bounds = {15'd17457, 15'd17666};  // 114.8 Hz
            6'd18: bounds = {15'd16869, 15'd17072};  // 118.8 Hz
            6'd19: bounds = {15'd16293, 15'd16489};  // 123.0 Hz
            6'd20: bounds = {15'd15743, 15'd15932};  // 127.3 Hz
            6'd21: bounds = {15'd15205, 15'd15388};  // 131.8 Hz
            6'd22: bounds = {15'd14682, 15'd14858};  // 136.5 Hz
            6'd23: bounds = {15'd14183, 15'd14353};  // 141.3 Hz
            6'd24: bounds = {15'd13708, 15'd13872};  // 146.2 Hz
            6'd25: bounds = {15'd13237, 15'd13396};  // 151.4 Hz
            6'd26: bounds = {15'd12789, 15'd12943};  // 156.7 Hz
            6'd27: bounds = {15'd12541, 15'd12691};  // 159.8 Hz
            6'd28: bounds = {15'd12355, 15'd12504};  // 162.2 Hz
            6'd29: bounds = {15'd12109, 15'd12254};  // 165.5 Hz
            6'd30: bounds = {15'd11936, 15'd12079};  // 167.9 Hz
            6'd31: bounds = {15'd11699, 15'd11839};  // 171.3 Hz
            6'd32: bounds = {15'd11531, 15'd11669};  // 173.8 Hz
            6'd33: bounds = {15'd11303, 15'd11439};  // 177.3 Hz
            6'd34: bounds = {15'd11140, 15'd11273};  // 179.9 Hz
            6'd35: bounds = {15'd10921, 15'd11052};  // 183.5 Hz
            6'd36: bounds = {15'd10763, 15'd10892};  // 186.2 Hz
            6'd37: bounds = {15'd10553, 15'd10680};  // 189.9 Hz
            6'd38: bounds = {15'd10395, 15'd10519};  // 192.8 Hz
            6'd39: bounds = {15'd10194, 15'd10316};  // 196.6 Hz
            6'd40: bounds = {15'd10045, 15'd10166};  // 199.5 Hz
            6'd41: bounds = {15'd 9848, 15'd 9966};  // 203.5 Hz
            6'd42: bounds = {15'd 9705, 15'd 9821};  // 206.5 Hz
            6'd43: bounds = {15'd 9512, 15'd 9625};  // 210.7 Hz
            6'd44: bounds = {15'd 9189, 15'd 9299};  // 218.1 Hz
            6'd45: bounds = {15'd 8879, 15'd 8986};  // 225.7 Hz
            6'd46: bounds = {15'd 8748, 15'd 8852};  // 229.1 Hz
            6'd47: bounds = {15'd 8579, 15'd 8682};  // 233.6 Hz
            6'd48: bounds = {15'd 8288, 15'd 8387};  // 241.8 Hz
            6'd49: bounds = {15'd 8007, 15'd 8102};  // 250.3 Hz
            6'd50: bounds = {15'd 7887, 15'd 7981};  // 254.1 Hz
            default: bounds = {15'h7fff, 15'd0};
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Synchroniser and edge
    // ------------------------------------------------------------------------

    logic tone_meta, tone_sync, tone_last;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            tone_meta <= 1'b0;
            tone_sync <= 1'b0;
            tone_last <= 1'b0;
        end else begin
            tone_meta <= tone;
            tone_sync <= tone_meta;
            tone_last <= tone_sync;
        end

    // ------------------------------------------------------------------------
    // Hold-off, period count and search
    // ------------------------------------------------------------------------
    // cycles counts the hold-off after reset and then the cycles of each
    // window of eight periods.

    logic        ready;
    logic        started;
    logic [2:0]  edges;
    logic [14:0] cycles;
    logic [12:0] idle;
    logic [14:0] measured;
    logic        searching;
    logic [5:0]  index;
    logic [5:0]  previous;

    logic        rise, timeout, hit, last_entry;
    logic [14:0] lower, upper;
    logic [5:0]  named;

    assign rise       = ready && tone_sync && !tone_last;
    assign timeout    = ready && !rise && idle == 13'(IDLE_LIMIT - 1);
    assign {lower, upper} = bounds(index);
    assign hit        = measured >= lower && measured <= upper;
    assign last_entry = index == 6'(TONES);
    assign named      = hit ? index : 6'd0;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            ready     <= 1'b0;
            started   <= 1'b0;
            edges     <= '0;
            cycles    <= '0;
            idle      <= '0;
            measured  <= '0;
            searching <= 1'b0;
            index     <= '0;
            previous  <= '0;
            code      <= '0;
            valid     <= 1'b0;
        end else if (!ready) begin
            if (cycles == 15'(HOLD_OFF - 1)) begin
                ready  <= 1'b1;
                cycles <= '0;
            end else begin
                cycles <= cycles + 15'd1;
            end
        end else if (timeout) begin
            idle      <= 13'(IDLE_LIMIT);
            started   <= 1'b0;
            searching <= 1'b0;
            previous  <= '0;
            code      <= '0;
            valid     <= 1'b0;
        end else begin

            // idle time since the last rising edge
            if (rise)
                idle <= '0;
            else if (idle != 13'(IDLE_LIMIT))
                idle <= idle + 13'd1;

            // one table entry a cycle
            // A lone count that names another tone holds code and valid. A
            // count that ends during a search restarts it, so the window
            // block below must come after this one.
            if (searching && (hit || last_entry)) begin
                searching <= 1'b0;
                previous  <= named;
                if (named == 6'd0) begin
                    code  <= '0;
                    valid <= 1'b0;
                end else if (named == previous) begin
                    code  <= named;
                    valid <= 1'b1;
                end
            end else if (searching) begin
                index <= index + 6'd1;
            end

            // windows of eight periods, back to back
            if (rise && (!started || edges == 3'd7)) begin
                started <= 1'b1;
                edges   <= '0;
                cycles  <= 15'd1;
                if (started) begin
                    measured  <= cycles;
                    searching <= 1'b1;
                    index     <= 6'd1;
                end
            end else begin
                if (rise)
                    edges <= edges + 3'd1;
                if (started && cycles != '1)
                    cycles <= cycles + 15'd1;
            end
        end

endmodule
