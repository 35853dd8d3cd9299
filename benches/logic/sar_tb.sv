`timescale 1ns/1ps

module sar_tb;

    localparam int PERIOD = 1000;
    localparam int NONE = -1;

    logic clk = 1'b0;
    logic clk_run = 1'b1;
    logic rst_n;
    logic det;
    logic ready = 1'b0;
    logic [4:0] code;
    logic dec_rst_n;
    logic cal_done;
    logic cal_fail;
    logic boost;

    sar dut (
        .clk(clk),
        .rst_n(rst_n),
        .det(det),
        .ready(ready),
        .code(code),
        .dec_rst_n(dec_rst_n),
        .cal_done(cal_done),
        .cal_fail(cal_fail),
        .boost(boost)
    );

    // clock, stopped low on request
    always begin
        #(PERIOD / 2);
        clk = clk_run ? !clk : 1'b0;
    end

    // behavioural detector
    int trip;
    bit hysteresis;
    logic det_model = 1'b1;
    logic burst = 1'b0;

    always @(code or trip or hysteresis) begin
        if (code <= trip) det_model = 1'b1;
        else if (!(hysteresis && code == trip + 1)) det_model = 1'b0;
    end

    // detector delay, well inside the 4 us hold, or a slow detector (with its DAC)
    // that reads right only 3.2 us after each code change, inside the trial's
    // last microsecond
    bit slow_detector = 1'b0;
    logic det_fast;
    logic det_slow;
    assign #200 det_fast = burst | det_model;
    assign #3200 det_slow = burst | det_model;
    assign det = slow_detector ? det_slow : det_fast;

    // unknown outputs, watched from the first reset on
    int unknown_outputs = 0;
    bit watching = 1'b0;

    always @(code or dec_rst_n or cal_done or cal_fail or boost)
        if (watching && (^{code, dec_rst_n, cal_done, cal_fail, boost} === 1'bx)) begin
            unknown_outputs++;
            $display("FAIL unknown output at %0.3f us: code %b dec_rst_n %b cal_done %b cal_fail %b boost %b",
                     $realtime / 1000.0, code, dec_rst_n, cal_done, cal_fail, boost);
        end

    // code history for the arming checks
    realtime code_changed;
    realtime released;
    int code_changes_after_release;

    always @(code) begin
        code_changed = $realtime;
        if (dec_rst_n === 1'b1) code_changes_after_release++;
    end

    always @(posedge dec_rst_n) released = $realtime;

    realtime boost_released;
    always @(negedge boost) boost_released = $realtime;

    int failures = 0;
    int cases = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL trip %0d hysteresis %0d: %s", trip, hysteresis, what);
    endtask

    // burst windows, counted in trials from the first search trial
    int burst_first = NONE;
    int burst_second = NONE;
    realtime rise_time;

    // The bias's ready rises ready_at ns after rst_n, or is high from power-up (0) or
    // never rises (NONE). Unless ready_blip is NONE, a 2 us pulse too short to count
    // starts ready_blip ns after rst_n.
    // The search starts on clock edge search_edge after rst_n, edge 1 half a period after it.
    int ready_at = 0;
    int ready_blip = NONE;
    int search_edge = 24;

    task automatic drive_ready();
        if (ready_at == NONE) return;
        if (ready_blip != NONE) begin
            #(ready_blip);
            ready = 1'b1;
            #(2 * PERIOD);
            ready = 1'b0;
            #(ready_at - ready_blip - 2 * PERIOD);
        end else
            #(ready_at);
        ready = 1'b1;
    endtask

    task automatic burst_in_trial(input int trial);
        realtime start;
        if (trial == NONE) return;
        start = rise_time + (search_edge + 4 * trial) * PERIOD - PERIOD / 2 + 100;
        #(start - $realtime);
        burst = 1'b1;
        #(4 * PERIOD);
        burst = 1'b0;
    endtask

    task automatic outputs_reset(input string when);
        if ((^{code, dec_rst_n, cal_done, cal_fail, boost} === 1'bx))
            fail({"unknown output ", when});
        else if (code !== 5'd0 || dec_rst_n !== 1'b0 || cal_done !== 1'b0 || cal_fail !== 1'b0 || boost !== 1'b1)
            fail($sformatf("outputs not reset %s: code %0d dec_rst_n %b cal_done %b cal_fail %b boost %b",
                           when, code, dec_rst_n, cal_done, cal_fail, boost));
    endtask

    // one calibration from power-up, rst_n released 1 us later
    task automatic calibrate(output realtime done_us);
        realtime start;
        @(negedge clk);
        rst_n = 1'b0;
        watching = 1'b1;
        burst = 1'b0;
        ready = ready_at == 0;
        start = $realtime;
        #(PERIOD);
        code_changes_after_release = 0;
        released = 0;
        outputs_reset("during reset");
        rst_n = 1'b1;
        rise_time = $realtime;

        fork
            burst_in_trial(burst_first);
            burst_in_trial(burst_second);
            drive_ready();
        join_none

        fork : wait_done
            @(posedge cal_done);
            #(120 * PERIOD);
        join_any
        disable wait_done;
        done_us = cal_done === 1'b1 ? ($realtime - start) / 1000.0 : -1.0;
        disable fork;
        burst = 1'b0;
    endtask

    task automatic check_arming();
        if (dec_rst_n !== 1'b1) fail("dec_rst_n not released at cal_done");
        else begin
            if (released - code_changed < 0.9 * PERIOD)
                fail($sformatf("dec_rst_n released %0.0f ns after the last code change", released - code_changed));
            if ($realtime - released < 0.9 * PERIOD)
                fail("cal_done less than one clock after dec_rst_n");
        end
    endtask

    // stopped clock after cal_done
    task automatic check_hold();
        logic [8:0] held;
        held = {code, dec_rst_n, cal_done, cal_fail, boost};
        clk_run = 1'b0;
        #(10 * PERIOD);
        if ({code, dec_rst_n, cal_done, cal_fail, boost} !== held) fail("outputs moved with the clock stopped");
        if (code_changes_after_release != 0) fail("code changed after dec_rst_n was released");
        clk_run = 1'b1;
    endtask

    task automatic run_case(input int trip_code, input bit band, input int first, input int second,
                            input int want_code, input int other_code, input bit want_fail, input bit repeated);
        realtime done_us;
        realtime want_us;
        trip = trip_code;
        hysteresis = band;
        burst_first = first;
        burst_second = second;
        cases++;
        calibrate(done_us);
        // 31 or 59 clocks from the search start, with rst_n 1 us after the start of the case
        want_us = search_edge + (repeated ? 59.5 : 31.5);
        if (done_us < 0) begin
            fail("no cal_done within 120 us");
            return;
        end
        if (done_us < want_us - 0.25 || done_us > want_us + 0.25)
            fail($sformatf("cal_done at %0.2f us, expected at %0.1f us", done_us, want_us));
        if (code !== want_code && code !== other_code)
            fail($sformatf("code %0d, expected %0d", code, want_code));
        if (cal_fail !== want_fail)
            fail($sformatf("cal_fail %b, expected %b", cal_fail, want_fail));
        // the rectifier's fast charge ends with the settling clocks
        if (boost !== 1'b0)
            fail("boost still high at cal_done");
        else if (boost_released - rise_time < (search_edge - 0.75) * PERIOD
                 || boost_released - rise_time > (search_edge - 0.25) * PERIOD)
            fail($sformatf("boost released %0.2f us after rst_n, expected %0.1f us",
                           (boost_released - rise_time) / 1000.0, search_edge - 0.5));
        check_arming();
        check_hold();
    endtask

    // ready too late or never: the trim from result 0 fails, boost falls on edge 36 and
    // cal_done rises on edge 39
    task automatic run_without_ready(input int at);
        realtime done_us;
        trip = 12;
        hysteresis = 1'b0;
        burst_first = NONE;
        burst_second = NONE;
        ready_at = at;
        cases++;
        calibrate(done_us);
        if (done_us < 0) begin
            fail("no cal_done within 120 us without ready");
            return;
        end
        if (done_us < 39.25 || done_us > 39.75)
            fail($sformatf("cal_done at %0.2f us without ready, expected at 39.5 us", done_us));
        if (code !== 5'd5)
            fail($sformatf("code %0d without ready, expected 5", code));
        if (cal_fail !== 1'b1)
            fail("cal_fail low without ready");
        if (boost !== 1'b0)
            fail("boost still high at cal_done without ready");
        else if (boost_released - rise_time < 35.25 * PERIOD || boost_released - rise_time > 35.75 * PERIOD)
            fail($sformatf("boost released %0.2f us after rst_n without ready, expected 35.5 us",
                           (boost_released - rise_time) / 1000.0));
        check_arming();
        check_hold();
    endtask

    function automatic int trimmed(input int result);
        return result + 5 > 31 ? 31 : result + 5;
    endfunction

    initial begin
        realtime done_us;
        rst_n = 1'bx;
        trip = 10;
        hysteresis = 1'b0;
        #1 rst_n = 1'b0;
        #1 watching = 1'b1;
        outputs_reset("at power-up");

        // every trip code, both range ends fail
        for (int t = 0; t <= 31; t++)
            run_case(t, 1'b0, NONE, NONE, trimmed(t), trimmed(t), t == 0 || t > 26, t == 31);

        // hysteresis band of one code above the trip code
        for (int t = 1; t <= 25; t++)
            run_case(t, 1'b1, NONE, NONE, trimmed(t), trimmed(t + 1), 1'b0, 1'b0);

        // carrier bursts, trials 0 to 4 are bits 4 to 0, 5 and 6 the re-tests
        run_case(10, 1'b0, 0, NONE, 15, 15, 1'b0, 1'b1);
        run_case(5, 1'b0, 1, NONE, 10, 10, 1'b0, 1'b1);
        run_case(2, 1'b0, 2, NONE, 7, 7, 1'b0, 1'b1);
        run_case(4, 1'b0, 3, NONE, 9, 9, 1'b0, 1'b1);
        run_case(10, 1'b0, 5, NONE, 15, 15, 1'b0, 1'b0);
        run_case(10, 1'b0, 6, NONE, 15, 15, 1'b0, 1'b1);

        // A burst in the bit 0 trial moves the result up by one code, as the
        // hysteresis band does, and passes the re-test by design.
        run_case(4, 1'b0, 4, NONE, 10, 10, 1'b0, 1'b0);

        // bursts in both searches
        run_case(10, 1'b0, 0, 7, 21, 21, 1'b1, 1'b1);
        run_case(10, 1'b0, 6, 7 + 6, 15, 15, 1'b1, 1'b1);

        // a detector that settles late in each trial, without bursts
        slow_detector = 1'b1;
        for (int t = 1; t <= 26; t += 5)
            run_case(t, 1'b0, NONE, NONE, trimmed(t), trimmed(t), 1'b0, 1'b0);
        slow_detector = 1'b0;

        // a late ready, held for 20 synchronised samples before the search, also after a
        // short pulse
        ready_at = 5200;
        search_edge = 28;
        run_case(12, 1'b0, NONE, NONE, 17, 17, 1'b0, 1'b0);
        ready_blip = 1200;
        run_case(12, 1'b0, NONE, NONE, 17, 17, 1'b0, 1'b0);
        ready_blip = NONE;

        // the latest ready that starts a search, alone and with a repeated search
        ready_at = 13300;
        search_edge = 36;
        run_case(12, 1'b0, NONE, NONE, 17, 17, 1'b0, 1'b0);
        run_case(10, 1'b0, 0, NONE, 15, 15, 1'b0, 1'b1);

        // ready one clock too late, and never
        run_without_ready(13700);
        run_without_ready(NONE);
        ready_at = 0;
        search_edge = 24;

        // reset in mid-search, then a clean calibration
        cases++;
        trip = 12;
        hysteresis = 1'b0;
        burst_first = NONE;
        burst_second = NONE;
        fork
            calibrate(done_us);
            begin
                #(35 * PERIOD + 300);
                rst_n = 1'b0;
                #5;
                outputs_reset("5 ns after rst_n fell in mid-search");
            end
        join_any
        disable fork;
        run_case(12, 1'b0, NONE, NONE, 17, 17, 1'b0, 1'b0);

        // reset after cal_done, with the clock stopped
        cases++;
        clk_run = 1'b0;
        #(PERIOD);
        rst_n = 1'b0;
        #5;
        outputs_reset("5 ns after rst_n fell with the clock stopped");
        clk_run = 1'b1;

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
