// cal_seq as ngspice's d_cosim sees it.
// ivlng hangs or scrambles bits on ports wider than 32 bits, so the outputs go
// out as five words. d_cosim maps each port most significant bit first.
`timescale 1ns/1ps

module cal_seq_cosim (
    input  logic [31:0] pins_in,     // {raw[29:0], rst_n, clk}
    output logic [31:0] word4,       // {done, cal, trim[149:120]}
    output logic [31:0] word3,       // trim[119:88]
    output logic [31:0] word2,       // trim[87:56]
    output logic [31:0] word1,       // trim[55:24]
    output logic [23:0] word0        // trim[23:0]
);

    logic         cal, done;
    logic [149:0] trim;

    cal_seq sequencer (
        .clk   (pins_in[0]),
        .rst_n (pins_in[1]),
        .raw   (pins_in[31:2]),
        .cal   (cal),
        .trim  (trim),
        .done  (done)
    );

    assign {word4, word3, word2, word1, word0} = {done, cal, trim};

    // the bench reads the words from the log
    always @(posedge done) begin
        for (int i = 0; i < 30; i++)
            $display("cal_seq word %0d %0d", i, trim[5*i +: 5]);
    end

endmodule
