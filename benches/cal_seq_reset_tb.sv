// Reset test of cal_seq: unknown output bits after each reset release.
`timescale 1ns/1ps

module cal_seq_reset_tb;

    localparam int  COMPARATORS = 30;
    localparam real PERIOD      = 1000.0;
    localparam int  TIMEOUT     = 200;

    logic                     clk = 1'b0;
    logic                     rst_n = 1'b0;
    logic [COMPARATORS-1:0]   raw = 'x;
    logic                     cal, done;
    logic [5*COMPARATORS-1:0] trim;

    cal_seq dut (.clk(clk), .rst_n(rst_n), .raw(raw), .cal(cal), .trim(trim), .done(done));

    always #(PERIOD / 2) clk = ~clk;

    // Raw is unknown from power-up until the first rising edge after the first release, as the
    // comparators' latches would be, and a fixed-seed pattern after each edge from then on.
    logic [31:0] noise = 32'h5eed0001;
    bit          raw_known = 1'b0;
    always @(clk) begin
        if (raw_known) begin
            noise = {noise[30:0], noise[31] ^ noise[21] ^ noise[1] ^ noise[0]};
            raw <= #(25.0) noise[COMPARATORS-1:0];
        end
    end

    // output check on every edge once reset has been released
    bit checking = 1'b0;
    int unknown_bits = 0;
    int checks = 0;

    task automatic check_outputs(input string where);
        logic [5*COMPARATORS+1:0] outputs;
        int                       unknown;
        outputs = {cal, done, trim};
        unknown = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown++;
        if (unknown > 0)
            $display("unknown outputs: %0d bits %s at %0.1f ns, cal %b done %b", unknown, where, $realtime, cal, done);
        unknown_bits += unknown;
        checks++;
    endtask

    always @(clk)
        if (checking)
            check_outputs(clk ? "at a rising edge" : "at a falling edge");

    task automatic release_at(input real phase);
        @(posedge clk);
        #(phase) rst_n = 1'b1;
        checking = 1'b1;
        #0.1 check_outputs("after release");
    endtask

    task automatic assert_at(input real phase, input real width);
        @(posedge clk);
        #(phase) rst_n = 1'b0;
        #(width) check_outputs("in reset");
    endtask

    // returns at the rising edge after which done is high
    task automatic wait_done();
        int cycles;
        cycles = 0;
        do begin
            @(posedge clk);
            #0;
            cycles++;
            if (cycles >= TIMEOUT)
                $fatal(1, "done did not rise within %0d cycles", TIMEOUT);
        end while (done !== 1'b1);
    endtask

    initial begin
        // asserted from power-up, released just after a rising edge
        repeat (2) @(posedge clk);
        release_at(0.3);
        @(posedge clk);
        raw_known = 1'b1;

        // during the search, released at several phases
        repeat (6) @(posedge clk);
        assert_at(611.9, 1500.0);
        release_at(499.7);
        repeat (3) @(posedge clk);
        assert_at(250.0, 10.0);
        release_at(500.3);
        repeat (15) @(posedge clk);
        assert_at(999.8, 700.0);
        release_at(733.1);

        // a 3 ns pulse between edges in the search
        repeat (9) @(posedge clk);
        @(posedge clk);
        #(760.1) rst_n = 1'b0;
        #3.0 rst_n = 1'b1;
        #0.1 check_outputs("after release");

        // after calibration, then released just before a rising edge
        wait_done();
        repeat (4) @(posedge clk);
        assert_at(123.4, 2000.0);
        release_at(999.6);
        wait_done();

        // asserted 10 ps after the rising edge that raises done
        repeat (3) @(posedge clk);
        assert_at(10.0, 100.0);
        release_at(271.8);
        wait_done();
        #0.01 rst_n = 1'b0;
        #50.0 check_outputs("in reset");
        release_at(888.8);
        wait_done();
        repeat (5) @(posedge clk);

        $display("reset_x = %0d", unknown_bits);
        $display("reset_checks = %0d", checks);
        $finish;
    end

endmodule
