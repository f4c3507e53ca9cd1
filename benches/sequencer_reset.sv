`timescale 1ns/1ps

// Sequencer outputs known through and after reset, whatever its registers held before
module sequencer_reset;

    localparam int  ROWS = 16;
    localparam int  OUTPUT_BITS = 5 + 2 * ROWS;
    localparam int  STATE_BITS = 96;
    localparam real PERIOD = 10.0;

    // Clock counts; a whole sequence takes about 780 clocks
    localparam int RUN_CLOCKS = 3;
    localparam int HELD_CLOCKS = 3;
    localparam int RELEASED_CLOCKS = 1000;

    localparam int RANDOM_FILLS = 6;
    localparam int MIXED_FILLS = 4;

    logic            clock = 1'b0;
    logic            reset_n = 1'b1;
    logic            test;
    logic            reset_column;
    logic            data_in;
    logic [ROWS-1:0] word_line;
    logic [ROWS-1:0] activation;
    logic            strobe;
    logic            done;

    sequencer dut (
        .clock, .reset_n, .test, .reset_column, .data_in, .word_line, .activation,
        .strobe, .done
    );

    always #(PERIOD / 2) clock = ~clock;

    wire [OUTPUT_BITS-1:0] outputs = {test, reset_column, data_in, word_line, activation, strobe, done};

    int unknowns = 0;
    int trial_unknowns;
    int seed = 1;

    function automatic int unknown_bits(input logic [OUTPUT_BITS-1:0] bits);
        int total = 0;
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            if (bits[bit_index] !== 1'b0 && bits[bit_index] !== 1'b1)
                total++;
        return total;
    endfunction

    task automatic check(input string name, input string when);
        int bits = unknown_bits(outputs);
        if (bits > 0) begin
            if (trial_unknowns == 0)
                $display("sequencer_reset: %s: %0d output bits unknown %s, first of the fill: %b",
                         name, bits, when, outputs);
            trial_unknowns += bits;
            unknowns += bits;
        end
    endtask

    // Every register of the sequencer at once. A plain write to its state enum needs a cast that
    // cannot name the type from here, so the write goes through a concatenation.
    task automatic fill(input logic [STATE_BITS-1:0] pattern);
        {dut.phase, dut.row, dut.count, dut.step, dut.test, dut.reset_column, dut.data_in,
         dut.word_line, dut.activation, dut.strobe, dut.done} = pattern;
    endtask

    function automatic logic [STATE_BITS-1:0] random_pattern();
        logic [STATE_BITS-1:0] pattern;
        for (int word = 0; word < STATE_BITS / 32; word++)
            pattern[32 * word +: 32] = $random(seed);
        return pattern;
    endfunction

    function automatic logic [STATE_BITS-1:0] with_unknowns(input logic [STATE_BITS-1:0] pattern,
                                                           input logic [STATE_BITS-1:0] mask);
        for (int bit_index = 0; bit_index < STATE_BITS; bit_index++)
            if (mask[bit_index])
                pattern[bit_index] = 1'bx;
        return pattern;
    endfunction

    // Reset from whatever the registers hold, then run on
    task automatic trial(input string name, input bit load, input logic [STATE_BITS-1:0] pattern);
        trial_unknowns = 0;
        @(negedge clock);
        if (load) begin
            fill(pattern);
            repeat (RUN_CLOCKS) @(negedge clock);
            fill(pattern);
        end
        #(PERIOD / 5) reset_n = 1'b0;
        #(PERIOD / 10) check(name, "as reset falls");
        repeat (HELD_CLOCKS) begin
            @(negedge clock);
            check(name, "in reset");
        end
        reset_n = 1'b1;
        for (int clocks = 1; clocks <= RELEASED_CLOCKS; clocks++) begin
            @(negedge clock);
            check(name, $sformatf("%0d clocks after reset", clocks));
        end
    endtask

    initial begin
        logic [STATE_BITS-1:0] pattern;
        void'($value$plusargs("seed=%d", seed));

        // registers unknown from time zero
        trial("time zero", 1'b0, '0);

        // The fills must reach the outputs, or the trials below would test nothing.
        fill('x);
        #0 if (unknown_bits(outputs) != OUTPUT_BITS)
            $fatal(1, "sequencer_reset: an unknown fill left outputs %b", outputs);
        fill('1);
        #0 if (outputs !== '1)
            $fatal(1, "sequencer_reset: a fill of ones left outputs %b", outputs);

        trial("unknown", 1'b1, 'x);
        trial("ones", 1'b1, '1);
        trial("zeros", 1'b1, '0);
        for (int fill_index = 0; fill_index < RANDOM_FILLS; fill_index++) begin
            pattern = random_pattern();
            trial($sformatf("random %h", pattern), 1'b1, pattern);
        end
        for (int fill_index = 0; fill_index < MIXED_FILLS; fill_index++) begin
            pattern = with_unknowns(random_pattern(), random_pattern());
            trial($sformatf("random with unknowns %h", pattern), 1'b1, pattern);
        end

        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
