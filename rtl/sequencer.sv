`timescale 1ns/1ps

// Test sequencer that runs one column in test mode from a 100 MHz clock. After
// reset it writes ones into the sixteen weight cells, one word line at a time,
// and then steps the active count n from 0 to 16. For each count we reset the
// column, raise the lowest n activations, let the pad settle for 32 clocks and
// strobe the tester one clock before the activations drop.
module sequencer (
    input  logic        clock,
    input  logic        reset_n,
    output logic        test,
    output logic        reset_column,
    output logic        data_in,
    output logic [15:0] word_line,
    output logic [15:0] activation,
    output logic        strobe,
    output logic        done
);

    localparam int ROWS = 16;
    localparam logic [3:0] LAST_ROW = 4'd15;
    localparam logic [4:0] LAST_COUNT = 5'd16;

    // Clock counts
    localparam logic [5:0] WRITE_CLOCKS = 6'd3;
    localparam logic [5:0] RESET_CLOCKS = 6'd8;
    localparam logic [5:0] SETTLE_CLOCKS = 6'd32;

    // Edges of one count, from the edge that raises reset_column
    localparam logic [5:0] RELEASE_EDGE = RESET_CLOCKS;
    localparam logic [5:0] ACTIVATE_EDGE = RELEASE_EDGE + 6'd1;
    localparam logic [5:0] STROBE_EDGE = ACTIVATE_EDGE + SETTLE_CLOCKS;
    localparam logic [5:0] DROP_EDGE = STROBE_EDGE + 6'd1;
    localparam logic [5:0] COUNT_EDGES = DROP_EDGE + 6'd1;

    typedef enum logic [1:0] {
        SETUP,
        WRITE,
        MEASURE,
        FINISHED
    } phase_t;

    phase_t     phase;
    logic [3:0] row;
    logic [4:0] count;
    logic [5:0] step;
    logic [5:0] next_step;

    assign next_step = step + 6'd1;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            phase        <= SETUP;
            row          <= '0;
            count        <= '0;
            step         <= '0;
            test         <= 1'b1;
            reset_column <= 1'b1;
            data_in      <= 1'b0;
            word_line    <= '0;
            activation   <= '0;
            strobe       <= 1'b0;
            done         <= 1'b0;
        end else begin
            case (phase)
                // One clock of data setup before the first word line
                SETUP: begin
                    data_in <= 1'b1;
                    phase   <= WRITE;
                end

                // Two clocks high, one low, for each row
                WRITE: begin
                    step <= next_step;
                    if (step == '0)
                        word_line <= 16'd1 << row;
                    if (next_step == WRITE_CLOCKS) begin
                        word_line <= '0;
                        step      <= '0;
                        row       <= row + 4'd1;
                        if (row == LAST_ROW)
                            phase <= MEASURE;
                    end
                end

                // Counts 0 to 16
                // DIN drops a clock after the last word line, so that row 15 has hold time too.
                MEASURE: begin
                    data_in <= 1'b0;
                    step    <= next_step;
                    case (next_step)
                        RELEASE_EDGE:  reset_column <= 1'b0;
                        ACTIVATE_EDGE: activation <= ~({ROWS{1'b1}} << count);
                        STROBE_EDGE:   strobe <= 1'b1;
                        DROP_EDGE: begin
                            strobe     <= 1'b0;
                            activation <= '0;
                        end
                        COUNT_EDGES: begin
                            reset_column <= 1'b1;
                            step         <= '0;
                            if (count == LAST_COUNT) begin
                                done  <= 1'b1;
                                phase <= FINISHED;
                            end else begin
                                count <= count + 5'd1;
                            end
                        end
                        default: ;
                    endcase
                end

                default: ;
            endcase
        end
    end

endmodule
