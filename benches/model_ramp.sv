`timescale 1ns/1ps

// The column model through the transistor ramp's sequence: reset until 20 ns, then counts
// 0 to 16 in 100 ns cycles on weights of all ones, OUT read 15 ns after X and where the next
// stage opens.
module model_ramp;

    localparam int  ROWS = 16;
    localparam real CYCLE = 100.0;
    localparam real X_RISE = 10.0;
    localparam real X_FALL = 60.0;
    localparam real RST_RISE = 80.0;

    // The ramp's sources cross mid-supply 0.1 ns into their 0.2 ns edges, and its next
    // stage opens as its control leaves the top of its swing, 0.01 ns into the edge.
    localparam real RAMP_START = 20.1;
    localparam real SETTLING = X_RISE + 15.0;
    localparam real SAMPLE = 54.91;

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
            #(SETTLING - X_RISE) $display("settling_%02d = %.6f", count, out);
            #(SAMPLE - SETTLING) $display("level_%02d = %.6f", count, out);
            #(X_FALL - SAMPLE) activation = '0;
            #(RST_RISE - X_FALL) reset_column = 1'b1;
            #(CYCLE - RST_RISE);
        end
        $finish;
    end

endmodule

// The sequencer and the column model as the tester bench runs them: the same clock and reset
// release, the sequencer's pins reaching the column 0.2 ns after the clock, and PAD and the
// strobe written every 0.1 ns to the file named by +pad_trace.
module model_tester;

    localparam real PERIOD = 10.0;
    localparam real CLOCK_EDGE = 0.1;
    localparam real RESET_RELEASE = 15.0;
    localparam real PIN_DELAY = 0.2;
    localparam real TRACE_STEP = 0.1;
    localparam real TIME_LIMIT = 9000.0;

    real         vdd, vss, vref, vcm, ibias;
    real         out, pad;
    logic        clock = 1'b0;
    logic        reset_n = 1'b0;
    logic        test, reset_column, data_in, strobe, done;
    logic [15:0] word_line, activation;
    logic        test_pin, reset_pin, data_pin, strobe_pin;
    logic [15:0] word_line_pins, activation_pins;

    sequencer sequencer (
        .clock, .reset_n, .test, .reset_column, .data_in, .word_line, .activation, .strobe, .done
    );

    assign #(PIN_DELAY) test_pin = test;
    assign #(PIN_DELAY) reset_pin = reset_column;
    assign #(PIN_DELAY) data_pin = data_in;
    assign #(PIN_DELAY) word_line_pins = word_line;
    assign #(PIN_DELAY) activation_pins = activation;
    assign #(PIN_DELAY) strobe_pin = strobe;

    column_model column (
        .vdd, .vss, .vref, .vcm, .ibias,
        .din(data_pin), .word_line(word_line_pins), .activation(activation_pins),
        .reset_column(reset_pin), .test(test_pin),
        .out, .pad
    );

    initial begin
        #(CLOCK_EDGE);
        forever begin
            clock = 1'b1;
            #(PERIOD / 2) clock = 1'b0;
            #(PERIOD / 2);
        end
    end

    initial #(RESET_RELEASE) reset_n = 1'b1;

    initial begin
        string path;
        int    trace;
        if (!$value$plusargs("vdd=%f", vdd))
            $fatal(1, "model_tester: +vdd= is not given");
        if (!$value$plusargs("vref=%f", vref))
            $fatal(1, "model_tester: +vref= is not given");
        if (!$value$plusargs("vcm=%f", vcm))
            $fatal(1, "model_tester: +vcm= is not given");
        if (!$value$plusargs("pad_trace=%s", path))
            $fatal(1, "model_tester: +pad_trace=FILE is not given");
        vss = 0.0;
        ibias = 10e-6;
        trace = $fopen(path, "w");
        if (trace == 0)
            $fatal(1, "model_tester: cannot write %s", path);
        while (done !== 1'b1 || $realtime < 100.0) begin
            $fdisplay(trace, "%.3f %.6f %0d", $realtime, pad, strobe_pin === 1'b1);
            #(TRACE_STEP);
            if ($realtime > TIME_LIMIT)
                $fatal(1, "model_tester: the sequencer is not done within %.0f ns", TIME_LIMIT);
        end
        $fclose(trace);
        $display("model_tester: done at %.1f ns", $realtime);
        $finish;
    end

endmodule
