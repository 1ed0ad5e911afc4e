// ==============================================================================
// alembic_ctrl_tb.sv    Self-checking testbench for the control register
// ==============================================================================

`timescale 1ns / 1ps

module alembic_ctrl_tb;

    localparam int  RANDOM_WORDS = 400;
    localparam int  SEED         = 20250;
    localparam time QUARTER      = 25ns;

    logic sclk  = 1'b0;
    logic sdi   = 1'b0;
    logic le    = 1'b0;
    logic rst_n = 1'b1;

    logic       dut_sdo,   model_sdo;
    logic [4:0] dut_code1, model_code1;
    logic [4:0] dut_code2, model_code2;
    logic       dut_test,  model_test;
    logic [2:0] dut_tsel,  model_tsel;

    int failures       = 0;
    int reset_unknowns = 0;
    int checks         = 0;
    int seed           = SEED;

    alembic_ctrl dut (
        .sclk(sclk), .sdi(sdi), .le(le), .rst_n(rst_n),
        .sdo(dut_sdo), .code1(dut_code1), .code2(dut_code2), .test(dut_test), .tsel(dut_tsel)
    );

    alembic_ctrl_model model (
        .sclk(sclk), .sdi(sdi), .le(le), .rst_n(rst_n),
        .sdo(model_sdo), .code1(model_code1), .code2(model_code2), .test(model_test), .tsel(model_tsel)
    );

    wire [14:0] dut_outputs   = {dut_sdo, dut_tsel, dut_test, dut_code2, dut_code1};
    wire [14:0] model_outputs = {model_sdo, model_tsel, model_test, model_code2, model_code1};
    wire [13:0] dut_bank      = {dut_tsel, dut_test, dut_code2, dut_code1};

    // ------------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------------

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("FAIL %-28s dut %b model %b at %0t", what, dut_outputs, model_outputs, $time);
    endtask

    task automatic compare(input string what);
        checks++;
        if (dut_outputs !== model_outputs)
            fail(what);
    endtask

    // Literal expectations catch a reference model that shares the design's error.
    task automatic expect_bank(input string what, input logic [13:0] bank);
        checks++;
        if (dut_bank !== bank)
            fail(what);
    endtask

    // ------------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------------

    task automatic clock_bit(input logic bit_value, input string what);
        sdi = bit_value;
        #QUARTER sclk = 1'b1;
        #(2 * QUARTER) sclk = 1'b0;
        #QUARTER compare(what);
    endtask

    // Shifts the low `count` bits of `value`, most significant first.
    task automatic shift_in(input logic [31:0] value, input int count, input string what);
        for (int i = count - 1; i >= 0; i--)
            clock_bit(value[i], what);
    endtask

    task automatic latch(input string what);
        #QUARTER le = 1'b1;
        #(2 * QUARTER) le = 1'b0;
        #QUARTER compare(what);
    endtask

    task automatic load(input string what, input logic [31:0] value, input int count,
                        input logic [13:0] bank);
        shift_in(value, count, {what, " shift"});
        latch({what, " load"});
        expect_bank({what, " load"}, bank);
    endtask

    task automatic reset_pulse(input string what);
        #QUARTER rst_n = 1'b0;
        #QUARTER compare(what);
        #QUARTER rst_n = 1'b1;
        #QUARTER compare(what);
    endtask

    function automatic int unknown_bits(input logic [14:0] value);
        int count = 0;
        for (int i = 0; i < 15; i++)
            if ($isunknown(value[i]))
                count++;
        return count;
    endfunction

    // ------------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------------

    localparam logic [13:0] RESET_BANK = {3'd0, 1'b0, 5'd13, 5'd13};
    localparam logic [13:0] WORD_A     = 14'b101_0_10110_01001;
    localparam logic [13:0] WORD_B     = 14'b011_1_00011_11100;

    initial begin
        int edges;
        logic [31:0] value;

        // Reset from power-up
        reset_pulse("reset from power-up");
        reset_unknowns = unknown_bits(dut_outputs);
        expect_bank("reset bank", RESET_BANK);

        // Exactly 14 edges
        load("14-edge", WORD_A, 14, WORD_A);

        // 13 and 15 edges are ignored
        load("13-edge", WORD_B, 13, WORD_A);
        load("15-edge", {1'b1, WORD_B}, 15, WORD_A);

        // le with no edges
        load("empty", WORD_B, 0, WORD_A);
        load("second empty", WORD_B, 0, WORD_A);
        load("14-edge after empty le", WORD_B, 14, WORD_B);

        // Reset in the middle of a shift
        shift_in(WORD_A >> 7, 7, "shift before reset");
        reset_pulse("reset during shift");
        expect_bank("reset during shift", RESET_BANK);
        load("7-edge after reset", WORD_A, 7, RESET_BANK);
        load("14-edge after reset", WORD_B, 14, WORD_B);

        // Long burst that would wrap a 4-bit count back to 14
        load("30-edge", {18'h2_5a5a, WORD_A}, 30, WORD_B);

        // Random words, mostly 14 edges
        for (int word = 0; word < RANDOM_WORDS; word++) begin
            value = $random(seed);
            edges = ($random(seed) & 3) != 0 ? 14 : ($random(seed) & 31);
            shift_in(value, edges, "random shift");
            if (($random(seed) & 31) == 0)
                reset_pulse("random reset");
            latch("random load");
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
