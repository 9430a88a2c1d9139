// ----------------------------------------------------------------------------
// dahram_seq_tb.sv  self-checking bench of the power-down sequencer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module dahram_seq_tb;

    localparam int SEED          = 1;
    localparam int RANDOM_CYCLES = 5000;
    localparam int PERIOD        = 100;
    localparam int SETTLE        = 1;
    localparam int REPORTED      = 20;

    typedef enum logic [1:0] {UNKNOWN, OFF, WAKE, RUN} state_t;

    logic clk;
    logic pd;
    logic hdr_on;
    logic iso;
    logic pch_hold;
    logic ready;

    dahram_seq dut (
        .clk      (clk),
        .pd       (pd),
        .hdr_on   (hdr_on),
        .iso      (iso),
        .pch_hold (pch_hold),
        .ready    (ready)
    );

    state_t state = UNKNOWN;
    int     seed  = SEED;

    int comparisons = 0;
    int failures    = 0;

    int entered_off     = 0;
    int entered_wake    = 0;
    int entered_run     = 0;
    int released_early  = 0;
    int released_middle = 0;
    int released_late   = 0;
    int released_idle   = 0;

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------

    // hdr_on, iso, pch_hold, ready
    function automatic logic [3:0] expected_outputs(state_t of);
        case (of)
            OFF:     return 4'b0110;
            WAKE:    return 4'b1110;
            RUN:     return 4'b1001;
            default: return 4'bxxxx;
        endcase
    endfunction

    task automatic compare(input string event_name);
        logic [3:0] actual;
        logic [3:0] expected;
        if (state == UNKNOWN) return;
        actual   = {hdr_on, iso, pch_hold, ready};
        expected = expected_outputs(state);
        comparisons++;
        if (actual !== expected) begin
            failures++;
            if (failures <= REPORTED)
                $display("mismatch at %t, %s in %s: hdr_on iso pch_hold ready = %b, expected %b",
                         $time, event_name, state.name(), actual, expected);
        end
    endtask

    // ------------------------------------------------------------------------
    // Events
    // ------------------------------------------------------------------------

    task automatic set_clk(input logic value);
        compare("before a clock edge");
        clk = value;
        if (pd === 1'b0) begin
            if (value && state == OFF)
                state = WAKE;
            else if (!value && state == WAKE)
                state = RUN;
        end
        #SETTLE;
        compare(value ? "rising edge" : "falling edge");
    endtask

    task automatic set_pd(input logic value, input int offset, input int low);
        compare("before a PD change");
        if (value && !pd) begin
            case (state)
                OFF:  entered_off++;
                WAKE: entered_wake++;
                RUN:  entered_run++;
                default: ;
            endcase
        end
        if (!value && pd) begin
            if (low > PERIOD)              released_idle++;
            else if (3 * offset < low)     released_early++;
            else if (3 * offset < 2 * low) released_middle++;
            else                           released_late++;
        end
        pd = value;
        if (value)
            state = OFF;
        #SETTLE;
        compare(value ? "PD rise" : "PD fall");
    endtask

    // ------------------------------------------------------------------------
    // Clock cycles
    // ------------------------------------------------------------------------

    // Low phase of the given length with up to two PD changes at offsets from
    // the falling edge, then the high phase. CLK is low on entry, one settle
    // step after its falling edge.
    task automatic clock_cycle(input int low, input int high, input int changes,
                               input int first, input int second);
        int elapsed;
        elapsed = SETTLE;
        if (changes > 0) begin
            #(first - elapsed);
            set_pd(!pd, first, low);
            elapsed = first + SETTLE;
        end
        if (changes > 1) begin
            #(second - elapsed);
            set_pd(!pd, second, low);
            elapsed = second + SETTLE;
        end
        #(low - elapsed);
        set_clk(1'b1);
        #(high - SETTLE);
        set_clk(1'b0);
    endtask

    task automatic steady_cycles(input int count);
        repeat (count) clock_cycle(PERIOD / 2, PERIOD / 2, 0, 0, 0);
    endtask

    task automatic change_at(input int offset);
        clock_cycle(PERIOD / 2, PERIOD / 2, 1, offset, 0);
    endtask

    task automatic random_cycle();
        int low;
        int high;
        int draw;
        int changes;
        int first;
        int second;
        low  = 8 + {$random(seed)} % (PERIOD - 8);
        high = 3 + {$random(seed)} % 60;

        // CLK stopped low for several periods now and then
        if ({$random(seed)} % 16 == 0)
            low = low + 4 * PERIOD;

        draw    = {$random(seed)} % 100;
        changes = draw < 60 ? 0 : draw < 90 ? 1 : 2;
        first   = 2 + {$random(seed)} % (low - 6);
        second  = first + 2 + {$random(seed)} % (low - first - 3);
        clock_cycle(low, high, changes, first, second);
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    initial begin
        $timeformat(-9, 0, " ns", 0);
        clk = 1'b0;
        pd  = 1'b0;
        #10;
        set_pd(1'b1, 10, PERIOD / 2);
        #(PERIOD / 2 - 10 - SETTLE);
        set_clk(1'b1);
        #(PERIOD / 2 - SETTLE);
        set_clk(1'b0);

        // clock running in power-down, release early in the low phase
        steady_cycles(3);
        change_at(2);
        steady_cycles(4);

        // power-down in RUN, released in the middle and late
        change_at(25);
        steady_cycles(2);
        change_at(25);
        steady_cycles(3);
        change_at(48);
        change_at(48);
        steady_cycles(3);

        // power-down in OFF, between a release and the first rising edge
        change_at(10);
        steady_cycles(1);
        clock_cycle(PERIOD / 2, PERIOD / 2, 2, 10, 30);
        steady_cycles(1);
        change_at(40);
        steady_cycles(3);

        // PD pulse inside one low phase in RUN
        clock_cycle(PERIOD / 2, PERIOD / 2, 2, 10, 40);
        steady_cycles(3);

        // WAKE lasts only the high phase, so this entry breaks the pin rule
        // on purpose; the reset is asynchronous and must still act at once
        change_at(5);
        #(5 - SETTLE);
        set_pd(1'b0, 5, PERIOD / 2);
        #(PERIOD / 2 - 5 - SETTLE);
        set_clk(1'b1);
        #(20 - SETTLE);
        set_pd(1'b1, 20, PERIOD / 2);
        #(PERIOD / 2 - 20 - SETTLE);
        set_clk(1'b0);
        change_at(20);
        steady_cycles(3);

        // release and power-down while CLK is stopped low
        change_at(10);
        clock_cycle(5 * PERIOD, PERIOD / 2, 1, 250, 0);
        steady_cycles(2);
        clock_cycle(5 * PERIOD, PERIOD / 2, 2, 100, 300);
        steady_cycles(2);

        repeat (RANDOM_CYCLES) random_cycle();

        $display("entered OFF %0d, WAKE %0d, RUN %0d", entered_off, entered_wake, entered_run);
        $display("released early %0d, middle %0d, late %0d, CLK stopped %0d",
                 released_early, released_middle, released_late, released_idle);
        if (entered_off == 0 || entered_wake == 0 || entered_run == 0
            || released_early == 0 || released_middle == 0 || released_late == 0
            || released_idle == 0)
            $fatal(1, "a state or release phase was never reached");

        $display("comparisons = %0d", comparisons);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
