// Offset calibration sequencer: two binary searches with swapped comparator inputs, then their rounded mean.
`timescale 1ns / 1ps

module cal_ctrl #(
    parameter int SETTLE_CYCLES = 6,
    parameter int WAIT_CYCLES = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [6:0] trim,
    output logic       cmp_clk,
    output logic       swap,
    output logic       cmp_en,
    output logic       done,
    output logic [7:0] offset
);

    localparam int LONGEST = (WAIT_CYCLES > SETTLE_CYCLES) ? WAIT_CYCLES : SETTLE_CYCLES;
    localparam int COUNT_BITS = (LONGEST > 1) ? $clog2(LONGEST) : 1;
    localparam logic [6:0] MID_CODE = 7'd64;

    typedef enum logic [2:0] {
        WAITING,
        SEARCH_A,
        RELOAD,
        SEARCH_B,
        FINISHED
    } state_t;

    state_t                state;
    logic [COUNT_BITS-1:0] count;
    logic [2:0]            position;
    logic [6:0]            code_a;

    // DECISION
    logic       searching;
    logic       last_settle;
    logic       clear_bit;
    logic [6:0] position_mask;
    logic [6:0] kept_code;
    logic [6:0] mean;

    assign searching     = (state == SEARCH_A) || (state == SEARCH_B);
    assign last_settle   = (count == COUNT_BITS'(SETTLE_CYCLES - 1));
    assign clear_bit     = cmp ^ swap;
    assign position_mask = 7'd1 << position;
    assign kept_code     = clear_bit ? (trim & ~position_mask) : trim;
    assign mean          = 7'(({1'b0, code_a} + {1'b0, kept_code} + 8'd1) >> 1);

    // SEQUENCER
    // Leaving reset, only count[0] changes at the first edge, so a release
    // close to an edge costs at most one cycle of the wait.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= WAITING;
            count    <= '0;
            position <= 3'd6;
            code_a   <= MID_CODE;
            trim     <= MID_CODE;
            swap     <= 1'b0;
            cmp_en   <= 1'b0;
            done     <= 1'b0;
            offset   <= 8'd0;
        end else begin
            case (state)
                WAITING: begin
                    if (count == COUNT_BITS'(WAIT_CYCLES - 1)) begin
                        state  <= SEARCH_A;
                        count  <= '0;
                        cmp_en <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                SEARCH_A, SEARCH_B: begin
                    if (!last_settle) begin
                        count <= count + 1'b1;
                    end else if (position != 3'd0) begin
                        count    <= '0;
                        position <= position - 1'b1;
                        trim     <= kept_code | (position_mask >> 1);
                    end else if (state == SEARCH_A) begin
                        state    <= RELOAD;
                        count    <= '0;
                        position <= 3'd6;
                        code_a   <= kept_code;
                        trim     <= MID_CODE;
                        swap     <= 1'b1;
                    end else begin
                        state  <= FINISHED;
                        trim   <= mean;
                        offset <= {1'b0, mean} - {1'b0, MID_CODE};
                        swap   <= 1'b0;
                        cmp_en <= 1'b0;
                        done   <= 1'b1;
                    end
                end

                RELOAD: begin
                    if (last_settle) begin
                        state <= SEARCH_B;
                        count <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                default: begin
                    state <= FINISHED;
                end
            endcase
        end
    end

    // STROBE
    // The strobe rises on the falling edge inside the last settling cycle and
    // falls one period later, so cmp is sampled with cmp_clk still high.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmp_clk <= 1'b0;
        end else begin
            cmp_clk <= searching && last_settle;
        end
    end

endmodule
