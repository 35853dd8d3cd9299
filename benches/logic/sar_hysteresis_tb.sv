`timescale 1ns/1ps

module sar_hysteresis_tb;

    localparam int PERIOD = 1000;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic det;
    logic ready = 1'b1;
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

    always #(PERIOD / 2) clk = !clk;

    // det_n rises one step a code; det falls once the code passes the trip and rises again only
    // once the code is a hysteresis band below it, both in steps
    real trip;
    real band;
    logic det_model = 1'b1;

    always @(code or trip) begin
        if (det_model && code > trip) det_model = 1'b0;
        else if (!det_model && code < trip - band) det_model = 1'b1;
    end

    assign #200 det = det_model;

    int positions = 0;
    int failed = 0;
    int off = 0;
    int expected;
    int tenths;

    initial begin
        if (!$value$plusargs("band_tenths=%d", tenths)) begin
            $display("no band_tenths given");
            $fatal(1);
        end
        band = tenths / 10.0;

        // trip positions a tenth of a step apart, inside the range the trim can reach
        for (int position = 10; position <= 259; position++) begin
            trip = position / 10.0 + 0.05;
            expected = $ceil(trip) + 4;
            rst_n = 1'b0;
            det_model = 1'b1;
            repeat (2) @(negedge clk);
            rst_n = 1'b1;
            fork : wait_done
                @(posedge cal_done);
                #(150 * PERIOD);
            join_any
            disable wait_done;
            if (cal_done !== 1'b1) begin
                $display("calibration did not end at trip %0.2f", trip);
                $fatal(1);
            end
            positions++;
            if (cal_fail) failed++;
            else if (code != expected) off++;
        end

        $display("band_tenths = %0d", tenths);
        $display("positions = %0d", positions);
        $display("cal_fail = %0d", failed);
        $display("code_off = %0d", off);
        $finish;
    end

endmodule
