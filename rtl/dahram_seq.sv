// ----------------------------------------------------------------------------
// dahram_seq.sv  power-down sequencer of the dahram macro
// ----------------------------------------------------------------------------

module dahram_seq (
    input  logic clk,
    input  logic pd,
    output logic hdr_on,
    output logic iso,
    output logic pch_hold,
    output logic ready
);

    logic run;

    // header enable, at the first rising edge out of power-down
    always_ff @(posedge clk or posedge pd) begin
        if (pd) hdr_on <= 1'b0;
        else    hdr_on <= 1'b1;
    end

    // release, half a cycle later so that no wordline sees it move
    always_ff @(negedge clk or posedge pd) begin
        if (pd) run <= 1'b0;
        else    run <= hdr_on;
    end

    assign iso      = ~run;
    assign pch_hold = ~run;
    assign ready    = run;

endmodule
