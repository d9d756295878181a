// Self-checking testbench of cal_seq against a reference model of the trim search.
`timescale 1ns/1ps

module cal_seq_tb;

    localparam int    COMPARATORS = 30;
    localparam int    COARSE      = 15;
    localparam real   PERIOD      = 1000.0;
    localparam real   COARSE_DELAY = 30.0;  // raw[14:0] after the falling edge
    localparam real   FINE_DELAY   = 20.0;  // raw[29:15] after the rising edge
    localparam int    CYCLE_LIMIT  = 64;
    localparam int    TIMEOUT      = 200;
    localparam int    HOLD_CYCLES  = 10;
    localparam int    MAX_CASES    = 128;

    logic                     clk = 1'b0;
    logic                     rst_n = 1'b0;
    logic [COMPARATORS-1:0]   raw;
    logic                     cal, done;
    logic [5*COMPARATORS-1:0] trim;

    cal_seq dut (.clk(clk), .rst_n(rst_n), .raw(raw), .cal(cal), .trim(trim), .done(done));

    always #(PERIOD / 2) clk = ~clk;

    // behavioural comparators
    real  theta [COMPARATORS];       // raw offset in trim steps
    int   flip_sample [COMPARATORS]; // 0 none, else which read sample is inverted near the trip point
    bit   flipped [COMPARATORS];
    int   decisions [COMPARATORS];   // calibration decisions made with the present word
    logic [4:0] seen_word [COMPARATORS];
    int   cal_lag;                   // more falling edges before the core takes cal
    int   cal_falls;
    logic [31:0] noise = 32'h1d2c3b4a;

    function automatic logic [4:0] word_of(input int index);
        return trim[5*index +: 5];
    endfunction

    // sign high raises the trip point by the magnitude, sign low lowers it
    function automatic bit reads_high(input real offset, input logic [4:0] word);
        real shift;
        shift = word[4] ? real'(word[3:0]) : -real'(word[3:0]);
        return offset + shift < 0.0;
    endfunction

    function automatic logic [31:0] next_noise(input logic [31:0] state);
        return {state[30:0], state[31] ^ state[21] ^ state[1] ^ state[0]};
    endfunction

    // One decision of comparator index with the word it sees now. Before the core has taken
    // cal, and after cal falls, the comparator converts, so raw is unrelated to its trim.
    function automatic bit decide(input int index, input bit calibrating);
        logic [4:0] word;
        real        distance;
        int         read_first;
        bit         value;

        word = word_of(index);
        if (!calibrating) begin
            noise = next_noise(noise);
            return noise[index % 32];
        end
        if (word !== seen_word[index]) begin
            seen_word[index] = word;
            decisions[index] = 0;
        end
        decisions[index]++;
        value = reads_high(theta[index], word);

        // One read sample near the trip point is inverted. The sequencer reads coarse decisions
        // from the second made with a new word and fine ones from the first. At the sign word
        // the count starts when the core takes cal, and the sequencer must wait for the later
        // latency, so at the earlier one its samples start one decision later.
        distance = theta[index] + (word[4] ? real'(word[3:0]) : -real'(word[3:0]));
        if (flip_sample[index] != 0 && !flipped[index] && distance < 0.5 && distance > -0.5) begin
            read_first = (index < COARSE) ? flip_sample[index] + 1 : flip_sample[index];
            if (word == 5'b00000 && cal_lag == 0)
                read_first++;
            if (decisions[index] == read_first) begin
                flipped[index] = 1'b1;
                value = !value;
            end
        end
        return value;
    endfunction

    always @(negedge clk) begin
        if (cal === 1'b1)
            cal_falls++;
        else
            cal_falls = 0;
        for (int i = 0; i < COARSE; i++)
            raw[i] <= #(COARSE_DELAY) decide(i, cal_falls > cal_lag);
    end

    // trim is read here before the sequencer's writes of this edge land
    always @(posedge clk) begin
        for (int i = COARSE; i < COMPARATORS; i++)
            raw[i] <= #(FINE_DELAY) decide(i, cal_falls > cal_lag);
    end

    // reference model: the largest magnitude that keeps the comparator reading as it did at
    // word 0, so the search stops up to one step short of the offset, clipped at 15
    function automatic logic [4:0] expected_word(input real offset);
        logic       sign;
        logic [4:0] best;
        sign = reads_high(offset, 5'b00000);
        best = {sign, 4'd0};
        for (int m = 1; m < 16; m++)
            if (reads_high(offset, {sign, 4'(m)}) == sign)
                best = {sign, 4'(m)};
        return best;
    endfunction

    // cases
    real case_theta [MAX_CASES];
    int  case_flip [MAX_CASES];
    int  case_count = 0;

    task automatic add_case(input real offset, input int flip);
        case_theta[case_count] = offset;
        case_flip[case_count] = flip;
        case_count++;
    endtask

    // reset release after the rising edge, in ns
    function automatic real release_phase(input int run);
        case (run % 6)
            0: return 137.3;
            1: return 349.1;
            2: return 499.6;
            3: return 500.4;
            4: return 772.9;
            default: return 999.2;
        endcase
    endfunction

    int failures = 0;
    int worst_cycles = 0;
    int runs = 0;

    task automatic fail(input string what);
        failures++;
        $display("check failed: run %0d at %0.1f ns, %s", runs, $realtime, what);
    endtask

    // One reset and search with comparators first to first+29, rotated by rotation places so
    // that each case sits in the coarse and the fine half in turn.
    task automatic run_search(input int first, input int rotation, input int lag, input real release_phase);
        int         cycles;
        logic [4:0] expected;

        runs++;
        rst_n = 1'b0;
        cal_lag = lag;
        for (int i = 0; i < COMPARATORS; i++) begin
            theta[i] = case_theta[(first + (i + rotation) % COMPARATORS) % case_count];
            flip_sample[i] = case_flip[(first + (i + rotation) % COMPARATORS) % case_count];
            flipped[i] = 1'b0;
            decisions[i] = 0;
            seen_word[i] = 5'bxxxxx;
        end

        repeat (3) @(posedge clk);
        #1;
        if (cal !== 1'b0 || done !== 1'b0)
            fail($sformatf("cal %b done %b in reset", cal, done));
        #(release_phase - 1.0) rst_n = 1'b1;

        // search
        cycles = 0;
        do begin
            @(posedge clk);
            cycles++;
            #1;
            if (done !== 1'b1) begin
                if (done !== 1'b0)
                    fail($sformatf("done %b in the search", done));
                if (cal !== 1'b1)
                    fail($sformatf("cal %b in the search, cycle %0d", cal, cycles));
                if (cycles >= TIMEOUT)
                    $fatal(1, "done did not rise within %0d cycles", TIMEOUT);
            end
        end while (done !== 1'b1);
        if (cycles > worst_cycles)
            worst_cycles = cycles;
        if (cycles > CYCLE_LIMIT)
            fail($sformatf("%0d cycles from reset release to done", cycles));

        // words at done and while the comparators convert again
        for (int hold = 0; hold <= HOLD_CYCLES; hold++) begin
            if (hold > 0) begin
                @(posedge clk);
                #1;
            end
            if (cal !== 1'b0 || done !== 1'b1)
                fail($sformatf("cal %b done %b after the search", cal, done));
            if (hold == 0 || hold == HOLD_CYCLES) begin
                for (int i = 0; i < COMPARATORS; i++) begin
                    expected = expected_word(theta[i]);
                    if (word_of(i) !== expected)
                        fail($sformatf("comparator %0d offset %.2f flip %0d word %b, expected %b",
                                       i, theta[i], flip_sample[i], word_of(i), expected));
                end
            end
        end
        for (int i = 0; i < COMPARATORS; i++)
            if (flip_sample[i] != 0 && !flipped[i])
                fail($sformatf("comparator %0d offset %.2f was never flipped", i, theta[i]));
    endtask

    initial begin
        cal_lag = 0;
        cal_falls = 0;
        for (int i = 0; i < COMPARATORS; i++) begin
            theta[i] = 0.0;
            flip_sample[i] = 0;
            flipped[i] = 1'b0;
            decisions[i] = 0;
        end

        // either side of every step boundary
        for (int k = 0; k < 16; k++) begin
            add_case(-k - 0.1, 0);
            add_case(k + 0.1, 0);
            if (k > 0) begin
                add_case(-k + 0.1, 0);
                add_case(k - 0.1, 0);
            end
        end

        // beyond the trim range
        add_case(15.6, 0);
        add_case(-15.6, 0);
        add_case(16.4, 0);
        add_case(-16.4, 0);
        add_case(40.0, 0);
        add_case(-40.0, 0);
        add_case(1000.0, 0);
        add_case(-1000.0, 0);

        // one inverted sample near the trip point, in each sample position, reading high and low
        add_case(-0.1, 1);
        add_case(-0.1, 2);
        add_case(-0.1, 3);
        add_case(0.1, 1);
        add_case(0.1, 2);
        add_case(0.1, 3);
        add_case(-5.1, 1);
        add_case(-5.1, 2);
        add_case(-5.1, 3);
        add_case(4.9, 1);
        add_case(4.9, 2);
        add_case(4.9, 3);
        add_case(-10.9, 1);
        add_case(-10.9, 2);
        add_case(-10.9, 3);
        add_case(12.1, 1);
        add_case(12.1, 2);
        add_case(12.1, 3);
        add_case(-1.1, 1);
        add_case(1.1, 3);
        add_case(-14.9, 2);
        add_case(8.1, 2);

        // every case in both halves, at both cal latencies, released at odd phases
        for (int lag = 0; lag < 2; lag++)
            for (int rotation = 0; rotation < COMPARATORS; rotation += COARSE)
                for (int first = 0; first < case_count; first += COMPARATORS)
                    run_search(first, rotation, lag, release_phase(runs));

        $display("runs %0d, cases %0d", runs, case_count);
        $display("failures = %0d", failures);
        $display("cycles = %0d", worst_cycles);
        $finish;
    end

endmodule
