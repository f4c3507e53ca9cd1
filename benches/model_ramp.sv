`timescale 1ns/1ps

// The column model through the transistor ramp's sequence: reset until 20 ns, then counts
// 0 to 16 in 100 ns cycles on weights of all ones, OUT read where the next stage opens.
module model_ramp;

    localparam int  ROWS = 16;
    localparam real RAMP_START = 20.0;
    localparam real CYCLE = 100.0;
    localparam real X_RISE = 10.0;
    localparam real X_FALL = 60.0;
    localparam real RST_RISE = 80.0;

    // The next stage starts to open
    localparam real SAMPLE = 55.0;

    real         vdd, vss, vref, vcm, ibias;
    real         out, pad;
    logic        din;
    logic [15:0] word_line;
    logic [15:0] activation;
    logic        reset_column;
    logic        test;

    column_model column (
        .vdd, .vss, .vref, .vcm, .ibias,
        .din, .word_line, .activation, .reset_column, .test,
        .out, .pad
    );

    initial begin
        if (!$value$plusargs("vdd=%f", vdd))
            $fatal(1, "model_ramp: +vdd= is not given");
        if (!$value$plusargs("vref=%f", vref))
            $fatal(1, "model_ramp: +vref= is not given");
        if (!$value$plusargs("vcm=%f", vcm))
            $fatal(1, "model_ramp: +vcm= is not given");
        vss = 0.0;
        ibias = 10e-6;
        test = 1'b0;
        activation = '0;
        reset_column = 1'b1;

        // ones into every row, as the transistor ramp preloads them
        din = 1'b1;
        word_line = '1;
        #1 word_line = '0;
        din = 1'b0;

        #(RAMP_START - 1.0);
        for (int count = 0; count <= ROWS; count++) begin
            reset_column = 1'b0;
            #(X_RISE) activation = ~({ROWS{1'b1}} << count);
            #(SAMPLE - X_RISE) $display("level_%02d = %.6f", count, out);
            #(X_FALL - SAMPLE) activation = '0;
            #(RST_RISE - X_FALL) reset_column = 1'b1;
            #(CYCLE - RST_RISE);
        end
        $finish;
    end

endmodule
