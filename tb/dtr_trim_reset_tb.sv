// Reset test of the trim search, counting unknown outputs after each reset.
`timescale 1ns / 1ps

module dtr_trim_reset_tb;

    localparam real PERIOD    = 250.0;
    localparam int  THRESHOLD = 41;     // comparator answers high above this code
    localparam int  CLOCKS    = 260;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp;
    logic [5:0] code;
    logic       cmp_clk;
    logic       search;
    logic       ready;

    int unknowns = 0;
    int samples  = 0;
    int resets   = 0;
    int readies  = 0;
    bit asserted = 1'b0;

    dtr_trim dut (
        .clk(clk), .rst_n(rst_n), .cmp(cmp),
        .code(code), .cmp_clk(cmp_clk), .search(search), .ready(ready)
    );

    // COMPARATOR
    assign cmp = (code > THRESHOLD);

    // CLOCK
    initial begin
        repeat (2 * CLOCKS) #(PERIOD / 2) clk = !clk;
    end

    // SAMPLING
    task automatic sample();
        logic [8:0] outputs;
        outputs = {code, cmp_clk, search, ready};
        samples++;
        foreach (outputs[index])
            if ($isunknown(outputs[index]))
                unknowns++;
    endtask

    task automatic drive_reset(input logic level);
        rst_n = level;
        if (!level) begin
            asserted = 1'b1;
            resets++;
        end
        #1 sample();
    endtask

    always @(posedge clk or negedge clk) if (asserted) #1 sample();

    // RESET SEQUENCE
    // The second assertion falls inside the bit-2 strobe and between clock edges, so cmp_clk is
    // high when rst_n falls.
    initial begin
        drive_reset(1'b0);
        #(10 * PERIOD + 36.0) drive_reset(1'b1);
        repeat (4) @(posedge cmp_clk);
        #(PERIOD / 4) drive_reset(1'b0);
        #(3 * PERIOD + 60.0) drive_reset(1'b1);
    end

    always @(posedge ready) readies++;

    // REPORT
    initial begin
        #(CLOCKS * PERIOD + 10.0);
        $display("clocks %0d", CLOCKS);
        $display("resets %0d", resets);
        $display("samples %0d", samples);
        $display("unknowns %0d", unknowns);
        $display("readies %0d", readies);
        $display("final_code %0d", code);
        $finish;
    end

endmodule
