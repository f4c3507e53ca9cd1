`timescale 1ns/1ps

// Real-number model of one column. The weight latches follow DIN while their word line is
// high, and n counts the rows whose weight and activation are both high. OUT settles with
// one time constant towards VCM + Vos in reset and towards VCM + Vos - n g0 T0/(1 + T0)
// otherwise, and PAD follows OUT while TEST closes the mux.
module column_model (
    input  real         vdd,
    input  real         vss,
    input  real         vref,
    input  real         vcm,
    input  real         ibias,
    input  logic        din,
    input  logic [15:0] word_line,
    input  logic [15:0] activation,
    input  logic        reset_column,
    input  logic        test,
    output real         out,
    output real         pad
);

    localparam int ROWS = 16;

    // Output update interval, ns
    localparam real UPDATE = 0.05;

    // Parameters of one corner, read from the file named by +column_params
    real step_per_count;   // g0, V
    real offset;           // Vos, V
    real loop_gain;        // T0 at DC
    real settling;         // tau, ns

    logic [ROWS-1:0] weight;
    int              count;
    real             target;
    real             start_level;
    realtime         start_time;
    bit              loaded;
    bit              started;

    // Parameter file: one 'name value' a line, '#' starts a comment line
    function automatic real lookup(input int file, input string name);
        string line;
        string key;
        real   value;
        void'($rewind(file));
        while ($fgets(line, file) > 0) begin
            if (line.len() == 0 || line.substr(0, 0) == "#")
                continue;
            if ($sscanf(line, "%s %f", key, value) == 2 && key == name)
                return value;
        end
        $fatal(1, "column_model: no %s in the parameter file", name);
        return 0.0;
    endfunction

    initial begin
        string path;
        int    file;
        if (!$value$plusargs("column_params=%s", path))
            $fatal(1, "column_model: +column_params=FILE is not given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "column_model: cannot open %s", path);
        step_per_count = lookup(file, "step_per_count_v");
        offset         = lookup(file, "offset_v");
        loop_gain      = lookup(file, "loop_gain");
        settling       = lookup(file, "settling_ns");
        $fclose(file);
        if (step_per_count <= 0.0 || loop_gain <= 0.0 || settling <= 0.0)
            $fatal(1, "column_model: step, loop gain and settling constant must be positive");
        loaded = 1'b1;
    end

    // Weight latches
    always @* begin
        for (int row = 0; row < ROWS; row++)
            if (word_line[row] === 1'b1)
                weight[row] = din;
    end

    // Active products
    // A loop, because Icarus 13's $countones miscounted the AND of two vectors.
    function automatic int products(input logic [ROWS-1:0] weights, input logic [ROWS-1:0] rows);
        int total = 0;
        for (int row = 0; row < ROWS; row++)
            if (weights[row] === 1'b1 && rows[row] === 1'b1)
                total++;
        return total;
    endfunction

    // Level that OUT settles to
    function automatic real settled_level(input logic in_reset, input int active);
        if (in_reset)
            return vcm + offset;
        return vcm + offset - active * step_per_count * loop_gain / (1.0 + loop_gain);
    endfunction

    function automatic real level_now();
        return target + (start_level - target) * $exp(-($realtime - start_time) / settling);
    endfunction

    // A new target starts a new first-order settling from where OUT stands
    always @(reset_column or activation or weight or vcm or loaded) begin
        if (loaded) begin
            count       = products(weight, activation);
            start_level = started ? level_now() : vcm + offset;
            start_time  = $realtime;
            target      = settled_level(reset_column !== 1'b0, count);
            started     = 1'b1;
        end
    end

    initial begin
        out = 0.0;
        pad = 0.0;
        wait (started);
        forever begin
            out = level_now();
            if (test === 1'b1)
                pad = out;
            #(UPDATE);
        end
    end

endmodule
