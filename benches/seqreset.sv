// =============================================================================
// seqreset.sv  Sequencer outputs after reset, every input level
// =============================================================================
`timescale 1ns / 1ps

module seqreset;

    localparam real PERIOD       = 10.0;
    localparam int  RESET_CYCLES = 2;
    localparam int  HOLD_CYCLES  = 4;
    localparam int  IDLE_CYCLES  = 8;
    localparam int  TEST_SETTLE  = 4;
    localparam int  OUTPUTS      = 4;

    // Input levels
    localparam int  STARTS  = 4;
    localparam int  FLAGS   = 4;
    localparam int  SETTLES = 5;
    localparam int  UNITS   = STARTS * FLAGS * SETTLES;
    localparam logic [STARTS-1:0] START_LEVEL = 4'bzx10;
    localparam logic [FLAGS-1:0]  FLAG_LEVEL  = 4'bzx10;

    function automatic logic [7:0] settle_level(input int index);
        case (index)
            0:       return 8'h00;
            1:       return 8'hff;
            2:       return 8'hxx;
            3:       return 8'hzz;
            default: return 8'b01xz_10zx;
        endcase
    endfunction

    // Each check clock looks at every output bit of every unit
    localparam int  CHECK_CLOCKS = 2 * HOLD_CYCLES + IDLE_CYCLES;
    localparam int  CHECKS       = CHECK_CLOCKS * UNITS * OUTPUTS;

    logic clk   = 1'b0;
    logic rst_n = 1'b0;

    logic             start  [UNITS];
    logic       [7:0] settle [UNITS];
    logic             flag   [UNITS];
    wire  [OUTPUTS-1:0] outputs [UNITS];

    int unknowns = 0;
    int nonzero  = 0;
    int checks   = 0;

    always #(PERIOD / 2) clk = !clk;

    // One sequencer for each combination of start, flag and settle
    for (genvar unit = 0; unit < UNITS; unit++) begin : units
        wire sel, pass_inband, pass_offset, done;

        assign outputs[unit] = {sel, pass_inband, pass_offset, done};

        spq_seq dut (
            .clk         (clk),
            .rst_n       (rst_n),
            .start       (start[unit]),
            .settle      (settle[unit]),
            .flag        (flag[unit]),
            .sel         (sel),
            .pass_inband (pass_inband),
            .pass_offset (pass_offset),
            .done        (done)
        );
    end

    // Drive every unit with its own levels, or with the known test
    task automatic drive_levels(input bit with_start);
        for (int unit = 0; unit < UNITS; unit++) begin
            start[unit]  = with_start ? START_LEVEL[unit % STARTS] : 1'b0;
            flag[unit]   = FLAG_LEVEL[(unit / STARTS) % FLAGS];
            settle[unit] = settle_level(unit / (STARTS * FLAGS));
        end
    endtask

    task automatic drive_test;
        for (int unit = 0; unit < UNITS; unit++) begin
            start[unit]  = 1'b1;
            flag[unit]   = 1'b1;
            settle[unit] = TEST_SETTLE;
        end
    endtask

    // Count unknown and nonzero output bits at mid period
    task automatic check_clocks(input int clocks);
        repeat (clocks) begin
            @(negedge clk);
            for (int unit = 0; unit < UNITS; unit++) begin
                logic [OUTPUTS-1:0] word;

                // Icarus misreads a bit selected from an array element, so the
                // element is copied first.
                word = outputs[unit];
                for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) begin
                    checks++;
                    if ($isunknown(word[bit_index]))
                        unknowns++;
                    else if (word[bit_index])
                        nonzero++;
                end
            end
        end
    endtask

    initial begin
        // Power-up reset with every level on the inputs
        drive_levels(1'b1);
        rst_n = 1'b0;
        repeat (RESET_CYCLES) @(negedge clk);
        check_clocks(HOLD_CYCLES);

        // Released and idle: start low, data inputs still unknown where so driven
        drive_levels(1'b0);
        rst_n = 1'b1;
        check_clocks(IDLE_CYCLES);

        // Reset in the middle of a test, two periods into the offset wait
        drive_test();
        repeat (TEST_SETTLE + 2) @(negedge clk);
        for (int unit = 0; unit < UNITS; unit++)
            if (outputs[unit] !== 4'b1100)
                $fatal(1, "unit %0d did not reach its offset wait: outputs %b", unit, outputs[unit]);
        drive_levels(1'b1);
        rst_n = 1'b0;
        repeat (RESET_CYCLES) @(negedge clk);
        check_clocks(HOLD_CYCLES);

        if (checks != CHECKS)
            $fatal(1, "made %0d output checks of %0d", checks, CHECKS);
        $display("checks = %0d", checks);
        $display("nonzero = %0d", nonzero);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
