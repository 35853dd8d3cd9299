`timescale 1ns/1ps

module threshold_search;

    localparam int PERIOD = 1000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [31:0] det_high;
    logic        det;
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

    // det as the transistors gave it at each code, well inside the 4 us hold
    assign #200 det = det_high[code];

    always @(code)
        if (rst_n) $display("visited = %0d", code);

    initial begin
        if (!$value$plusargs("det_high=%h", det_high)) begin
            $display("error: no +det_high given");
            $fatal(1);
        end
        #(PERIOD) rst_n = 1'b1;
        fork : wait_done
            @(posedge cal_done);
            #(120 * PERIOD);
        join_any
        disable wait_done;
        if (cal_done !== 1'b1) begin
            $display("error: no cal_done within 120 us");
            $fatal(1);
        end
        $display("final_code = %0d", code);
        $display("cal_fail = %0d", cal_fail);
        $display("done_us = %0.1f", $realtime / 1000.0);
        $finish;
    end

endmodule
