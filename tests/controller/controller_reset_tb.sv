`timescale 1ns / 1ps

// Reset test of sar_dwa_controller: no unknown output once reset has been asserted
module controller_reset_tb;

    localparam real PERIOD = 781.25;
    localparam int  CYCLES = 400;
    localparam int  PRINT_LIMIT = 40;

    logic       CLK, RST_N, READY, DATA;
    logic [2:0] DOUT;
    logic       DONE, MUP, MDN, LUP, LDN, RUN;
    logic [6:0] SEL;

    sar_dwa_controller dut (
        .CLK(CLK), .RST_N(RST_N), .READY(READY), .DATA(DATA),
        .DOUT(DOUT), .DONE(DONE), .MUP(MUP), .MDN(MDN), .LUP(LUP), .LDN(LDN),
        .SEL(SEL), .RUN(RUN)
    );

    int failures = 0;
    int seed = 7057;
    int samples = 0;
    bit armed = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= PRINT_LIMIT)
            $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    function automatic int draw(input int range);
        return $unsigned($random(seed)) % range;
    endfunction

    // unknown and reset-value checks
    // Every output must be 0 or 1 from 1 ns after the first reset, and must sit
    // at its reset value from 1 ns after RST_N falls until it rises again.
    real reset_fell = -1.0;

    always @(negedge RST_N) reset_fell = $realtime;

    initial begin
        #0.017;
        forever begin
            logic [15:0] outputs;
            outputs = {DOUT, DONE, MUP, MDN, LUP, LDN, SEL, RUN};
            if (armed) begin
                samples++;
                if ($isunknown(outputs))
                    fail($sformatf("unknown output %b (DOUT DONE MUP MDN LUP LDN SEL RUN)", outputs));
                if (RST_N === 1'b0 && $realtime - reset_fell > 1.0 && outputs !== 16'b000_1_0000_0000000_0)
                    fail($sformatf("outputs %b while RST_N is low", outputs));
            end
            #1;
        end
    end

    // comparator that may fire at any time, with DATA unknown in reset
    initial begin
        READY = 1'bx;
        DATA  = 1'bx;
        #2;
        forever begin
            #(5 + draw(40));
            DATA  = (RST_N === 1'b0 && draw(2)) ? 1'bx : 1'(draw(2));
            READY = 1'b1;
            #(3 + draw(8));
            READY = 1'b0;
        end
    end

    initial begin
        // power-up with every input unknown
        CLK   = 1'bx;
        RST_N = 1'bx;
        #0.5 RST_N = 1'b0;
        #0.5 armed = 1;
        #10 CLK = 1'b0;

        // clock with resets at random points
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            #(PERIOD / 2) CLK = 1'b1;
            if (cycle == 3 || draw(20) == 0)
                fork
                    #(draw(700)) RST_N = ~RST_N;
                join_none
            #(PERIOD / 2) CLK = 1'b0;
        end

        $display("reset_samples = %0d", samples);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
