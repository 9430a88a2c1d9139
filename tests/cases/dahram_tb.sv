// ----------------------------------------------------------------------------
// dahram_tb.sv  access sequences on the behavioural model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module dahram_tb;

    localparam int PERIOD      = 100;
    localparam int INPUT_DELAY = 2;
    localparam int MARGIN      = 1;
    localparam int MAX_CYCLES  = 1024;
    localparam int WORDS       = 32;
    localparam int REPORTED    = 20;

    // vector fields: flags (bit 2 PD, bit 1 WE, bit 0 read), address, DIN, WM, expected DOUT
    logic [39:0] vectors [0:MAX_CYCLES - 1];
    logic [7:0]  preload [0:WORDS - 1];
    logic [7:0]  sampled [0:MAX_CYCLES - 1];
    int          cycles;

    // VDDH lowered to level_mv from cycle lower until cycle restore, if given
    int          level_mv = 1800;
    int          lower    = -1;
    int          restore  = -1;

    logic       clk;
    logic       pd;
    logic       we;
    logic [4:0] address;
    logic [7:0] din;
    logic [7:0] mask;
    wire  [7:0] dout;
    wire        ready;

    supply1 vddl;
    supply1 vddh;
    supply0 vss;

    dahram dut (
        vddl, vddh, vss, clk, pd, we,
        address[4], address[3], address[2], address[1], address[0],
        din[7], din[6], din[5], din[4], din[3], din[2], din[1], din[0],
        mask[7], mask[6], mask[5], mask[4], mask[3], mask[2], mask[1], mask[0],
        dout[7], dout[6], dout[5], dout[4], dout[3], dout[2], dout[1], dout[0],
        ready
    );

    int reads        = 0;
    int read_errors  = 0;
    int ready_errors = 0;
    int clamp_checks = 0;
    int clamp_errors = 0;
    int hold_checks  = 0;
    int hold_errors  = 0;
    int reported     = 0;

    // ------------------------------------------------------------------------
    // Vectors
    // ------------------------------------------------------------------------

    function automatic logic is_pd(input int index);
        return vectors[index][34];
    endfunction

    function automatic logic is_write(input int index);
        return !vectors[index][34] && vectors[index][33];
    endfunction

    function automatic logic is_read(input int index);
        return vectors[index][32];
    endfunction

    task automatic load();
        string vector_file;
        string preload_file;
        if (!$value$plusargs("vectors=%s", vector_file)
            || !$value$plusargs("preload=%s", preload_file)
            || !$value$plusargs("cycles=%d", cycles))
            $fatal(1, "usage: +vectors=FILE +preload=FILE +cycles=N");
        if (cycles < 1 || cycles > MAX_CYCLES)
            $fatal(1, "cycles = %0d outside 1 to %0d", cycles, MAX_CYCLES);
        void'($value$plusargs("level=%d", level_mv));
        void'($value$plusargs("lower=%d", lower));
        void'($value$plusargs("restore=%d", restore));
        $readmemh(vector_file, vectors, 0, cycles - 1);
        $readmemh(preload_file, preload);
        for (int index = 0; index < cycles; index++)
            if ($isunknown(vectors[index]))
                $fatal(1, "vector %0d of %s is missing or unknown", index, vector_file);
        for (int word = 0; word < WORDS; word++)
            if ($isunknown(preload[word]))
                $fatal(1, "word %0d of %s is missing or unknown", word, preload_file);
    endtask

    task automatic apply(input int index);
        pd      = vectors[index][34];
        we      = vectors[index][33];
        address = vectors[index][28:24];
        din     = vectors[index][23:16];
        mask    = vectors[index][15:8];
    endtask

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic report(input string text);
        if (reported < REPORTED)
            $display("%t  %s", $time, text);
        reported++;
    endtask

    task automatic check_clamp(input int index);
        clamp_checks++;
        if (dout !== 8'h00 || ready !== 1'b0) begin
            clamp_errors++;
            report($sformatf("cycle %0d in power-down: DOUT %h READY %b", index, dout, ready));
        end
    endtask

    // DOUT just before the rising edge that follows the cycle's own
    task automatic check_sample(input int index);
        logic [7:0] expected;
        sampled[index] = dout;
        if (is_read(index)) begin
            expected = vectors[index][7:0];
            reads++;
            if (dout !== expected) begin
                read_errors++;
                report($sformatf("cycle %0d read of word %0d: DOUT %h, expected %h",
                                 index, vectors[index][28:24], dout, expected));
            end
            if (ready !== 1'b1) begin
                ready_errors++;
                report($sformatf("cycle %0d read: READY %b", index, ready));
            end
        end
        if (is_write(index) && index > 0) begin
            hold_checks++;
            if (dout !== sampled[index - 1] || $isunknown(dout)) begin
                hold_errors++;
                report($sformatf("cycle %0d write: DOUT %h, before it %h",
                                 index, dout, sampled[index - 1]));
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Clock and stimulus
    // ------------------------------------------------------------------------

    initial begin
        $timeformat(-9, 0, " ns", 10);
        load();
        clk = 1'b0;
        apply(0);
        for (int word = 0; word < WORDS; word++)
            dut.words[word] = preload[word];

        // inputs change INPUT_DELAY after the falling edge, and PD is checked
        // after each change and each edge while it is high
        for (int index = 0; index < cycles; index++) begin
            #1;
            if (index > 0 && is_pd(index - 1))
                check_clamp(index - 1);
            #(INPUT_DELAY - 1);
            if (index == lower)
                dut.vddh_mv = level_mv;
            if (index == restore)
                dut.vddh_mv = 1800;
            if (index > 0)
                apply(index);
            #1;
            if (is_pd(index))
                check_clamp(index);
            #(PERIOD / 2 - INPUT_DELAY - 1);
            clk = 1'b1;
            #1;
            if (is_pd(index))
                check_clamp(index);
            #(PERIOD / 2 - 1);
            clk = 1'b0;
        end
        #1;
        if (is_pd(cycles - 1))
            check_clamp(cycles - 1);
    end

    // DOUT of cycle i is sampled MARGIN before the rising edge of cycle i + 1
    initial begin
        #(PERIOD + PERIOD / 2 - MARGIN);
        for (int index = 0; index < cycles; index++) begin
            check_sample(index);
            #(PERIOD);
        end
        $display("reads = %0d", reads);
        $display("read_errors = %0d", read_errors);
        $display("ready_errors = %0d", ready_errors);
        $display("clamp_checks = %0d", clamp_checks);
        $display("clamp_errors = %0d", clamp_errors);
        $display("hold_checks = %0d", hold_checks);
        $display("hold_errors = %0d", hold_errors);
        $finish;
    end

endmodule
