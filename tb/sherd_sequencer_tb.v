`timescale 1ns / 1ps

// Testbench of sherd_sequencer: the cycle table edge by edge, and the whole sequence read back from the outputs.
module sherd_sequencer_tb;

    localparam DWELL_CYCLES = 26;
    localparam WORDS = 8;
    localparam READS = 3 * WORDS;
    localparam SEQUENCE_CYCLES = WORDS + DWELL_CYCLES + READS;
    localparam MAX_CYCLES = 4 * SEQUENCE_CYCLES;
    localparam NS = 1000;
    localparam CYCLE_PS = 10 * NS;

    // Reset is released between clock edges, so the first cycle starts at the edge after, 21 ns.
    localparam RELEASE_PS = 20500;
    localparam FIRST_PS = 21000;

    // Kinds of cycle
    localparam IDLE = 0;
    localparam WRITE = 1;
    localparam DWELL = 2;
    localparam READ = 3;

    // Checks, each reported once
    localparam RESET = 0;
    localparam UNKNOWN = 1;
    localparam PCH_N_FALL = 2;
    localparam PCH_N_RISE = 3;
    localparam WLE_RISE = 4;
    localparam WLE_FALL = 5;
    localparam SAMPLE_RISE = 6;
    localparam SAMPLE_FALL = 7;
    localparam ADDR_EDGE = 8;
    localparam DIN_EDGE = 9;
    localparam WE_EDGE = 10;
    localparam SLEEP_EDGE = 11;
    localparam FLAG_EDGE = 12;
    localparam PCH_N_LEVEL = 13;
    localparam WLE_LEVEL = 14;
    localparam OVERLAP = 15;
    localparam SLEEP_WLE = 16;
    localparam SLEEP_WE = 17;
    localparam DWELL_PCH_N = 18;
    localparam SAMPLE_LEVEL = 19;
    localparam AFTER_DONE = 20;
    localparam WRITE_LENGTH = 21;
    localparam DWELL_LENGTH = 22;
    localparam READ_LENGTH = 23;
    localparam WRITE_ORDER = 24;
    localparam WRITE_DATA = 25;
    localparam READ_ORDER = 26;
    localparam READ_PASS = 27;
    localparam READ_EXPECTED = 28;
    localparam INVERSE_FLAG = 29;
    localparam DONE_TIME = 30;
    localparam CYCLE_KIND = 31;
    localparam CHECKS = 32;

    reg clk = 1'b1;
    reg rst_n = 1'b0;
    always #0.5 clk = ~clk;

    wire SLEEP, PCH_N, WLE, WE, sample, inverse, done;
    wire [2:0] ADDR;
    wire [7:0] DIN, expected;
    wire [1:0] pass;

    sherd_sequencer dut (
        .clk(clk), .rst_n(rst_n),
        .SLEEP(SLEEP), .ADDR(ADDR), .PCH_N(PCH_N), .WLE(WLE), .WE(WE), .DIN(DIN),
        .sample(sample), .inverse(inverse), .pass(pass), .expected(expected), .done(done)
    );

    // Failures
    reg [8*160-1:0] reason;
    reg reported [0:CHECKS-1];
    integer failures = 0;
    integer check;

    initial for (check = 0; check < CHECKS; check = check + 1) reported[check] = 1'b0;

    task fail(input integer id);
        begin
            failures = failures + 1;
            if (!reported[id]) begin
                reported[id] = 1'b1;
                $display("TB FAIL: %0s", reason);
            end
        end
    endtask

    function [7:0] pattern(input integer word, input integer sequence_number);
        pattern = (word % 2) ^ sequence_number ? 8'hAA : 8'h55;
    endfunction

    // Edges: ADDR, DIN, WE, SLEEP and the bench's flags only at a cycle's start, the strobes at their table times
    task check_edge(input integer id, input [8*8-1:0] name, input [8*8-1:0] change, input integer allowed_ps);
        integer now, offset;
        begin
            now = $rtoi($realtime * NS + 0.5);
            offset = (now - FIRST_PS) % CYCLE_PS;
            if (now > NS && now < FIRST_PS) begin
                $sformat(reason, "%0s %0s at %0g ns, before the first cycle", name, change, now * 1.0 / NS);
                fail(id);
            end else if (now >= FIRST_PS && offset != allowed_ps) begin
                $sformat(reason, "%0s %0s %0g ns into cycle %0d, not at %0d ns", name, change, offset * 1.0 / NS,
                         (now - FIRST_PS) / CYCLE_PS, allowed_ps / NS);
                fail(id);
            end
        end
    endtask

    always @(PCH_N) check_edge(PCH_N ? PCH_N_RISE : PCH_N_FALL, "PCH_N", PCH_N ? "rose" : "fell", PCH_N ? 4 * NS : 0);
    always @(WLE) check_edge(WLE ? WLE_RISE : WLE_FALL, "WLE", WLE ? "rose" : "fell", WLE ? 5 * NS : 8 * NS);
    always @(sample) check_edge(sample ? SAMPLE_RISE : SAMPLE_FALL, "sample", sample ? "rose" : "fell", sample ? 8 * NS : 9 * NS);
    always @(ADDR) check_edge(ADDR_EDGE, "ADDR", "changed", 0);
    always @(DIN) check_edge(DIN_EDGE, "DIN", "changed", 0);
    always @(WE) check_edge(WE_EDGE, "WE", "changed", 0);
    always @(SLEEP) check_edge(SLEEP_EDGE, "SLEEP", "changed", 0);
    always @(inverse) check_edge(FLAG_EDGE, "inverse", "changed", 0);
    always @(pass) check_edge(FLAG_EDGE, "pass", "changed", 0);
    always @(expected) check_edge(FLAG_EDGE, "expected", "changed", 0);
    always @(done) check_edge(FLAG_EDGE, "done", "changed", 0);

    // One record a cycle, taken 0.5 ns after its start
    integer kind [0:MAX_CYCLES-1];
    reg [2:0] word [0:MAX_CYCLES-1];
    reg [7:0] data [0:MAX_CYCLES-1];
    reg [7:0] wanted [0:MAX_CYCLES-1];
    reg [1:0] read_pass [0:MAX_CYCLES-1];
    reg second [0:MAX_CYCLES-1];
    integer recorded = 0;

    // Levels, sampled halfway between clock edges, where every output has settled
    integer now, cycle, tick;

    always @(negedge clk) begin
        now = $rtoi($realtime * NS + 0.5);
        cycle = (now - FIRST_PS) / CYCLE_PS;
        tick = (now - FIRST_PS) % CYCLE_PS / NS;

        if (now > NS && now < FIRST_PS) begin
            if (SLEEP !== 1'b0 || WLE !== 1'b0 || WE !== 1'b0 || PCH_N !== 1'b0 || sample !== 1'b0 || done !== 1'b0) begin
                $sformat(reason, "outputs not idle at %0g ns, during reset (SLEEP %b, WLE %b, WE %b, PCH_N %b, sample %b, done %b)",
                         now * 1.0 / NS, SLEEP, WLE, WE, PCH_N, sample, done);
                fail(RESET);
            end
        end else if (now > FIRST_PS && cycle < MAX_CYCLES) begin
            if (^{SLEEP, ADDR, PCH_N, WLE, WE, DIN, sample, inverse, pass, expected, done} === 1'bx) begin
                $sformat(reason, "an output is x or z %0d.5 ns into cycle %0d", tick, cycle);
                fail(UNKNOWN);
            end else if (done) begin
                if (SLEEP || WLE || WE || PCH_N || sample) begin
                    $sformat(reason, "outputs not idle %0d.5 ns into cycle %0d, after done (SLEEP %b, WLE %b, WE %b, PCH_N %b, sample %b)",
                             tick, cycle, SLEEP, WLE, WE, PCH_N, sample);
                    fail(AFTER_DONE);
                end
            end else if (SLEEP) begin
                if (WLE) begin
                    $sformat(reason, "WLE high while SLEEP is 1, %0d.5 ns into cycle %0d", tick, cycle);
                    fail(SLEEP_WLE);
                end
                if (WE) begin
                    $sformat(reason, "WE high while SLEEP is 1, %0d.5 ns into cycle %0d", tick, cycle);
                    fail(SLEEP_WE);
                end
                if (PCH_N) begin
                    $sformat(reason, "PCH_N high in the dwell, %0d.5 ns into cycle %0d", tick, cycle);
                    fail(DWELL_PCH_N);
                end
            end else begin
                if (PCH_N !== (tick >= 4)) begin
                    $sformat(reason, "PCH_N is %b %0d.5 ns into cycle %0d, the table has it low from 0 to 4 ns", PCH_N, tick, cycle);
                    fail(PCH_N_LEVEL);
                end
                if (WLE !== (tick >= 5 && tick < 8)) begin
                    $sformat(reason, "WLE is %b %0d.5 ns into cycle %0d, the table has it high from 5 to 8 ns", WLE, tick, cycle);
                    fail(WLE_LEVEL);
                end
                if (WLE && !PCH_N) begin
                    $sformat(reason, "WLE high while PCH_N is low, %0d.5 ns into cycle %0d", tick, cycle);
                    fail(OVERLAP);
                end
            end

            if (sample !== (!done && !SLEEP && !WE && tick == 8)) begin
                $sformat(reason, "sample is %b %0d.5 ns into cycle %0d, it must mark only the sampling edge of a read (8 ns)",
                         sample, tick, cycle);
                fail(SAMPLE_LEVEL);
            end

            if (tick == 0) begin
                kind[cycle] = done ? IDLE : SLEEP ? DWELL : WE ? WRITE : READ;
                word[cycle] = ADDR;
                data[cycle] = DIN;
                wanted[cycle] = expected;
                read_pass[cycle] = pass;
                second[cycle] = inverse;
                recorded = cycle + 1;
            end
        end
    end

    // Sequence, from the records
    function [8*32-1:0] kind_name(input integer value);
        case (value)
            IDLE: kind_name = "idle after done";
            WRITE: kind_name = "a write (WE high)";
            DWELL: kind_name = "in the dwell (SLEEP high)";
            READ: kind_name = "a read";
            default: kind_name = "past the end of the run";
        endcase
    endfunction

    task check_run(input integer sequence_number, input integer want, input integer length, input integer first,
                   output integer next);
        integer count, index, at;
        begin
            count = 0;
            while (first + count < recorded && kind[first + count] == want) count = count + 1;
            if (count != length) begin
                $sformat(reason, "%0s of sequence %0d lasted %0d cycles from cycle %0d, not %0d",
                         want == WRITE ? "write" : want == DWELL ? "dwell" : "read", sequence_number, count, first, length);
                fail(want == WRITE ? WRITE_LENGTH : want == DWELL ? DWELL_LENGTH : READ_LENGTH);
            end
            if (count < length && want != DWELL) begin
                at = first + count;
                $sformat(reason, "cycle %0d is %0s, where %0s %0d of sequence %0d was due", at, kind_name(at < recorded ? kind[at] : -1),
                         want == WRITE ? "write" : "read", count, sequence_number);
                fail(CYCLE_KIND);
            end

            for (index = 0; index < count && index < length; index = index + 1) begin
                at = first + index;
                if (second[at] !== sequence_number) begin
                    $sformat(reason, "inverse is %b in cycle %0d, during sequence %0d", second[at], at, sequence_number);
                    fail(INVERSE_FLAG);
                end
                if (want == WRITE && word[at] != index) begin
                    $sformat(reason, "write %0d of sequence %0d went to word %0d, not %0d", index, sequence_number, word[at], index);
                    fail(WRITE_ORDER);
                end
                if (want == WRITE && data[at] !== pattern(word[at], sequence_number)) begin
                    $sformat(reason, "write to word %0d of sequence %0d carried 0x%h, not 0x%h", word[at], sequence_number,
                             data[at], pattern(word[at], sequence_number));
                    fail(WRITE_DATA);
                end
                if (want == READ && word[at] != index % WORDS) begin
                    $sformat(reason, "read %0d of sequence %0d (pass %0d) addressed word %0d, not %0d", index, sequence_number,
                             index / WORDS, word[at], index % WORDS);
                    fail(READ_ORDER);
                end
                if (want == READ && read_pass[at] != index / WORDS) begin
                    $sformat(reason, "pass is %0d in read %0d of sequence %0d, not %0d", read_pass[at], index, sequence_number,
                             index / WORDS);
                    fail(READ_PASS);
                end
                if (want == READ && wanted[at] !== pattern(word[at], sequence_number)) begin
                    $sformat(reason, "expected is 0x%h in the read of word %0d of sequence %0d, not 0x%h", wanted[at], word[at],
                             sequence_number, pattern(word[at], sequence_number));
                    fail(READ_EXPECTED);
                end
            end
            next = first + count;
        end
    endtask

    integer sequence_number, at, first_done, cycle_index;

    initial begin
        #(RELEASE_PS * 1.0 / NS) rst_n = 1'b1;
        while (done !== 1'b1 && $realtime * NS < FIRST_PS + MAX_CYCLES * CYCLE_PS - 4 * CYCLE_PS) #10;
        #40;

        at = 0;
        for (sequence_number = 0; sequence_number < 2; sequence_number = sequence_number + 1) begin
            check_run(sequence_number, WRITE, WORDS, at, at);
            check_run(sequence_number, DWELL, DWELL_CYCLES, at, at);
            check_run(sequence_number, READ, READS, at, at);
        end
        first_done = recorded;
        for (cycle_index = recorded - 1; cycle_index >= 0; cycle_index = cycle_index - 1)
            if (kind[cycle_index] == IDLE) first_done = cycle_index;
        if (first_done == recorded) begin
            $sformat(reason, "done never rose in %0d cycles", recorded);
            fail(DONE_TIME);
        end else if (first_done != at) begin
            $sformat(reason, "done rose at the start of cycle %0d, not of cycle %0d after the last read", first_done, at);
            fail(DONE_TIME);
        end
        for (cycle_index = first_done + 1; cycle_index < recorded; cycle_index = cycle_index + 1)
            if (kind[cycle_index] != IDLE) begin
                $sformat(reason, "done fell again in cycle %0d", cycle_index);
                fail(AFTER_DONE);
            end

        if (failures == 0) begin
            $display("TB PASS");
            $finish(0);
        end
        $fatal(0, "%0d failures", failures);
    end

endmodule
