// Self-checking bench of cal_ctrl around a behavioural channel and comparator.
`timescale 1ns / 1ps

module cal_ctrl_tb;

    localparam real PERIOD_NS = 20000.0;      // 50 kHz
    localparam int  SETTLE_CYCLES = 6;
    localparam int  WAIT_CYCLES = 16;
    localparam int  LIMIT_CYCLES = 200;       // a run takes about 110
    localparam real DECIDE_NS = 1000.0;       // comparator and down-shifter delay

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp = 1'b0;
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

    // BEHAVIOURAL CHANNEL
    // out - com in mV: the offset before trim, moved by one step for each code above 64
    real offset_mv;
    real step_mv;
    real cmp_offset_mv;

    function automatic real out_mv(input int code);
        return offset_mv + (code - 64) * step_mv;
    endfunction

    // BEHAVIOURAL COMPARATOR
    // Decides on the rising strobe and holds; swap exchanges its inputs, so its own
    // offset keeps its sign against the swapped channel.
    real strobe_mv;
    int  strobes;
    always @(posedge cmp_clk) begin
        strobes++;
        strobe_mv = swap ? (cmp_offset_mv - out_mv(trim)) : (out_mv(trim) + cmp_offset_mv);
        #(DECIDE_NS) cmp = cmp_en && (strobe_mv > 0.0);
    end

    // REFERENCE
    // The specification's rule, written from it: each search tries bits 6 to 0 from
    // code 0 upwards; search A keeps a trial bit while out with the comparator's offset
    // stays at or below com, and search B, with the inputs swapped, keeps it while out
    // stays below the comparator's offset. The code loaded is the rounded mean of the two.
    function automatic int reference_search(input bit swapped);
        int code = 0;
        for (int bit_index = 6; bit_index >= 0; bit_index--) begin
            int trial = code | (1 << bit_index);
            real seen_mv = swapped ? (cmp_offset_mv - out_mv(trial))
                                   : (out_mv(trial) + cmp_offset_mv);
            if (swapped ? (seen_mv > 0.0) : !(seen_mv > 0.0))
                code = trial;
        end
        return code;
    endfunction

    function automatic int expected_code();
        return (reference_search(1'b0) + reference_search(1'b1) + 1) / 2;
    endfunction

    // ONE CASE
    int cases = 0;
    int failures = 0;

    task automatic run_case(input real true_mv, input real step, input real cmp_mv);
        int want_code;
        int want_offset;
        int cycles;
        offset_mv = true_mv;
        step_mv = step;
        cmp_offset_mv = cmp_mv;
        strobes = 0;
        want_code = expected_code();
        want_offset = want_code - 64;

        rst_n = 1'b0;
        cmp = 1'b0;
        repeat (2) @(posedge clk);
        #(PERIOD_NS / 4) rst_n = 1'b1;
        cycles = 0;
        while (!done && cycles < LIMIT_CYCLES) begin
            @(posedge clk);
            cycles++;
        end
        #(PERIOD_NS / 4);
        cases++;
        if (!done || trim !== 7'(want_code) || offset !== 8'(want_offset) || strobes != 14
            || cmp_en !== 1'b0 || swap !== 1'b0) begin
            failures++;
            $display("case %0d fails: offset %.3f mV, step %.3f mV, comparator %.3f mV: done %b after %0d cycles, trim %0d (want %0d), offset %0d (want %0d), %0d strobes",
                     cases, true_mv, step, cmp_mv, done, cycles, trim, want_code,
                     $signed(offset), want_offset, strobes);
        end
    endtask

    // STROBE TIMING
    // Every strobe comes at least SETTLE_CYCLES - 1/2 periods after the code last moved.
    realtime moved_ns = 0;
    int early_strobes = 0;
    always @(trim) moved_ns = $realtime;
    always @(posedge cmp_clk)
        if ($realtime - moved_ns < (SETTLE_CYCLES - 0.5) * PERIOD_NS - 1.0) early_strobes++;

    // CASES
    real steps_mv [3] = '{0.41, 0.45, 0.47};
    real cmp_mv [5] = '{-2.25, -0.75, 0.0, 0.75, 2.25};

    initial begin
        // whole range in both signs, on and between codes
        for (int k = -60; k <= 60; k += 5)
            foreach (cmp_mv[j])
                run_case(k * 0.45 + 0.17, 0.45, cmp_mv[j]);
        // fractions of a code near 0 and near 1
        foreach (steps_mv[i])
            for (int k = -3; k <= 3; k++) begin
                run_case((k + 0.02) * steps_mv[i], steps_mv[i], 0.3);
                run_case((k + 0.98) * steps_mv[i], steps_mv[i], -0.3);
                run_case((k + 0.50) * steps_mv[i], steps_mv[i], 1.1);
            end
        // at and past both ends of the range: the code stops at an end, never wraps
        foreach (cmp_mv[j]) begin
            run_case(64.0 * 0.45, 0.45, cmp_mv[j]);
            run_case(-63.0 * 0.45, 0.45, cmp_mv[j]);
            run_case(40.0, 0.45, cmp_mv[j]);
            run_case(-40.0, 0.45, cmp_mv[j]);
        end
        $display("early_strobes = %0d", early_strobes);
        if (early_strobes != 0) failures++;
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
