// Comparator bench wrapper: cal_seq trims one comparator, then we measure its offsets.
// The comparator's raw bit feeds all 30 inputs and word 0 drives it. Once done rises we
// hold the found word and force more words on a fixed schedule. Each offset is found by an
// 11-bit search on an input DAC (25 uV LSB, mid code 2048 = no offset) that the deck builds
// from dac_code, and strobe rises one cycle after each result is on the DAC. Before the
// sequencer starts we search once in calibration mode at word 0, on the calibration clock,
// where the DAC moves cref instead of vin. The last two phases put the input a fixed step
// above and below the found trip point and do not search.
`timescale 1ns/1ps

module comp_seq (
    input  logic [2:0]  pins_in,    // {raw, rst_n, clk}
    output logic [25:0] pins_out    // {cref_dac, nudge[1:0], strobe, level[1:0], dac_code[11:0], done, cal_b, cal, trim[4:0]}
);

    localparam int PHASES = 10;
    localparam int CAL_PHASE = 7;
    localparam int DECIDE_UP = 8;
    localparam int DECIDE_DOWN = 9;
    localparam int SETTLE = 4;

    logic clk, rst_n, raw;
    assign clk   = pins_in[0];
    assign rst_n = pins_in[1];
    assign raw   = pins_in[2];

    logic         cal, done;
    logic         first;
    logic [149:0] trim_bus;

    // the sequencer waits for the calibration-mode search
    cal_seq sequencer (
        .clk   (clk),
        .rst_n (rst_n & ~first),
        .raw   ({30{raw}}),
        .cal   (cal),
        .trim  (trim_bus),
        .done  (done)
    );

    typedef enum logic [2:0] {WAIT_DONE, SETTLING, SEARCH, HOLD, FINISHED} state_t;

    state_t      state;
    logic [3:0]  phase;
    logic [3:0]  count;
    logic [3:0]  bit_index;
    logic [11:0] code;
    logic [11:0] trip_code;
    logic [4:0]  found;
    logic [4:0]  word;
    logic [1:0]  level;
    logic        strobe;
    logic        cal_mode;
    logic [1:0]  nudge;

    // word and input level of each phase; level 0 = 1.15 V, 1 = 0.75 V, 2 = 1.55 V
    always_comb begin
        level    = 2'd0;
        word     = found;
        cal_mode = 1'b0;
        nudge    = 2'b00;
        case (phase)
            4'd1: level = 2'd1;
            4'd2: level = 2'd2;
            4'd3: word  = 5'b10000;
            4'd4: word  = 5'b00000;
            4'd5: word  = 5'b11111;
            4'd6: word  = 5'b01111;
            4'(CAL_PHASE): begin
                word     = 5'b00000;
                cal_mode = 1'b1;
            end
            4'(DECIDE_UP):   nudge = 2'b01;
            4'(DECIDE_DOWN): nudge = 2'b10;
            default: ;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= SETTLING;
            first     <= 1'b1;
            phase     <= 4'(CAL_PHASE);
            count     <= '0;
            bit_index <= 4'd11;
            code      <= 12'd2048;
            trip_code <= 12'd2048;
            found     <= '0;
            strobe    <= 1'b0;
        end else begin
            case (state)
                WAIT_DONE: begin
                    if (done) begin
                        found <= trim_bus[4:0];
                        count <= '0;
                        state <= SETTLING;
                    end
                end

                SETTLING: begin
                    strobe <= 1'b0;
                    count  <= count + 4'd1;
                    if (count == 4'(SETTLE - 1)) begin
                        count <= '0;
                        if (phase >= 4'(DECIDE_UP)) begin
                            state <= HOLD;
                        end else begin
                            code      <= 12'd2048;
                            bit_index <= 4'd11;
                            state     <= SEARCH;
                        end
                    end
                end

                // raw high means the input read above the trip point, so drop the bit
                SEARCH: begin
                    if (raw)
                        code[bit_index] <= 1'b0;
                    if (bit_index == 4'd1) begin
                        code[0] <= 1'b1;
                        count   <= '0;
                        state   <= HOLD;
                    end else begin
                        code[bit_index - 4'd1] <= 1'b1;
                        bit_index <= bit_index - 4'd1;
                    end
                end

                HOLD: begin
                    count  <= count + 4'd1;
                    strobe <= (count == 4'd0);
                    if (count == 4'd2) begin
                        count <= '0;
                        if (phase == 4'd0)
                            trip_code <= code;
                        if (first) begin
                            first <= 1'b0;
                            phase <= '0;
                            code  <= 12'd2048;
                            state <= WAIT_DONE;
                        end else if (phase == 4'(CAL_PHASE - 1)) begin
                            phase <= 4'(DECIDE_UP);
                            code  <= trip_code;
                            state <= SETTLING;
                        end else if (phase != 4'(PHASES - 1)) begin
                            phase <= phase + 4'd1;
                            state <= SETTLING;
                        end else begin
                            state <= FINISHED;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

    assign pins_out[4:0]   = (state == WAIT_DONE) ? trim_bus[4:0] : word;
    assign pins_out[5]     = cal | cal_mode;
    assign pins_out[6]     = ~(cal | cal_mode);
    assign pins_out[7]     = done;
    assign pins_out[19:8]  = code;
    assign pins_out[21:20] = level;
    assign pins_out[22]    = strobe;
    assign pins_out[24:23] = nudge;
    assign pins_out[25]    = cal_mode;

endmodule
