`timescale 1ns/1ps

module threshold_search;

    localparam int PERIOD = 1000;
    localparam int TRIAL = 4 * PERIOD;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [63:0] det_seq;
    int          trials;
    logic        det = 1'b1;
    logic [4:0]  code;
    logic        dec_rst_n;
    logic        cal_done;
    logic        cal_fail;
    logic        boost;

    sar dut (
        .clk(clk),
        .rst_n(rst_n),
        .det(det),
        .ready(1'b1),
        .code(code),
        .dec_rst_n(dec_rst_n),
        .cal_done(cal_done),
        .cal_fail(cal_fail),
        .boost(boost)
    );

    always #(PERIOD / 2) clk = !clk;

    // det as the transistors gave it in each trial, unknown past the run's last trial
    initial begin
        if (!$value$plusargs("det_seq=%h", det_seq) || !$value$plusargs("trials=%d", trials)) begin
            $display("error: +det_seq and +trials are needed");
            $fatal(1);
        end
        #(PERIOD) rst_n = 1'b1;
        wait (code != 5'd0);
        for (int k = 0; k < trials; k++) begin
            det = det_seq[k];
            #1 $display("trial_code = %0d", code);
            #(TRIAL - 1);
        end
        det = 1'bx;
    end

    initial begin
        fork : wait_done
            wait (cal_done === 1'b1);
            #(120 * PERIOD);
        join_any
        disable wait_done;
        if (cal_done !== 1'b1) begin
            $display("error: no cal_done within 120 us");
            $fatal(1);
        end
        $display("final_code = %0d", code);
        $display("cal_fail = %0d", cal_fail);
        $finish;
    end

endmodule
