// ==============================================================================
// alembic_ctrl.sv    Trim and test-mode control register
// ==============================================================================

`timescale 1ns / 1ps

module alembic_ctrl (
    input  logic       sclk,
    input  logic       sdi,
    input  logic       le,
    input  logic       rst_n,
    output logic       sdo,
    output logic [4:0] code1,
    output logic [4:0] code2,
    output logic       test,
    output logic [2:0] tsel
);

    localparam int         WIDTH        = 14;
    localparam logic [4:0] NOMINAL_CODE = 5'd13;

    logic [WIDTH-1:0] shift;
    logic [3:0]       edges;
    logic             load_toggle;
    logic             load_seen;

    // ------------------------------------------------------------------------------
    // Shift register and edge count
    // ------------------------------------------------------------------------------

    // The count restarts on the first sclk edge after le, seen as load_toggle
    // differing from load_seen, so le never clears a register of the sclk domain
    // asynchronously. It saturates at 15 to keep long bursts from wrapping to 14.
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            shift     <= '0;
            edges     <= '0;
            load_seen <= 1'b0;
        end else begin
            shift     <= {shift[WIDTH-2:0], sdi};
            load_seen <= load_toggle;
            if (load_seen != load_toggle)
                edges <= 4'd1;
            else if (edges != 4'd15)
                edges <= edges + 4'd1;
        end
    end

    assign sdo = shift[WIDTH-1];

    // ------------------------------------------------------------------------------
    // Output bank
    // ------------------------------------------------------------------------------

    // load_toggle takes the inverse of load_seen rather than its own inverse, so a
    // run of le pulses with no sclk edge between them never reads as a fresh count.
    always_ff @(posedge le or negedge rst_n) begin
        if (!rst_n) begin
            code1       <= NOMINAL_CODE;
            code2       <= NOMINAL_CODE;
            test        <= 1'b0;
            tsel        <= '0;
            load_toggle <= 1'b0;
        end else begin
            load_toggle <= ~load_seen;
            if (load_seen == load_toggle && edges == 4'd14)
                {tsel, test, code2, code1} <= shift;
        end
    end

endmodule
