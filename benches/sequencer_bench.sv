`timescale 1ns/1ps

// Test sequencer driving the column model in test mode, self-checking
module sequencer_bench;

    localparam int  ROWS = 16;
    localparam int  COUNTS = ROWS + 1;
    localparam real PERIOD = 10.0;

    // Supplies and references, V
    localparam real VDD = 1.2;
    localparam real VREF = 0.6;
    localparam real VCM = 0.85;
    localparam real IBIAS = 10e-6;

    localparam real LSB = 0.0375;
    localparam real TOLERANCE = 0.5 * LSB;

    // Clock counts
    localparam int RESET_CLOCKS = 4;
    localparam int WRITE_PULSE_CLOCKS = 2;

    // The column's reset lasts 20 ns of its 100 ns cycle, and X moves only inside the
    // low part of RST, a clock clear of either edge.
    localparam int COLUMN_RESET_CLOCKS = 2;
    localparam int TAIL_CLOCKS = 20;
    localparam int TIME_LIMIT_CLOCKS = 2000;

    // In test mode OUT is still slewing 45 ns after X, so the strobe must wait the
    // sequencer's 32 clocks of settling and no fewer.
    localparam int SETTLE_CLOCKS = 32;

    logic            clock = 1'b0;
    logic            reset_n = 1'b1;
    logic            test;
    logic            reset_column;
    logic            data_in;
    logic [ROWS-1:0] word_line;
    logic [ROWS-1:0] activation;
    logic            strobe;
    logic            done;

    real vdd = VDD;
    real vss = 0.0;
    real vref = VREF;
    real vcm = VCM;
    real ibias = IBIAS;
    real out, pad;

    sequencer dut (
        .clock, .reset_n, .test, .reset_column, .data_in, .word_line, .activation,
        .strobe, .done
    );

    column_model column (
        .vdd, .vss, .vref, .vcm, .ibias,
        .din(data_in), .word_line, .activation, .reset_column, .test,
        .out, .pad
    );

    always #(PERIOD / 2) clock = ~clock;

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        $display("sequencer_bench: %.1f ns: %s", $realtime, message);
    endtask

    function automatic bit known(input logic [ROWS-1:0] bits);
        return ^bits !== 1'bx;
    endfunction

    // A loop, as in the model: Icarus 13's $countones is not trusted here
    function automatic int ones(input logic [ROWS-1:0] bits);
        int total = 0;
        for (int row = 0; row < ROWS; row++)
            if (bits[row] === 1'b1)
                total++;
        return total;
    endfunction

    function automatic logic [ROWS-1:0] thermometer(input int count);
        return ~({ROWS{1'b1}} << count);
    endfunction

    function automatic bit is_thermometer(input logic [ROWS-1:0] bits);
        return known(bits) && bits == thermometer(ones(bits));
    endfunction

    // Samples of the last falling clock edge
    bit              checking = 1'b0;
    logic [ROWS-1:0] last_word_line = '0;
    logic [ROWS-1:0] last_activation = '0;
    logic            last_data_in = 1'b0;
    logic            last_reset_column = 1'b1;
    logic            last_strobe = 1'b0;
    logic            last_done = 1'b0;
    logic            last_test = 1'b1;

    // Write phase
    int pulse_clocks[ROWS];
    bit pulse_good[ROWS];
    bit written[ROWS];

    // Counts
    int window = 0;
    bit window_open = 1'b0;
    int window_peak;
    int window_strobes;
    int stable_clocks = 0;
    int reset_clocks = 0;
    int strobes = 0;
    bit strobe_misplaced;

    // Tester read of PAD on the rising strobe
    always @(posedge strobe) begin
        real ideal;
        ideal = VCM - window * LSB;
        if (checking && window_open && ($abs(pad - ideal) > TOLERANCE))
            fail($sformatf("count %0d: PAD %.4f V, ideal %.4f V, %.2f LSB off",
                           window, pad, ideal, (pad - ideal) / LSB));
    end

    // Everything else on the falling edge, where the sequencer's outputs stand still
    always @(negedge clock) if (checking) begin
        logic changed;

        // test pin
        if (test !== 1'b1 && last_test === 1'b1)
            fail($sformatf("test went to %b", test));

        // word lines and DIN
        if (word_line !== last_word_line && (!known(word_line) || ones(word_line) > 1))
            fail($sformatf("word lines %b: more than one high or unknown", word_line));
        for (int row = 0; row < ROWS; row++) begin
            if (word_line[row] === 1'b1) begin
                if (last_word_line[row] !== 1'b1) begin
                    pulse_clocks[row] = 0;
                    pulse_good[row] = last_data_in === 1'b1;
                    if (!pulse_good[row])
                        fail($sformatf("row %0d: word line rose without DIN at 1 a clock ahead", row));
                end
                pulse_clocks[row]++;
                if (data_in !== 1'b1 && pulse_good[row]) begin
                    pulse_good[row] = 1'b0;
                    fail($sformatf("row %0d: DIN went to %b while the word line was high", row, data_in));
                end
            end else if (last_word_line[row] === 1'b1) begin
                if (pulse_clocks[row] < WRITE_PULSE_CLOCKS)
                    fail($sformatf("row %0d: word line high %0d clocks, at least %0d needed",
                                   row, pulse_clocks[row], WRITE_PULSE_CLOCKS));
                else if (pulse_good[row])
                    written[row] = 1'b1;
            end
        end

        // column timing: weights written with RST high and X low, and DIN, RST and X held
        // from the clock before each word-line pulse to the clock after it
        if (word_line !== '0 || last_word_line !== '0) begin
            if (reset_column !== 1'b1 || last_reset_column !== 1'b1)
                fail($sformatf("word lines %b with reset_column at %b, a clock before at %b",
                               word_line, reset_column, last_reset_column));
            if (activation !== '0 || last_activation !== '0)
                fail($sformatf("word lines %b with activations %b", word_line, activation));
            if (data_in !== last_data_in)
                fail($sformatf("DIN moved to %b on an edge of word lines %b, before them %b",
                               data_in, word_line, last_word_line));
        end

        // column timing: reset length, and X a clock inside the low part of RST
        if (reset_column === 1'b1)
            reset_clocks = last_reset_column === 1'b1 ? reset_clocks + 1 : 1;
        if (reset_column === 1'b0 && last_reset_column === 1'b1 && reset_clocks < COLUMN_RESET_CLOCKS)
            fail($sformatf("reset_column high %0d clocks, at least %0d needed", reset_clocks, COLUMN_RESET_CLOCKS));
        if (activation !== '0 && last_activation === '0 && last_reset_column !== 1'b0)
            fail($sformatf("activations %b rose on the edge that released reset_column", activation));
        if (reset_column === 1'b1 && last_reset_column === 1'b0 && last_activation !== '0)
            fail($sformatf("reset_column rose on the edge that dropped activations %b", last_activation));

        // activations against reset_column
        changed = activation !== last_activation || reset_column !== last_reset_column;
        stable_clocks = changed ? 0 : stable_clocks + 1;
        if (reset_column !== 1'b0 && reset_column !== 1'b1 && reset_column !== last_reset_column)
            fail("reset_column unknown");
        if (changed) begin
            if (!is_thermometer(activation))
                fail($sformatf("activations %b are not a thermometer code", activation));
            else if (activation != '0 && reset_column !== 1'b0)
                fail($sformatf("activations %b while reset_column is high", activation));
            else if (activation != '0 && ones(activation) != window)
                fail($sformatf("count %0d expected, activations stand at %0d", window, ones(activation)));
        end

        // count windows, one for each low reset_column
        if (reset_column === 1'b0 && last_reset_column !== 1'b0) begin
            window_open = 1'b1;
            window_peak = 0;
            window_strobes = 0;
        end
        if (window_open && is_thermometer(activation) && ones(activation) > window_peak)
            window_peak = ones(activation);

        // strobe against the activations and reset_column
        if (strobe === 1'b1) begin
            if (last_strobe !== 1'b1) begin
                strobes++;
                strobe_misplaced = 1'b0;
                if (!window_open)
                    fail("strobe while reset_column is high");
                else begin
                    window_strobes++;
                    if (stable_clocks < SETTLE_CLOCKS)
                        fail($sformatf("count %0d: strobe %0d clocks after the activations or reset last moved, %0d needed",
                                       window, stable_clocks, SETTLE_CLOCKS));
                end
            end
            if (!strobe_misplaced && (reset_column !== 1'b0 || activation !== thermometer(window))) begin
                strobe_misplaced = 1'b1;
                fail($sformatf("count %0d: strobe high with activations %b and reset_column %b",
                               window, activation, reset_column));
            end
        end else if (strobe !== 1'b0 && last_strobe !== strobe) begin
            fail($sformatf("strobe went to %b", strobe));
        end

        if (reset_column === 1'b1 && last_reset_column === 1'b0 && window_open) begin
            window_open = 1'b0;
            if (window_peak != window)
                fail($sformatf("count %0d expected, activations reached %0d", window, window_peak));
            if (window_strobes != 1)
                fail($sformatf("count %0d: %0d strobes", window, window_strobes));
            window++;
        end

        // done
        if (done !== last_done) begin
            if (done === 1'b1 && (window != COUNTS || reset_column !== 1'b1 || activation !== '0))
                fail($sformatf("done rose after %0d of %0d counts", window, COUNTS));
            else if (done !== 1'b1)
                fail($sformatf("done went to %b", done));
        end

        last_word_line = word_line;
        last_activation = activation;
        last_data_in = data_in;
        last_reset_column = reset_column;
        last_strobe = strobe;
        last_done = done;
        last_test = test;
    end

    initial begin
        repeat (TIME_LIMIT_CLOCKS) @(posedge clock);
        $fatal(1, "sequencer_bench: done not seen within %0d clocks", TIME_LIMIT_CLOCKS);
    end

    initial begin
        #(PERIOD / 5) reset_n = 1'b0;
        @(negedge clock);
        checking = 1'b1;
        repeat (RESET_CLOCKS) @(negedge clock);
        reset_n = 1'b1;

        wait (done === 1'b1);
        repeat (TAIL_CLOCKS) @(negedge clock);

        // totals
        for (int row = 0; row < ROWS; row++)
            if (!written[row])
                fail($sformatf("row %0d never written with DIN at 1", row));
        if (column.weight !== '1)
            fail($sformatf("model weights %b after the write phase", column.weight));
        if (window != COUNTS)
            fail($sformatf("%0d counts run, %0d expected", window, COUNTS));
        if (strobes != COUNTS)
            fail($sformatf("%0d strobes, %0d expected", strobes, COUNTS));
        if (test !== 1'b1)
            fail($sformatf("test at %b at the end", test));
        if (done !== 1'b1)
            fail($sformatf("done at %b at the end", done));

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
