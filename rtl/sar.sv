`timescale 1ns/1ps

module sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       det,
    input  logic       ready,
    output logic [4:0] code,
    output logic       dec_rst_n,
    output logic       cal_done,
    output logic       cal_fail,
    output logic       boost
);

    localparam logic [2:0] SETTLE = 3'd0;
    localparam logic [2:0] SEARCH = 3'd1;
    localparam logic [2:0] CHECK_LOW = 3'd2;
    localparam logic [2:0] CHECK_HIGH = 3'd3;
    localparam logic [2:0] TRIM = 3'd4;
    localparam logic [2:0] ARM = 3'd5;
    localparam logic [2:0] DONE = 3'd6;

    // The reset synchroniser takes two of the 24 settling clocks, so the
    // first search trial starts on the 24th clock edge after rst_n rises at the
    // earliest. boost charges the rectifier's compensation over those clocks.
    // The search also waits until the bias's ready has been seen high on
    // READY_HELD samples in a row. ready rises when the bias loop starts, up to
    // 19 us before pb settles, so the count covers the settling. The wait ends
    // with cal_fail on the 36th edge, so that a repeated search that starts
    // there still ends 94.5 us after rst_n.
    localparam logic [5:0] SETTLE_LAST = 6'd21;
    localparam logic [5:0] WAIT_LAST = 6'd33;
    localparam logic [4:0] READY_HELD = 5'd20;
    localparam logic [5:0] TRIAL_LAST = 6'd3;

    logic [1:0] reset_sync;
    logic       run_n;
    logic       det_sample;
    logic       det_seen;
    logic [1:0] ready_sync;
    logic [4:0] ready_count;
    logic       bias_ready;

    logic [2:0] state;
    logic [5:0] timer;
    logic [2:0] trial;
    logic [4:0] result;
    logic       low_ok;
    logic       retried;
    logic       retest_failed;

    logic [4:0] kept;
    logic [4:0] next_bit;
    logic [5:0] trimmed;
    logic [4:0] above;

    // reset released on the clock
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign run_n = reset_sync[1];

    // det is asynchronous and can sit mid-rail at the trip code. It is sampled
    // on the falling clock edge 3.5 us into each 4 us trial, in the trial's last
    // microsecond, when the DAC has settled; the decision on the rising edge at
    // the trial's end reads that flip-flop after half a period (500 ns) of
    // resolution time, which is the synchroniser's second stage.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) det_sample <= 1'b0;
        else        det_sample <= det;

    assign det_seen = det_sample;

    // ready synchronised, then counted while it stays high
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) ready_sync <= 2'b00;
        else        ready_sync <= {ready_sync[0], ready};

    always_ff @(posedge clk or negedge run_n)
        if (!run_n)                         ready_count <= 5'd0;
        else if (!ready_sync[1])            ready_count <= 5'd0;
        else if (ready_count != READY_HELD) ready_count <= ready_count + 5'd1;

    assign bias_ready = ready_count == READY_HELD;

    // trial arithmetic
    assign kept = det_seen ? code : result;
    assign next_bit = 5'b01000 >> trial;
    assign above = (result > 5'd29) ? 5'd31 : result + 5'd2;
    assign trimmed = {1'b0, result} + 6'd5;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            state <= SETTLE;
            timer <= 6'd0;
            trial <= 3'd0;
            result <= 5'd0;
            low_ok <= 1'b0;
            retried <= 1'b0;
            retest_failed <= 1'b0;
            code <= 5'd0;
            boost <= 1'b1;
            dec_rst_n <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            case (state)
                SETTLE:
                    if (timer >= SETTLE_LAST && bias_ready) begin
                        state <= SEARCH;
                        timer <= 6'd0;
                        trial <= 3'd0;
                        result <= 5'd0;
                        code <= 5'b10000;
                        boost <= 1'b0;
                    end else if (timer == WAIT_LAST) begin
                        // no ready: trim from result 0, which sets cal_fail
                        state <= TRIM;
                        timer <= 6'd0;
                        boost <= 1'b0;
                    end else timer <= timer + 6'd1;

                SEARCH:
                    if (timer != TRIAL_LAST) timer <= timer + 6'd1;
                    else begin
                        timer <= 6'd0;
                        result <= kept;
                        if (trial == 3'd4) begin
                            state <= CHECK_LOW;
                            code <= (kept == 5'd0) ? 5'd0 : kept - 5'd1;
                        end else begin
                            trial <= trial + 3'd1;
                            code <= kept | next_bit;
                        end
                    end

                // det must read high one code below the result
                CHECK_LOW:
                    if (timer != TRIAL_LAST) timer <= timer + 6'd1;
                    else begin
                        state <= CHECK_HIGH;
                        timer <= 6'd0;
                        low_ok <= det_seen;
                        code <= above;
                    end

                // det must read low two codes above, clear of the hysteresis band
                CHECK_HIGH:
                    if (timer != TRIAL_LAST) timer <= timer + 6'd1;
                    else begin
                        timer <= 6'd0;
                        if ((low_ok && !det_seen) || retried) begin
                            state <= TRIM;
                            retest_failed <= !(low_ok && !det_seen);
                        end else begin
                            state <= SEARCH;
                            retried <= 1'b1;
                            trial <= 3'd0;
                            result <= 5'd0;
                            code <= 5'b10000;
                        end
                    end

                TRIM: begin
                    state <= ARM;
                    code <= (trimmed > 6'd31) ? 5'd31 : trimmed[4:0];
                    cal_fail <= retest_failed || result == 5'd0 || trimmed > 6'd31;
                end

                ARM:
                    if (!dec_rst_n) dec_rst_n <= 1'b1;
                    else begin
                        state <= DONE;
                        cal_done <= 1'b1;
                    end

                default: ;
            endcase
        end
    end

endmodule
