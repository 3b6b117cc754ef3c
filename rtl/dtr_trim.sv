// Start-up trim search that sets the amplifier offset code against vref.
`timescale 1ns / 1ns

module dtr_trim #(
    parameter int START  = 12,  // clocks at code 32 before the bit-5 strobe
    parameter int SETTLE = 12   // clocks from a trial code to its strobe
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       cmp_clk,
    output logic       search,
    output logic       ready
);

    localparam int LONGEST = (START > SETTLE) ? START : SETTLE;
    localparam int COUNT_BITS = $clog2(LONGEST + 2);

    logic [2:0]            position;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] wait_clocks;
    logic                  strobe_due;
    logic                  decide;

    // SEQUENCE
    assign wait_clocks = (position == 3'd5) ? COUNT_BITS'(START) : COUNT_BITS'(SETTLE);
    assign strobe_due  = !ready && (count == wait_clocks);
    assign decide      = !ready && (count == wait_clocks + 1'b1);

    // rst_n is released without a synchronizer. Only count[0] changes on the
    // first clock, so a release close to an edge costs at most one clock.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code     <= 6'd32;
            position <= 3'd5;
            count    <= '0;
            ready    <= 1'b0;
        end else if (decide) begin
            count <= '0;
            if (cmp)
                code[position] <= 1'b0;
            if (position == 3'd0) begin
                ready <= 1'b1;
            end else begin
                code[position - 1'b1] <= 1'b1;
                position <= position - 1'b1;
            end
        end else if (!ready) begin
            count <= count + 1'b1;
        end
    end

    // STROBE
    // Launched on the falling edge, half a period after the code and the
    // shifters switch, so the comparator fires on a quiet rail.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            cmp_clk <= 1'b0;
        else
            cmp_clk <= strobe_due;
    end

    assign search = rst_n && !ready;

endmodule
