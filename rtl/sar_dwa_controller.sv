`timescale 1ns / 1ps

// SAR sequencing and data-weighted averaging for the 3-bit quantizer.
// Every CLK fall starts a conversion, and each bit is taken from the comparator's
// output latch (DATA) when READY falls. The third decision loads the code and the
// next run of DAC elements after the DWA pointer, and DOUT follows at the CLK rise.
// Reset leaves through two flops on the CLK fall, and RUN frees the integrators at
// the CLK rise after the first conversion.
module sar_dwa_controller (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       READY,
    input  logic       DATA,
    output logic [2:0] DOUT,
    output logic       DONE,
    output logic       MUP,
    output logic       MDN,
    output logic       LUP,
    output logic       LDN,
    output logic [6:0] SEL,
    output logic       RUN
);

    // reset synchronizer
    logic [1:0] reset_sync;
    logic       active;

    always_ff @(negedge CLK or negedge RST_N)
        if (!RST_N)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign active = reset_sync[1];

    // SAR steps and bits
    // The step register is cleared asynchronously while CLK is high, so no
    // decision can be left over from the previous cycle when CLK falls.
    logic       sar_clear;
    logic [1:0] step;
    logic       bit2, bit1;

    assign sar_clear = CLK | ~active;

    always_ff @(negedge READY or posedge sar_clear)
        if (sar_clear) begin
            step <= 2'd0;
            bit2 <= 1'b0;
            bit1 <= 1'b0;
        end else begin
            if (step == 2'd0)
                bit2 <= DATA;
            if (step == 2'd1)
                bit1 <= DATA;
            if (step != 2'd3)
                step <= step + 2'd1;
        end

    assign DONE = ~active | (step == 2'd3);
    assign MUP  = (step != 2'd0) & bit2;
    assign MDN  = (step != 2'd0) & ~bit2;
    assign LUP  = step[1] & bit1;
    assign LDN  = step[1] & ~bit1;

    // DWA selection
    logic [2:0]  level;
    logic [2:0]  code;
    logic [2:0]  pointer;
    logic [7:0]  run_mask;
    logic [13:0] doubled;
    logic [6:0]  selection;
    logic [3:0]  pointer_sum;
    logic [2:0]  pointer_next;

    assign level        = {bit2, bit1, DATA};
    assign run_mask     = (8'd1 << level) - 8'd1;
    assign doubled      = {run_mask[6:0], run_mask[6:0]} << pointer;
    assign selection    = doubled[13:7];
    assign pointer_sum  = {1'b0, pointer} + {1'b0, level};
    assign pointer_next = (pointer_sum >= 4'd7) ? 3'(pointer_sum - 4'd7) : pointer_sum[2:0];

    always_ff @(negedge READY or negedge active)
        if (!active) begin
            code    <= 3'd0;
            pointer <= 3'd0;
            SEL     <= 7'd0;
        end else if (step == 2'd2) begin
            code    <= level;
            pointer <= pointer_next;
            SEL     <= selection;
        end

    // output code and integrator release
    always_ff @(posedge CLK or negedge active)
        if (!active) begin
            DOUT <= 3'd0;
            RUN  <= 1'b0;
        end else begin
            DOUT <= code;
            RUN  <= 1'b1;
        end

endmodule
