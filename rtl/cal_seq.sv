// Power-up offset calibration for the 30 comparators of dowel-ladder.
// After reset release we raise cal, wait for the core to take it, then run a
// successive-approximation search on all thirty trim words at once: the sign
// first, then magnitude bits 3 to 0. Each decision is the majority of three
// raw samples, all taken after the word under test has settled. When the
// last bit is decided cal falls, done rises, and the block stays idle.
`timescale 1ns/1ps

module cal_seq #(
    parameter int COMPARATORS = 30,
    parameter int SETTLE = 2,     // edges from a write to the first sample
    parameter int EXTRA_WAIT = 1  // more edges before the sign samples, for cal to reach the core
) (
    input  logic                         clk,
    input  logic                         rst_n,
    input  logic [COMPARATORS-1:0]       raw,
    output logic                         cal,
    output logic [5*COMPARATORS-1:0]     trim,
    output logic                         done
);

    localparam int STEP = SETTLE + 2;  // edges between writes: settle, then three samples

    typedef enum logic [1:0] {IDLE, SEARCH, FINISHED} state_t;

    state_t                    state;
    logic [2:0]                bit_index;   // 4 = sign, 3..0 = magnitude bit under test
    logic [3:0]                tick;
    logic [COMPARATORS-1:0]    sample_first, sample_second;
    logic [COMPARATORS-1:0]    sign;
    logic [3:0]                magnitude [COMPARATORS];
    logic [COMPARATORS-1:0]    decision;

    // majority of three
    assign decision = (sample_first & sample_second) | (sample_first & raw) | (sample_second & raw);

    // trim bus
    always_comb begin
        for (int i = 0; i < COMPARATORS; i++)
            trim[5*i +: 5] = {sign[i], magnitude[i]};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            cal           <= 1'b0;
            done          <= 1'b0;
            bit_index     <= 3'd4;
            tick          <= '0;
            sample_first  <= '0;
            sample_second <= '0;
            sign          <= '0;
            for (int i = 0; i < COMPARATORS; i++)
                magnitude[i] <= '0;
        end else begin
            case (state)
                IDLE: begin
                    cal   <= 1'b1;
                    state <= SEARCH;
                    // start as if the sign word were written EXTRA_WAIT edges from now,
                    // so that cal has reached the core before the first sample
                    tick  <= -4'(EXTRA_WAIT);
                end

                SEARCH: begin
                    tick <= tick + 4'd1;
                    if (tick == 4'(STEP - 3))
                        sample_first <= raw;
                    if (tick == 4'(STEP - 2))
                        sample_second <= raw;
                    if (tick == 4'(STEP - 1)) begin
                        tick <= '0;
                        if (bit_index == 3'd4) begin
                            // sign: a comparator reading high at word 0 trips low, so raise it
                            sign <= decision;
                            for (int i = 0; i < COMPARATORS; i++)
                                magnitude[i] <= 4'b1000;
                            bit_index <= 3'd3;
                        end else begin
                            // keep the bit while the comparator still reads as it did at word 0
                            for (int i = 0; i < COMPARATORS; i++) begin
                                if (decision[i] != sign[i])
                                    magnitude[i][bit_index[1:0]] <= 1'b0;
                                if (bit_index != 3'd0)
                                    magnitude[i][bit_index[1:0] - 2'd1] <= 1'b1;
                            end
                            if (bit_index == 3'd0) begin
                                state <= FINISHED;
                                cal   <= 1'b0;
                                done  <= 1'b1;
                            end else begin
                                bit_index <= bit_index - 3'd1;
                            end
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
