`timescale 1ns/1ps

// Real-number model of one column. The weight latches follow DIN while their word line is
// high, and n counts the rows whose weight and activation are both high. OUT is driven by a
// two-pole loop with the crossover and margin of the mode it is in (compute, test or reset),
// towards VCM + Vos in reset and towards the level that n plates of VREF Cu/Cf reach through
// the loop's finite gain otherwise. Each change of n first kicks OUT through Cf, and OUT's
// slope is then held to the output stage's slew. PAD follows OUT through the mux's
// on-resistance into the pad while TEST is high, and holds while it is low.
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

    // OUT levels of the gain, loop and mux figures
    localparam int LEVELS = 3;

    // Modes, each with its own loop
    localparam int COMPUTE = 0;
    localparam int TEST = 1;
    localparam int RESET = 2;

    // Steps of the finite-gain integral over OUT's path
    localparam int PATH_STEPS = 32;

    // A second pole far above every loop's crossover, 1/ns
    localparam real NO_POLE = 1e6;

    // Parameters of one corner, read from the file named by +column_params
    real capacitor_ratio;          // Cu/Cf
    real offset;                   // Vos, V
    real feedback_factor;          // beta
    real gain_db[LEVELS];          // OTA DC gain at each level
    real loop_gain_rate[3*LEVELS]; // K of T(s) = K/(s (1 + s/p2)) by mode and level, 1/ns
    real second_pole[3*LEVELS];    // p2 by mode and level, 1/ns
    real slew_fall;                // compute mode, V/ns
    real slew_rise;
    real mux_ron[LEVELS];          // Ohm
    real pad_capacitance;          // pF
    real feedthrough;              // OUT's kick per count at an edge of X, V
    real slew_delay;               // time for the falling slew to build up after an edge, ns

    logic [ROWS-1:0] weight;
    int              count;
    int              previous_count;
    real             edge_time;
    int              mode;
    real             target;
    real             integrator;
    bit              loaded;

    function automatic real level_of(input int index);
        return 0.25 + 0.3 * index;
    endfunction

    function automatic string level_name(input int index);
        return index == 0 ? "025" : index == 1 ? "055" : "085";
    endfunction

    function automatic string mode_name(input int which);
        return which == COMPUTE ? "compute" : which == TEST ? "test" : "reset";
    endfunction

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

    // K and p2 of a loop from its crossover and phase margin. A margin of 90 deg or more
    // (the pad's doublet can lead the test loop's phase) leaves no second pole.
    task automatic set_loop(input int which, input int index, input real crossover_mhz, input real margin_deg);
        real crossover;
        real pole;
        if (crossover_mhz <= 0.0 || margin_deg <= 0.0 || margin_deg >= 180.0)
            $fatal(1, "column_model: the %s loop at %s has no two-pole form", mode_name(which), level_name(index));
        crossover = 2.0 * 3.14159265358979 * crossover_mhz * 1e-3;
        pole = margin_deg >= 90.0 ? NO_POLE : crossover * $tan(margin_deg * 3.14159265358979 / 180.0);
        second_pole[which*LEVELS + index] = pole;
        loop_gain_rate[which*LEVELS + index] = crossover * $sqrt(1.0 + (crossover / pole) ** 2);
    endtask

    initial begin
        string path;
        int    file;
        if (!$value$plusargs("column_params=%s", path))
            $fatal(1, "column_model: +column_params=FILE is not given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "column_model: cannot open %s", path);
        capacitor_ratio = lookup(file, "capacitor_ratio");
        offset          = lookup(file, "offset_v");
        feedback_factor = lookup(file, "feedback_factor");
        for (int index = 0; index < LEVELS; index++) begin
            gain_db[index] = lookup(file, {"gain_", level_name(index), "_db"});
            mux_ron[index] = lookup(file, {"mux_ron_", level_name(index), "_ohm"});
            for (int which = COMPUTE; which <= TEST; which++)
                set_loop(which, index,
                         lookup(file, {"crossover_", mode_name(which), "_", level_name(index), "_mhz"}),
                         lookup(file, {"margin_", mode_name(which), "_", level_name(index), "_deg"}));
            // the reset loop is measured at the reset level alone
            set_loop(RESET, index, lookup(file, "crossover_reset_085_mhz"), lookup(file, "margin_reset_085_deg"));
        end
        slew_fall       = lookup(file, "slew_fall_v_per_ns");
        slew_rise       = lookup(file, "slew_rise_v_per_ns");
        pad_capacitance = lookup(file, "pad_pf");
        feedthrough     = lookup(file, "feedthrough_v");
        slew_delay      = lookup(file, "slew_delay_ns");
        $fclose(file);
        if (capacitor_ratio <= 0.0 || feedback_factor <= 0.0 || feedback_factor > 1.0 ||
            slew_fall <= 0.0 || slew_rise <= 0.0 || pad_capacitance <= 0.0 || slew_delay <= 0.0)
            $fatal(1, "column_model: ratio, feedback factor, slew, slew delay and pad capacitance must be positive");
        for (int index = 0; index < LEVELS; index++)
            if (mux_ron[index] <= 0.0)
                $fatal(1, "column_model: the mux resistance must be positive");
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

    // Piecewise-linear in OUT over the three levels, held beyond the ends
    function automatic real by_level(input real first, input real middle, input real last, input real level);
        if (level <= level_of(0))
            return first;
        if (level <= level_of(1))
            return first + (middle - first) * (level - level_of(0)) / (level_of(1) - level_of(0));
        if (level <= level_of(2))
            return middle + (last - middle) * (level - level_of(1)) / (level_of(2) - level_of(1));
        return last;
    endfunction

    function automatic real loop_gain_at(input real level);
        return feedback_factor * 10.0 ** (by_level(gain_db[0], gain_db[1], gain_db[2], level) / 20.0);
    endfunction

    // The OTA's gain falls towards the low end of OUT, so COL's error at a level is the
    // integral of 1/T over the path from the reset level, not the drop over T at its end.
    function automatic real path_error(input real top, input real bottom);
        real step;
        real total;
        step = (top - bottom) / PATH_STEPS;
        total = 0.5 * (1.0 / loop_gain_at(top) + 1.0 / loop_gain_at(bottom));
        for (int index = 1; index < PATH_STEPS; index++)
            total += 1.0 / loop_gain_at(bottom + index * step);
        return total * step;
    endfunction

    // OUT's drop for n products at the reset level top
    function automatic real settled_drop(input int active, input real top);
        real ideal;
        real drop;
        ideal = active * capacitor_ratio * vref;
        drop = ideal;
        repeat (3)
            drop = ideal - path_error(top, top - drop);
        return drop;
    endfunction

    task automatic retarget();
        count = products(weight, activation);
        mode = reset_column !== 1'b0 ? RESET : test === 1'b1 ? TEST : COMPUTE;
        target = mode == RESET ? vcm + offset : vcm + offset - settled_drop(count, vcm + offset);
    endtask

    always @(reset_column or test or activation or weight or vcm or vref)
        if (loaded)
            retarget();

    function automatic real rate_at(input int which, input real level);
        int base;
        base = which * LEVELS;
        return by_level(loop_gain_rate[base], loop_gain_rate[base + 1], loop_gain_rate[base + 2], level);
    endfunction

    function automatic real pole_at(input int which, input real level);
        int base;
        base = which * LEVELS;
        return by_level(second_pole[base], second_pole[base + 1], second_pole[base + 2], level);
    endfunction

    // The slew in another mode is scaled with K/beta, as both follow the compensation alone
    function automatic real slew_scale(input int which, input real level);
        real beta_mode;
        beta_mode = which == RESET ? 1.0 : feedback_factor;
        return (rate_at(which, level) / beta_mode) / (rate_at(COMPUTE, level) / feedback_factor);
    endfunction

    // The falling slew is the sink's current into OUT. M6 hands that current over to the sink
    // only as the first stage lifts its gate, so the limit builds up over slew_delay.
    function automatic real fall_limit(input int which, input real level, input real since_edge);
        return slew_fall * slew_scale(which, level) * (1.0 - $exp(-since_edge / slew_delay));
    endfunction

    initial begin
        real follow;
        real step;
        real mux;
        out = 0.0;
        pad = 0.0;
        // one step, so that the bench has set the references
        wait (loaded);
        #(UPDATE);
        retarget();
        out = vcm + offset;
        integrator = out;
        previous_count = count;
        edge_time = $realtime;
        forever begin
            // kick through Cf
            if (count != previous_count && mode != RESET) begin
                out += (count - previous_count) * feedthrough;
                edge_time = $realtime;
            end
            previous_count = count;

            // loop, with OUT's slope held to the slew
            integrator -= rate_at(mode, out) * (out - target) * UPDATE;
            follow = 1.0 - $exp(-pole_at(mode, out) * UPDATE);
            step = (integrator - out) * follow;
            if (step < -fall_limit(mode, out, $realtime - edge_time) * UPDATE)
                step = -fall_limit(mode, out, $realtime - edge_time) * UPDATE;
            else if (step > slew_rise * slew_scale(mode, out) * UPDATE)
                step = slew_rise * slew_scale(mode, out) * UPDATE;
            // The integrator is put back where the loop gives this step, so that it does not
            // wind up while OUT is held to the slew.
            integrator = out + step / follow;
            out += step;

            if (test === 1'b1) begin
                mux = 1e-3 * by_level(mux_ron[0], mux_ron[1], mux_ron[2], out) * pad_capacitance;
                pad = out + (pad - out) * $exp(-UPDATE / mux);
            end
            #(UPDATE);
        end
    end

endmodule
