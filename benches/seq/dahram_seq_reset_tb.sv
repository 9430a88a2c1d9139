// ----------------------------------------------------------------------------
// dahram_seq_reset_tb.sv  reset test of the power-down sequencer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module dahram_seq_reset_tb;

    localparam int PERIOD = 100;
    localparam int SETTLE = 1;

    // clocked: CLK low and PD low from the start
    logic clocked_clk;
    logic clocked_pd;
    logic [3:0] clocked_out;

    // unclocked: CLK and PD unknown until PD rises
    logic unclocked_clk;
    logic unclocked_pd;
    logic [3:0] unclocked_out;

    dahram_seq clocked (
        .clk      (clocked_clk),
        .pd       (clocked_pd),
        .hdr_on   (clocked_out[3]),
        .iso      (clocked_out[2]),
        .pch_hold (clocked_out[1]),
        .ready    (clocked_out[0])
    );

    dahram_seq unclocked (
        .clk      (unclocked_clk),
        .pd       (unclocked_pd),
        .hdr_on   (unclocked_out[3]),
        .iso      (unclocked_out[2]),
        .pch_hold (unclocked_out[1]),
        .ready    (unclocked_out[0])
    );

    int samples  = 0;
    int unknowns = 0;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    function automatic int unknown_count(input logic [3:0] outputs);
        int count;
        count = 0;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                count++;
        return count;
    endfunction

    // Every flop must start unknown, or the test would pass whatever the reset did.
    task automatic expect_unknown(input string name, input logic [3:0] outputs);
        if (unknown_count(outputs) != 4)
            $fatal(1, "%s: outputs %b are known before PD rises", name, outputs);
    endtask

    // The outputs are read after the settle step, not passed in, since a task
    // input is copied when the task starts.
    task automatic sample(input string name);
        logic [3:0] outputs;
        int count;
        #SETTLE;
        outputs = name == "clocked" ? clocked_out : unclocked_out;
        count = unknown_count(outputs);
        samples++;
        unknowns += count;
        if (count != 0)
            $display("unknown output at %t in %s: hdr_on iso pch_hold ready = %b",
                     $time, name, outputs);
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    task automatic clocked_cycles(input int count);
        repeat (count) begin
            #(PERIOD / 2 - SETTLE);
            clocked_clk = 1'b1;
            sample("clocked");
            #(PERIOD / 2 - SETTLE);
            clocked_clk = 1'b0;
            sample("clocked");
        end
    endtask

    task automatic unclocked_cycles(input int count);
        repeat (count) begin
            #(PERIOD / 2 - SETTLE);
            unclocked_clk = 1'b1;
            sample("unclocked");
            #(PERIOD / 2 - SETTLE);
            unclocked_clk = 1'b0;
            sample("unclocked");
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        clocked_clk = 1'b0;
        clocked_pd  = 1'b0;
        #10;
        expect_unknown("clocked", clocked_out);
        expect_unknown("unclocked", unclocked_out);

        // PD rises in the low phase with CLK running
        clocked_pd = 1'b1;
        sample("clocked");
        #(PERIOD / 2 - 10 - SETTLE);
        clocked_clk = 1'b1;
        sample("clocked");
        #(PERIOD / 2 - SETTLE);
        clocked_clk = 1'b0;
        sample("clocked");
        clocked_cycles(2);
        #(10 - SETTLE);
        clocked_pd = 1'b0;
        sample("clocked");
        clocked_cycles(4);

        // PD rises from unknown before CLK has a level
        expect_unknown("unclocked", unclocked_out);
        unclocked_pd = 1'b1;
        sample("unclocked");
        #(10 - SETTLE);
        unclocked_clk = 1'b0;
        sample("unclocked");
        unclocked_cycles(2);
        #(10 - SETTLE);
        unclocked_pd = 1'b0;
        sample("unclocked");
        unclocked_cycles(4);

        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
