// Reset test of cal_ctrl: no output may be unknown once reset has acted, at power-up or mid-search.
`timescale 1ns / 1ps

module cal_ctrl_reset_tb;

    localparam real PERIOD_NS = 20000.0;
    localparam int  SETTLE_CYCLES = 6;
    localparam int  WAIT_CYCLES = 16;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp;
    logic [6:0] trim;
    logic       cmp_clk;
    logic       swap;
    logic       cmp_en;
    logic       done;
    logic [7:0] offset;

    cal_ctrl #(
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .WAIT_CYCLES(WAIT_CYCLES)
    ) dut (
        .clk(clk), .rst_n(rst_n), .cmp(cmp), .trim(trim), .cmp_clk(cmp_clk),
        .swap(swap), .cmp_en(cmp_en), .done(done), .offset(offset)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // COMPARATOR
    // Its latch is unknown until the first strobe, as at power-up.
    initial cmp = 1'bx;
    always @(posedge cmp_clk) #1000 cmp = (trim > 7'd70) ^ swap;

    // CHECKS
    wire [18:0] outputs = {trim, cmp_clk, swap, cmp_en, done, offset};
    int reset_unknowns = 0;
    int checks = 0;
    int not_reset = 0;

    task automatic check_known(input string where);
        checks++;
        if ($isunknown(outputs)) begin
            reset_unknowns++;
            $display("unknown output %b %s at %0t", outputs, where, $time);
        end
    endtask

    task automatic check_reset_values(input string where);
        check_known(where);
        if (outputs !== {7'd64, 1'b0, 1'b0, 1'b0, 1'b0, 8'd0}) begin
            not_reset++;
            $display("output %b is not the reset value %s at %0t", outputs, where, $time);
        end
    endtask

    // Every clock edge from the first reset on, while reset is not pending
    bit armed = 0;
    always @(posedge clk or negedge clk) if (armed) check_known("at a clock edge");

    initial begin
        // POWER-UP: inputs unknown, then reset
        rst_n = 1'bx;
        #(PERIOD_NS * 0.3) rst_n = 1'b0;
        #1 check_reset_values("just after reset asserts");
        armed = 1;
        repeat (3) @(posedge clk);
        check_reset_values("held in reset");
        #(PERIOD_NS / 4) rst_n = 1'b1;

        // MID-SEARCH: reset with the strobe high, during search A
        wait (cmp_clk === 1'b1 && cmp_en === 1'b1);
        #(PERIOD_NS / 4) rst_n = 1'b0;
        #1 check_reset_values("after reset during a strobe of search A");
        repeat (2) @(posedge clk);
        #(PERIOD_NS / 4) rst_n = 1'b1;

        // MID-SEARCH: reset between strobes of search B
        wait (swap === 1'b1);
        repeat (9) @(posedge clk);
        #(PERIOD_NS / 3) rst_n = 1'b0;
        #1 check_reset_values("after reset during search B");
        repeat (2) @(posedge clk);
        #(PERIOD_NS / 4) rst_n = 1'b1;

        // A WHOLE RUN AFTER THE LAST RESET
        wait (done === 1'b1);
        repeat (3) @(posedge clk);
        check_known("after done");
        if (done !== 1'b1) not_reset++;
        $display("checks = %0d", checks);
        $display("not_reset = %0d", not_reset);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

    // A run that never ends fails
    initial begin
        #(PERIOD_NS * 1000);
        $display("reset test did not finish");
        $fatal(1);
    end

endmodule
