`timescale 1ns / 1ps

// Sequencer for sherd_sram8x8. A macro cycle takes ten clocks of 1 ns, and every output is a flop, so each
// edge of the cycle table falls on a clock edge. We write the checkerboard into words 0 to 7, hold SLEEP
// for DWELL_CYCLES cycles, then read the words back three times without waiting. The whole sequence runs
// again with the inverse pattern, and done rises once the last read has finished.
module sherd_sequencer #(
    parameter DWELL_CYCLES = 26
) (
    input  wire       clk,
    input  wire       rst_n,

    // Macro
    output reg        SLEEP,
    output reg  [2:0] ADDR,
    output reg        PCH_N,
    output reg        WLE,
    output reg        WE,
    output reg  [7:0] DIN,

    // Bench
    output reg        sample,
    output reg        inverse,
    output reg  [1:0] pass,
    output reg  [7:0] expected,
    output reg        done
);

    localparam WORDS = 8;
    localparam READS = 3 * WORDS;
    localparam COUNT_BITS = $clog2(DWELL_CYCLES > READS ? DWELL_CYCLES : READS);

    localparam [2:0] IDLE = 3'd0;
    localparam [2:0] WRITE = 3'd1;
    localparam [2:0] DWELL = 3'd2;
    localparam [2:0] READ = 3'd3;
    localparam [2:0] FINISHED = 3'd4;

    reg [3:0] tick;
    reg [2:0] stage;
    reg [COUNT_BITS-1:0] count;

    // Next cycle
    reg [2:0] next_stage;
    reg [COUNT_BITS-1:0] next_count;
    reg next_inverse;

    always @* begin
        next_stage = stage;
        next_count = count + 1'b1;
        next_inverse = inverse;
        case (stage)
            IDLE: begin
                next_stage = WRITE;
                next_count = 0;
            end
            WRITE:
                if (count == WORDS - 1) begin
                    next_stage = DWELL;
                    next_count = 0;
                end
            DWELL:
                if (count == DWELL_CYCLES - 1) begin
                    next_stage = READ;
                    next_count = 0;
                end
            READ:
                if (count == READS - 1) begin
                    next_count = 0;
                    if (inverse) begin
                        next_stage = FINISHED;
                    end else begin
                        next_stage = WRITE;
                        next_inverse = 1'b1;
                    end
                end
            default:
                next_count = count;
        endcase
    end

    wire start = stage == IDLE || tick == 4'd9;
    wire [3:0] next_tick = start ? 4'd0 : tick + 4'd1;
    wire access = stage == WRITE || stage == READ;
    wire next_access = next_stage == WRITE || next_stage == READ;

    // 0x55 into even words, 0xAA into odd ones
    wire [7:0] next_pattern = next_count[0] ^ next_inverse ? 8'hAA : 8'h55;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tick <= 4'd0;
            stage <= IDLE;
            count <= 0;
            inverse <= 1'b0;
            SLEEP <= 1'b0;
            ADDR <= 3'd0;
            // idle with the precharge on, so the bitlines sit at VDDA before the first cycle
            PCH_N <= 1'b0;
            WLE <= 1'b0;
            WE <= 1'b0;
            DIN <= 8'd0;
            sample <= 1'b0;
            pass <= 2'd0;
            expected <= 8'd0;
            done <= 1'b0;
        end else begin
            tick <= next_tick;
            case (next_tick)
                4'd0: begin
                    stage <= next_stage;
                    count <= next_count;
                    inverse <= next_inverse;
                    SLEEP <= next_stage == DWELL;
                    ADDR <= next_access ? next_count[2:0] : 3'd0;
                    PCH_N <= 1'b0;
                    WE <= next_stage == WRITE;
                    DIN <= next_stage == WRITE ? next_pattern : 8'd0;
                    pass <= next_stage == READ ? next_count[4:3] : 2'd0;
                    expected <= next_stage == READ ? next_pattern : 8'd0;
                    done <= next_stage == FINISHED;
                end
                // PCH_N stays low through the dwell, where the macro forces the precharge on anyway, and once done.
                4'd4: PCH_N <= stage != DWELL && stage != FINISHED;
                4'd5: WLE <= access;
                4'd8: begin
                    WLE <= 1'b0;
                    sample <= stage == READ;
                end
                4'd9: sample <= 1'b0;
                default: ;
            endcase
        end
    end

endmodule
