`timescale 1ns / 1ps

// Self-checking testbench of sar_dwa_controller against a reference model
module controller_tb;

    localparam real PERIOD      = 781.25;
    localparam real START_DELAY = 20.0;
    localparam real READY_HIGH  = 6.0;
    localparam real DAC_SETTLE  = 12.0;
    localparam int  RANDOM_CYCLES = 3000;
    localparam int  PRINT_LIMIT   = 40;

    logic       CLK = 1'b0;
    logic       RST_N;
    logic       READY = 1'b0;
    logic       DATA = 1'b0;
    logic [2:0] DOUT;
    logic       DONE, MUP, MDN, LUP, LDN, RUN;
    logic [6:0] SEL;

    sar_dwa_controller dut (
        .CLK(CLK), .RST_N(RST_N), .READY(READY), .DATA(DATA),
        .DOUT(DOUT), .DONE(DONE), .MUP(MUP), .MDN(MDN), .LUP(LUP), .LDN(LDN),
        .SEL(SEL), .RUN(RUN)
    );

    // failure log and random draws
    int failures = 0;
    int seed = 20481;

    function automatic int draw(input int range);
        return $unsigned($random(seed)) % range;
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= PRINT_LIMIT)
            $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    // clock
    real last_rise = 0.0;
    real last_fall = 0.0;

    initial forever begin
        #(PERIOD / 2) CLK = 1'b1;
        #(PERIOD / 2) CLK = 1'b0;
    end

    always @(posedge CLK) last_rise = $realtime;
    always @(negedge CLK) last_fall = $realtime;

    // reference model
    int       model_sync;
    bit       model_active;
    int       model_step;
    bit       model_bit2, model_bit1;
    bit [2:0] model_code, model_dout;
    int       model_pointer;
    bit [6:0] model_sel;
    bit       model_run;
    int       conversions = 0;

    task automatic model_reset();
        model_sync    = 0;
        model_active  = 0;
        model_step    = 0;
        model_bit2    = 0;
        model_bit1    = 0;
        model_code    = 0;
        model_dout    = 0;
        model_pointer = 0;
        model_sel     = 0;
        model_run     = 0;
    endtask

    initial model_reset();

    always @(negedge RST_N) model_reset();

    always @(negedge CLK)
        if (RST_N === 1'b1) begin
            if (model_sync < 2)
                model_sync++;
            model_active = (model_sync == 2);
        end

    always @(posedge CLK) begin
        model_step = 0;
        model_bit2 = 0;
        model_bit1 = 0;
        if (model_active) begin
            model_dout = model_code;
            model_run  = 1;
        end
    end

    always @(negedge READY)
        if (model_active && CLK === 1'b0 && RST_N === 1'b1 && model_step < 3) begin
            case (model_step)
                0: model_bit2 = DATA;
                1: model_bit1 = DATA;
                2: begin
                    model_code = {model_bit2, model_bit1, DATA};
                    model_sel  = 0;
                    for (int i = 0; i < model_code; i++)
                        model_sel[(model_pointer + i) % 7] = 1'b1;
                    model_pointer = (model_pointer + model_code) % 7;
                    conversions++;
                end
            endcase
            model_step++;
        end

    function automatic logic [15:0] expected_outputs();
        logic done, mup, mdn, lup, ldn;
        done = !model_active || model_step == 3;
        mup  = model_step >= 1 && model_bit2;
        mdn  = model_step >= 1 && !model_bit2;
        lup  = model_step >= 2 && model_bit1;
        ldn  = model_step >= 2 && !model_bit1;
        return {model_dout, done, mup, mdn, lup, ldn, model_sel, model_run};
    endfunction

    // continuous comparison
    // Sample between time steps so that the model and the design have both
    // settled. A mismatch counts once when it starts, not on every sample.
    string names [16] = '{"DOUT2", "DOUT1", "DOUT0", "DONE", "MUP", "MDN",
                          "LUP", "LDN", "SEL6", "SEL5", "SEL4", "SEL3",
                          "SEL2", "SEL1", "SEL0", "RUN"};
    logic [15:0] mismatched = '0;
    bit          checking = 0;

    initial begin
        #0.017;
        forever begin
            logic [15:0] actual, expected;
            actual   = {DOUT, DONE, MUP, MDN, LUP, LDN, SEL, RUN};
            expected = expected_outputs();
            if (checking && (actual !== expected || mismatched != 0)) begin
                for (int i = 0; i < 16; i++) begin
                    if (actual[15 - i] !== expected[15 - i] && !mismatched[15 - i])
                        fail($sformatf("%s is %b, model expects %b", names[i],
                                       actual[15 - i], expected[15 - i]));
                    mismatched[15 - i] = actual[15 - i] !== expected[15 - i];
                end
            end
            if (checking) begin
                if (CLK === 1'b1 && (MUP | MDN | LUP | LDN) !== 1'b0 && RST_N === 1'b1)
                    fail("a DAC command is asserted while CLK is high");
            end
            #1;
        end
    end

    // output timing
    real last_reset = -1.0;

    always @(negedge RST_N) last_reset = $realtime;

    always @(DOUT)
        if (checking && $realtime != last_rise && $realtime != last_reset)
            fail($sformatf("DOUT changed to %0d away from a CLK rise", DOUT));

    always @(SEL)
        if (checking && CLK === 1'b1 && $realtime != last_reset)
            fail("SEL changed while CLK is high");

    // bench comparator
    // Y is compared with the threshold that the DAC commands select, in units
    // of FS/1000 referred to the adder output, so the quantizer thresholds sit
    // at multiples of 250. Odd samples never hit a threshold.
    bit random_bits   = 0;
    bit extra_pulse   = 0;
    int sample        = 1;
    int forced_order  = -1;
    int same_step_changes = 0;

    function automatic int ideal_code(input int y);
        int k = 0;
        for (int t = -3; t <= 3; t++)
            if (y > 250 * t)
                k++;
        return k;
    endfunction

    task automatic decide();
        logic value;
        int   threshold;
        threshold = (MUP ? 500 : 0) - (MDN ? 500 : 0) + (LUP ? 250 : 0) - (LDN ? 250 : 0);
        value = random_bits ? 1'(draw(2)) : (sample > threshold);
        if (value !== DATA)
            same_step_changes++;

        // DATA and READY move in one time step, in every order
        case (forced_order >= 0 ? forced_order : draw(3))
            0: begin DATA = value; READY = 1'b1; end
            1: begin READY = 1'b1; DATA = value; end
            default: begin DATA <= value; READY <= 1'b1; end
        endcase

        #(READY_HIGH) READY = 1'b0;
        #(DAC_SETTLE);
    endtask

    int decisions;

    always @(negedge CLK) begin
        decisions = 0;
        #(START_DELAY);
        while (DONE === 1'b0 && CLK === 1'b0 && decisions < 4) begin
            decide();
            decisions++;
        end
        if (extra_pulse && CLK === 1'b0) begin
            READY = 1'b1;
            #(READY_HIGH) READY = 1'b0;
        end
    end

    // code and DWA checks at each CLK rise
    int  checked_codes = 0;
    int  uses [7];
    int  last_conversions = 0;
    int  pending_code = -1;

    always @(negedge CLK) begin
        #0.5;
        pending_code = (!random_bits && model_active) ? ideal_code(sample) : -1;
    end

    always @(posedge CLK) begin
        #1;
        if (checking && RST_N === 1'b1 && conversions != last_conversions) begin
            int low, high;
            if (pending_code >= 0) begin
                checked_codes++;
                if (DOUT !== 3'(pending_code))
                    fail($sformatf("DOUT is %0d for Y = %0d, ideal code %0d",
                                   DOUT, sample, pending_code));
            end
            if ($countones(SEL) != DOUT)
                fail($sformatf("SEL %b has %0d elements for code %0d", SEL, $countones(SEL), DOUT));
            for (int i = 0; i < 7; i++)
                uses[i] += SEL[i];
            low  = uses[0];
            high = uses[0];
            for (int i = 1; i < 7; i++) begin
                low  = (uses[i] < low) ? uses[i] : low;
                high = (uses[i] > high) ? uses[i] : high;
            end
            if (high - low > 1)
                fail($sformatf("element use spreads from %0d to %0d", low, high));
        end
        last_conversions = conversions;
    end

    task automatic clear_uses();
        for (int i = 0; i < 7; i++)
            uses[i] = 0;
    endtask

    // reset release monitors
    int  falls_since_release = 0;
    real first_start  = -1.0;
    real run_rise     = -1.0;

    always @(negedge CLK) falls_since_release++;

    always @(negedge DONE)
        if (RST_N === 1'b1 && first_start < 0.0) begin
            first_start = $realtime;
            if (falls_since_release != 2 || $realtime != last_fall)
                fail($sformatf("first conversion started %0d CLK falls after release",
                               falls_since_release));
        end

    always @(posedge RUN) begin
        run_rise = $realtime;
        if ($realtime != last_rise || first_start < 0.0 || $realtime - first_start > PERIOD / 2 + 0.01)
            fail("RUN did not rise at the CLK rise after the first conversion");
    end

    task automatic reset_at(input int point, input bit during_conversion);
        // assert, mid-conversion or in Phi1
        @(negedge CLK);
        if (during_conversion)
            #(START_DELAY + 1.5 * (READY_HIGH + DAC_SETTLE));
        else
            #(PERIOD / 2 + 50.0);
        RST_N = 1'b0;
        #0.1;
        if ({DONE, RUN, MUP, MDN, LUP, LDN, SEL, DOUT} !== {1'b1, 1'b0, 4'b0, 7'b0, 3'b0})
            fail($sformatf("outputs not in reset 0.1 ns after RST_N fell (point %0d)", point));

        // release at one eighth of the cycle
        repeat (3) @(posedge CLK);
        #(point * PERIOD / 8 + 3.0);
        release_reset(point);
    endtask

    task automatic release_reset(input int point);
        clear_uses();
        first_start = -1.0;
        run_rise = -1.0;
        falls_since_release = 0;
        RST_N = 1'b1;

        repeat (4) @(posedge CLK);
        #2;
        if (run_rise < 0.0)
            fail($sformatf("RUN never rose after release at point %0d", point));
        else if (run_rise != first_start + PERIOD / 2)
            fail($sformatf("RUN rose at %0.3f ns, first conversion at %0.3f ns (point %0d)",
                           run_rise, first_start, point));
    endtask

    // directed R2 case
    task automatic every_code_same_step();
        random_bits = 0;
        for (int k = 0; k < 8; k++)
            for (int order = 0; order < 3; order++) begin
                @(negedge CLK);
                sample = 250 * (k - 4) + 125 + 2 * order + 1;
                forced_order = order;
                @(posedge CLK);
                #2;
                if (DOUT !== 3'(k))
                    fail($sformatf("same-step DATA and READY gave code %0d for %0d", DOUT, k));
            end
        forced_order = -1;
    endtask

    initial begin
        // power-up reset
        #0.5 RST_N = 1'b0;
        #0.5 checking = 1;
        repeat (3) @(posedge CLK);
        #100;
        release_reset(-1);

        // R2: every code, DATA moving with READY
        every_code_same_step();

        // R4: reset released at eight points of the cycle
        for (int point = 0; point < 8; point++)
            reset_at(point, point % 2);

        // random conversions against the model
        clear_uses();
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            @(negedge CLK);
            random_bits = (cycle % 5) == 4;
            extra_pulse = draw(10) == 0;
            sample = 2 * draw(1000) - 999;
        end
        @(posedge CLK);
        #10;

        $display("conversions = %0d", conversions);
        $display("ideal_codes_checked = %0d", checked_codes);
        $display("same_step_data_changes = %0d", same_step_changes);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
