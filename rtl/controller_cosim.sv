`timescale 1ns / 1ps

// Single-vector wrapper for ngspice d_cosim
module controller_cosim (
    input  logic [3:0]  inputs,
    output logic [15:0] outputs
);

    logic [2:0] dout;
    logic [6:0] sel;
    logic       done, mup, mdn, lup, ldn, run;

    sar_dwa_controller core (
        .CLK   (inputs[3]),
        .RST_N (inputs[2]),
        .READY (inputs[1]),
        .DATA  (inputs[0]),
        .DOUT  (dout),
        .DONE  (done),
        .MUP   (mup),
        .MDN   (mdn),
        .LUP   (lup),
        .LDN   (ldn),
        .SEL   (sel),
        .RUN   (run)
    );

    // first bridge bit is the MSB
    assign outputs = {dout, done, mup, mdn, lup, ldn, sel, run};

endmodule
