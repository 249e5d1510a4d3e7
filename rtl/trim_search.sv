// Offset trim search in both comparator polarities.
`timescale 1ns/1ps

module trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic [5:0] trim,    // sign and magnitude, trim[5] set is negative
    output logic       swap,
    output logic       cmp_en,
    output logic       busy,
    output logic       done
);

    // HOLD SCHEDULE
    // Each phase is seven holds: one settling hold whose decision is dropped,
    // the sign hold at code 0, then five magnitude trials from bit 4 down.

    logic       start_seen;
    logic [3:0] step;           // hold that has just ended
    logic       sign;
    logic [4:0] magnitude;
    logic signed [6:0] first_code;

    logic       phase_b;
    logic [2:0] local_step;
    logic       output_high;    // outp above outn, whatever the swap
    logic       keep;
    logic [2:0] bit_index;
    logic [4:0] decided;
    logic [4:0] trial;
    logic signed [6:0] phase_code;
    logic signed [7:0] code_sum;
    logic signed [7:0] sum_magnitude;
    logic signed [7:0] mean_magnitude;
    logic [5:0] result;

    // DECISION DECODE
    assign phase_b     = (step > 4'd6);
    assign local_step  = phase_b ? step[2:0] + 3'd1 : step[2:0];    // step - 7 in phase B
    assign output_high = cmp ^ swap;

    always_comb begin
        // The bit is kept while the output has not crossed zero.
        keep      = (output_high == sign);
        bit_index = 3'd6 - local_step;
        decided   = magnitude;
        if (!keep && local_step >= 3'd2)
            decided[bit_index] = 1'b0;
        trial = decided;
        if (local_step >= 3'd2 && local_step <= 3'd5)
            trial[bit_index - 3'd1] = 1'b1;

        phase_code = sign ? -$signed({2'b00, decided}) : $signed({2'b00, decided});
    end

    // MEAN OF BOTH CODES
    // Halving the magnitude rounds half away from zero.
    assign code_sum       = first_code + phase_code;
    assign sum_magnitude  = (code_sum < 0) ? -code_sum : code_sum;
    assign mean_magnitude = (sum_magnitude + 8'sd1) >>> 1;

    assign result = (mean_magnitude > 8'sd31) ? {code_sum < 0, 5'd31} :
                    (mean_magnitude == 8'sd0)  ? 6'd0 :
                                                 {code_sum < 0, mean_magnitude[4:0]};

    // SEARCH REGISTERS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_seen <= 1'b0;
            step       <= 4'd0;
            sign       <= 1'b0;
            magnitude  <= 5'd0;
            first_code <= 7'sd0;
            trim       <= 6'd0;
            swap       <= 1'b0;
            busy       <= 1'b0;
            done       <= 1'b0;
        end else begin
            start_seen <= start;

            if (!busy) begin
                if (start && !start_seen) begin
                    step      <= 4'd0;
                    sign      <= 1'b0;
                    magnitude <= 5'd0;
                    trim      <= 6'd0;
                    swap      <= 1'b0;
                    busy      <= 1'b1;
                    done      <= 1'b0;
                end
            end else begin
                step <= step + 4'd1;

                case (local_step)
                    3'd0: trim <= 6'd0;
                    3'd1: begin
                        sign      <= output_high;
                        magnitude <= 5'b10000;
                        trim      <= {output_high, 5'b10000};
                    end
                    3'd6: begin
                        magnitude <= decided;
                        if (!phase_b) begin
                            first_code <= phase_code;
                            swap       <= 1'b1;
                            trim       <= 6'd0;
                        end else begin
                            trim <= result;
                            swap <= 1'b0;
                            busy <= 1'b0;
                            done <= 1'b1;
                        end
                    end
                    default: begin
                        magnitude <= trial;
                        trim      <= {sign, trial};
                    end
                endcase
            end
        end
    end

    assign cmp_en = busy;

endmodule
