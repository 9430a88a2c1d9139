// ----------------------------------------------------------------------------
// dahram.v  behavioural model of the dahram macro
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module dahram (
    inout  VDDL,
    inout  VDDH,
    inout  VSS,
    input  CLK,
    input  PD,
    input  WE,
    input  A4,
    input  A3,
    input  A2,
    input  A1,
    input  A0,
    input  DIN7,
    input  DIN6,
    input  DIN5,
    input  DIN4,
    input  DIN3,
    input  DIN2,
    input  DIN1,
    input  DIN0,
    input  WM7,
    input  WM6,
    input  WM5,
    input  WM4,
    input  WM3,
    input  WM2,
    input  WM1,
    input  WM0,
    output DOUT7,
    output DOUT6,
    output DOUT5,
    output DOUT4,
    output DOUT3,
    output DOUT2,
    output DOUT1,
    output DOUT0,
    output READY
);

    localparam WORDS = 32;

    // VDDH levels in millivolts: the bottom of the operating range and VRET
    localparam VDDH_MIN_MV = 1620;
    localparam VRET_MV     = 700;

    reg [7:0] words [0:WORDS - 1];
    reg [7:0] latch;
    reg       hdr_on;
    reg       run;

    integer index;

    // VDDH level, set by a testbench through this variable while VDDH is at 1
    integer vddh_mv;
    initial vddh_mv = 1800;

    wire [4:0] address = {A4, A3, A2, A1, A0};
    wire [7:0] din     = {DIN7, DIN6, DIN5, DIN4, DIN3, DIN2, DIN1, DIN0};
    wire [7:0] mask    = {WM7, WM6, WM5, WM4, WM3, WM2, WM1, WM0};

    // ------------------------------------------------------------------------
    // Supplies
    // ------------------------------------------------------------------------

    wire powered  = (VDDH === 1'b1) && (VSS === 1'b0) && (vddh_mv >= VRET_MV);
    wire lowered  = powered && (vddh_mv < VDDH_MIN_MV);
    wire core_on  = powered && (VDDL === 1'b1);

    // The PD shifter is fail-safe, so power-down is read while VDDL is absent.
    wire pd_h     = (VDDL === 1'b1) ? PD : 1'b1;
    wire clk_h    = (VDDL === 1'b1) ? CLK : 1'b0;

    task lose_state;
        begin
            hdr_on = 1'bx;
            run    = 1'bx;
            latch  = 8'hxx;
            for (index = 0; index < WORDS; index = index + 1)
                words[index] = 8'hxx;
        end
    endtask

    always @(negedge powered)
        lose_state;

    // Below the operating range the array is kept only in power-down.
    always @(lowered or pd_h) begin
        if (lowered && pd_h !== 1'b1)
            lose_state;
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    // asynchronous power-down, also when VDDH returns with PD already high
    always @(posedge pd_h or posedge powered) begin
        if (powered && pd_h === 1'b1) begin
            hdr_on <= 1'b0;
            run    <= 1'b0;
        end else if (powered && pd_h !== 1'b0) begin
            hdr_on <= 1'bx;
            run    <= 1'bx;
        end
    end

    // header at the first rising edge after PD falls
    always @(posedge clk_h) begin
        if (powered && pd_h === 1'b0) begin
            if (clk_h === 1'b1)
                hdr_on <= 1'b1;
            else if (hdr_on !== 1'b1)
                hdr_on <= 1'bx;
        end else if (powered && pd_h !== 1'b1) begin
            hdr_on <= 1'bx;
        end
    end

    // iso, pch_hold and ready at the falling edge after that
    always @(negedge clk_h) begin
        if (powered && pd_h === 1'b0) begin
            if (clk_h === 1'b0)
                run <= hdr_on;
            else if (run !== hdr_on)
                run <= 1'bx;
        end else if (powered && pd_h !== 1'b1) begin
            run <= 1'bx;
        end
    end

    // pch_hold clears the output latch, so DOUT reads 0 after a wake until
    // the first read
    always @(run) begin
        if (run === 1'b0)
            latch <= 8'h00;
        else if (run !== 1'b1)
            latch <= 8'hxx;
    end

    // ------------------------------------------------------------------------
    // Accesses
    // ------------------------------------------------------------------------

    task corrupt_word;
        begin
            if (^address === 1'bx) begin
                for (index = 0; index < WORDS; index = index + 1)
                    words[index] <= 8'hxx;
            end else begin
                words[address] <= 8'hxx;
            end
        end
    endtask

    // An access starts only in RUN, so the first rising edge after a wake is
    // ignored. A write leaves the latch, and DOUT, as the last read left them,
    // and changes only the bits whose mask is high; an unknown mask bit makes
    // its bit unknown.
    // An unknown CLK, WE or sequencer state makes the read data unknown, and
    // the addressed word too unless WE is known low.
    always @(posedge clk_h) begin
        if (powered && pd_h === 1'b0 && run !== 1'b0) begin
            if (run !== 1'b1 || clk_h !== 1'b1 || WE === 1'bx || WE === 1'bz) begin
                latch <= 8'hxx;
                if (WE !== 1'b0)
                    corrupt_word;
            end else if (WE === 1'b1) begin
                if (^address === 1'bx)
                    corrupt_word;
                else
                    words[address] <= (words[address] & ~mask) | (din & mask);
            end else begin
                if (^address === 1'bx)
                    latch <= 8'hxx;
                else
                    latch <= words[address];
            end
        end
    end

    // PD may change only while CLK is low
    always @(PD) begin
        if (CLK !== 1'b0 && VDDL === 1'b1 && $time > 0)
            $display("%m: PD changed while CLK was not low at %0d ns", $time);
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    // iso clamps DOUT and READY to 0 from the moment PD rises
    wire [7:0] dout  = !core_on     ? 8'hxx :
                       run === 1'b1 ? latch :
                       run === 1'b0 ? 8'h00 : 8'hxx;
    wire       ready = !core_on ? 1'bx : run;

    assign {DOUT7, DOUT6, DOUT5, DOUT4, DOUT3, DOUT2, DOUT1, DOUT0} = dout;
    assign READY = ready;

endmodule
